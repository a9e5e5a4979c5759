* The SPICE levels above the leaf cells, for decks that run the whole block.
.include ../../spice/lim_core.spice
* the zero-input replica rectifier outside the drawn core (lim_rect is no longer a listed cell)
.include ../../build/xschem/lim_rect.spice
.include ../../spice/wake_seq_cosim.spice
.include ../../spice/atrelo.spice
