* pedestal: lim_rep alone at zero input, its output current (the pedestal) over its tails' current
.include ../common/ibias_ptat.inc
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the unit current as the bias cell gives it: a tenth of the bench's PTAT/R ibias (1 uA at 27 C)
* into one bias unit (w=1u l=8u) as a diode, for vbr
xib ib en vdd ibias_ptat
vib ib 0 0
bu vdd vbr I = 0.1*i(vib)
xmb vbr vbr 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
* the chain's common mode as a stage makes it: half its tail (18 units) through a kit R_L
xrl vdd vcm 0 rppd w=1u l=80u b=0 m=1
bcm vcm 0 I = 1.8*i(vib)
* the pedestal node held where rssi_iv's PMOS diode holds it, about vdd - 0.45 V
viped iped 0 {vdd-0.45}
* the cell's vss through a 0 V source: what it carries is the two tails' current
vss vss 0 0
xdut vdd vss vcm iped vbr en lim_rep
.option method=gear
.control
set num_threads=1
op
let unit_ua = 0.1*i(vib)*1e6
let iped_ua = -i(viped)*1e6
let itail_ua = i(vss)*1e6
let vcm_v = v(vcm)
let vbr_v = v(vbr)
echo "unit_ua = $&unit_ua"
echo "vcm_v = $&vcm_v"
echo "vbr_v = $&vbr_v"
echo "iped_ua = $&iped_ua"
echo "itail_ua = $&itail_ua"
if (iped_ua > 0) & (itail_ua > 0)
  let iped_ratio = iped_ua/itail_ua
  let tail_per_unit = itail_ua/(4*unit_ua)
  echo "tail_per_unit = $&tail_per_unit"
  echo "iped_ratio = $&iped_ratio"
else
  echo "pedestal: no current in the replica"
end
.endc
.end
