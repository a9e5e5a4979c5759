* The SPICE levels above the leaf cells, as top.inc, with the sequencer at gate level (the
* flow's routed netlist on the kit's transistors) in place of its d_cosim view.
.include ../../spice/lim_core.spice
.include ../../spice/wake_seq_gates.spice
* the top level with its wiring and each block's vdd on a 0 V source of its own
* (scripts/split_supply.py on the wired top level, run by make wiring), for the power-down
* current's breakdown by block
.include ../../build/wiring/atrelo_wiring.spice
.include ../../build/spice/atrelo_split.spice
