* wake_seq: the sequencer's gate-level view, the routed block from the flow (make flow writes
* its netlist on the kit's standard-cell transistors) on the block's own vdd and vss, for the
* decks where the logic's supply current counts. Same pins as the d_cosim view; the analog
* blocks take the outputs through their own inverters on vdd.
.include ../build/flow/wake_seq_routed.spice
.subckt wake_seq vdd vss clk en slow lim far os_fast rf_short slow_q rssi_valid
* 0 V ammeter: the logic's share of the block's vdd current, i(v.xdut.xseq.vml) in a deck
vml vdd vddl 0
xg vddl vss clk en slow lim far os_fast rf_short slow_q rssi_valid wake_seq_routed
.ends wake_seq
