* offset_sweep: RSSI error at 100 uV rms against the driver's DC offset, 0 to 12 mV (R2)
.include common/block.inc
Vslow slow 0 0
* One wake a point: en low for 1 us at the start of each 22 us segment, the offset set while
* it is low; the RSSI is read over the segment's 17-21 us. Offsets (mV): 0 2 4 5 6 7.4 8 10 12,
* then 0 again at +1 dB, whose difference from the first sets the 1 dB band.
.param ts=22u
Ven en 0 PWL(0 0 1u 0 1.001u {vdd}
+ 22u {vdd} 22.001u 0 23u 0 23.001u {vdd}  44u {vdd} 44.001u 0 45u 0 45.001u {vdd}
+ 66u {vdd} 66.001u 0 67u 0 67.001u {vdd}  88u {vdd} 88.001u 0 89u 0 89.001u {vdd}
+ 110u {vdd} 110.001u 0 111u 0 111.001u {vdd}  132u {vdd} 132.001u 0 133u 0 133.001u {vdd}
+ 154u {vdd} 154.001u 0 155u 0 155.001u {vdd}  176u {vdd} 176.001u 0 177u 0 177.001u {vdd}
+ 198u {vdd} 198.001u 0 199u 0 199.001u {vdd})
Vofs ofs 0 PWL(0 0 22.5u 0 22.501u 2m 44.5u 2m 44.501u 4m 66.5u 4m 66.501u 5m 88.5u 5m 88.501u 6m
+ 110.5u 6m 110.501u 7.4m 132.5u 7.4m 132.501u 8m 154.5u 8m 154.501u 10m 176.5u 10m 176.501u 12m
+ 198.5u 12m 198.501u 0)
Vamp amp 0 PWL(0 141.421u 198.5u 141.421u 198.501u 158.678u)
.control
set num_threads=1
save v(rssi) v(ofs) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 220u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata offset_sweep.txt v(rssi) v(ofs) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
