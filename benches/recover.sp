* recover: the RSSI after a strong signal ends, with the driver's offset (second review of
* the plan, case 2). 5 mV DC in series with inp; from a settled power-down the block wakes
* at 32 mV rms; at 40 us the input drops to 100 uV rms; at 100 us it steps by +1 dB, which
* sets the 1 dB band around the 100 uV level (read over 90-100 us). The post script prints
* blocked_us: from 5 us after the drop (the fast filter's own settling), the time
* rssi_valid is high while the RSSI is outside that band; invalid_us: the same from the
* drop itself; recover_us: the drop to the last time the RSSI was outside the band.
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
