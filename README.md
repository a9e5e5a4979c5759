# atrelo

atrelo is a 2 MHz low-IF limiting amplifier with a logarithmic received-signal-strength
indicator (RSSI) for the IEEE 802.15.4 receiver of an industrial sensor-node chip, in
IHP SG13G2 at 1.2 V: five identical NMOS-pair gain stages with rppd loads, six
unbalanced-pair full-wave rectifiers summed for successive detection, an RC offset loop,
an RSSI current-to-voltage stage with fast and slow filters, a source-follower buffer and
an 8 MHz SystemVerilog wake-up sequencer (run inside ngspice through d_cosim).

The whole block is built as transistors and closed at the four corners with the input's
noise, mismatch and driver offset; every cell is drawn (the core of five stages and six
rectifiers, and the seven leaf cells around it), and the whole block is drawn as one macro
with its LEF, LVS-matched across every cell and the routed sequencer; every whole-block figure
is simulated on the cells' extracted netlists with the wires between them taken from the
macro's extraction. Beyond the specification's rows, the RSSI reading is held against
one nominal line over temperature (the rectifiers' tails on a V_BE/R line mixed with PTAT/R), with
2 pF || 100 kOhm on rssi (a lighter load reads higher). A real-number
SystemVerilog model of the chain and RSSI takes its parameters from block benches at each
corner; the sequencer has its own self-checking bench and reset test, and is placed and
routed by the kit's OpenROAD flow, whose gate-level netlist is in the power-down current.
The datasheet for integrators is [doc/datasheet.md](doc/datasheet.md). What is not met
stands in `signoff/pending`, which CI prints.

## Block diagram

```
        ibias (10 uA at 27 C, PTAT/R)   en   slow   clk (8 MHz)
               |                         |     |      |
            [bias] ---- vcm             [wake_seq: SV in d_cosim]--> rssi_valid
               | vbn, vbp, vbr, pd       | rf_short | os_fast | slow_q   ^ lim, far
  inp/inn -+-[st1]-+-[st2]-+-[st3]-+-[st4]-+-[st5]-+--> outp/outn    |
 (1 kOhm)  |       |       |       |   +---|-------|---[lim_det]-----+
         [r0]    [r1]    [r2]    [r3]    [r4]    [r5]    six full-wave rectifiers
           +-------+-------+-- isum -------+-------+     (+ one zero-input replica)
  [os_loop]: RC low-pass of st4's outputs -> degenerated aux pair into st1's loads
  [rssi_iv]: isum - 6 x pedestal -> R_iv on a regulated floor -> R_f -> C_fast (+ C_slow)
  [sfbuf]:   source follower -> rssi
```

| cell | kind | file |
|---|---|---|
| lim_stage, lim_rect, os_loop, rssi_iv, sfbuf, bias, lim_det, seq_pwr, lim_rep | xschem leaf cells | `xschem/*.sch` (netlisted by `make netlist` to `build/xschem/`) |
| os_loop, sfbuf, lim_det, seq_pwr, lim_rep, bias, rssi_iv | drawn leaf cells | `layout/<cell>.tcl` (Magic, drawn by `layout/cell_layout.sh`), each with `signoff/<cell>.toml` |
| lim_core (st1..st5, r0..r5) | SPICE, and drawn | `spice/lim_core.spice`; the layout script `layout/lim_core.tcl` (Magic) |
| atrelo (top level) | SPICE, and drawn as the macro | `spice/atrelo.spice`; the layout script `layout/atrelo.tcl` (Magic), with `signoff/macro.toml` |
| wake_seq | SystemVerilog | `rtl/wake_seq.sv`; its simulation view `spice/wake_seq_cosim.spice` |

Top-level pins: vdd, vss; inp, inn (IF input, common mode from the driver, referred to
vcm); vcm (replica of the chain's common mode); outp, outn (limiter outputs); rssi; ibias
(10 uA at 27 C, PTAT/R, while en is high); en (1 = on, raised only once vdd is within 1.08 to
1.32 V; 0 = power-down, every node held at a rail); slow (0 = fast RSSI filter); clk (8 MHz);
rssi_valid.

![lim_core, the drawn core](doc/lim_core_layout.png)

The other drawn cells: [os_loop](doc/os_loop_layout.png) (307 x 130 um, drawn for the macro's floorplan), [sfbuf](doc/sfbuf_layout.png)
(25 x 25 um), [lim_det](doc/lim_det_layout.png) (76 x 39 um), [seq_pwr](doc/seq_pwr_layout.png) (143 x 90 um),
[lim_rep](doc/lim_rep_layout.png) (the zero-input replica rectifier, 33 x 20 um), [bias](doc/bias_layout.png)
(101 x 112 um) and [rssi_iv](doc/rssi_iv_layout.png) (567 x 89 um).

![atrelo, the drawn macro (616 x 348 um)](doc/atrelo_layout.png)

## Set-up and use

Two commands on a fresh machine of this kind (the EDA tools and the kit come with it;
`scripts/setup.sh` installs the rest and checks the tools are there):

```
bash scripts/setup.sh && make typ   # set-up, then the whole block at typical
make test                            # the tests: both sign-off configurations, as CI runs them
```

| command | what it does |
|---|---|
| `make typ` | the whole block at tt: a 2 MHz tone from a 1 kOhm source stepped in 10 dB levels (100 uV to 31.6 mV rms) after a wake; prints the limiter outputs' swing and the RSSI level by level |
| `make wake SPEED=fast` | enable edge to a valid RSSI (fast mode, 1 mV rms), at each of the four corners |
| `make core-layout` | Magic draws lim_core (`layout/lim_core.tcl`), then the kit's KLayout DRC, LVS (Magic and netgen), capacitance extraction and the chain gain on the extracted netlist at the four corners, each figure printed with its view (`signoff/lim_core.toml`) |
| `make mismatch` | 30 fixed-seed mismatch samples of the conformance run at tt (outside CI), and the spread of the error and slope |
| `make mismatch-reading` | 30 fixed-seed mismatch samples of the reading at tt, 27 C (outside CI), and the spread of its distance from the nominal line |
| `make test` | netlists, the sequencer's model, every drawn cell and the core's extraction, the flow, the macro and the top-level wiring (`make wiring`), then `signoff run` of `signoff/lim_core.toml`, each drawn cell's configuration, `signoff/macro.toml` and `signoff/atrelo.toml`, with each run's time |
| `make macro` | the macro (`layout/atrelo.tcl`, drawn by `layout/macro.sh`: every drawn cell's GDS and the flow's routed sequencer read-only, the ring, the wires between the cells and the pins, at fixed coordinates), its LEF, its flat extraction with parallel fingers merged, then `signoff run signoff/macro.toml` (the kit's DRC, LVS of the flat macro against `build/spice/atrelo_lvs.spice`, the top level with the routed sequencer's standard cells on vdd_seq, extraction, the LEF, the power-down current at ff_hot on the extraction, the area), one verdict line |
| `make netlist`, `make rtl`, `make draw` | the leaf cells' netlists from xschem; the sequencer's vvp for d_cosim (Icarus 13); every drawn cell's GDS, the core's extracted netlist and the cells' pictures |
| `make layout` | every drawn cell, then its DRC (the kit's KLayout deck), LVS (Magic and netgen) and capacitance extraction by signoff, one verdict line a cell |
| `make wake SPEED=slow` | the same in slow mode, at each corner (`signoff/commands.toml`; no row judges it) |
| `make model` | the real-number model against the transistors at the four corners: the `model` bench's block benches give the model's parameters, the model and a short transistor run are swept alike, and a table of slopes and errors is printed |
| `make sweep-range` | the model's whole transfer curve at tt, 1 uV to 1 V rms in 1 dB steps, with its fitted line and the range within +-1 dB: a CSV under `build/` and `doc/model_range.png` |
| `make wiring` | the top-level wiring that the whole-block benches take (design review R30): each leaf's own extraction, the generator's check on a flat netlist of the macro's structure with a known wiring (`tests/wiring/synthetic.py`), after the macro's drawing and flat extraction (as `make macro` makes them), `scripts/wiring.sh` (`scripts/wiring.py`): each top-level net's flat capacitance less the leaves' own on their ports, the couplings between top-level nets less the leaves' own, every value at least 0, in `build/wiring/`, with the o1 wires' capacitance and the unbalanced coupling into inp/inn printed in fF; stops where the macro's LVS does not match (then signoff writes no extraction) |
| `make wiring-core` | the same generator one level down: the core's flat extraction less lim_stage and lim_rect drawn alone (`tests/wiring/core_leaves.py` copies them out of the core's GDS with their ports labelled), in `build/wiring_core/` |
| `make flow` | the kit's OpenROAD flow on the sequencer (ihp-sg13g2, 8 MHz, slow and fast corners with a 5% derate) on a die of 89.8 um square with the project's power grid (`flow/pdn.tcl`: Metal1 follow-pins and one Metal4 vdd/vss pair to the die's top and bottom edges, no ring, no TopMetal), and its routed netlist as SPICE with the kit's standard cells (run by `make test`) |
| `make datasheet RUN=DIR` | the datasheet's plots and row table from a sign-off run's folder (`scripts/datasheet.py`) |

Tools the project needs: the machine's sign-off command `signoff` (the project's
sign-off: only its **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failing item
stands in `signoff/pending`), ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Magic,
KLayout's Python module, OpenROAD with Yosys and OpenROAD-flow-scripts under `FLOW_HOME`
(platform ihp-sg13g2), the IHP SG13G2 kit under `PDK_ROOT`, GNU make, bc, and python3 with
numpy and matplotlib.

## Design notes

- Bias: every tail and source is made of equal unit fingers of the bias diode (NMOS w=1u
  l=8u at 1 uA; PMOS w=1u l=2u at 1 uA), from `ibias` (PTAT/R). The kit's lv MOS gives a
  current per um that depends on finger width (see Design failures).
- The rectifiers' line vbr (the held reading): the six rectifiers and the replica take their
  tails from a diode fed with V_BE/R (the kit's pnpMPA, an NMOS-input OTA forcing V_BE onto a
  2000 um rppd) plus a PTAT/R sink of about half a unit at the same node, about 0.6 and 0.5 uA
  at 27 C (the schematic operating point at tt, 2026-12-24 02:05 UTC), copied 12:7 into two units: near 1 uA a unit, falling slightly with T, so the slope
  holds where PTAT/R tails made it rise with T. The diode's drain is held at vcm less a
  rectifier unit's V_GS (a follower closes it), so it sees the tails' V_DS at every supply:
  their DIBL had moved the slope by +-2.4% from 1.08 to 1.32 V. `ibias` stays the one bias
  input; the new branches draw 4.8 uA at tt (a schematic operating point).
- The chain: R_L = 20.6 kOhm (the input pair's own output resistance took 2 dB off each
  stage at the budgeted 12.5 kOhm); input pair w=32u l=0.8u a side (W*L 25.6 um2: a third
  less gate load on the previous stage than 40u/1u, for the chain's bandwidth).
- Rectifiers: unit devices w=0.9u l=2u (W/L 0.45). Narrower units (0.3/4) left the last tap
  in its square law at 100 uV at 105 C, which compressed the bottom of the range by
  1.2 dB at ss_hot and ff_hot (design review R15).
- The offset loop senses st4's outputs (beta about 0.12), R = 3.3 MOhm a side in 16 segments
  of 208 kOhm, 34 pF floating; os_fast shorts 15 of the 16 (the sped-up loop as before, 208 kOhm
  a side). With 12 segments f_hp was 245 kHz at ff, 1.32 V, -40 C; with 16 it stays under the
  project's 200 kHz there.
- RSSI: R_iv returns to a regulated floor (a replica of the follower's V_GS plus a PTAT lift
  of 94 mV at 27 C, whose rise with T trims the intercept's drift). The floor's shunt is w=2u
  l=2u so that the lift's sink stays saturated at ff, 105 C. The isum mirror is 192u/4u a side
  (L 4u for the slope's supply sensitivity). C_slow is parked on the floor through a long
  switch (w=0.5u l=10u) while in fast mode.
- Power-down: with en low every node is held at a rail by a small switch (the tails and
  diode nodes at vdd, the floor, the pedestal, the ibias pin and the rssi pin at vss), so
  the operating point converges on its own and the wake starts from the real sleep state;
  4 uA into the floor while rf_short is high bring it up within the wake (R12, R14).
- Sequencer: OS_COUNT = 80, RF_FAST_COUNT = 80, RF_SLOW_COUNT = 192, SETTLE_COUNT = 32 and
  STUCK_COUNT = 16 cycles of 8 MHz. `lim_det` hands it st4's polarity (lim) and whether st4
  sits beyond a window of about +-0.3 V (far); only a chain held beyond that window on one
  side for 2 us drops rssi_valid and reruns the speed-ups, so a quiet channel with offset and
  noise (st4 within about Vos/beta plus its noise) stays valid (R11).
- Input noise in the conformance and clear-channel runs: a seeded source (10 ns samples,
  linear between them) in series with inp, sized at the run's corner from a `.noise` run of
  the same netlist in its own ngspice process (the d_cosim model runs once a process).
- Power-down breakdown: ipd prints each block's share (the top level with a 0 V source in each
  block's vdd, `scripts/split_supply.py`); sfbuf's follower has a PMOS header off in power-down
  (its 20 um at V_GS = 0 leaked 0.44 uA at ff_hot); the core's tails are the largest share.
- Extracted view: the block's configuration simulates every drawn cell's capacitance
  extraction with its junction areas, the core, sfbuf, lim_det, bias and rssi_iv with each set
  of parallel identical fingers merged into one instance with `m` (`layout/merge_parallel.py`,
  an exact rewrite: 321 fingers of the core into 73 instances, dummies dropped), which runs the
  whole-block transients in about a third of the time. The stab bench opens the floor loop in
  a copy of rssi_iv's merged extraction (`build/layout/rssi_iv_brk.spice`, made by `make draw`).
- Top-level wiring (design review R30): the whole-block benches join the leaves' own
  extractions by the SPICE top level, so the wires between them come from the macro's flat
  extraction less the leaves' own (`make wiring`): `benches/common/top.inc` includes the
  subcircuit atrelo_wiring and a copy of the top level with one instance of it
  (`build/wiring/`; LVS reads `spice/atrelo.spice` itself), `top_gates.inc` the same through
  the split-supply copy, the command benches offset_sweep and reading_cal the same files, and
  the decks that build part of the top level an instance of the wiring on their own nets, its
  couplings to the block's other nets lumped to ground (`common/chain.inc`, hence chain_ac and
  noise, and stab: atrelo_wiring_chain; bias_settle: atrelo_wiring_bias). rssi_dc (DC only) and
  the model bench's block decks take none.
- Macro (`layout/atrelo.tcl`, the datasheet's section "The macro"): rssi_iv along the bottom
  with sfbuf at its right end level with vfil; the core above it, st1 at the left edge; os_loop
  over the core with its aux pair's dp/dn straight over the core's o1 ports (each o1 wire
  under 1 fF) and its strings' heads over o4; the bias cell, lim_det and the replica in a
  column right of the core; the logic at the upper right in its own p+ and n-well rings, its
  supplies strapped to their own pins. Channels: L (left, the columns to rssi_iv and os_loop),
  C1 (between rssi_iv and the core), C2 (o1/o4 up), V1 (the bias lines' columns, outp/outn
  down on Metal5). outp and outn run 2 um apart: at 1 um their 26 fF across the pair took
  0.3 MHz off the chain at ss_cold (chain_ac, signoff sim, 2026-12-24 23:03 and 23:07 UTC;
  Design failures).
- The routed sequencer at transistor level (`benches/seq_active.sp`, tt): the flow's netlist
  on the kit's standard cells, on vdd_seq through the drawn seq_pwr, with 0.1 ns input edges
  and a 0.1 fF shunt on every node (`cshunt`), without which ngspice stopped at the clock
  edges; vdd_seq is decoupled by about 40 pF (seq_pwr's MIM pair and 75 thick-oxide fingers
  under it) for the edge that loads the wake's counts.
- Simulation: gear integration of order 2 and a 1 TOhm shunt on every node (`rshunt`); the
  whole-block transients on KLU, the sparse solver (the `.noise` run leaves it out), at
  reltol 3e-4 (the cells' configurations and the clear-channel bench at 1e-4: against 1e-4
  the conformance run at tt read err_db 0.549 for 0.542 dB, the reading at 105 C 1.398 for
  1.374 dB; signoff sim, 2026-12-24 07:34 UTC), and at ngspice's default trtol of 7, which
  ngspice otherwise lowers to 1 for the whole circuit when it holds an XSPICE device (the
  sequencer's d_cosim, the noise's filesource): the control variable `xtrtol` keeps it. The
  decks with the input's noise then take at most 5 ns steps, and the clear-channel bench keeps
  trtol 1, whose quiet channel played its noise 0.126 rms off the samples at 7 (its post
  allows 0.1). Against trtol 1 at tt (signoff sim, 2026-12-24 from 16:40 UTC): 25 to 31% fewer
  time points, conformance err_db 0.560 for 0.549 dB, the reading at -40 C 0.851 for
  0.797 dB.

## Results

Run: the clean-clone CI run of commit e14368b, 2026-12-25 01:17 to 02:35 UTC (`bash .ci/run` with
an empty HOME and the shared documents beside the clone, which runs `make test`). Every cell's
configuration SIGNOFF PASS (lim_core, sfbuf, lim_det, os_loop, seq_pwr, lim_rep, bias,
rssi_iv); the macro's (signoff/macro.toml) SIGNOFF OPEN: DRC, LVS, extraction, LEF and the
power-down and area rows passed, its area goal open; signoff/atrelo.toml SIGNOFF OPEN: 59 of 62
rows passed, both goals, 2 of 3 faults. What did not pass is in `signoff/pending` with its
records: slope_held and reading_cal at ff_hot, clear_channel_early at ss_cold with +5 mV of
driver offset, the macro's area goal, and the model_bias_diode fault (a listed miss).
Whole-block figures are on transistors with every cell extracted and the wires between the
cells from the macro's flat extraction (`make wiring`: every whole-block bench, chain_ac,
noise, stab and bias_settle carry them; rssi_dc and the model bench's block decks do not); the
model's are the real-number model against its own transistor run; the logic's are the RTL in
Icarus, the routed gates, and the routed gates at transistor level (seq_active). Every row,
with its view, is in the datasheet ([doc/datasheet.md](doc/datasheet.md)); the specification's
rows, the held reading's, and the macro's:

| row | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| chain_gain | >= 55 dB | 76.7 | 73.1 | 80.7 | 72.1 |
| rssi_conformance | <= 2 dB | 0.559 | 0.748 | 0.658 | 0.980 |
| wake_time | <= 20 us | 14.5 | 14.8 | 14.9 | 14.4 |
| slow_ripple | <= 0.3 dB | 0.070 | 0.237 | 0.060 | 0.123 |
| input_noise | <= 15 nV/rtHz |  | 11.9 |  |  |
| supply_current | <= 300 uA | 269.6 |  |  |  |
| powerdown_current | <= 2 uA |  |  |  | 1.51 |
| model_slope | <= 5 % | 0.101 | 0.761 | 0.244 | 0.127 |
| model_range (stretch) | >= 60 dB | 76 | 72 | 66 | 63 |
| chain_bandwidth (stretch) | >= 5 MHz | 7.49 | 8.21 | 5.36 | 9.63 |
| reading | <= 1.5 dB | 0.84 / 0.50 / 1.42 (-40 / 27 / 105 C) |  |  |  |
| reading_supply | <= 1.5 dB | 0.66 / 0.68 (1.08 / 1.32 V) |  |  |  |
| reading_cal | <= 1.5 dB |  | 1.15 |  | 1.82 (pending) |
| slope_held | 3.8615 to 4.1003 mV/dB | 3.977 | 3.924 | 3.934 | 3.807 (pending) |
| vbr_settle | <= 10 us | 8.34 | 9.06 | 8.52 | 9.05 |
| floor_loop_margin | >= 45 deg | 51.5 | 54.6 | 52.9 | 57.7 |
| rssi_top_margin | >= 0 V | 0.243 | 0.112 | 0.127 | 0.169 |
| clear_channel_early | <= 0 us | 0 / 0 | 0 / 0 | 1.32 (pending) / 0 | 0 / 0 |
| o1_wire | <= 20 fF | 0.68 (the macro's extraction, no corner) |  |  |  |
| input_coupling | <= 0.1 fF | 0 (the same) |  |  |  |
| seq_enseq_delay | <= 200 ns | 199.8 |  |  |  |
| seq_rail_droop | <= 60 mV | 32.4 |  |  |  |
| seq_valid_fall | <= 1 ns | 0.29 |  |  |  |
| macro powerdown_current | <= 2 uA |  |  |  | 1.507 |
| macro area | <= 0.22 mm2 | 0.2146 (goal 0.18, pending) |  |  |  |

clear_channel_early's two figures are with +5 and -5 mV of driver offset. The macro's
power-down current is on its flat extraction with the routed sequencer's transistors
(signoff/macro.toml); the block's on the cells' extractions joined by the SPICE top level with
the wiring. supply_current with the logic's current (goal supply_with_logic_ua, at most 290
uA): 289.1 uA at tt (logic_current 19.41 uA). seq_rail_lead: the rail within 30 mV of vdd 89.0
ns before en_seq rises.

Mismatch of the conformance run (`make mismatch`, 30 fixed-seed samples at tt, 1.2 V, 27 C;
signoff sim, 2026-12-25 02:35 to 03:25 UTC, on the circuits of commit e14368b, with the macro's wiring): err_db 0.53 to 0.75 dB (mean 0.60, sigma 0.066), the slope 3.966 mV/dB with sigma 0.050,
the rssi pin at 100 uV 0.172 to 0.199 V (sigma 7.6 mV); CI's eight samples (row
conformance_mismatch) are its first eight.

Mismatch of the reading (`make mismatch-reading`, 30 fixed-seed samples at tt, 1.2 V, 27 C;
signoff sim, 2026-12-24 08:03 to 08:31 UTC, on the circuits of commit a91c01c): its largest
distance from the nominal line 0.63 to 4.72 dB (mean 2.23, sigma 1.17), its offset sigma
2.04 dB, its slope 3.979 mV/dB with sigma 0.050; after each sample's own calibration at 1 mV
rms, within 1.30 dB. A part is read within 1.5 dB only after its one-point calibration
(datasheet, "The reading").

CI's wall time: 4,489 s (74.8 minutes) on 8 cores, within the 75 minutes aimed at (CI's limit
is 120; the clean-clone run of bacece8, before the macro, took 3,553 s, that of a84f332 3,324
s). The set-up, netlists, cells, flow, macro and wiring took about 160 s; the cell
configurations 7 to 13 s each; the macro's 104 s (its transient on the flat netlist at ff_hot
with parallel fingers merged; R32: within 5 minutes); the block's 4,150 s: its rows 3,879 s,
its faults about 270 s. The rows' 90 runs took 29,977 run-seconds against 23,787 in the run of
bacece8: the conformance runs 9,639 s for 7,576 and the clear channel's 7,926 for 6,061, about
27% longer each with the redrawn os_loop, the wiring and seq_pwr's decoupling in the netlist
(which of them takes the time is not measured yet); the new seq_active bench 214 s. Each
bench's runs (`python3 scripts/bench_times.py build/signoff/atrelo`: the sum of its runs'
times, a command bench's own threads not counted apart):

| bench | runs | sum of run times (s) | longest run (s) |
|---|---|---|---|
| conform | 12 | 9,639 | 864 |
| clear | 8 | 7,926 | 1,084 |
| reading | 5 | 1,674 | 353 |
| ripple | 4 | 1,442 | 369 |
| recover | 4 | 1,235 | 330 |
| wake_neg | 4 | 1,012 | 275 |
| conform_offset | 1 | 884 | 884 |
| wake_pos | 4 | 845 | 253 |
| wake | 4 | 829 | 214 |
| noise_check | 4 | 738 | 218 |
| model | 4 | 727 | 193 |
| reading_cal | 2 | 659 | 337 |
| mode | 1 | 431 | 431 |
| stab | 4 | 346 | 95 |
| ipd | 1 | 253 | 253 |
| offset_sweep | 1 | 243 | 243 |
| typ | 1 | 240 | 240 |
| seq_active | 1 | 214 | 214 |
| wake_offset | 1 | 188 | 188 |
| opcheck | 4 | 178 | 54 |
| idd | 1 | 144 | 144 |
| bias_settle | 4 | 80 | 24 |
| seq | 1 | 23 | 23 |
| chain_ac | 6 | 12 | 3 |
| rssi_dc | 4 | 9 | 3 |
| logic_power | 1 | 2 | 2 |
| flow | 1 | 1 | 1 |
| noise | 1 | 1 | 1 |
| wiring | 1 | 0 | 0 |
| all | 90 | 29,977 | |

## Open items

`signoff/pending` lists everything not met or not built yet, with its reason; CI prints
it: the slope held within 3% at ff_hot (`slope_held`) and the calibrated reading at ff's
process and supply (`reading_cal`), each with its three recorded attempts and the best
figure; the macro's area goal of 0.18 mm2 (0.2146 mm2 drawn, the area row of 0.22 mm2 met),
with its three recorded attempts; `clear_channel_early` at ss_cold with +5 mV of driver
offset (rssi_valid rises 1.34 us before the RSSI's centred mean is within its band; the same
with the wiring taken out), with its analysis and no recorded attempt yet; and the planted
bias fault that the model's own conformance no longer catches now that the rectifiers are on
vbr (a listed miss; the same patch moves the reading 17 to 25 dB off the nominal line in a
scratch run).
`doc/design_review.rst` is the design review table (R1 to R32, S1 to S3, the crossings),
`doc/failures.md` the design failures met and their fixes.
