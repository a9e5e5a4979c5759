* wake_slow: enable edge to a valid RSSI in slow mode, 1 mV rms (make wake SPEED=slow)
.param arms=1m
.include common/block.inc
* en: low for 8 clock cycles (a settled power-down), then high; slow high throughout
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
* the 1 dB band: +1 dB at 70 us (a zero crossing of the tone), with slow dropped for 1 us so
* the sequencer reruns the filter short and C_slow follows the step in 24 us, not in the
* slow filter's 5 time constants (100 us); the band is read at 105-110 us
Vslow slow 0 PWL(0 {vdd} 70u {vdd} 70.01u 0 71u 0 71.01u {vdd})
Vamp amp 0 PWL(0 {arms*1.41421} 70u {arms*1.41421} 70.001u {arms*1.41421*1.12202})
Vofs ofs 0 0
.control
set num_threads=1
save v(xdut.lim) v(rssi) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 110u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt v(xdut.lim) v(rssi) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
