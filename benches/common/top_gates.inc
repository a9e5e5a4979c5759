* The SPICE levels above the leaf cells, as top.inc, with the sequencer at gate level (the
* flow's routed netlist on the kit's transistors) in place of its d_cosim view.
.include ../../spice/lim_core.spice
.include ../../spice/wake_seq_gates.spice
* the top level with each block's vdd on a 0 V source of its own (scripts/split_supply.py,
* run by make netlist), for the power-down current's breakdown by block
.include ../../build/spice/atrelo_split.spice
