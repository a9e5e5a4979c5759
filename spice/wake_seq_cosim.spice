* wake_seq: the sequencer's simulation view, rtl/wake_seq.sv in Icarus through d_cosim.
* Outputs are ideal drivers; the analog blocks take them through their own inverters on vdd.
.subckt wake_seq vdd vss clk en slow lim far os_fast rf_short slow_q rssi_valid

* inputs: one threshold at vdd/2 (no undefined band), 10 ps delay: en's fall reaches the
* logic's asynchronous reset at once
aadc [%vd(clk vss) %vd(en vss) %vd(slow vss) %vd(lim vss) %vd(far vss) %vd(por vss)] [d_clk d_en_pin d_slow d_lim d_far d_por]
+ wseq_adc
.model wseq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Power-on edge, simulation only. Icarus starts every flop at X, and the shim sets the
* inputs to 0 before any process waits on them, so en held low from t=0 is never seen as
* a falling edge and the asynchronous reset never fires (seen: rssi_valid at vdd/2 from
* the first enable, os_fast never raised). Silicon's reset is a level; this gives the
* model one falling edge of en at 1 ns (en seen high for the first 1 ns), so a deck whose
* en is low from t=0 starts from the reset state. No current flows in vpor.
vpor por vss pwl(0 {vdd} 1n {vdd} 1.01n 0)
aenor [d_en_pin d_por] d_en wseq_or
.model wseq_or d_or rise_delay=1p fall_delay=1p input_load=1f

* the logic: Icarus (vvp) through ngspice's ivlng shim. Input vector in the module's port
* order (clk en slow lim far), outputs likewise (os_fast rf_short slow_q rssi_valid). 10 ps output
* delay; the RTL's own delays are zero.
* the vvp comes from `make rtl` (Icarus 13, ngspice's libvvp). The model runs once per ngspice
* process, in its first analysis only: a later analysis, like a missing vvp, gets 0 inputs and
* 0 outputs with only a warning, so the benches check that os_fast rises
acosim [d_clk d_en d_slow d_lim d_far] [d_os_fast d_rf_short d_slow_q d_valid] wseq_logic
.model wseq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"]
+ delay=10p

* rssi_valid = valid_q & en with en the pin, as in the RTL: the power-on edge above must not
* let the flops' X state out as vdd/2 during its first 1 ns
avalid [d_valid d_en_pin] d_valid_g wseq_and
.model wseq_and d_and rise_delay=1p fall_delay=1p input_load=1f

* outputs: 0 and vdd above vss, vdd/2 for an unknown (X) state, 50 ps edges
adac [d_os_fast d_rf_short d_slow_q d_valid_g]
+ [%vd(os_fast vss) %vd(rf_short vss) %vd(slow_q vss) %vd(rssi_valid vss)] wseq_dac
.model wseq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p

.ends wake_seq
