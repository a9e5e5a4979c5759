* atrelo: the top level.
.subckt atrelo vdd vss inp inn vcm outp outn rssi ibias en slow clk rssi_valid
* bias: gate lines vbn/vbp (PTAT/R from ibias) and vbr (V_BE/R mixed with PTAT/R, the rectifiers'
* tails: the held slope), off while en is low; vcm replica
xbias vdd vss ibias en vbn vbp vbr vcm pd bias
* the gain chain with its six rectifiers summing at isum
xcore vdd vss inp inn outp outn o1p o1n o4p o4n isum vbn vbr en lim_core
* zero-input replica rectifier: its inputs at the chain's common mode (R1's pedestal), its tails on
* the rectifiers' line
xrep vdd vss vcm iped vbr en lim_rep
* offset loop: st4's outputs back into st1's loads
xos vdd vss o4p o4n o1p o1n vbn vbp os_fast en os_loop
* RSSI current-to-voltage stage with its switched filter, and the output follower
xiv vdd vss isum iped vbn vbp rf_short slow_q vfil en pd rssi_iv
xbuf vdd vss vfil rssi vbn pd sfbuf
* st4's polarity and window as logic levels, for the sequencer's stuck-chain check
xdet vdd vss o4p o4n lim far vbn en lim_det
* the sequencer's switched supply (the design review, R6): vdd_seq off while en is low; en_seq,
* the logic's enable, falls with en and rises a set delay after the rail is up; the outputs
* clamped to their reset value (0) while en_seq is low
xpwr vdd vss en vdd_seq en_seq os_fast rf_short slow_q rssi_valid seq_pwr
* the wake-up sequencer (SystemVerilog; in simulation through d_cosim) on vdd_seq
xseq vdd_seq vss clk en_seq slow lim far os_fast rf_short slow_q rssi_valid wake_seq
.ends atrelo
