* chain_gain: the drawn core's chain gain at 2 MHz, as chain_ac measures it
* the bias cell and the offset loop are outside the drawn block: their netlists come from build/
.include ../../build/xschem/bias.spice
.include ../../build/xschem/os_loop.spice
.include ../common/chain.inc
* --- source: vsig is the differential EMF (ac 1), 500 ohm a side
vsig sig 0 dc 0 ac 1
Bsp sp 0 V = v(vcm) + 0.5*v(sig)
Bsn sn 0 V = v(vcm) - 0.5*v(sig)
Rsp sp inp 500
Rsn sn inn 500
.control
set num_threads=1
op
let cm_out = 0.5*(v(outp)+v(outn))
let vos_out = v(outp)-v(outn)
let isum_ua = -i(Visum)*1e6
echo "cm_out_v = $&cm_out"
echo "vos_out_v = $&vos_out"
echo "isum0_ua = $&isum_ua"
ac dec 40 1k 1g
let g = db(v(outp)-v(outn))
meas ac g2m find g at=2e6
meas ac gpk max g
let gr = g - gpk
meas ac f3 when gr=-3 fall=1
if (g2m > 0) & (f3 > 1e5)
  let gain_db = g2m
  let f3db_mhz = f3/1e6
  echo "gain_db = $&gain_db"
  echo "f3db_mhz = $&f3db_mhz"
else
  echo "chain_gain: a measurement failed"
end
.endc
.end
