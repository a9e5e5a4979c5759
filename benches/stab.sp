* stab: phase margins of the offset loop (os_fast low, high) and of the RSSI floor loop
* Tian's double injection, real loads on both sides: T = (Tv*Ti - 1)/(Tv + Ti + 2),
* Tv = -v(y)/v(x) with V injected, Ti = i(V)/(1 - i(V)) with 1 A into x (x leaves, y returns).
* No block here biases itself (ibias and the logic levels are the bench's): no start-up case.
.include common/ibias_ptat.inc
.include ../spice/lim_core.spice
.include ../build/layout/rssi_iv_brk.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Xib ibin en vdd ibias_ptat
Vib ibin ibias 0
Xbias vdd vss ibias en vbn vbp vbr vcm pd bias

* --- offset loop: the chain and os_loop as in common/chain.inc, opened differentially where
* the aux drains meet st1's loads (x = o1p/o1n, y = dpy/dny)
Vosf os_fast 0 0
Xcore vdd vss inp inn outp outn o1p o1n o4p o4n isum vbn vbr en lim_core
Xos vdd vss o4p o4n dpy dny vbn vbp os_fast en os_loop
Vop o1p dpy dc 0 ac 0
Von o1n dny dc 0 ac 0 180
Iop 0 o1p dc 0 ac 0
Ion 0 o1n dc 0 ac 0 180
Visum isum 0 {vdd-0.45}
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
* the top-level wiring on the chain's nets, as in common/chain.inc (o1p/o1n's on the core's side
* of the opening)
.include ../build/wiring/atrelo_wiring.spice
Xwire vss inp inn outp outn o1p o1n o4p o4n isum vbn vbp vbr vcm pd ibias en os_fast atrelo_wiring_chain
* the driver: 500 ohm a side from vcm, no signal
Bsp sp 0 V = v(vcm)
Bsn sn 0 V = v(vcm)
Rsp sp inp 500
Rsn sn inn 500

