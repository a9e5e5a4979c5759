* Conformance transient; the deck sets .param ofsv (V in series with inp) first.
.include block.inc
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
Vslow slow 0 0
* level k from 30 us + (k-1)*10 us, 100 uV * 10^(k/8) rms, k = 0..20, then 32 mV itself (R9);
* steps fall on zero crossings of the tone
Bamp amp 0 V = 1.41421*min(100e-6*pow(10, max(0, floor((time-30e-6)/10e-6)+1)/8), 32e-3)
Vofs ofs 0 {ofsv}
.control
set num_threads=1
save v(rssi) v(amp) v(outp) v(outn) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 240u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata conform.txt v(rssi) v(amp) v(outp) v(outn) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
