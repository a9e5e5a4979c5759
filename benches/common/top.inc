* The SPICE levels above the leaf cells, for decks that run the whole block: the top level with its
* wiring (the macro's flat extraction less the leaves' own, made by make wiring: design review R30).
.include ../../spice/lim_core.spice
.include ../../spice/wake_seq_cosim.spice
.include ../../build/wiring/atrelo_wiring.spice
.include ../../build/wiring/atrelo_wired.spice