* --- floor loop: ideal rectifier currents (k = the rectifiers' unit current on vbr over 1 uA, read
* from one bias unit on vbr with its drain at a tail's level), vsw = isum/k in uA
Xmku ku vbr 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
Vku ku 0 0.45
Vrf rf_short 0 0
Vsq slow_q 0 0
Vsw sw 0 8
* the real cell, closed
Bisr isr 0 I = -v(sw)*i(Vku)
Bipr ipr 0 I = -0.72*i(Vku)
Iacr isr 0 dc 0 ac 0
Xfl vdd vss isr ipr vbn vbp rf_short slow_q vfr en pd rssi_iv
Xbfr vdd vss vfr outr vbn pd sfbuf
Rlr outr 0 100k
Clr outr 0 2p
* the copy, opened at the replica XMrp's gate (x = rpg, y = flb). Both returns from fx to flr
* (the shunt XMsh and the Miller XCc) pass this gate; opened at XMsh's gate instead, the loop
* flr -> XMrp -> fx -> XCc -> flr, which is positive, would stay closed.
Bisb isb 0 I = -v(sw)*i(Vku)
Bipb ipb 0 I = -0.72*i(Vku)
Iacb isb 0 dc 0 ac 0
Xbk vdd vss isb ipb vbn vbp rf_short slow_q vfb en pd flb rpg rssi_iv_brk
Vfl rpg flb dc 0 ac 0
Ifl 0 rpg dc 0 ac 0
Xbfb vdd vss vfb outb vbn pd sfbuf
Rlb outb 0 100k
Clb outb 0 2p

* the aux pair's, its return's and its tail's Vdsat: kit devices of their sizes held at their
* node voltages by ideal sources (a drawn cell's extracted devices are renumbered, so their
* own can't be probed)
Erd rd 0 o1p 0 1
Erg rg 0 xos.fp 0 1
Ers rs 0 xos.sa1 0 1
Erb rb 0 vbp 0 1
Ert rt 0 vbn 0 1
Erv rv 0 vdd 0 1
Xmar rd rg rs 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Xmrr rd rb rv rv sg13_lv_pmos w=3u l=2u ng=3 m=1
Xmtr rs rt 0 0 sg13_lv_nmos w=3u l=8u ng=3 m=1
* the floor loop's sink, shunt, replica and PMOS mirror output in the drawn rssi_iv, the same way
Efx ffx 0 xfl.fx 0 1
Efl ffl 0 xfl.flr 0 1
Efa ffa 0 xfl.fa 0 1
Efs ffs 0 xfl.frs 0 1
Xmskr ffx rt 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
Xmshr ffl ffx 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
Xmrpr ffa ffl ffs 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xmpbr ffx ffa rv rv sg13_lv_pmos w=2u l=2u ng=1 m=1

.control
set num_threads=1
* (each analysis opens a new plot, so what outlives one is kept in variables)

* --- operating point (os_fast low, isum 8 uA*k, rf_short and slow_q low)
op
let vd = v(vdd)
set vdv = "$&vd"
let ib_ua = i(Vib)*1e6
let o4_mv = (v(o4p)-v(o4n))*1e3
let o1_cm = 0.5*(v(o1p)+v(o1n))
let fp_v = v(xos.fp)
let ma_m = v(o1p) - v(xos.sa1) - @n.xmar.nsg13_lv_nmos[vdss]
let mr_m = vd - v(o1p) - @n.xmrr.nsg13_lv_pmos[vdss]
let mt_m = v(xos.sa1) - @n.xmtr.nsg13_lv_nmos[vdss]
echo "ibias_ua = $&ib_ua"
echo "os_o4_offset_mv = $&o4_mv"
echo "os_o1_cm_v = $&o1_cm"
echo "os_fp_v = $&fp_v"
echo "os_aux_sat_v = $&ma_m"
echo "os_return_sat_v = $&mr_m"
echo "os_tail_sat_v = $&mt_m"

* --- the cases: 0, 1 offset loop (os_fast low, high); 2..13 floor loop
*     (index - 2 = 6*rf_short + 3*slow_q + isum step: no input, mid range, full drive)
set nfo = 0
set nff = 0
set fpm = 1000
set ffc = 0
set ft0 = 1000
set fecp = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let vd = $vdv
  if $c < 2
    let osv = $c*vd
    alter Vosf dc = $&osv
    alter Vrf dc = 0
    alter Vsq dc = 0
    alter Vsw dc = 8
  else
    let m = $c - 2
    let rfv = floor(m/6)
    let sqv = floor((m - 6*rfv)/3)
    let iwi = m - 6*rfv - 3*sqv
    let iwv = 4.32
    set iwn = lo
    if iwi = 1
      let iwv = 8
      set iwn = mid
    end
    if iwi = 2
      let iwv = 12
      set iwn = hi
    end
    let rfl = rfv*vd
    let sql = sqv*vd
    alter Vosf dc = 0
    alter Vrf dc = $&rfl
    alter Vsq dc = $&sql
    alter Vsw dc = $&iwv
    set cname = rf{$&rfv}_slow{$&sqv}_{$iwn}
  end
  * the operating point of this case
  op
  if $c < 2
    * the loop must hold st4 near balance, or the chain sits latched and T means nothing
    let o4 = abs(v(o4p) - v(o4n))*1e3
    if o4 > 10
      echo "stab: st4's outputs are $&o4 mV apart: the offset loop is not regulating (case $c)"
      let nf = $nfo + 1
      set nfo = "$&nf"
    end
  end
  if $c >= 2
    let vd = $vdv
    let dmax = abs(v(xfl.flr) - v(flb))*1e3
    let d2 = abs(v(xfl.fx) - v(xbk.fx))*1e3
    let d3 = abs(v(xfl.niv) - v(xbk.niv))*1e3
    if d2 > dmax
      let dmax = d2
    end
    if d3 > dmax
      let dmax = d3
    end
    let skm = v(xfl.fx) - @n.xmskr.nsg13_lv_nmos[vdss]
    let shm = v(xfl.flr) - @n.xmshr.nsg13_lv_nmos[vdss]
    let rpm = v(xfl.fa) - v(xfl.frs) - @n.xmrpr.nsg13_lv_nmos[vdss]
    let pbm = vd - v(xfl.fx) - @n.xmpbr.nsg13_lv_pmos[vdss]
    let flrv = v(xfl.flr)
    let fxv = v(xfl.fx)
    echo "floor_{$cname}_flr_v = $&flrv"
    echo "floor_{$cname}_fx_v = $&fxv"
    echo "floor_{$cname}_sink_sat_v = $&skm"
    echo "floor_{$cname}_shunt_sat_v = $&shm"
    echo "floor_{$cname}_replica_sat_v = $&rpm"
    echo "floor_{$cname}_mirror_sat_v = $&pbm"
    if dmax > 0.01
      echo "stab: the floor's copy differs from rssi_iv at DC in case $cname ($&dmax mV)"
      let nf = $nff + 1
      set nff = "$&nf"
    end
  end
  * run 1: voltage injected at the break
  if $c < 2
    alter Vop acmag = 1
    alter Von acmag = 1
  else
    alter Vfl acmag = 1
  end
  ac dec 40 1 1g
  set p1 = $curplot
  if $c < 2
    alter Vop acmag = 0
    alter Von acmag = 0
    alter Iop acmag = 1
    alter Ion acmag = 1
  else
    alter Vfl acmag = 0
    alter Ifl acmag = 1
  end
  * run 2: current injected at the break
  ac dec 40 1 1g
  set p2 = $curplot
  if $c < 2
    alter Iop acmag = 0
    alter Ion acmag = 0
    let tv = -({$p1}.v(dpy) - {$p1}.v(dny))/({$p1}.v(o1p) - {$p1}.v(o1n))
    let id = 0.5*(i(Vop) - i(Von))
  else
    alter Ifl acmag = 0
    let tv = -{$p1}.v(flb)/{$p1}.v(rpg)
    let id = i(Vfl)
  end
  let ti = id/(1 - id)
  let t = (tv*ti - 1)/(tv + ti + 2)
  * phase unwrapped from the lowest frequency, where it is taken in (-270, 90] degrees: a
  * loop that is positive at DC starts near -180 and so reads a negative margin
  let tdb = db(t)
  let tph = cph(t)*180/pi
  if tph[0] > 90
    let tph = tph - 360
  end
  let fr = real(frequency)
  let n = length(fr)
  * margin 180 + phase at every unity crossing (interpolated in log f), the least kept; no
  * crossing prints no margin. Gain margin where the phase falls through -180 under unity
  let pm = 1000
  let fc = 0
  let ncr = 0
  let gm = 1000
  let i = 0
  while i < n - 1
    let a0 = tdb[i]
    let a1 = tdb[i+1]
    if (a0 >= 0 & a1 < 0) | (a0 < 0 & a1 >= 0)
      let u = a0/(a0 - a1)
      let pmi = 180 + tph[i] + u*(tph[i+1] - tph[i])
      let ncr = ncr + 1
      if pmi < pm
        let pm = pmi
        let fc = fr[i]*(fr[i+1]/fr[i])^u
      end
    end
    if (tph[i] > -180) & (tph[i+1] <= -180) & (a0 < 0)
      if -a0 < gm
        let gm = -a0
      end
    end
    let i = i + 1
  end
  let t0 = tdb[0]
  if ncr < 1
    echo "stab: no unity crossing of the loop gain in case $c"
    if $c < 2
      let nf = $nfo + 1
      set nfo = "$&nf"
    else
      let nf = $nff + 1
      set nff = "$&nf"
    end
  end
  * the offset loop's closed-loop high-pass corner that T predicts, as chain_ac takes it:
  * |1/(1 + T)| rising through 3 dB under its peak. The chain's own roll-off is left out,
  * which reads the sped-up corner about 10% high (its response peaks near 4 MHz)
  if $c < 2
    let sdb = db(1/(1 + t))
    let sdb = sdb - vecmax(sdb)
    let fhp = 0
    let i = 0
    while i < n - 1
      if (sdb[i] < -3) & (sdb[i+1] >= -3) & (fhp = 0)
        let u = (-3 - sdb[i])/(sdb[i+1] - sdb[i])
        let fhp = fr[i]*(fr[i+1]/fr[i])^u
      end
      let i = i + 1
    end
    let fhk = fhp/1e3
    if $c = 0
      echo "os_fhp_pred_khz = $&fhk"
    else
      echo "os_fast_fhp_pred_khz = $&fhk"
    end
  end
  if $c = 0
    let fck = fc/1e3
    echo "os_t0_db = $&t0"
    echo "os_fc_khz = $&fck"
    if gm < 1000
      echo "os_gm_db = $&gm"
    end
    set os_pm = "$&pm"
  end
  if $c = 1
    let fcm = fc/1e6
    echo "os_fast_t0_db = $&t0"
    echo "os_fast_fc_mhz = $&fcm"
    if gm < 1000
      echo "os_fast_gm_db = $&gm"
    end
    set os_fast_pm = "$&pm"
  end
  if $c >= 2
    let fcm = fc/1e6
    echo "floor_{$cname}_t0_db = $&t0"
    echo "floor_{$cname}_fc_mhz = $&fcm"
    if gm < 1000
      echo "floor_{$cname}_gm_db = $&gm"
    end
    echo "floor_{$cname}_pm_deg = $&pm"
    let best = $fpm
    if pm < best
      set fpm = "$&pm"
      set ffc = "$&fcm"
    end
    let best = $ft0
    if t0 < best
      set ft0 = "$&t0"
    end
    * run 3: the same small current on isum into the cell and into its copy, both closed: a
    * copy that no longer matches rssi_iv voids the floor margin (renew rssi_iv_brk.inc)
    alter Iacr acmag = 1
    alter Iacb acmag = 1
    ac dec 40 1 1g
    set p3 = $curplot
    alter Iacr acmag = 0
    alter Iacb acmag = 0
    let ecp = vecmax(mag(v(xfl.flr)/v(flb) - 1))
    let e2 = vecmax(mag(v(xfl.fx)/v(xbk.fx) - 1))
    let e3 = vecmax(mag(v(vfr)/v(vfb) - 1))
    if e2 > ecp
      let ecp = e2
    end
    if e3 > ecp
      let ecp = e3
    end
    let ecp = 100*ecp
    let best = $fecp
    if ecp > best
      set fecp = "$&ecp"
    end
    if ecp > 1
      echo "stab: the floor's copy differs from rssi_iv in its closed-loop response in case $cname ($&ecp %)"
      let nf = $nff + 1
      set nff = "$&nf"
    end
    destroy $p3
  end
  destroy $p1 $p2
end

* --- figures
echo "floor_fc_mhz = $ffc"
echo "floor_t0_min_db = $ft0"
echo "floor_copy_err_pct = $fecp"
let nf = $nfo
if nf > 0
  echo "stab: the offset loop's checks failed: no offset-loop margin printed"
else
  echo "os_pm_deg = $os_pm"
  echo "os_fast_pm_deg = $os_fast_pm"
end
let nf = $nff
if nf > 0
  echo "stab: $&nf floor check(s) failed: no floor margin printed"
else
  echo "floor_pm_deg = $fpm"
end
.endc
.end
