* header_drop: seq_pwr alone (extracted), en high, the header passing the logic's running
* current to vdd_seq: the drop vdd - vdd_seq, settled. The load is 25 uA DC from vdd_seq: the
* routed sequencer's average during a wake at 8 MHz is 21.5 uA at tt (OpenROAD's power report
* with the wake's activity and the routed parasitics, scripts/logic_power.sh), 19.4 uA once
* rssi_valid is high; 25 uA leaves room for ff_hot's 1.32 V (power ~ V^2: 26 uA).
Vdd vdd 0 {vdd}
Vss vss 0 0
* en rises at 0.1 us; the load starts at 2 us, with the rail and en_seq up
Ven en 0 PWL(0 0 0.1u 0 0.101u {vdd})
Iload vdd_seq vss PWL(0 0 2u 0 2.1u 25u)
Xdut vdd vss en vdd_seq en_seq os_fast rf_short slow_q rssi_valid seq_pwr
* the outputs' loads in the block: an inverter's gate and its wire each
Co1 os_fast 0 5f
Co2 rf_short 0 5f
Co3 slow_q 0 5f
Co4 rssi_valid 0 5f
.option method=gear maxord=2
.control
set num_threads=1
save v(vdd) v(vdd_seq) v(en_seq) i(Vdd)
tran 5n 10u 0 10n
meas tran vs avg v(vdd_seq) from=9u to=10u
meas tran vd avg v(vdd) from=9u to=10u
meas tran es find v(en_seq) at=10u
meas tran idd avg i(Vdd) from=9u to=10u
if es < 0.5*vd
  echo "header_drop: en_seq is not high at the end of the window"
  quit 1
end
let header_drop_mv = (vd - vs)*1e3
let supply_ua = -idd*1e6
echo "header_drop_mv = $&header_drop_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
