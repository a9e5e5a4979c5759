* filter_tau: the offset loop's filter on the drawn cell alone, speed-up off (os_fast low):
* its differential time constant 2RC from the -3 dB point of (fp - fn) / (sp - sn)
.include ../../build/xschem/os_loop.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vosf os_fast 0 0
* gate lines: 3 uA into diode-connected copies of the tails' and the returns' unit fingers
Ibn vdd vbn 3u
XMbn vbn vbn 0 0 sg13_lv_nmos w=3u l=8u ng=3 m=1
Ibp vbp 0 3u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=3u l=2u ng=3 m=1
* st4's outputs drive sp/sn at their common mode (0.3 V under vdd, as in the chain);
* st1's loads hold dp/dn there too
vsig sig 0 dc 0 ac 1
Bsp sp 0 V = {vdd-0.3} + 0.5*v(sig)
Bsn sn 0 V = {vdd-0.3} - 0.5*v(sig)
Vdp dp 0 {vdd-0.3}
Vdn dn 0 {vdd-0.3}
Xdut vdd vss sp sn dp dn vbn vbp os_fast en os_loop
.control
set num_threads=1
op
let vf_cm = 0.5*(v(xdut.fp)+v(xdut.fn))
echo "fp_cm_v = $&vf_cm"
ac dec 200 1 100k
let g = db(v(xdut.fp)-v(xdut.fn))
meas ac g0 find g at=1
let gr = g - g0
meas ac f3 when gr=-3 fall=1
if (abs(g0) < 0.1) & (f3 > 10)
  let tau2_us = 1e6/(2*pi*f3)
  echo "f3db_hz = $&f3"
  echo "tau2_us = $&tau2_us"
else
  echo "filter_tau: a measurement failed"
end
.endc
.end
