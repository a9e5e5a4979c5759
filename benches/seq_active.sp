* seq_active: the routed sequencer at transistor level (the flow's netlist on the kit's
* standard-cell transistors) on vdd_seq through seq_pwr, at tt. Two transients:
*  ph=0, a wake from power-down: the op has en low and the rail off (vdd_seq at leakage level,
*    every flop reset); en rises at 0.1 us; en_seq's delay with the logic on its pin and the
*    rail charging; the release, the load of the counts and two cycles of the wake's counting
*    (os_cnt, rf_cnt); en falls at 0.95 us.
*  ph=1, from the valid state: the op has en high, the rail up and every flop where a finished
*    fast wake leaves it (.ic below: rssi_valid high, os_fast, rf_short and slow_q low); three
*    cycles with lim toggling at 2 MHz, then en falls at 0.35 us (design review R4).
* Figures: en_seq's delay, the rail's lead over en_seq, the rail's droop while the clock runs
* (both transients), rssi_valid's fall after en.
* Inputs have 0.1 ns edges and every node 0.1 fF to ground (cshunt): without them ngspice stopped
* with 'timestep too small' (the project's design failures, the gate-level sequencer).
.include ../spice/wake_seq_gates.spice
.param ph=0
.param tfall={0.95u-ph*0.6u}
Vdd vdd 0 {vdd}
Vss vss 0 0
* en: low then rising at 0.1 us (ph=0) or high from the start (ph=1); falling at tfall, in the
* clock's low half, away from its edges
Ven en 0 PWL(0 {ph*vdd} 100n {ph*vdd} 100.1n {vdd} {tfall} {vdd} {tfall+0.1n} 0)
* the 8 MHz clock, rising at 0, 125 ns, ...; lim as an IF tone at 2 MHz; slow and far low
Vclk clk 0 PULSE(0 {vdd} 0 0.1n 0.1n 62.4n 125n)
Vlim lim 0 PULSE(0 {vdd} 30n 0.1n 0.1n 249.9n 500n)
Vslow slow 0 0
Vfar far 0 0
Xpwr vdd vss en vdd_seq en_seq os_fast rf_short slow_q rssi_valid seq_pwr
Xseq vdd_seq vss clk en_seq slow lim far os_fast rf_short slow_q rssi_valid wake_seq
* the outputs' loads in the block: an inverter's gate and its wire each
Co1 os_fast 0 5f
Co2 rf_short 0 5f
Co3 slow_q 0 5f
Co4 rssi_valid 0 5f
* The state a finished fast wake leaves (wake_seq's RTL): en_s1, en_s2 and run 1; the counts
* os_cnt and rf_cnt 0 with os_fast and rf_short low; st_cnt at SETTLE_COUNT - 1 (31) and
* valid_q 1; sk_cnt reloaded to STUCK_COUNT - 1 (15) since far is low; chg, slow_q, the slow,
* lim and far synchronisers 0 (slow, lim and far low at t = 0). Each flop (sg13g2_dfrbpq_1)
* holds Q on its slave node net5, net2 its complement; with clk low at t = 0 the masters are
* transparent and follow their inputs. .ic holds these nodes through the op and frees them at
* t = 0 (a .nodeset let gmin stepping land elsewhere: the wake restarted); ph=0 sets every node
* to 0, where the rail is.
* The rail itself: up in the valid state (ph=1), off in power-down (ph=0). Without it the
* valid state's op failed (gmin and source stepping) once seq_pwr's MOS decoupling was drawn,
* where before, the rail read 30 mV under vdd 1 ns into the run (a scratch run of the op alone).
.ic v(vdd_seq)={ph*vdd}
.ic v(xseq.xg.xchg__dffe_pn0p_.net5)=0 v(xseq.xg.xchg__dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xen_s1__dff_pn0_.net5)={ph*vdd} v(xseq.xg.xen_s1__dff_pn0_.net2)=0
.ic v(xseq.xg.xen_s2__dff_pn0_.net5)={ph*vdd} v(xseq.xg.xen_s2__dff_pn0_.net2)=0
.ic v(xseq.xg.xfar_s1__dff_pn0_.net5)=0 v(xseq.xg.xfar_s1__dff_pn0_.net2)={ph*vdd}
.ic v(xseq.xg.xfar_s2__dff_pn0_.net5)=0 v(xseq.xg.xfar_s2__dff_pn0_.net2)={ph*vdd}
.ic v(xseq.xg.xlim_s1__dff_pn0_.net5)=0 v(xseq.xg.xlim_s1__dff_pn0_.net2)={ph*vdd}
.ic v(xseq.xg.xlim_s2__dff_pn0_.net5)=0 v(xseq.xg.xlim_s2__dff_pn0_.net2)={ph*vdd}
.ic v(xseq.xg.xlim_s3__dff_pn0_.net5)=0 v(xseq.xg.xlim_s3__dff_pn0_.net2)={ph*vdd}
.ic v(xseq.xg.xos_cnt_0___dffe_pn0p_.net5)=0 v(xseq.xg.xos_cnt_0___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xos_cnt_1___dffe_pn0p_.net5)=0 v(xseq.xg.xos_cnt_1___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xos_cnt_2___dffe_pn0p_.net5)=0 v(xseq.xg.xos_cnt_2___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xos_cnt_3___dffe_pn0p_.net5)=0 v(xseq.xg.xos_cnt_3___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xos_cnt_4___dffe_pn0p_.net5)=0 v(xseq.xg.xos_cnt_4___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xos_cnt_5___dffe_pn0p_.net5)=0 v(xseq.xg.xos_cnt_5___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xos_cnt_6___dffe_pn0p_.net5)=0 v(xseq.xg.xos_cnt_6___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xos_fast__dffe_pn0p_.net5)=0 v(xseq.xg.xos_fast__dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xrf_cnt_0___dffe_pn0p_.net5)=0 v(xseq.xg.xrf_cnt_0___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xrf_cnt_1___dffe_pn0p_.net5)=0 v(xseq.xg.xrf_cnt_1___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xrf_cnt_2___dffe_pn0p_.net5)=0 v(xseq.xg.xrf_cnt_2___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xrf_cnt_3___dffe_pn0p_.net5)=0 v(xseq.xg.xrf_cnt_3___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xrf_cnt_4___dffe_pn0p_.net5)=0 v(xseq.xg.xrf_cnt_4___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xrf_cnt_5___dffe_pn0p_.net5)=0 v(xseq.xg.xrf_cnt_5___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xrf_cnt_6___dffe_pn0p_.net5)=0 v(xseq.xg.xrf_cnt_6___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xrf_cnt_7___dffe_pn0p_.net5)=0 v(xseq.xg.xrf_cnt_7___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xrf_short__dffe_pn0p_.net5)=0 v(xseq.xg.xrf_short__dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xrun__dff_pn0_.net5)={ph*vdd} v(xseq.xg.xrun__dff_pn0_.net2)=0
.ic v(xseq.xg.xsk_cnt_0___dffe_pn0p_.net5)={ph*vdd} v(xseq.xg.xsk_cnt_0___dffe_pn0p_.net2)=0
.ic v(xseq.xg.xsk_cnt_1___dffe_pn0p_.net5)={ph*vdd} v(xseq.xg.xsk_cnt_1___dffe_pn0p_.net2)=0
.ic v(xseq.xg.xsk_cnt_2___dffe_pn0p_.net5)={ph*vdd} v(xseq.xg.xsk_cnt_2___dffe_pn0p_.net2)=0
.ic v(xseq.xg.xsk_cnt_3___dffe_pn0p_.net5)={ph*vdd} v(xseq.xg.xsk_cnt_3___dffe_pn0p_.net2)=0
.ic v(xseq.xg.xsk_cnt_4___dffe_pn0p_.net5)=0 v(xseq.xg.xsk_cnt_4___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xslow_q__dffe_pn0p_.net5)=0 v(xseq.xg.xslow_q__dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xslow_s1__dff_pn0_.net5)=0 v(xseq.xg.xslow_s1__dff_pn0_.net2)={ph*vdd}
.ic v(xseq.xg.xslow_s2__dff_pn0_.net5)=0 v(xseq.xg.xslow_s2__dff_pn0_.net2)={ph*vdd}
.ic v(xseq.xg.xst_cnt_0___dffe_pn0p_.net5)={ph*vdd} v(xseq.xg.xst_cnt_0___dffe_pn0p_.net2)=0
.ic v(xseq.xg.xst_cnt_1___dffe_pn0p_.net5)={ph*vdd} v(xseq.xg.xst_cnt_1___dffe_pn0p_.net2)=0
.ic v(xseq.xg.xst_cnt_2___dffe_pn0p_.net5)={ph*vdd} v(xseq.xg.xst_cnt_2___dffe_pn0p_.net2)=0
.ic v(xseq.xg.xst_cnt_3___dffe_pn0p_.net5)={ph*vdd} v(xseq.xg.xst_cnt_3___dffe_pn0p_.net2)=0
.ic v(xseq.xg.xst_cnt_4___dffe_pn0p_.net5)={ph*vdd} v(xseq.xg.xst_cnt_4___dffe_pn0p_.net2)=0
.ic v(xseq.xg.xst_cnt_5___dffe_pn0p_.net5)=0 v(xseq.xg.xst_cnt_5___dffe_pn0p_.net2)={ph*vdd}
.ic v(xseq.xg.xvalid_q__dffe_pn0p_.net5)={ph*vdd} v(xseq.xg.xvalid_q__dffe_pn0p_.net2)=0
* gear order 2 and reltol 1e-4 (the kit's MOS stop on trapezoidal steps); KLU on ~1,900 MOS;
* cshunt 0.1 fF on every node (about 1% of a cell input's load)
.option method=gear maxord=2 reltol=1e-4 klu cshunt=1e-16
.control
set num_threads=1
save v(vdd) v(en) v(en_seq) v(vdd_seq) v(rssi_valid) v(os_fast) v(rf_short) v(slow_q) v(xpwr.enb) i(v.xseq.vml)
* ---- ph=0: the wake from power-down ----
tran 0.1n 1u 0 1n
meas tran vd find v(vdd) at=0
let half = vd/2
let lo10 = 0.1*vd
let rail_up = vd - 0.03
meas tran vseq0 find v(vdd_seq) at=0
meas tran enseq0 find v(en_seq) at=0
meas tran enseq_delay trig v(en) val=$&half rise=1 targ v(en_seq) val=$&half rise=1
* the rail within 30 mV of vdd, where seq_pwr's header_drop row keeps the logic's margins
meas tran t_rail when v(vdd_seq)=$&rail_up rise=1
meas tran t_enseq when v(en_seq)=$&half rise=1
meas tran os_hi max v(os_fast) from=0.7u to=0.9u
meas tran rf_hi max v(rf_short) from=0.7u to=0.9u
meas tran rail_min0 min v(vdd_seq) from=$&t_enseq to=0.95u
meas tran enb_max max v(xpwr.enb) from=0.2u to=0.95u
* the logic's supply current (wake_seq's 0 V ammeter) over two cycles of the count (design review R16)
meas tran ilog_wake avg i(v.xseq.vml) from=0.625u to=0.875u
if vseq0 > 0.05
  echo "seq_active: the wake does not start from the rail off"
  quit 1
end
if enseq0 > 0.05
  echo "seq_active: the wake does not start with en_seq low"
  quit 1
end
if os_hi < 0.9*vd
  echo "seq_active: os_fast did not rise after en_seq"
  quit 1
end
if rf_hi < 0.9*vd
  echo "seq_active: rf_short did not rise after en_seq"
  quit 1
end
let enseq_delay_ns = enseq_delay*1e9
let rail_lead_ns = (t_enseq - t_rail)*1e9
let droop_wake_mv = (vd - rail_min0)*1e3
let header_gate_mv = enb_max*1e3
echo "enseq_delay_ns = $&enseq_delay_ns"
echo "rail_lead_ns = $&rail_lead_ns"
echo "droop_wake_mv = $&droop_wake_mv"
echo "header_gate_mv = $&header_gate_mv"
let logic_wake_ua = ilog_wake*1e6
echo "logic_wake_ua = $&logic_wake_ua"
set droop_wake = "$&droop_wake_mv"
* ---- ph=1: from the valid state, en falls at 0.35 us ----
alterparam ph=1
reset
save v(vdd) v(en) v(vdd_seq) v(rssi_valid) v(os_fast) v(rf_short) v(slow_q) i(v.xseq.vml)
tran 0.1n 0.4u 0 1n
meas tran vd find v(vdd) at=0
let half = vd/2
let lo10 = 0.1*vd
let rail_up = vd - 0.03
meas tran vseq1 find v(vdd_seq) at=0
meas tran valid_lo min v(rssi_valid) from=0 to=0.35u
meas tran os1 max v(os_fast) from=0 to=0.35u
meas tran rf1 max v(rf_short) from=0 to=0.35u
meas tran sq1 max v(slow_q) from=0 to=0.35u
meas tran rail_min1 min v(vdd_seq) from=0 to=0.35u
meas tran ilog_valid avg i(v.xseq.vml) from=0 to=0.25u
meas tran valid_fall trig v(en) val=$&half fall=1 targ v(rssi_valid) val=$&lo10 fall=1
if vseq1 < rail_up
  echo "seq_active: the second run does not start with the rail up"
  quit 1
end
if valid_lo < 0.9*vd
  echo "seq_active: rssi_valid is not high from the start until en falls"
  quit 1
end
if os1 > lo10
  echo "seq_active: os_fast is not low in the valid state"
  quit 1
end
if rf1 > lo10
  echo "seq_active: rf_short is not low in the valid state"
  quit 1
end
if sq1 > lo10
  echo "seq_active: slow_q is not low in the valid state"
  quit 1
end
let droop_valid_mv = (vd - rail_min1)*1e3
let droop_mv = $droop_wake
if droop_valid_mv > droop_mv
  let droop_mv = droop_valid_mv
end
let valid_fall_ns = valid_fall*1e9
echo "droop_valid_mv = $&droop_valid_mv"
echo "droop_mv = $&droop_mv"
echo "valid_fall_ns = $&valid_fall_ns"
let logic_valid_ua = ilog_valid*1e6
echo "logic_valid_ua = $&logic_valid_ua"
.endc
.end
