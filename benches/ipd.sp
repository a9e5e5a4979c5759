* ipd: power-down supply current, clock running, 32 mV rms at the input; the sequencer at gate
* level (the flow's routed netlist on the kit's transistors), so its leakage and its clock
* pin's load are in the figure
.include common/block_gates.inc
* en low throughout: power-down
Ven en 0 0
Vslow slow 0 0
Vamp amp 0 {32m*1.41421}
Vofs ofs 0 0
.control
set num_threads=1
save i(Vdd) i(v.xdut.xseq.vml) i(v.xdut.vxbias) i(v.xdut.vxcore) i(v.xdut.vxrep) i(v.xdut.vxos) i(v.xdut.vxiv) i(v.xdut.vxbuf) i(v.xdut.vxdet) i(v.xdut.vxpwr) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
save v(clk) v(xdut.xseq.xg.gclk)
save v(xdut.os_fast) v(xdut.rf_short) v(xdut.slow_q) v(rssi_valid)
save v(xdut.vdd_seq) v(xdut.en_seq)
tran 5n 10u 0 10n
meas tran ipd_avg avg i(Vdd) from=5u to=10u
meas tran seq_avg avg i(v.xdut.xseq.vml) from=5u to=10u
let off_ua = -ipd_avg*1e6
let seq_ua = seq_avg*1e6
echo "off_ua = $&off_ua"
* the breakdown by block (design review R20): the current into each block's vdd pin, in nA
* (the top level's copy with a 0 V source in each block's vdd, build/spice/atrelo_split.spice)
foreach blk xbias xcore xrep xos xiv xbuf xdet xpwr
  meas tran blk_avg avg i(v.xdut.v{$blk}) from=5u to=10u
  let blk_na = blk_avg*1e9
  echo "pd_{$blk}_na = $&blk_na"
end
* the logic's share: the clock runs at its clk pin, the gated clock (the clock gate's output,
* gclk in the routed netlist) stays low, and every output sits at the reset state's rail (0)
meas tran clk_hi max v(clk) from=5u to=10u
meas tran clk_lo min v(clk) from=5u to=10u
meas tran gclk_hi max v(xdut.xseq.xg.gclk) from=5u to=10u
meas tran o1 max v(xdut.os_fast) from=5u to=10u
meas tran o2 max v(xdut.rf_short) from=5u to=10u
meas tran o3 max v(xdut.slow_q) from=5u to=10u
meas tran o4 max v(rssi_valid) from=5u to=10u
let seq_clk_swing_v = clk_hi - clk_lo
let seq_gclk_mv = gclk_hi*1e3
let omax = o1
if o2 > omax
  let omax = o2
end
if o3 > omax
  let omax = o3
end
if o4 > omax
  let omax = o4
end
let seq_out_mv = omax*1e3
echo "seq_ua = $&seq_ua"
echo "seq_clk_swing_v = $&seq_clk_swing_v"
echo "seq_gclk_mv = $&seq_gclk_mv"
echo "seq_out_mv = $&seq_out_mv"
* the logic's switched rail (seq_pwr's header off) and its enable, both collapsed
meas tran rail_max max v(xdut.vdd_seq) from=5u to=10u
meas tran enseq_max max v(xdut.en_seq) from=5u to=10u
let seq_rail_mv = rail_max*1e3
let seq_en_mv = enseq_max*1e3
echo "seq_rail_mv = $&seq_rail_mv"
echo "seq_en_mv = $&seq_en_mv"
* the switch gates for the post script's rail check (design review R7)
linearize v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
set wr_singlescale
set wr_vecnames
wrdata ipd_gates.txt v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
