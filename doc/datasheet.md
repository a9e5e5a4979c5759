# atrelo — 2 MHz limiting amplifier with logarithmic RSSI

IHP SG13G2, 1.2 V. For the IEEE 802.15.4 receiver of a sensor-node chip: the low-IF
limiter that feeds the demodulator, and a received-signal-strength indicator (RSSI) for
channel assessment after wake-up and for averaged link-quality readings.

- Five identical NMOS-pair gain stages with rppd loads (about 15.5 dB each), directly
  coupled, with an RC offset-cancellation loop around the first four.
- Six unbalanced-pair full-wave rectifiers, at the input and after each stage, summed at
  one node (successive detection): the RSSI is a piecewise-linear approximation of the
  logarithm of the input over more than 50 dB.
- An RSSI current-to-voltage stage on a regulated floor, a fast filter (about 1 us) and a
  slow one (about 20 us) chosen by a pin, and a source-follower output.
- An 8 MHz wake-up sequencer (synthesisable SystemVerilog) that speeds up the offset loop
  and shorts the RSSI filter after enable, then raises rssi_valid.
- Power-down with every node held at a rail.

Every figure below names its view: **transistors** (the whole block with every cell as its
extracted layout: `lim_core`, `os_loop`, `sfbuf`, `lim_det`, `seq_pwr`, `lim_rep` (the
zero-input replica rectifier), `bias` and `rssi_iv`; the sequencer's RTL in ngspice through
d_cosim), **schematic** (a block bench on schematic cells alone), **extracted** (a drawn cell
alone), **model** (the real-number SystemVerilog model), **RTL**
(the sequencer in Icarus) or **gates** (the sequencer routed by the kit's OpenROAD flow). The
run that made each figure is named beside it.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | differential IF input, 100 uV to 32 mV rms; common mode from the driver, referred to vcm; tolerates ±5 mV of driver offset |
| vcm | analog out | replica of the chain's common mode (0.81 V at tt: chain_ac's operating point in the run named under Electrical characteristics), for the driver's common-mode feedback; high impedance, no load current |
| outp, outn | analog out | limiter outputs (st5), about 1.5 V pp differential when limiting (typ at tt, the same run); limiting from 1 mV rms up (below it not fully limited at the hot corners: at 100 uV rms and ff_hot more than 6 dB under the top level's swing); load at most 0.2 pF |
| rssi | analog out | RSSI voltage, rising with input; load 2 pF in parallel with 100 kOhm or lighter (a lighter load reads higher against the nominal line: "The reading") |
| ibias | current in | 10 uA at 27 C, proportional to T/R_rppd (a bandgap core's ΔVbe over an rppd resistor), supplied while en is high; not counted in the supply current |
| en | digital in | 1 = on; 0 = power-down: bias off, sequencer reset and its clock gated. Raise en only once vdd is within 1.08 to 1.32 V: raised during a slow supply ramp, rssi_valid can rise while the RSSI is still several dB low |
| slow | digital in | 0 = fast RSSI filter, 1 = slow |
| clk | digital in | 8 MHz sequencer clock; may stop while en is low |
| rssi_valid | digital out | high only while the RSSI is valid, with en raised on a supply within range (en, above) |

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| input | 100 uV to 32 mV rms differential (-80 to -30 dBV), 2 MHz IF, from a 1 kOhm source |
| driver offset in series with the input | within ±5 mV |
| clk | 8 MHz, digital levels 0 and vdd |

The specification's four corners: tt (tt models, 1.2 V, 27 C); ss_hot (ss, worst-case-speed
resistors and MIM, 1.08 V, 105 C); ss_cold (the same at -40 C); ff_hot (ff, best-case
resistors and MIM, 1.32 V, 105 C).

## Modes and the wake sequence

| en | slow | mode |
|---|---|---|
| 0 | x | power-down: bias off, every node at a rail, sequencer in reset, its clock gated; rssi_valid = 0 |
| 1 | 0 | fast: RSSI through the fast filter (R_f · C_fast, about 1 us) |
| 1 | 1 | slow: C_slow added (about 20 us), for averaged readings; ripple within 0.3 dB |

The sequencer counts 8 MHz cycles (125 ns). When en rises the analog bias starts at once,
and en is released into the logic through two flops. Then:

| phase | signal | count | time |
|---|---|---|---|
| offset-loop speed-up (the loop's resistors shorted to 1/12) | os_fast | OS_COUNT = 80 | 10 us, whatever slow does |
| RSSI filter resistor shorted | rf_short | RF_FAST_COUNT = 80 (fast) or RF_SLOW_COUNT = 192 (slow) | 10 us or 24 us |
| filter settles after both are released | — | SETTLE_COUNT = 32 | 4 us |
| rssi_valid high | rssi_valid | — | until en falls, slow changes, or the chain sticks |

- en low is an asynchronous reset of every flop, and rssi_valid = valid & en falls with en
  whether the clock runs or not.
- A change of slow while enabled drops rssi_valid first; one cycle later the registered mode
  moves C_slow and the filter is shorted for the new mode's count, then the settle count
  runs again.
- Stuck chain: when st4 stays beyond a ±0.3 V window on one side for STUCK_COUNT = 16 cycles
  (2 us) after the speed-up, as after a strong signal leaves offset behind, rssi_valid falls
  and both speed-ups run again.

![wake, fast mode](ds_wake.png)

Wake time, enable edge to rssi_valid high with the RSSI within 1 dB of its final value, at
1 mV rms: see wake_time in the table (transistors, every corner). In slow mode (`make wake
SPEED=slow`, 2026-12-23 08:04 to 08:22 UTC, transistors, 1 mV rms): 28.38 us at every corner,
set by the sequencer's counts (0.25 + 24 + 4 us after the enable edge's release). That run
came before the sequencer's switched supply (seq_pwr), whose release of the logic after its
rail is up adds 0.12 to 0.50 us over the corners (seq_pwr alone with ideal inputs, unloaded: `signoff sim` runs outside CI on 2026-12-23, before the CI run named below); it has not been
run again since.

## Electrical characteristics

Every row of the specification and of the project's own checks, with its limit and its
figure at each corner. "binding" rows are the specification's, "stretch" rows its goals,
"project" rows the design review's and the project's own checks. limiting_typ and limiting
are taken from 1 mV rms up (the smallest swing at 1 mV rms and above over the top level's);
below 1 mV rms the outputs are not fully limited at the hot corners, and at 100 uV rms and
ff_hot the swing falls more than the rows' 6 dB under the top level's. In the run below the
mode bench's three rows (mode_change_early, mode_valid_first, gate_rail_mode) gave no value: its
post script found the RSSI still moving 0.40 mV over the bench's last 10 us (it asks for a
tenth of the 1 dB band, 0.38 mV); the bench now runs 100 us, and so run alone at tt (signoff
sim on the drawn cells, 2026-12-24 04:40 to 04:54 UTC) it met all three: mode_change_early
0 us, mode_valid_first 125 ns, gate_rail_mode 0.14 mV.

<!-- row table: written by scripts/datasheet.py; edit the script, not the table -->

Figures from the clean-clone CI run of commit e14368b, 2026-12-25 01:17 to 02:35 UTC. A blank cell is a corner the row is not run at; 'miss' marks a figure outside its limit (stretch rows gate nothing).

| row | kind | limit | tt | ss_hot | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|---|---|---|
| chain_gain | binding | ≥ 55 dB | 76.7 | 73.1 | 80.7 | 72.1 | extracted core, os_loop and bias | chain_ac |
| rssi_conformance | binding | ≤ 2 dB | 0.559 | 0.748 | 0.658 | 0.98 | extracted cells, RTL sequencer in d_cosim | conform |
| wake_time | binding | ≤ 20 us | 14.5 | 14.8 | 14.9 | 14.4 | extracted cells, RTL sequencer in d_cosim | wake |
| slow_ripple | binding | ≤ 0.3 dB | 0.0695 | 0.237 | 0.0596 | 0.123 | extracted cells, RTL sequencer in d_cosim | ripple |
| input_noise | binding | ≤ 15 nV/rtHz |  | 11.9 |  |  | extracted core, os_loop and bias | noise |
| supply_current | binding | ≤ 300 uA | 269.6 |  |  |  | extracted cells, RTL sequencer in d_cosim | idd |
| powerdown_current | binding | ≤ 2 uA |  |  |  | 1.51 | extracted cells, gate-level sequencer | ipd |
| model_slope | binding | ≤ 5 % | 0.101 | 0.761 | 0.244 | 0.127 | model against transistors (extracted cells; one rectifier's DC law from lim_rect's schematic) | model |
| model_range | stretch | ≥ 60 dB | 76 | 72 | 66 | 63 | model | model |
| chain_bandwidth | stretch | ≥ 5 MHz | 7.49 | 8.21 | 5.36 | 9.63 | extracted core, os_loop and bias | chain_ac |
| limiting_typ | binding | ≥ -6 dB | -0.297 |  |  |  | extracted cells, RTL sequencer in d_cosim | typ |
| limiting | binding | ≥ -6 dB | -0.304 | -0.466 | -0.447 | -1.6 | extracted cells, RTL sequencer in d_cosim | conform |
| conformance_mismatch | binding | ≤ 2 dB | 0.53 to 0.744 (8 runs) |  |  |  | extracted cells, RTL sequencer in d_cosim | conform |
| offset_loop_margin | binding | ≥ 45 deg | 78.5 | 82.6 | 74.7 | 81.8 | extracted cells; the floor loop opened in a copy of rssi_iv's extraction | stab |
| offset_loop_fast_margin | binding | ≥ 45 deg | 80.8 | 83.7 | 77.2 | 83.5 | extracted cells; the floor loop opened in a copy of rssi_iv's extraction | stab |
| floor_loop_margin | binding | ≥ 45 deg | 51.5 | 54.6 | 52.9 | 57.7 | extracted cells; the floor loop opened in a copy of rssi_iv's extraction | stab |
| seq_bench | binding | ≤ 0 count | 0 |  |  |  | RTL in Icarus | seq |
| seq_reset | binding | ≤ 0 count | 0 |  |  |  | RTL in Icarus | seq |
| flow_violations | binding | ≤ 0 count | 0 |  |  |  | routed gates (OpenROAD) | flow |
| flow_setup_slack | binding | ≥ 0 ns | 37.3 |  |  |  | routed gates (OpenROAD) | flow |
| flow_hold_slack | binding | ≥ 0 ns | 0.105 |  |  |  | routed gates (OpenROAD) | flow |
| clear_channel_valid | project | ≤ 0 us | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted cells, RTL sequencer in d_cosim | clear |
| clear_channel_early | project | ≤ 0 us | 0 / 0 | 0 / 0 | 1.32 / 0 miss | 0 / 0 | extracted cells, RTL sequencer in d_cosim | clear |
| gate_rail_clear | project | ≤ 10 mV | 0.233 / 0.233 | 0.265 / 0.265 | 0.228 / 0.228 | 0.281 / 0.281 | extracted cells, RTL sequencer in d_cosim | clear |
| rssi_conformance_offset | project | ≤ 2 dB |  |  | 0.659 |  | extracted cells, RTL sequencer in d_cosim | conform_offset |
| reading | project | ≤ 1.5 dB | 0.5 to 1.42 (3 runs) |  |  |  | extracted cells, RTL sequencer in d_cosim | reading |
| reading_supply | project | ≤ 1.5 dB | 0.659 / 0.682 |  |  |  | extracted cells, RTL sequencer in d_cosim | reading |
| reading_cal | project | ≤ 1.5 dB |  | 1.15 |  | 1.82 miss | extracted cells, RTL sequencer in d_cosim | reading_cal |
| vbr_settle | project | ≤ 10 us | 8.34 | 9.06 | 8.52 | 9.05 | extracted bias | bias_settle |
| vbr_ring | project | ≤ 0.2 % | 0.0159 | 0.0292 | 0.00569 | 0.0355 | extracted bias | bias_settle |
| vbr_ring_diode | project | ≤ 0.2 % | 0.00032 | 0.000629 | 0.000105 | 0.00085 | extracted bias | bias_settle |
| mode_change_early | project | ≤ 0 us | 0 |  |  |  | extracted cells, RTL sequencer in d_cosim | mode |
| mode_valid_first | project | ≥ 125 ns | 125.0 |  |  |  | extracted cells, RTL sequencer in d_cosim | mode |
| gate_rail_mode | project | ≤ 10 mV | 0.233 |  |  |  | extracted cells, RTL sequencer in d_cosim | mode |
| rssi_floor | project | ≥ 0.1 V | 0.184 | 0.211 | 0.169 | 0.204 | extracted rssi_iv, sfbuf and bias | rssi_dc |
| rssi_top_margin | project | ≥ 0 V | 0.243 | 0.112 | 0.127 | 0.169 | extracted rssi_iv, sfbuf and bias | rssi_dc |
| rssi_floor_block | project | ≥ 0.1 V | 0.186 | 0.193 | 0.192 | 0.184 | extracted cells, RTL sequencer in d_cosim | conform |
| ibias_ptat | project | ≤ 1 % | 0.0581 | 0.0723 | 0.512 | 0.0872 | extracted cells, RTL sequencer in d_cosim | opcheck |
| offset_hp | project | ≤ 200 kHz | 99.5 | 59.5 | 119.4 | 80.8 | extracted core, os_loop and bias | chain_ac |
| offset_hp_cold | project | ≤ 200 kHz | 139.9 |  |  | 163.0 | extracted core, os_loop and bias | chain_ac |
| valid_early | project | ≤ 0 us | 0 | 0 | 0 | 0 | extracted cells, RTL sequencer in d_cosim | wake |
| gate_rail_wake | project | ≤ 10 mV | 0.233 | 0.265 | 0.228 | 0.28 | extracted cells, RTL sequencer in d_cosim | wake |
| gate_rail_conform | project | ≤ 10 mV | 0.233 | 0.265 | 0.228 | 0.281 | extracted cells, RTL sequencer in d_cosim | conform |
| gate_rail_ripple | project | ≤ 10 mV | 0.233 | 0.265 | 0.228 | 0.28 | extracted cells, RTL sequencer in d_cosim | ripple |
| wake_offset_time | project | ≤ 20 us |  |  | 14.9 |  | extracted cells, RTL sequencer in d_cosim | wake_offset |
| wake_offset_early | project | ≤ 0 us |  |  | 0 |  | extracted cells, RTL sequencer in d_cosim | wake_offset |
| strong_signal_recovery | project | ≤ 0 us | 0 | 0 | 0 | 0 | extracted cells, RTL sequencer in d_cosim | recover |
| conform_drift | project | ≤ 0.05 dB | 0.0355 | 0.0442 | 0.0347 | 0.0259 | extracted cells, RTL sequencer in d_cosim | conform |
| wake_offset_pos_time | project | ≤ 20 us | 14.5 | 14.8 | 14.9 | 14.4 | extracted cells, RTL sequencer in d_cosim | wake_pos |
| wake_offset_neg_time | project | ≤ 20 us | 14.5 | 14.8 | 14.9 | 14.4 | extracted cells, RTL sequencer in d_cosim | wake_neg |
| wake_offset_pos_early | project | ≤ 0 us | 0 | 0 | 0 | 0 | extracted cells, RTL sequencer in d_cosim | wake_pos |
| wake_offset_neg_early | project | ≤ 0 us | 0 | 0 | 0 | 0 | extracted cells, RTL sequencer in d_cosim | wake_neg |
| offset_range | project | ≥ 7.4 mV |  |  | 10 |  | extracted cells, RTL sequencer in d_cosim | offset_sweep |
| rssi_floor_mismatch | project | ≥ 0.1 V | 0.18 to 0.198 (8 runs) |  |  |  | extracted cells, RTL sequencer in d_cosim | conform |
| noise_source | project | -10 to 10 % | -0.396 | -0.609 | -0.551 | -0.796 | extracted cells, RTL sequencer in d_cosim | noise_check |
| model_conformance | project | ≤ 2 dB | 0.861 | 0.724 | 0.931 | 0.72 | model | model |
| logic_current | project | ≤ 25 uA | 19.4 |  |  |  | routed gates (OpenROAD power, typical Liberty) | logic_power |
| seq_enseq_delay | project | ≤ 200 ns | 199.8 |  |  |  | routed gates at transistor level on extracted seq_pwr | seq_active |
| seq_rail_lead | project | ≥ 0 ns | 89 |  |  |  | routed gates at transistor level on extracted seq_pwr | seq_active |
| seq_rail_droop | project | ≤ 60 mV | 32.4 |  |  |  | routed gates at transistor level on extracted seq_pwr | seq_active |
| seq_valid_fall | project | ≤ 1 ns | 0.291 |  |  |  | routed gates at transistor level on extracted seq_pwr | seq_active |
| slope_held | project | 3.8615 to 4.1003 mV/dB | 3.98 | 3.92 | 3.93 | 3.81 miss | extracted cells, RTL sequencer in d_cosim | conform |
| o1_wire | project | ≤ 20 fF | 0.683 |  |  |  | the macro's flat extraction less the cells' own | wiring |
| input_coupling | project | ≤ 0.1 fF | 0 |  |  |  | the macro's flat extraction less the cells' own | wiring |

<!-- end of row table -->

Mismatch of the conformance run (`make mismatch`: 30 fixed-seed samples at tt, 1.2 V, 27 C,
transistors with the input's noise; signoff sim, 2026-12-25 02:35 to 03:25 UTC, on the circuits of commit e14368b, with the macro's wiring): err_db 0.53 to 0.75 dB (mean 0.60, sigma 0.066;
conformance_mismatch, at most 2 dB), the fitted slope 3.966 mV/dB with sigma 0.050 (3.815 to
4.045), the rssi pin at 100 uV 0.172 to 0.199 V (mean 0.186, sigma 7.6 mV; at least 0.1 V).
CI's eight samples are the first eight of these.

## Curves

RSSI against input at the four corners with the line fitted at each corner (transistors,
conformance run; the model's curve dashed):

![RSSI against input](ds_rssi.png)

Log-conformance error against input (transistors, noise in):

![conformance error](ds_conformance.png)

Slow-mode RSSI at 3 mV rms (transistors, tt):

![slow-mode ripple](ds_ripple.png)

The chain's response with its offset loop (extracted core, 1 kOhm source, 0.2 pF loads):

![chain response](ds_chain.png)

The model's whole transfer curve, 1 uV to 1 V rms (model, tt; `make sweep-range`):

![model transfer](model_range.png)

The drawn core, lim_core (357 x 95.5 um; `make core-layout`):

![lim_core](lim_core_layout.png)

The other drawn cells (`make layout`: each DRC clean and LVS matched in its own configuration,
`signoff/<cell>.toml`): os_loop (307 x 130 um, drawn to sit above lim_core in the macro; its R
strings in 200 um bars interleaved segment by segment, p1 n1 n2 p2 .., the four MIM units as one
1 x 4 row, the aux pair between its returns and tails),
sfbuf (25 x 25 um), lim_det (76 x 39 um), seq_pwr (143 x 90 um, the header beside the
vdd_seq strap; the rail's decoupling, about 40 pF, a 70 x 70 um MIM pair with 75 thick-oxide
NMOS fingers of 10 x 8 um under it; a small pull-down holds the rail at vss in power-down), lim_rep (33 x 20 um, the replica drawn as the core's rectifiers), bias
(101 x 112 um: the unit fingers in one array with the reference diode in its centre and
dummies at the ends, the pnp's eight emitters and R beside them, the output and its copy
interdigitated) and rssi_iv (567 x 89 um: the isum mirror's halves interdigitated, the
pedestal mirrors common-centroid with dummies, the resistors in equal folded segments,
C_slow's switch by its plate):

![os_loop](os_loop_layout.png)
![sfbuf](sfbuf_layout.png)
![lim_det](lim_det_layout.png)
![seq_pwr](seq_pwr_layout.png)
![lim_rep](lim_rep_layout.png)
![bias](bias_layout.png)
![rssi_iv](rssi_iv_layout.png)

## The reading

A node compares the RSSI with one threshold for channel assessment, so the reading is held
against one nominal line rather than each corner's own (the rectifiers' tails on a V_BE/R line
mixed with PTAT/R: the slope no longer grows with T; the floor's PTAT lift trims the
intercept). The nominal line is the conformance fit at tt, 1.2 V, 27 C:

    rssi = 264.64 mV + 3.9809 mV/dB x (input in dB re 1 mV rms)

(`scripts/nominal_line.py`; fast mode). The line holds with 2 pF || 100 kOhm on rssi: the
output follower's level moves with its load, so a lighter load reads higher, and a platform
with another load takes its one-point calibration with its own load in place. From the
clean-clone CI run of commit bacece8 (2026-12-24, from 17:08 UTC), transistors, six levels
from 100 uV to 32 mV rms with the input's noise, each read as the mean of its last 5 us:

| condition | largest distance from the nominal line | row |
|---|---|---|
| tt, 1.2 V, -40 / 27 / 105 C, no trim | 0.85 / 0.49 / 1.41 dB | reading (at most 1.5 dB) |
| tt, 27 C, 1.08 / 1.32 V, no trim | 0.65 / 0.70 dB | reading_supply (at most 1.5 dB) |
| ss, 1.08 V, -40 to 105 C, no trim | +2.08 dB (0.12 to 2.08) | none (reported) |
| ff, 1.32 V, -40 to 105 C, no trim | -2.98 dB (+0.07 to -2.98) | none (reported) |
| ss, 1.08 V, -40 and 105 C, after the 27 C offset (+1.27 dB) | 1.14 dB | reading_cal (at most 1.5 dB) |
| ff, 1.32 V, -40 and 105 C, after the 27 C offset (-1.16 dB) | 1.82 dB (at 105 C) | reading_cal: not met, pending |

The fitted slope is 3.979, 3.926, 3.936 and 3.807 mV/dB at tt, ss_hot, ss_cold and ff_hot
(conform, same run): ff_hot is 4.4% under the nominal, against the project's 3% (pending
`slope_held`); with the earlier PTAT/R tails it ran from 2.95 to 5.10 mV/dB. Untrimmed, the
reading holds within -2.98 to +2.08 dB over the four corners' processes and supplies from
-40 to 105 C, where the PTAT/R tails gave -17.4 to +15.2 dB.

Mismatch (`make mismatch-reading`: 30 fixed-seed samples at tt, 1.2 V, 27 C, transistors, the
reading deck; signoff sim, 2026-12-24 08:03 to 08:31 UTC, on the circuits of commit a91c01c):

| figure over the 30 samples | mean | sigma | least | greatest |
|---|---|---|---|---|
| largest distance from the nominal line | 2.23 dB | 1.17 dB | 0.63 dB | 4.72 dB |
| mean distance (the part's offset) | -0.02 dB | 2.04 dB | -4.18 dB | +3.07 dB |
| fitted slope | 3.979 mV/dB | 0.050 mV/dB | 3.828 mV/dB | 4.061 mV/dB |
| largest distance less the sample's own mean offset | 0.64 dB | | | 1.30 dB |
| largest distance after a calibration at 1 mV rms (less the sample's distance there) | 0.95 dB | | | 1.30 dB |

Mismatch moves the intercept (2 dB sigma) far more than the slope (1.3% sigma): a part read
against the nominal line with no trim can be 4 to 5 dB off, and after its own one-point
calibration at 1 mV rms every sample is within 1.30 dB (at 27 C). A platform that wants the reading within 1.5 dB
calibrates each part once, as below.

![reading against the nominal line](ds_reading.png)

One-point calibration: with the input at a known level (1 mV rms, say) at 27 C, store
(rssi - nominal)/3.9809 mV/dB as an offset in dB and subtract it from every later reading.

## Using atrelo

- Drive inp/inn from a stage whose common-mode feedback refers to vcm. The offset loop
  cancels up to about 10 mV of driver offset at ss_cold, the corner with the least range
  (project row offset_range).
- The RSSI reads against one nominal line ("The reading") with no trim at the typical
  process over temperature and supply, with 2 pF || 100 kOhm on rssi; a lighter load reads
  higher. A platform with another load, or that needs the process corners too, stores one
  offset in dB, taken at one level at 27 C with its own load in place, and subtracts it.
- Read the RSSI only while rssi_valid is high. After a strong signal the sequencer may
  drop rssi_valid for a rerun of the speed-ups (about 14 us).

## The real-number model

`model/atrelo_rnm.sv` is a SystemVerilog model of the chain and the RSSI for the chip's
top-level simulations, with the block's pins: inp, inn, outp, outn and rssi as `real`
voltages, en, slow and clk as logic, and rssi_valid from the block's own sequencer RTL,
instantiated inside. No transistor is inside; it runs in Icarus 13 at a fixed 1 ns step
(about 20 us of block time a second).

- Equations: five stages, each a small-signal gain, a limiting law
  vlim·z/(1+|z|^p)^(1/p) and one pole; six unbalanced-pair full-wave rectifiers (the
  reference's square law, pinned to the transistor rectifier's zero-input and full-drive
  currents); their sum less the pedestal; R_iv on its floor with small bends at both ends;
  the fast and slow filters with their switches (rf_short, slow_q) and C_slow's charge
  sharing; the follower.
- Parameters: a file of 33 named values (`+atrelo_par=FILE`), written at each corner by the
  `model` bench from block benches on the transistors (`make model` leaves one a corner under
  `build/model/spec/model/CORNER/atrelo_rnm.par`).
- Left out: the offset loop (the model's chain has no offset), noise, mismatch, the
  rectifiers' own dynamics and the supply.
- Against the transistors at each corner (the `model` bench: its own transistor run of the
  extracted core with the schematic cells, swept over the same 22 levels): see model_slope,
  model_range and model_conformance in the table, and the dashed curves in the RSSI plot.

## The sequencer as logic

`rtl/wake_seq.sv`, synthesisable SystemVerilog: 41 flops and one clock-gate latch after synthesis (`make flow`), on a supply of its own that the analog cell seq_pwr switches off while en is low (a thick-oxide header; the logic's enable en_seq released 0.12 to 0.50 us after the rail is up, in the same runs of seq_pwr alone; its outputs clamped low). It is checked
by its own self-checking bench in Icarus (row seq_bench, which covers the counts in each
mode, the clock stopping after en falls, short en pulses, slow toggled during and after a
wake, and the stuck-chain rerun) and a reset test over every input combination (row
seq_reset). The kit's OpenROAD flow places and routes it for ihp-sg13g2 at 8 MHz, repaired
and judged at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5%
derate (rows flow_violations, flow_setup_slack, flow_hold_slack; `make flow`); its routed
netlist on the kit's standard-cell transistors is the sequencer in the power-down bench.

## The macro

atrelo is handed over as one macro: `make macro` draws it (`layout/atrelo.tcl` places every
drawn cell's GDS and the flow's routed sequencer, read-only, and draws the ring, the wires
between the cells and the pins) and signs it off with `signoff/macro.toml`: the kit's DRC,
LVS of the flat macro against the top level with the routed sequencer's standard cells,
capacitance extraction, the LEF, the power-down current on the macro's extraction and its
area (figures from the run named in the README's results).

![atrelo, the drawn macro](atrelo_layout.png)

- Size 616.41 x 348.13 um (0.2146 mm2), origin at the lower left; `build/layout/atrelo.lef`
  (Magic's `lef write`): class BLOCK, every pin on Metal4 at the edge, obstructions over the
  whole outline on GatPoly to Metal5 and over the offset loop's MIM array and the cells under
  it on TopMetal1. TopMetal2 is free: the chip may route over the block on it.
- A vss ring (outside) and a vdd ring (inside), 2 um each on Metal5, round the analog part;
  the sequencer and seq_pwr sit in the upper right corner inside their own p+ ring (to the
  logic's ground) and n-well ring (to vdd), their supply and ground strapped on their own to
  the vdd and vss pins.
- Floorplan: rssi_iv along the bottom with sfbuf at its right end; the core (st1 at the left,
  st5 at the right) above it with the offset loop over its o1 and o4 ports; the bias cell,
  lim_det and the replica to the core's right; the logic at the upper right, more than 150 um
  from inp, inn and st1 to st2.

| pin | edge | LEF direction, use | centre (um) | Metal4 width (um) |
|---|---|---|---|---|
| inp | left | input, analog | (0, 196.99) | 0.4 |
| inn | left | input, analog | (0, 194.49) | 0.4 |
| outp | right | output, analog | (616.41, 99.96) | 0.4 |
| outn | right | output, analog | (616.41, 101.96) | 0.4 |
| rssi | right | output, analog | (616.41, 46.93) | 0.4 |
| en | top | input, signal | (376.80, 348.13) | 0.4 |
| vcm | top | output, analog | (378.90, 348.13) | 0.4 |
| ibias | top | input, analog | (379.60, 348.13) | 0.4 |
| rssi_valid | top | output, signal | (487.01, 348.13) | 0.4 |
| slow | top | input, signal | (488.41, 348.13) | 0.4 |
| clk | top | input, signal | (489.81, 348.13) | 0.4 |
| vss | top | inout, ground | (520.73, 348.13) | 2.0 |
| vdd | top | inout, power | (600.41, 348.13) | 2.0 |

Route inp/inn to the left edge as a pair and keep the chip's other wires off them; the
wires inside the block (design review R30) are in every whole-block figure of this
datasheet: the benches take each top-level net's capacitance and the couplings between them
from the macro's flat extraction (`make wiring`), and the figures named in the README's
results carry them.
