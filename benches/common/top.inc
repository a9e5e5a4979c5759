* The SPICE levels above the leaf cells, for decks that run the whole block.
.include ../../spice/lim_core.spice
.include ../../spice/wake_seq_cosim.spice
.include ../../spice/atrelo.spice
