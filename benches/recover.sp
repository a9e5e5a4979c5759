* recover: 32 mV rms until 40 us, then 100 uV (+1 dB at 100 us), 5 mV driver offset, fast mode
.include common/block.inc
* en: low for 8 clock cycles (a settled power-down), then high
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
Vslow slow 0 0
Vamp amp 0 PWL(0 {32m*1.41421} 40u {32m*1.41421} 40.001u {100u*1.41421} 100u {100u*1.41421} 100.001u {100u*1.41421*1.12202})
Vofs ofs 0 5m
.control
set num_threads=1
save v(rssi) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 120u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata recover.txt v(rssi) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
