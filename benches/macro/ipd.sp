* ipd (macro): the power-down supply current of the drawn macro, on its flat extraction (every
* leaf, the wiring between them and the routed sequencer's standard-cell transistors), en low,
* the clock running, 32 mV rms at the input. The operating point is the settled power-down
* state (the logic's rail off, every enable low); the transient then runs 2 us, its first
* 0.25 us left out of the average.
.include ../common/if_source.inc
.include ../common/ibias_ptat.inc
.include ../common/loads.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 61.5n 125n)
Xsrc inp inn vcm amp ofs if_source
Xib ibin en vdd ibias_ptat
Vib ibin ibias 0
Ven en 0 0
Vslow slow 0 0
Vamp amp 0 {32m*1.41421}
Vofs ofs 0 0
Xdut vdd vss inp inn vcm outp outn rssi ibias en slow clk rssi_valid atrelo
.option method=gear maxord=2 klu
.control
set num_threads=1
save i(Vdd) v(rssi_valid) v(clk)
tran 5n 2u 0 10n
meas tran ipd_avg avg i(Vdd) from=0.25u to=2u
meas tran rv_max max v(rssi_valid) from=0.25u to=2u
meas tran clk_hi max v(clk) from=0.25u to=2u
let off_ua = -ipd_avg*1e6
let valid_mv = rv_max*1e3
echo "off_ua = $&off_ua"
echo "valid_mv = $&valid_mv"
echo "clk_v = $&clk_hi"
.endc
.end
