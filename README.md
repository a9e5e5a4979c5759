# atrelo

atrelo is a 2 MHz low-IF limiting amplifier with a logarithmic received-signal-strength
indicator (RSSI) for the IEEE 802.15.4 receiver of an industrial sensor-node chip, in
IHP SG13G2 at 1.2 V: five identical NMOS-pair gain stages with rppd loads, six
unbalanced-pair full-wave rectifiers summed for successive detection, an RC offset loop,
an RSSI current-to-voltage stage with fast and slow filters, a source-follower buffer and
an 8 MHz SystemVerilog wake-up sequencer (run inside ngspice through d_cosim).

This is the first cut: the whole block as transistors (schematic view) with its logic,
working at the typical corner and run at all four corners. The drawn core, mismatch and
the offset cases are the second issue's; the real-number model, the sequencer's own bench
and flow, and the datasheet are the third's (see `signoff/pending`).

## Block diagram

```
        ibias (10 uA at 27 C, PTAT/R)   en   slow   clk (8 MHz)
               |                         |     |      |
            [bias] ---- vcm             [wake_seq: SV in d_cosim]--> rssi_valid
               | vbn, vbp                | rf_short | os_fast | slow_q   ^ lim
  inp/inn -+-[st1]-+-[st2]-+-[st3]-+-[st4]-+-[st5]-+--> outp/outn    |
 (1 kOhm)  |       |       |       |       |       +---[lim_det]-----+
         [r0]    [r1]    [r2]    [r3]    [r4]    [r5]    six full-wave rectifiers
           +-------+-------+-- isum -------+-------+     (+ one zero-input replica)
  [os_loop]: RC low-pass of st4's outputs -> degenerated aux pair into st1's loads
  [rssi_iv]: isum - 6 x pedestal -> R_iv on a regulated floor -> R_f -> C_fast (+ C_slow)
  [sfbuf]:   source follower -> rssi
```

| cell | kind | file |
|---|---|---|
| lim_stage, lim_rect, os_loop, rssi_iv, sfbuf, bias, lim_det | xschem leaf cells | `xschem/*.sch` (netlisted by `make netlist` to `build/xschem/`) |
| lim_core (st1..st5, r0..r5, wire loads) | SPICE | `spice/lim_core.spice` |
| atrelo (top level) | SPICE | `spice/atrelo.spice` |
| wake_seq | SystemVerilog | `rtl/wake_seq.sv`; its simulation view `spice/wake_seq_cosim.spice` |

Top-level pins: vdd, vss; inp, inn (IF input, common mode from the driver, referred to
vcm); vcm (replica of the chain's common mode); outp, outn (limiter outputs); rssi; ibias
(10 uA at 27 C, PTAT/R, while en is high); en (1 = on); slow (0 = fast RSSI filter);
clk (8 MHz); rssi_valid.

## Set-up and use

Two commands on a fresh machine of this kind (the EDA tools and the kit come with it;
`scripts/setup.sh` installs the rest and checks the tools are there):

```
bash scripts/setup.sh && make typ   # set-up, then the whole block at typical
make test                            # the tests: the whole sign-off run, as CI runs it
```

| command | what it does |
|---|---|
| `make typ` | the whole block at tt: a 2 MHz tone from a 1 kOhm source stepped in 10 dB levels (100 uV to 31.6 mV rms) after a wake; prints the limiter outputs' swing and the RSSI level by level |
| `make wake SPEED=fast` | enable edge to a valid RSSI (fast mode, 1 mV rms), at each of the four corners |
| `make test` | netlists, the sequencer's model and `signoff run signoff/atrelo.toml` |
| `make netlist`, `make rtl` | the leaf cells' netlists from xschem; the sequencer's vvp for d_cosim (Icarus 13) |
| `make core-layout`, `make model`, `make sweep-range` | not built yet: each says so and exits non-zero |

Tools the project needs: the machine's sign-off command `signoff` (the project's
sign-off: only its **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failing item
stands in `signoff/pending`), ngspice 45 with d_cosim, Icarus Verilog 13, xschem, the IHP
SG13G2 kit under `PDK_ROOT`, GNU make and python3 with numpy.

