* idd: enabled supply current at 32 mV rms, after the wake
.include common/block.inc
* en: low for 8 clock cycles (a settled power-down), then high
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
Vslow slow 0 0
Vamp amp 0 {32m*1.41421}
Vofs ofs 0 0
.control
set num_threads=1
save i(Vdd) v(rssi_valid) v(vdd) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 40u 0 10n
meas tran idd_avg avg i(Vdd) from=30u to=40u
meas tran valid_end find v(rssi_valid) at=40u
meas tran vsup find v(vdd) at=40u
if valid_end < 0.5*vsup
  echo "idd: rssi_valid is not high at the end of the window"
  quit 1
end
let on_ua = -idd_avg*1e6
echo "on_ua = $&on_ua"
* the switch gates for the post script's rail check (design review R7)
linearize v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
set wr_singlescale
set wr_vecnames
wrdata idd_gates.txt v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
