# Design review table

The plan's design review ("atrelo design review of the plan", findings R1 to R10) and the
cases from a second review of the plan (cases 1 to 3), each with the test or run that
covers it in this project and its result. Runs are named by their bench (`benches/`) and
corner; "CI" means `make test` (the whole `signoff run signoff/atrelo.toml`), whose
figures are in the README's results. All transistor figures are on the schematic view;
the drawn core is the second issue's.

| finding | what it needs | test or run | result |
|---|---|---|---|
| R1: RSSI output below its floor | six pedestals subtracted, R_iv on a floor node, pin >= 0.1 V at 100 uV, mirror and follower in saturation at 32 mV, every corner | `rssi_dc` (rssi_iv + sfbuf from ideal currents; rows `rssi_floor`, `rssi_top_margin`) and the whole block's pin at 100 uV in `conform` (row `rssi_floor_block`), four corners, CI | met: see the README's results. rssi_iv subtracts six times the replica rectifier's current and returns R_iv to a regulated floor (a follower replica plus 75 mV) |
| R2: offset loop cannot cancel 5 mV | aux tail ~6 uA, degenerated, linear to +-0.3 V; x12 speed-up with phase margin >= 45 deg; wake at every corner with +-5 mV; conform at ss_cold with it; residual-offset DC sweep 0-12 mV at ss_cold | `wake_offset` at ss_cold with 7.4 mV (5 mV driver + 3 sigma of st1) and 100 uV rms (rows `wake_offset_time`, `wake_offset_early`), CI | partly covered: the aux pair has a 6 uA tail and 16 kOhm between its sources; the loop senses st4 (beta about 0.12), and the wake with 7.4 mV at ss_cold is met (case 3 below). The +-5 mV wake at every corner, conform at ss_cold with offset, the DC sweep and the phase margin in both states are not run yet: pending `offset-cases` (second issue) |
| R3: benches with a constant ibias | one `ibias_ptat` source in every deck; ibias 10.0, 11.3, 7.1, 13.8 uA within 1% | `benches/common/ibias_ptat.inc` in every deck; `opcheck` prints ibias and its error (row `ibias_ptat`), four corners, CI | met |
| R4: sequencer cleared only through its synchroniser | en low an asynchronous reset of every flop; release through two flops; rssi_valid = valid_q & en | `rtl/wake_seq.sv` does so. Runs: a scratch ngspice run of the d_cosim wrapper at tt (clock stopped 50 ns after en falls; en low for 20 ns with the clock stopped; clock restarted 5 us late): rssi_valid fell 40 ps after en, and both speed-ups fired on each wake | implemented; the committed `seq` bench with the whole matrix (0, 50, 150 ns; 20 ns, 100 ns, 1 us pulses) is not built: pending `seq-bench` (third issue) |
| R5: slow change while enabled | registered slow_q alone moves C_slow; rssi_valid falls a cycle first; os_fast holds its count | `rtl/wake_seq.sv` does so. Runs: the same scratch run toggled slow at 20 us and at 50.06, 51.03, 51.6 us (valid fell one cycle before slow_q each time), and an Icarus run toggled slow at 0.5, 3.4, 8.3 us during a wake (os_fast still fell at its full count). `ripple` uses the mechanism to re-settle C_slow after each level step, four corners, CI | implemented; the `seq` bench and the transistor `mode` bench are not built: pending `seq-bench` (third issue) |
| R6: power-down current leaves out the sequencer | clock gated by en; ipd with the gate-level sequencer, clock running | the RTL gates its clock (latch-based clock gate); `ipd` at ff_hot with the clock running counts the analog part only (row `powerdown_current`), CI | analog part met (see results); the gate-level sequencer in `ipd` is not built: pending `powerdown_current-gate-level` (third issue) |
| R7: d_cosim bridges at the wrong levels | bridges at 0/vdd with thresholds at vdd/2 and given delays; switches through the block's own inverters; en low >= 3 cycles first; gates within 10 mV of a rail after 1 us | `spice/wake_seq_cosim.spice` takes the levels from the corner's vdd; every transient starts with en low for 1 us (8 cycles); every transient bench (wake, wake_offset, conform, ripple, recover, typ, idd, ipd, opcheck) prints `gate_rail_mv` over every switch gate, sampled 20 ns before each clock edge after 1 us, and its post script fails the run past 10 mV; rows `gate_rail_wake`, `gate_rail_conform`, `gate_rail_ripple` at four corners, CI | met (largest about 0.1 mV, at ff_hot). A bridge check at ss_cold and ff_hot (levels exactly 0 and vdd) was a scratch run |
| R8: CI time | a level held until the RSSI drifts < 0.05 dB over 5 us, else the figure fails; faults on short benches; run times recorded; CI <= 60 min | `conform` holds each level 10 us and its post script fails a level that drifted >= 0.05 dB over its last 5 us (row `conform_drift`); run times in the README | met: see the README's run times. No fault is planted yet |
| R9: conformance range stops short | 32 mV as a level | `conform` prints its level list, which ends at 31.6 mV and 32 mV | met |
| R10: conformance measured without noise | noise in the conform input from a seeded source sized by .noise | not built: the conformance figures are noiseless | pending `conform-noise` (second issue) |
| second review, case 1: rssi_valid before the RSSI is valid | valid held for a settling count after the speed-ups; the wake bench fails on any time valid is high with the RSSI outside 1 dB | SETTLE_COUNT = 32 cycles in `rtl/wake_seq.sv`; `wake` prints `valid_early_us` (row `valid_early`, max 0), four corners, CI | fixed: 0 us at every corner |
| second review, case 2: offset blocks the chain after a strong signal, valid high | detect a stuck limiter, drop valid and rerun the speed-ups; a bench stepping 32 mV to 100 uV with offset | `recover` (5 mV offset, 32 mV rms until 40 us, then 100 uV) at tt: before the fix, the RSSI was outside 1 dB for 73.7 us after the drop with rssi_valid high throughout. Fix: `lim_det` (the limiter's polarity as a logic level) and a stuck count in the sequencer (STUCK_COUNT = 16 cycles) that drops valid and reruns the speed-ups | fixed: 0 us blocked past the filter's own 5 us (68.7 us before the fix); the RSSI is within 1 dB 13.0 us after the drop (CI) |
| second review, case 3: wake budget omits the block's own offset | budget driver and 3 sigma internal offset together; a wake case at ss_cold with 7.4 mV and 100 uV | `wake_offset` at ss_cold (rows `wake_offset_time`, `wake_offset_early`), CI | fixed, not by the suggested count: FAST_COUNT 112 was tried and was not enough (see Design failures). The offset loop now senses st4 (beta about 0.12, so the capacitor needs about 60 mV for 7.4 mV): valid at 14.4 us with OS_COUNT = 80, never early |
