* The whole block in its bench, as block.inc, with the gate-level sequencer (top_gates.inc).
.include if_source.inc
.include ibias_ptat.inc
.include top_gates.inc
.include loads.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 61.5n 125n)
Xsrc inp inn vcm amp ofs if_source
Xib ibin en vdd ibias_ptat
Vib ibin ibias 0
Xdut vdd vss inp inn vcm outp outn rssi ibias en slow clk rssi_valid atrelo
.option method=gear maxord=2 klu
