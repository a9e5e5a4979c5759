* chain_ac: small-signal gain and bandwidth of the chain with its offset loop closed
.include common/chain.inc
* --- source: vsig is the differential EMF (ac 1), 500 ohm a side
vsig sig 0 dc 0 ac 1
Bsp sp 0 V = v(vcm) + 0.5*v(sig)
Bsn sn 0 V = v(vcm) - 0.5*v(sig)
Rsp sp inp 500
Rsn sn inn 500
.control
set num_threads=1
op
let vcm_v = v(vcm)
let cm_out = 0.5*(v(outp)+v(outn))
let vos_out = v(outp)-v(outn)
let tail1 = v(xcore.xst1.tail)
let idd_ua = -i(vdd)*1e6
let isum_ua = -i(Visum)*1e6
echo "vcm_v = $&vcm_v"
echo "cm_out_v = $&cm_out"
echo "vos_out_v = $&vos_out"
echo "tail1_v = $&tail1"
echo "idd_bench_ua = $&idd_ua"
echo "isum0_ua = $&isum_ua"
ac dec 40 1k 1g
let g = db(v(outp)-v(outn))
* the response for the datasheet's plot (scripts/datasheet.py)
set wr_singlescale
set wr_vecnames
wrdata chain_ac.txt g
meas ac g2m find g at=2e6
meas ac gpk max g
let gr = g - gpk
meas ac fhp when gr=-3 rise=1
meas ac f3 when gr=-3 fall=1
if (g2m > 0) & (f3 > 1e5) & (fhp > 1e3)
  let f3db_mhz = f3/1e6
  let fhp_khz = fhp/1e3
  let gain_db = g2m
  echo "gain_db = $&gain_db"
  echo "f3db_mhz = $&f3db_mhz"
  echo "fhp_khz = $&fhp_khz"
else
  echo "chain_ac: a measurement failed"
end
.endc
.end
