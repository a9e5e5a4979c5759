* The whole block in its bench, for the transient decks.
.include if_source.inc
.include ibias_ptat.inc
.include top.inc
.include loads.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 61.5n 125n)
Xsrc inp inn vcm amp ofs if_source
Xib ibin en vdd ibias_ptat
Vib ibin ibias 0
Xdut vdd vss inp inn vcm outp outn rssi ibias en slow clk rssi_valid atrelo
* KLU, the sparse solver, takes 11 to 16% off a whole-block transient (the .noise run of
* scripts/noise_src.py leaves it out: KLU breaks .noise)
.option method=gear maxord=2 klu
