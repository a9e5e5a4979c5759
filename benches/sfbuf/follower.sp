* follower: sfbuf alone, its level shift and small-signal gain at mid-range, on the rssi pin's load
.include ../common/ibias_ptat.inc
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the unit current as the bias cell gives it: a tenth of the bench's PTAT/R ibias (1 uA at 27 C)
* into one bias unit (w=1u l=8u) as a diode
xib ib en vdd ibias_ptat
vib ib 0 0
bu vdd vbn I = 0.1*i(vib)
xmb vbn vbn 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
vpd pd 0 0
* input at mid-range of the filter node (about 0.6 V), ac 1 for the gain
vin in 0 dc 0.6 ac 1
xdut vdd 0 in out vbn pd sfbuf
* the rssi pin's load, as the architecture budgets it
rload out 0 100k
cload out 0 2p
.option method=gear
.control
set num_threads=1
op
let shift = v(in) - v(out)
let unit_ua = 0.1*i(vib)*1e6
let ifol_ua = -i(vdd)*1e6 - unit_ua
echo "out_v = $&v(out)"
echo "level_shift_v = $&shift"
echo "unit_ua = $&unit_ua"
echo "follower_ua = $&ifol_ua"
ac dec 20 1k 100meg
let g = mag(v(out))
meas ac g1k find g at=1e3
let gdb = db(v(out)) - db(g1k)
meas ac f3 when gdb=-3 fall=1
if (g1k > 0) & (g1k < 1.5) & (f3 > 1e4)
  let gain = g1k
  let f3db_mhz = f3/1e6
  echo "gain = $&gain"
  echo "f3db_mhz = $&f3db_mhz"
else
  echo "follower: a measurement failed"
end
* the gain over the pin's range: dc sweep of the input, slope at 0.45, 0.6 and 0.75 V
dc vin 0.3 0.9 0.005
let dv = deriv(v(out))
meas dc g045 find dv at=0.45
meas dc g075 find dv at=0.75
echo "gain_045 = $&g045"
echo "gain_075 = $&g075"
.endc
.end
