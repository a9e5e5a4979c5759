* The SPICE levels above the leaf cells, as top.inc, with the sequencer at gate level (the
* flow's routed netlist on the kit's transistors) in place of its d_cosim view.
.include ../../spice/lim_core.spice
* the zero-input replica rectifier outside the drawn core (lim_rect is no longer a listed cell)
.include ../../build/xschem/lim_rect.spice
.include ../../spice/wake_seq_gates.spice
.include ../../spice/atrelo.spice
