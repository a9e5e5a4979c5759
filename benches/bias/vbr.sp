* vbr: bias alone, en high, on the bench's PTAT/R ibias: the current of one bias unit on the vbr
* line (the rectifiers' tails), read from a unit (w=1u l=8u) outside the cell whose gate is vbr and
* whose drain a source holds at 0.5 V, as a rectifier tail sits
.include ../common/ibias_ptat.inc
vdd vdd 0 {vdd}
ven en 0 {vdd}
* ibias into the cell through a 0 V source that reads it (10 uA at 27 C)
xib ib en vdd ibias_ptat
vib ib ibias 0
xdut vdd 0 ibias en vbn vbp vbr vcm pd bias
* the copy: one bias unit on vbr, its drain at 0.5 V
vcp cp 0 0.5
xmc cp vbr 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
.option method=gear
.control
set num_threads=1
op
let vbr_unit_ua = -i(vcp)*1e6
let ptat_unit_ua = 0.1*i(vib)*1e6
let idd_ua = -i(vdd)*1e6
* the V_BE loop: the OTA holds s on the emitter e; og must sit inside the rails
let loop_mv = (v(xdut.s) - v(xdut.e))*1e3
let vbe_v = v(xdut.e)
let og_v = v(xdut.og)
let vbr_v = v(vbr)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vcm_v = v(vcm)
echo "ptat_unit_ua = $&ptat_unit_ua"
echo "vbe_v = $&vbe_v"
echo "og_v = $&og_v"
echo "loop_mv = $&loop_mv"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbr_v = $&vbr_v"
echo "vcm_v = $&vcm_v"
echo "idd_ua = $&idd_ua"
* a figure only from a settled loop: s within 5 mV of the emitter, og off both rails, en high
if (abs(loop_mv) < 5) & (og_v > 0.05) & (og_v < v(vdd) - 0.05) & (v(pd) < 0.1)
  echo "vbr_unit_ua = $&vbr_unit_ua"
else
  echo "vbr: the V_BE loop did not settle"
end
.endc
.end
