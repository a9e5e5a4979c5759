* wake_seq: the sequencer's gate-level view, the routed block from the flow (make flow writes
* its netlist on the kit's standard-cell transistors) on the supply its vdd pin is given (the
* top level gives it vdd_seq, seq_pwr's header output), for the decks where the logic's supply
* current counts. Same pins as the d_cosim view; the analog blocks take the outputs through
* their own inverters on vdd.
.include ../build/flow/wake_seq_routed.spice
.subckt wake_seq vdd vss clk en slow lim far os_fast rf_short slow_q rssi_valid
* 0 V ammeter in series with the logic's whole supply, i(v.xdut.xseq.vml) in a deck: with the
* top level's vdd_seq on the vdd pin it reads what seq_pwr's header passes to the logic (the
* rail's decoupling capacitor, in seq_pwr, draws nothing in a settled state)
vml vdd vddl 0
xg vddl vss clk en slow lim far os_fast rf_short slow_q rssi_valid wake_seq_routed
.ends wake_seq
