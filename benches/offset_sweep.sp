* offset_sweep: RSSI error at 100 uV rms against driver offset swept 0 to 12 mV (R2)
.include common/block.inc
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
Vslow slow 0 0
* 100 uV rms; +1 dB over 40-50 us sets the 1 dB band; the offset ramps 0.05 mV/us from 60 us,
* slow against the loop's ~1 us, so each point is the settled (DC) residual
Vamp amp 0 PWL(0 141.421u 40u 141.421u 40.001u 158.678u 50u 158.678u 50.001u 141.421u)
Vofs ofs 0 PWL(0 0 60u 0 300u 12m)
.control
set num_threads=1
save v(rssi) v(ofs) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 300u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata offset_sweep.txt v(rssi) v(ofs) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
