* window: lim_det alone, the differential input (sp - sn) at which far switches, by a DC sweep
* about the chain's common mode
.include ../common/ibias_ptat.inc
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the unit current as the bias cell gives it: a tenth of the bench's PTAT/R ibias (1 uA at 27 C)
* into one bias unit (w=1u l=8u) as a diode
xib ib en vdd ibias_ptat
vib ib 0 0
bu vdd vbn I = 0.1*i(vib)
xmb vbn vbn 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
* st4's output common mode as the stage makes it: half its tail (18 units) through a kit R_L
xrl vdd cm 0 rppd w=1u l=80u b=0 m=1
bcm cm 0 I = 1.8*i(vib)
* the differential input vd about that common mode
vd d 0 0
bsp sp 0 V = v(cm) + 0.5*v(d)
bsn sn 0 V = v(cm) - 0.5*v(d)
xdut vdd 0 sp sn lim far vbn en lim_det
.option method=gear
.control
set num_threads=1
op
let vcm = v(cm)
let swing = 2*(v(vdd) - v(cm))
echo "cm_v = $&vcm"
echo "stage_swing_v = $&swing"
dc vd -0.7 0.7 0.001
let half = 0.5*v(vdd)
let f = v(far) - half
let l = v(lim) - half
meas dc fneg when f=0 fall=1
meas dc fpos when f=0 rise=1
meas dc lsw when l=0 cross=1
meas dc fmid find f at=0
meas dc fend1 find f at=-0.7
meas dc fend2 find f at=0.7
if (fend1 > 0) & (fend2 > 0) & (fmid < 0) & (fneg < 0) & (fpos > 0)
  let th_pos_v = fpos
  let th_neg_v = -fneg
  let window_v = th_pos_v
  if th_neg_v < window_v
    let window_v = th_neg_v
  end
  let wide_v = th_pos_v
  if th_neg_v > wide_v
    let wide_v = th_neg_v
  end
  let lim_switch_mv = lsw*1e3
  echo "th_pos_v = $&th_pos_v"
  echo "th_neg_v = $&th_neg_v"
  echo "window_v = $&window_v"
  echo "wide_v = $&wide_v"
  echo "lim_switch_mv = $&lim_switch_mv"
else
  echo "window: far did not switch once on each side"
end
.endc
.end
