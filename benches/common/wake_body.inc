* Wake transient: the deck sets .param arms (V rms) and ofsv (V) first.
.include block.inc
* en: low for 8 clock cycles (a settled power-down), then high
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
Vslow slow 0 0
* differential peak = rms * sqrt 2; +1 dB at 50 us (a zero crossing of the tone)
Vamp amp 0 PWL(0 {arms*1.41421} 50u {arms*1.41421} 50.001u {arms*1.41421*1.12202})
Vofs ofs 0 {ofsv}
.control
set num_threads=1
save v(xdut.lim) v(rssi) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 70u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt v(xdut.lim) v(rssi) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
