* conform: RSSI log conformance (specification row rssi_conformance), fast mode.
* From a settled power-down the real sequencer wakes the block at 100 uV rms; from 30 us
* the input steps up every 10 us by 2.5 dB, 22 levels: 100 uV * 10^(k/8), k = 0..20
* (to 31.6 mV), then 32 mV itself (design review R9). Steps fall on zero crossings of the
* tone. The post script takes each level's RSSI as its mean over the level's last 5 us,
* checks it drifted < 0.05 dB over those 5 us (design review R8: else the figure fails),
* fits a straight line in dB and prints err_db and slope_mv_db.
* The input is noiseless: noise in the conformance input is the second issue's (R10).
.include common/block.inc
* en: low for 8 clock cycles (a settled power-down), then high
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
Vslow slow 0 0
* level k from 30 us + (k-1)*10 us; peak = rms * sqrt 2; the last level is 32 mV rms
Bamp amp 0 V = 1.41421*min(100e-6*pow(10, max(0, floor((time-30e-6)/10e-6)+1)/8), 32e-3)
Vofs ofs 0 0
.control
set num_threads=1
save v(rssi) v(amp) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 240u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata conform.txt v(rssi) v(amp) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
