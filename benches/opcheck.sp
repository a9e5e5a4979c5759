* opcheck: ibias against its PTAT/R value at the corner (R3), and the chain's levels
.include common/block.inc
* en: low for 8 clock cycles (a settled power-down), then high
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
Vslow slow 0 0
Vamp amp 0 0
Vofs ofs 0 0
* the corner's temperature as a node, for the control block
Btemp tnode 0 V = temper
.control
set num_threads=1
save i(Vib) v(vdd) v(tnode) v(vcm) v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(rssi) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 10n 20u 0 20n
meas tran ib find i(Vib) at=20u
meas tran vcm find v(vcm) at=20u
meas tran vo find v(outp) at=20u
meas tran vo1 find v(xdut.o1p) at=20u
meas tran rs find v(rssi) at=20u
meas tran vsup find v(vdd) at=20u
meas tran tc find v(tnode) at=20u
* the R3 table, by the corner's supply and temperature
let expect = 10.0
if vsup < 1.1
  let expect = 11.3
  if tc < 0
    let expect = 7.1
  end
end
if vsup > 1.3
  let expect = 13.8
end
let ib_ua = ib*1e6
let ibias_err_pct = 100*abs(ib_ua - expect)/expect
echo "ibias_ua = $&ib_ua"
echo "ibias_err_pct = $&ibias_err_pct"
echo "vcm_v = $&vcm"
echo "out_cm_v = $&vo"
echo "st1_out_v = $&vo1"
echo "rssi_idle_v = $&rs"
* the switch gates for the post script's rail check (design review R7)
linearize v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
set wr_singlescale
set wr_vecnames
wrdata opcheck_gates.txt v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
