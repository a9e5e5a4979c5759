* bias_settle: the rectifiers' line vbr from power-down, and after a small step into each of its loops
* The bias cell alone on the bench's PTAT/R ibias; vbr loaded by the rectifiers' 28 tail units
* (12 in the core and 2 in the replica, 2 units each) with their drains at a tail's level. en rises
* at 1 us; 20 nA steps into the V_BE/R node s (14 us) and the diode's node nn (24 us) look at each
* loop's settling (a loop near its margin rings on).
.include common/ibias_ptat.inc
vdd vdd 0 {vdd}
ven en 0 PWL(0 0 1u 0 1.001u {vdd})
xib ibin en vdd ibias_ptat
vib ibin ibias 0
xdut vdd 0 ibias en vbn vbp vbr vcm pd bias
* the top-level wiring on the bias cell's nets (make wiring: design review R30); its couplings to
* the block's other nets lumped to ground
.include ../build/wiring/atrelo_wiring.spice
xwire 0 ibias en vbn vbp vbr vcm pd atrelo_wiring_bias
xtl tq vbr 0 0 sg13_lv_nmos w=28u l=8u ng=28 m=1
vtq tq 0 0.4
Ist1 0 xdut.s PWL(0 0 14u 0 14.01u 20n)
Ist2 0 xdut.nn PWL(0 0 24u 0 24.01u 20n)
.option method=gear maxord=2
.control
set num_threads=1
tran 2n 34u
let itq = -i(vtq)
* the final value: the mean over 12 to 14 us
meas tran ifin avg itq from=12u to=14u
meas tran ipk max itq from=1u to=14u
let over = (ipk/ifin - 1)*100
echo "vbr_overshoot_pct = $&over"
* the last time before 14 us that the tails' current is 0.2% or more from its final value
let dev = abs(itq/ifin - 1)
meas tran tlast when dev=0.002 cross=last from=1u to=14u
let ts = (tlast - 1u)*1e6
echo "vbr_settle_us = $&ts"
* each step's disturbance, peak-to-peak over the 6 us to 10 us after it, in % of the current
meas tran a1 pp itq from=20u to=24u
meas tran a2 pp itq from=30u to=34u
let r1 = a1/ifin*100
let r2 = a2/ifin*100
echo "ring_s_pct = $&r1"
echo "ring_nn_pct = $&r2"
let u = ifin*1e6/28
echo "vbr_unit_ua = $&u"
.endc
.end
