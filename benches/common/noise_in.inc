* Input noise (the block's own, input-referred, and the source's 4kTR), seeded, in series with inp.
* The deck puts its offset source between ofs and nz and its en source on en_drv, and runs
* scripts/noise_src.py before its first analysis (the filesource opens its file then); the
* script sizes the level from a .noise run of the deck's netlist at its corner.
anzf %vd([nzu 0]) nzfile
.model nzfile filesource (file="nz_samples.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
* the level (V a unit sample), set with alter from nz_level.raw
Vnzlev nzlev 0 0
Bnz nzs 0 V = v(nzu)*v(nzlev)
* the .noise run's input
Vnzac nz nzs dc 0 ac 1
* altered to vdd in the .noise run only: its operating point needs the block on
Vnzen en en_drv 0
