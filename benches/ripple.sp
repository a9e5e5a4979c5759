* ripple: slow-mode RSSI ripple at 3 mV rms over the local slope
.include common/block.inc
* en: low for 8 clock cycles (a settled power-down), then high
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
.param arms=3m
Vslow slow 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 51u 0 51.01u {vdd} 90u {vdd} 90.01u 0 91u 0 91.01u {vdd})
* -1.25 dB = x0.8660, +1.25 dB = x1.1548
Vamp amp 0 PWL(0 {arms*1.41421} 50u {arms*1.41421} 50.001u {arms*1.41421*0.86596} 90u {arms*1.41421*0.86596} 90.001u {arms*1.41421*1.15478})
Vofs ofs 0 0
.control
set num_threads=1
save v(rssi) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 130u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ripple.txt v(rssi) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
