* ipd: power-down supply current, clock running, 32 mV rms at the input
.include common/block.inc
* en low throughout: power-down
Ven en 0 0
Vslow slow 0 0
Vamp amp 0 {32m*1.41421}
Vofs ofs 0 0
.control
set num_threads=1
save i(Vdd) v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
tran 5n 10u 0 10n
meas tran ipd_avg avg i(Vdd) from=5u to=10u
let off_ua = -ipd_avg*1e6
echo "off_ua = $&off_ua"
* the switch gates for the post script's rail check (design review R7)
linearize v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
set wr_singlescale
set wr_vecnames
wrdata ipd_gates.txt v(xdut.xos.osb) v(xdut.xiv.rfb) v(xdut.xiv.rfbn) v(xdut.xiv.sqb) v(xdut.xiv.sqbn)
.endc
.end
