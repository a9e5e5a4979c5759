* typ: the whole block at typical, 100 uV to 31.6 mV rms in 10 dB levels
.include common/block.inc
* en: low for 8 clock cycles (a settled power-down), then high
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
Vslow slow 0 0
Bamp amp 0 V = 1.41421*100e-6*pow(10, min(5, max(0, floor((time-30e-6)/10e-6)+1))/2)
Vofs ofs 0 0
.control
set num_threads=1
save v(rssi) v(amp) v(outp) v(outn) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 80u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata typ.txt v(rssi) v(amp) v(outp) v(outn) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
