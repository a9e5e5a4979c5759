* rssi_dc: rssi_iv and sfbuf from ideal rectifier currents over the isum range (R1)
.include common/ibias_ptat.inc
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the block's bias cell from the bench's PTAT/R current; vib reads ibias
vddb vddb 0 {vdd}
xib ibin en vddb ibias_ptat
vib ibin ibias 0
xbias vdd 0 ibias en vbn vbp vbr vcm pd bias
* the rectifiers' unit current: one bias unit on vbr, its drain at a tail's level; vku reads it
* for the scale k (the rectifiers' tails are units on vbr: V_BE/R with PTAT/R, not PTAT alone)
xmku ku vbr 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
vku ku 0 0.45
* logic levels: fast mode, filter resistor not shorted
vrf rf_short 0 0
vsq slow_q 0 0
* ideal rectifier currents (drawn out of the isum and iped nodes), scaled by k = the unit current
* on vbr over 1 uA, as the rectifiers' are; vsw = isum/k in uA. From lim_core's DC transfer at tt (rectifier units 0.9/2):
* one rectifier's no-input current 0.655 uA (pedestal 3.93), 5.9 at 100 uV rms, 11.5 with every
* rectifier at full drive; 12 is the headroom case
vsw sw 0 3.93
bisum isum 0 I = -v(sw)*i(vku)
biped iped 0 I = -0.655*i(vku)
xdut vdd 0 isum iped vbn vbp rf_short slow_q vfil en pd rssi_iv
xbuf vdd 0 vfil out vbn pd sfbuf
rload out 0 100k
cload out 0 2p
* the Vdsat of the isum mirror's output, the pedestal sink, the follower and its tail: kit devices of
* their sizes held at their node voltages by ideal sources (a drawn cell's extracted devices are
* renumbered, so their own can't be probed)
ems2g rmsg 0 isum 0 1
ems2d rmsd 0 xdut.niv 0 1
emn2g rmng 0 xdut.ped 0 1
xms2r rmsd rmsg rvd rvd sg13_lv_pmos w=192u l=4u ng=48 m=1
xmn2r rmsd rmng 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
* the replica mirror on its own supply, out of the block current idd_blocks_ua
vrv rvd 0 {vdd}
efd rfd 0 xbuf.vd 0 1
efg rfg 0 vfil 0 1
efs rfs 0 out 0 1
etg rtg 0 vbn 0 1
xmfr rfd rfg rfs 0 sg13_lv_nmos w=20u l=1u ng=10 m=1
xmtr rfs rtg 0 0 sg13_lv_nmos w=10u l=8u ng=10 m=1
.option method=gear reltol=1e-4
.control
set num_threads=1
* operating point at the 32 mV current (12 uA*k)
alter vsw dc = 12
op
let k = -i(vku)/1e-6
let kua = i(vib)*1e6
let unit = k
echo "ibias_ua = $&kua"
echo "vbr_unit_ua = $&unit"
let vd = v(vdd)
let m_mir = vd - v(xdut.niv) - @n.xms2r.nsg13_lv_pmos[vdss]
let m_ped = v(xdut.niv) - @n.xmn2r.nsg13_lv_nmos[vdss]
let m_fol = v(xbuf.vd) - v(out) - @n.xmfr.nsg13_lv_nmos[vdss]
let m_tail = v(out) - @n.xmtr.nsg13_lv_nmos[vdss]
echo "top_mirror_margin_v = $&m_mir"
echo "top_ped_margin_v = $&m_ped"
echo "top_follower_margin_v = $&m_fol"
echo "top_tail_margin_v = $&m_tail"
let tm = m_mir
if m_ped < tm
  let tm = m_ped
end
if m_fol < tm
  let tm = m_fol
end
if m_tail < tm
  let tm = m_tail
end
echo "top_margin_v = $&tm"
let top_pin = v(out)
let top_niv = v(xdut.niv)
let top_flr = v(xdut.flr)
echo "top_pin_v = $&top_pin"
echo "top_niv_v = $&top_niv"
echo "top_flr_v = $&top_flr"
* operating point at the 100 uV current (5.9 uA*k): the floor
alter vsw dc = 5.9
op
let fl = v(out)
let flr1 = v(xdut.flr)
echo "floor_v = $&fl"
echo "floor_flr_v = $&flr1"
* no-input operating point: block supply current (isum/iped excluded: the rectifiers' own)
alter vsw dc = 3.93
op
let k = -i(vku)/1e-6
let idd = (-i(vdd) - 3.93e-6*k - 0.655e-6*k)*1e6
let p0 = v(out)
echo "idd_blocks_ua = $&idd"
echo "pin_noinput_v = $&p0"
* sweep over the 100 uV to 32 mV currents: line fit and bow
dc vsw 5.9 12 0.1
let k = -i(vku)[0]/1e-6
let x = v(sw)*k
let y = v(out)
let mx = mean(x)
let my = mean(y)
let sl = (mean(x*y) - mx*my)/(mean(x*x) - mx*mx)
let dev = y - (my + sl*(x - mx))
let bow = vecmax(abs(dev))*1e3
let slope = sl*1e3
let fl_span = (vecmax(v(xdut.flr)) - vecmin(v(xdut.flr)))*1e3
echo "slope_mv_ua = $&slope"
echo "bow_mv = $&bow"
echo "flr_move_mv = $&fl_span"
.endc
.end
