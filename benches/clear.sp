* clear: a quiet channel, no tone, noise and ofsv of driver offset at the input, fast mode
.param ofsv=5m
.include common/block.inc
.include common/noise_in.inc
* a quiet channel: the noise is its only drive, and at the block's reltol (3e-4) the steps grew
* past the noise's samples (played 0.088 to 0.108 rms off them, over the post's 0.1, in the
* clean-clone CI run of commit 65b230c); at 1e-4 they were 0.062 to 0.072 off
.option reltol=1e-4
* en: low for 8 clock cycles (a settled power-down), then high
Ven en_drv 0 PWL(0 0 1u 0 1.001u {vdd})
Vslow slow 0 0
Vamp amp 0 0
Vofs ofs nz {ofsv}
.control
set num_threads=1
* the noise level from a .noise run of this netlist at this corner
shell python3 $ROOT/scripts/noise_src.py
load nz_level.raw
echo "vn_in_nv = $&vn_in_nv"
echo "vn_in_uv = $&vn_in_uv"
echo "o4_noise_mv = $&o4_noise_mv"
set nz_sigma = "$&nz_sigma"
alter Vnzlev dc = $nz_sigma
save v(nz) v(xdut.lim) v(xdut.far) v(xdut.os_fast) v(xdut.o4p) v(xdut.o4n) v(xdut.xos.fp) v(xdut.xos.fn) v(rssi) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
* trtol 1, as ngspice sets it for a circuit with XSPICE devices: the block's configuration keeps
* 7 (xtrtol), under which this quiet channel's noise played 0.126 rms off its samples with 5 ns
* steps, 0.109 with 2.5 ns, and 0.107 with trtol 3 (scratch runs at tt, 2026-12-24 17:00 UTC)
set xtrtol=1
tran 5n 131u 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clear.txt v(nz) v(xdut.lim) v(xdut.far) v(xdut.os_fast) v(xdut.o4p) v(xdut.o4n) v(xdut.xos.fp) v(xdut.xos.fn) v(rssi) v(rssi_valid) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
