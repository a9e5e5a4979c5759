* iv_gain: rssi_iv alone, its DC transresistance from isum to vfil at mid-range
.include ../common/ibias_ptat.inc
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the unit current as the bias cell gives it: a tenth of the bench's PTAT/R ibias (1 uA at 27 C)
xib ib en vdd ibias_ptat
vib ib 0 0
* vbn: one NMOS bias unit (w=1u l=8u) as a diode on the unit current
bun vdd vbn I = 0.1*i(vib)
xmbn vbn vbn 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
* vbp: one PMOS bias unit (w=1u l=2u) as a diode carrying the unit current
bup vbp 0 I = 0.1*i(vib)
xmbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
* on, fast mode, R_f not shorted
vpd pd 0 0
vrf rf_short 0 0
vsq slow_q 0 0
* ideal rectifier currents drawn out of isum and iped, scaled by k = ibias/10 uA as the
* rectifiers' are (as benches/rssi_dc.sp): vsw = isum/k in uA, 5.9 at 100 uV rms to 11.5 with
* every rectifier at full drive; one rectifier's no-input current 0.655 uA for the pedestal
vsw sw 0 8.7
bisum isum 0 I = v(sw)*1e-6*i(vib)/10e-6
biped iped 0 I = 0.655e-6*i(vib)/10e-6
xdut vdd 0 isum iped vbn vbp rf_short slow_q vfil en pd rssi_iv
.option method=gear
.control
set num_threads=1
op
let kua = i(vib)*1e5
echo "unit_ua = $&kua"
echo "vfil_mid_v = $&v(vfil)"
* mid-range: isum from 8.2 to 9.2 uA*k (swept a step past each end), the slope of vfil against the current drawn from isum
dc vsw 8.1 9.3 0.1
let k = i(vib)[0]/10e-6
meas dc v_lo find v(vfil) at=8.2
meas dc v_hi find v(vfil) at=9.2
if (v_hi > v_lo) & (v_lo > 0) & (k > 0)
  let rt_mv_ua = (v_hi - v_lo)/(1.0*k)*1e3
  echo "rt_mv_ua = $&rt_mv_ua"
else
  echo "iv_gain: the sweep did not give a rising vfil"
end
* the whole range, 100 uV to full drive: the end-to-end slope and the deviation from it
dc vsw 5.8 11.6 0.1
meas dc w_lo find v(vfil) at=5.9
meas dc w_hi find v(vfil) at=11.5
let k = i(vib)[0]/10e-6
let rt_wide = (w_hi - w_lo)/(5.6*k)*1e3
echo "rt_wide_mv_ua = $&rt_wide"
echo "vfil_lo_v = $&w_lo"
echo "vfil_hi_v = $&w_hi"
.endc
.end
