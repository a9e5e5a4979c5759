* noise_check: the input-noise source against .noise, rms over the chain's band
.include common/block.inc
.include common/noise_in.inc
* the block powered down: it is the .noise run's subject only
Ven en_drv 0 0
Vslow slow 0 0
Vamp amp 0 0
Vofs ofs nz 0
.control
set num_threads=1
shell python3 $ROOT/scripts/noise_src.py
load nz_level.raw
set nz_sigma = "$&nz_sigma"
alter Vnzlev dc = $nz_sigma
save v(nz)
* at most 5 ns steps: the noise is samples 10 ns apart, and with trtol 7 (xtrtol) longer steps
* would cut its corners
tran 2.5n 100u 0 5n
linearize v(nz)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata nz_check.txt v(nz)
.endc
.end
