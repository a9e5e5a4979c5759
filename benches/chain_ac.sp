* chain_ac: small-signal gain and bandwidth of the limiting chain (lim_core)
* Source: 1 kOhm differential, split 500 ohm a side; gain is taken from the source's
* open-circuit differential voltage to outp - outn, so it includes the source divider.
* Loads: 0.2 pF on outp and on outn. isum sits at an ideal VDD - 0.45 V (the rssi_iv
* PMOS diode's level). Figures: gain_db (2 MHz), f3db_mhz (upper -3 dB edge from the
* peak), fhp_khz (lower -3 dB edge, set by the offset loop). The chain runs with its bias
* cell and its offset loop (os_fast low, as after a wake); no sequencer in an .ac bench.
.include common/ibias_ptat.inc
.include ../spice/lim_core.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
* --- the block's bias cell (gate lines, vcm) from the bench's PTAT/R current; the
* source's common mode follows vcm through an ideal follower (the driver's CMFB)
xib ibias en vdd ibias_ptat
xbias vdd 0 ibias en vbn vbp vcm bias
* --- the offset loop, closed as in the block, with its speed-up off (os_fast low)
vosf os_fast 0 0
xos vdd 0 o4p o4n o1p o1n vbn vbp os_fast os_loop
* --- source: vsig is the differential EMF (ac 1), 500 ohm a side
vsig sig 0 dc 0 ac 1
Bsp sp 0 V = v(vcm) + 0.5*v(sig)
Bsn sn 0 V = v(vcm) - 0.5*v(sig)
Rsp sp inp 500
Rsn sn inn 500
xdut vdd 0 inp inn outp outn o1p o1n o4p o4n isum vbn lim_core
Cop outp 0 0.2p
Con outn 0 0.2p
visum visum 0 {vdd-0.45}
vmis visum isum 0
.control
set num_threads=1
op
let vcm_v = v(vcm)
let cm_out = 0.5*(v(outp)+v(outn))
let vos_out = v(outp)-v(outn)
let tail1 = v(xdut.xst1.tail)
let idd_ua = -i(vdd)*1e6
let isum_ua = i(vmis)*1e6
echo "vcm_v = $&vcm_v"
echo "cm_out_v = $&cm_out"
echo "vos_out_v = $&vos_out"
echo "tail1_v = $&tail1"
echo "idd_bench_ua = $&idd_ua"
echo "isum0_ua = $&isum_ua"
ac dec 40 1k 1g
let g = db(v(outp)-v(outn))
meas ac g2m find g at=2e6
meas ac gpk max g
let gr = g - gpk
meas ac fhp when gr=-3 rise=1
meas ac f3 when gr=-3 fall=1
if (g2m > 0) & (f3 > 1e5) & (fhp > 1e3)
  let f3db_mhz = f3/1e6
  let fhp_khz = fhp/1e3
  let gain_db = g2m
  echo "gain_db = $&gain_db"
  echo "f3db_mhz = $&f3db_mhz"
  echo "fhp_khz = $&fhp_khz"
else
  echo "chain_ac: a measurement failed"
end
.endc
.end
