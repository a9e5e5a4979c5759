* wake_seq_cosim: the simulation view of the wake-up sequencer (rtl/wake_seq.sv) inside
* ngspice. The compiled Icarus model runs in an XSPICE d_cosim instance; bridges on its
* three inputs and four outputs give the corner's levels (design review R7).
*
* Build the model first (Makefile target rtl, from the project's root):
*   iverilog -g2012 -Wall -s wake_seq -o build/rtl/wake_seq.vvp rtl/wake_seq.sv
* with Icarus 13 (/usr/local/bin/iverilog): ngspice's libvvp.so is 13.0, and a .vvp file
* from another major version is refused at load.
*
* Needs from the deck: .param vdd (signoff sets it for each corner; the bridges' levels and
* thresholds are taken from it and referred to vss), and $ROOT (signoff expands it, also in
* an included file, and copies the vvp into the run folder). ngspice alone neither expands
* $ROOT nor keeps the path's case: a deck run by hand needs an absolute lower-case path.
* Limits seen (ngspice 45, Icarus 13): one ivlng instance per ngspice run (a second gets
* 0 inputs and 0 outputs, with only a warning); a missing vvp is also only
* a warning, and the outputs then stay at 0 (a bench must check that os_fast rises); a
* vvp from Icarus 12 stops ngspice (exit 1) at load.
*
* Ports: vdd vss clk en slow lim (inputs, 0/vdd), os_fast rf_short slow_q rssi_valid (outputs,
* 0/vdd, ideal drivers: the analog blocks take them through their own inverters on vdd).
.subckt wake_seq vdd vss clk en slow lim os_fast rf_short slow_q rssi_valid

* inputs: one threshold at vdd/2 (no undefined band), 10 ps delay: en's fall reaches the
* logic's asynchronous reset at once
aadc [%vd(clk vss) %vd(en vss) %vd(slow vss) %vd(lim vss) %vd(por vss)] [d_clk d_en_pin d_slow d_lim d_por]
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
* order (clk en slow lim), outputs likewise (os_fast rf_short slow_q rssi_valid). 10 ps output
* delay; the RTL's own delays are zero.
acosim [d_clk d_en d_slow d_lim] [d_os_fast d_rf_short d_slow_q d_valid] wseq_logic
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
