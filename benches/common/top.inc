* The SPICE levels above the leaf cells, for decks that run the whole block. The leaf
* cells (xschem netlists) come from the sign-off tool; the sequencer runs in d_cosim.
.include ../../spice/lim_core.spice
.include ../../spice/wake_seq_cosim.spice
.include ../../spice/atrelo.spice
