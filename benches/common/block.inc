* block: the whole block in its bench, for the transient decks. Supplies; the 8 MHz clock;
* en low for the first 1 us (8 clock cycles: a settled power-down) and high from then, so
* the real sequencer wakes the block; the driver (if_source), the PTAT/R bias source and the
* output loads. The deck gives the nodes amp (tone peak, V differential), ofs (DC in series
* with inp, V) and slow, and its own analysis.
.include if_source.inc
.include ibias_ptat.inc
.include top.inc
.include loads.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 61.5n 125n)
Xsrc inp inn vcm amp ofs if_source
Xib ibias en vdd ibias_ptat
Xdut vdd vss inp inn vcm outp outn rssi ibias en slow clk rssi_valid atrelo
.option method=gear maxord=2
