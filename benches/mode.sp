* mode: slow toggled while enabled (the design review, R5), fast mode at 3 mV rms, tt
* slow toggles 0.5, 3, 7.9 and 20 us after the enable edge, each at its own clock phase
* (offsets 37, 81, 12 and 103 ns off the clock's rising edges), so four mode changes inside
* the wake; a fifth at 40 us, after rssi_valid, leaves the block in slow mode to the end.
.param arms=3m ofsv=0
.include common/block.inc
* en: low for 8 clock cycles (a settled power-down), then high
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
* slow: 0 (fast), then up 1.537 us, down 4.081, up 8.912, down 21.103, up 41.059 (1 ns edges)
Vslow slow 0 PWL(0 0 1.537u 0 1.538u {vdd} 4.081u {vdd} 4.082u 0 8.912u 0 8.913u {vdd}
+ 21.103u {vdd} 21.104u 0 41.059u 0 41.060u {vdd})
Vamp amp 0 {arms*1.41421}
Vofs ofs 0 {ofsv}
.control
set num_threads=1
save v(rssi) v(rssi_valid) v(slow) v(xdut.os_fast) v(xdut.slow_q) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 100u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mode.txt v(rssi) v(rssi_valid) v(slow) v(xdut.os_fast) v(xdut.slow_q) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