## Design notes

- Bias: every tail and source is made of equal unit fingers of the bias diode (NMOS w=1u
  l=8u at 1 uA; PMOS w=1u l=2u at 1 uA), from `ibias` (PTAT/R). The kit's lv MOS gives a
  current per um that depends on finger width, and weak-inversion copies at L = 2 um moved
  18% with drain voltage (see Design failures).
- The chain: R_L = 20.6 kOhm (not the plan's 12.5): the input pair's own output
  resistance took 2 dB off each stage. Stage gain 15.5 dB at tt (a scratch stage run with
  its real load); the chain 74 to 82 dB over the corners (chain_ac, the CI run below; the
  plan's 70 +- 3 assumed gm*R_L alone).
- The offset loop senses st4's outputs, not st5's: around four stages (about 63 dB) beta is
  about 0.12 for f_hp near 150 kHz, so 7.4 mV of offset needs only about 60 mV on the loop
  capacitor and the x12 speed-up cancels it within the wake (around all five stages, f_hp
  <= 200 kHz forced beta to 0.019 and the offset wake took 30 us; see Design failures).
  R = 2.5 MOhm a side in 12 segments, 34 pF floating, x12 while os_fast.
- RSSI: slope 3.4 mV/dB at tt (conform, the CI run below) against the plan's 5: the
  rectifiers give 0.077 uA/dB at tt (a scratch successive-detection run of lim_core; the
  plan assumed 0.1), and the follower's body effect and load leave a gain of about 0.78.
  The slope rises with temperature as the plan says (2.5 to 4.4 mV/dB over the corners).
  rssi_iv returns R_iv to a regulated floor (a replica of the follower's V_GS plus 75 mV)
  that moves 1.6 to 5.9 mV over the isum range at tt, ss_hot and ss_cold, and 21.5 mV at
  ff_hot (rssi_dc, the CI run below).
- Sequencer: OS_COUNT = 80, RF_FAST_COUNT = 80, RF_SLOW_COUNT = 192, SETTLE_COUNT = 32 and
  STUCK_COUNT = 16 cycles of 8 MHz. `lim_det` hands it the limiter's polarity: when the chain
  is held on one side for 2 us it drops rssi_valid and runs the speed-ups again (a case of
  the plan's second review).
- Simulation: transients use gear integration of order 2 and a 1 TOhm shunt on every node
  (`rshunt`), which the offset loop's 2.5 MOhm strings needed at ss_hot. The sequencer's
  simulation view gives its model one falling edge of en at 1 ns, as Icarus starts its flops
  at X (see Design failures).

## Results

All transistor figures below are on the **schematic** view (xschem netlists of the leaf
cells, SPICE levels above), with no layout: the rows that name the extracted core
(chain_gain, input_noise, chain_bandwidth) stand in `signoff/pending` until the core is
drawn (second issue). The conformance figures are noiseless (design review R10, pending).
Run: the clean-clone CI run of 2026-12-23, 01:00 UTC (`bash .ci/run`, which runs `make test`:
`signoff run signoff/atrelo.toml`), verdict SIGNOFF OPEN; corners as the lock gives them
(tt 1.2 V 27 C; ss_hot 1.08 V 105 C; ss_cold 1.08 V -40 C; ff_hot 1.32 V 105 C).

### The specification's rows

| row (figure) | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| chain_gain (chain_ac.gain_db) | >= 55 dB | 78.1 | 74.3 | 82.0 | 73.6 | met on the schematic; extracted view pending |
| rssi_conformance (conform.err_db) | within +-2 dB | 0.74 | 1.55 | 0.73 | 1.57 | met, noiseless |
| fitted RSSI slope (conform.slope_mv_db) | information | 3.38 mV/dB | 4.14 | 2.52 | 4.36 | |
| wake_time (wake.t_valid_us) | <= 20 us | 14.4 | 14.4 | 14.4 | 14.4 | met |
| slow_ripple (ripple.ripple_db) | <= 0.3 dB | 0.086 | 0.122 | 0.077 | 0.074 | met |
| input_noise (noise.vn_nv) | <= 15 nV/rtHz | | 11.6 | | | met on the schematic; extracted view pending |
| supply_current (idd.on_ua) | <= 300 uA | 262.9 | | | | met (at 32 mV rms in) |
| powerdown_current (ipd.off_ua) | <= 2 uA | | | | 1.72 | met for the analog part; the gate-level sequencer is not counted yet (R6, pending) |
| model_slope (model.slope_err_pct) | within 5% | | | | | pending: the model is the third issue's |
| model_range, stretch (model.range_1db_db) | >= 60 dB | | | | | pending: the model is the third issue's |
| chain_bandwidth, stretch (chain_ac.f3db_mhz) | >= 5 MHz | 7.16 | 7.67 | 5.51 | 8.75 | met on the schematic; extracted view pending |

### The project's own rows

| row (figure) | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| rssi_floor (rssi_dc.floor_v), R1 | >= 0.1 V | 0.135 | 0.170 | 0.106 | 0.157 | met |
| rssi_top_margin (rssi_dc.top_margin_v), R1 | > 0 V | 0.200 | 0.076 | 0.163 | 0.227 | met |
| rssi_floor_block (conform.rssi_100uv_v), R1 | >= 0.1 V | 0.141 | 0.150 | 0.127 | 0.129 | met |
| ibias_ptat (opcheck.ibias_err_pct), R3 | <= 1% | 0.06 (10.01 uA) | 0.07 (11.31) | 0.51 (7.14) | 0.09 (13.79) | met |
| offset_hp (chain_ac.fhp_khz) | <= 200 kHz | 148 | 88 | 176 | 121 | met |
| valid_early (wake.valid_early_us), second review case 1 | 0 us | 0 | 0 | 0 | 0 | met |
| gate_rail_wake, _conform, _ripple (gate_rail_mv), R7 | <= 10 mV | 0.03 | 0.04 | 0.02 | 0.10 | met (largest of the three benches; every other transient bench fails its run past 10 mV) |
| conform_drift (conform.drift_db), R8 | <= 0.05 dB | 0.014 | 0.032 | 0.032 | 0.004 | met |
| wake_offset_time (wake_offset.t_valid_us), case 3 | <= 20 us | | | 14.4 | | met |
| wake_offset_early (wake_offset.valid_early_us), case 3 | 0 us | | | 0 | | met |
| strong_signal_recovery (recover.blocked_us), case 2 | 0 us | 0 | | | | met; the RSSI within 1 dB 13.0 us after 32 mV ends |

### `make typ` (tt, schematic; run by `make typ`, 2026-12-23 00:22 UTC)

| input (uV rms) | limiter swing (mV pp, differential) | rssi (mV) | step (mV) |
|---|---|---|---|
| 100 | 1179 | 140.9 | |
| 316 | 1466 | 175.8 | 34.9 |
| 1000 | 1506 | 206.6 | 30.7 |
| 3162 | 1552 | 241.0 | 34.4 |
| 10000 | 1594 | 278.1 | 37.1 |
| 31623 | 1684 | 308.6 | 30.5 |

### Run times (the same CI run: eight ngspice runs at once on 8 cores)

| bench | seconds a run | corners |
|---|---|---|
| conform | 629 to 706 | 4 |
| ripple | 343 to 399 | 4 |
| recover | 301 | tt |
| wake | 188 to 214 | 4 |
| wake_offset | 153 | ss_cold |
| idd | 132 | tt |
| opcheck | 12 to 15 | 4 |
| ipd | 6 | ff_hot |
| chain_ac, rssi_dc, noise | 1 or less | 4, 4, ss_hot |

CI's wall time: 905 s (15 minutes) for `bash .ci/run` in a clean clone with an empty HOME,
set-up included (design review R8: at most 60 minutes on 8 cores). It was not timed on a
2-core machine.

## Open items

`signoff/pending` lists everything not met or not built yet, with its reason; CI prints
it. `docs/review.md` is the design review table (R1 to R10 and the second review's
cases), `docs/failures.md` the design failures met and their fixes.
