* Conformance transient with the input's noise; the deck sets .param ofsv (V in series with inp) first.
.include block.inc
.include noise_in.inc
Ven en_drv 0 PWL(0 0 1u 0 1.001u {vdd})
Vslow slow 0 0
* level k from 30 us + (k-1)*10 us, 100 uV * 10^(k/8) rms, k = 0..20, then 32 mV itself (R9);
* steps fall on zero crossings of the tone
Bamp amp 0 V = 1.41421*min(100e-6*pow(10, max(0, floor((time-30e-6)/10e-6)+1)/8), 32e-3)
Vofs ofs nz {ofsv}
.control
set num_threads=1
* the noise level from a .noise run of this netlist at this corner (R10)
shell python3 $ROOT/scripts/noise_src.py
load nz_level.raw
echo "vn_in_nv = $&vn_in_nv"
echo "vn_in_uv = $&vn_in_uv"
set nz_sigma = "$&nz_sigma"
alter Vnzlev dc = $nz_sigma
save v(nz) v(rssi) v(amp) v(outp) v(outn) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
* at most 5 ns steps: the input's noise is samples 10 ns apart, and with trtol 7 (xtrtol) longer
* steps would cut its corners
tran 5n 240u 0 5n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata conform.txt v(nz) v(rssi) v(amp) v(outp) v(outn) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
