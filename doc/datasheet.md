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

Every figure below names its view: **transistors** (the whole block with the drawn core
`lim_core` as its extracted layout and the other cells as schematics, the sequencer's RTL in
ngspice through d_cosim), **schematic** (a block bench on schematic cells alone),
**extracted** (the drawn core alone), **model** (the real-number SystemVerilog model), **RTL**
(the sequencer in Icarus) or **gates** (the sequencer routed by the kit's OpenROAD flow). The
run that made each figure is named beside it.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | differential IF input, 100 uV to 32 mV rms; common mode from the driver, referred to vcm; tolerates ±5 mV of driver offset |
| vcm | analog out | replica of the chain's common mode (about 0.81 V at tt), for the driver's common-mode feedback; high impedance, no load current |
| outp, outn | analog out | limiter outputs (st5), about 1.5 V pp differential when limiting; load at most 0.2 pF |
| rssi | analog out | RSSI voltage, rising with input; load 2 pF in parallel with 100 kOhm or lighter |
| ibias | current in | 10 uA at 27 C, proportional to T/R_rppd (a bandgap core's ΔVbe over an rppd resistor), supplied while en is high; not counted in the supply current |
| en | digital in | 1 = on; 0 = power-down: bias off, sequencer reset and its clock gated |
| slow | digital in | 0 = fast RSSI filter, 1 = slow |
| clk | digital in | 8 MHz sequencer clock; may stop while en is low |
| rssi_valid | digital out | high only while the RSSI is valid |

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
SPEED=slow`): WAKE_SLOW_FIGURES.

## Electrical characteristics

Every row of the specification and of the project's own checks, with its limit and its
figure at each corner. "binding" rows are the specification's, "stretch" rows its goals,
"project" rows the design review's and the project's own checks.

<!-- row table: written by scripts/datasheet.py; edit the script, not the table -->
<!-- end of row table -->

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

## Using atrelo

- Drive inp/inn from a stage whose common-mode feedback refers to vcm. The offset loop
  cancels up to about 10 mV of driver offset at ss_cold, the corner with the least range
  (project row offset_range).
- The RSSI slope is proportional to absolute temperature (I0 · R_iv with a PTAT/R bias):
  read it per corner from the table (fitted slope) or calibrate at one temperature.
- Read the RSSI only while rssi_valid is high. After a strong signal the sequencer may
  drop rssi_valid for a rerun of the speed-ups (about 14 us).
- The real-number model (model/atrelo_rnm.sv) has the block's pins and takes its
  parameters from block benches at each corner (`make model`); use it for the chip's
  top-level simulations.
