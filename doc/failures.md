# Design failures

Each failure met while building atrelo, with its cause and fix; figures name the bench and corner.

## Bias and mirrors

**Mirrors copied 18% high across drain voltage.** A tail mirrored from a weak-inversion
L = 2 um diode carried 1.18 uA for 1 uA once its drain sat at 0.8 V (scratch run, tt).
Cause: in weak inversion the drain-induced barrier lowering of a 2 um device moves the
current by tens of percent between the diode's 0.33 V and a tail's 0.5 to 1 V. Fix: the
bias unit is w=1u l=8u at 1 uA (moderate inversion): +1% at 0.5 V, +7% at 1.0 V.

**Tails of one finger carried the wrong current.** A 36 um single-finger tail gave 64 uA
for 36 (scratch runs), and narrow 2 to 3 um rectifier tails missed by -35% to
+24% over the corners. Cause: the kit's lv MOS gives a current per um of width that depends
on the finger's width (at equal V_GS, per um: 0.59 at 1 um, 1.0 at 10 um, 1.58 at 36 um,
L = 2 um). Fix: every device mirrored from vbn is a number of the bias diode's own 1 um
fingers at L = 8 um (ng = N); the bias diode is ten of them.

**The floor replica's 1 uA sink ran at the wrong density.** A single narrow w=1u l=2u sink
carried 0.4 to 0.8 of its share; the RSSI pin at no input fell to 0.031 V at ss_cold.
Cause: the same finger-width effect. Fix: one bias unit (w=1u l=8u).

## Gain chain and rectifiers

**Stage gain 11.9 dB, not 14.** With the architecture's budget of R_L = 12.5 kOhm the stage gave 11.9 dB at tt
(scratch stage bench). Cause: the input pair's own output resistance (about 50 kOhm at
18 uA, L = 1 um, from DIBL) sits in parallel with R_L. Fix: R_L = 20.6 kOhm (15.5 dB at
tt with its real load); the vcm replica's resistors follow it.

**Rectifier small devices in triode.** Weak-inversion unit devices (V_GS about 0.3 V) put
the rectifiers' common source so high that the small devices ran in triode into the isum
node at VDD - 0.45 V. Fix: a strong-inversion unit, w=0.3u l=4u (V_GS 0.45 to 0.65 V).

**The bottom of the range compressed at the hot corners (design review R15).** conform read
+1.55 dB (ss_hot) and +1.57 dB (ff_hot) at 100 uV rms. Cause, from each rectifier's DC transfer
averaged over a sine (a scratch quasi-static run of the chain with the loop open): at 105 C
the chain has 4 dB less gain and the w=0.3u l=4u units' Vov has grown with falling mobility,
so at 100 uV the last tap r5 was still in its square law (48% of its full current at ss_hot,
84% at tt) and r4 gave almost nothing: the first 2.5 dB steps moved the sum by less than the
fitted slope. Fix: units of W/L 0.45 (w=0.9u l=2u, 1.8 um2), which move every tap about
5 dB down; the top still has r0 and r1 in their transition at 32 mV. Quasi-static error at
the lowest level then +0.13, -0.02, +0.52 and +0.24 dB at tt, ss_hot, ss_cold and ff_hot;
conform (noiseless) 0.61, 0.55, 0.68 and 0.56 dB in all.

**Offset loop corner at 390 kHz.** With the architecture's budget of beta = 0.05 and a chain of 78 to 82 dB
(not 70), the loop's high-pass corner would have been 360 to 390 kHz. First fix: more
degeneration in the aux pair (233 kOhm between its sources), beta = 0.019: f_hp 150 kHz at
tt, 193 kHz at ss_cold (chain_ac); this made the offset wake too slow (below), and the loop
now senses st4 with beta about 0.12 (16 kOhm between the sources).

## RSSI stage

**Operating point unsolvable at ss_cold.** A floating C_slow plate (switched out in fast
mode) left the DC solution undefined. Fix: the plate is held at a defined node while out.

**fast and slow mode disagreed by 14 to 26 mV at ff_hot.** C_slow held at vss while out:
the open switch's NMOS leaked 17 to 26 nA out of vfil through R_f (1 MOhm). Fix: hold the
plate at the regulated floor node, so the open NMOS sits at V_GS = -0.3 V; the modes now
agree within 0.2 mV.

**The floor loop had 44.5 degrees at tt.** stab, with C_slow (19 pF) parked on the floor node
through a w=1u l=1u switch (about 5 kOhm) while slow_q = 0: poles at 8.7 and 342 kHz and a
zero at 1.68 MHz (the switch and C_slow) around a 0.84 MHz crossover. A larger Miller
capacitor made it worse (39 degrees at twice the area). Fix: the parking switch w=0.5u l=10u
(about 90 kOhm) hides C_slow from the loop above about 100 kHz: 65 degrees or more at every
corner.

**The pedestal mirror moved the RSSI floor under mismatch (design review R13).** Its x6 copy
was built from 2u/2u fingers in weak inversion: four review samples at tt moved the pin at
100 uV by about 14 mV (sigma). Fix: 6u/6u fingers (36 um2) for the PMOS x6 copy and 8u/8u
for the NMOS 1:1 sink, at the same current densities, so the node voltages are unchanged.

## Power-down

**Operating points reached only by ngspice's transient fallback (design review R14).** In
power-down the ibias pin, isum, the floor node, the stage and rectifier tails and C_slow's
plate sat on leakage alone; at ss_cold the gmin and source stepping failed and the wake began
from whatever the fallback left. Any one of a pull-down on the ibias pin, a pull-up on isum or
pull-downs on the floor network made the operating point converge (scratch runs), which showed
how marginal it was. Fix: every such node is held at a rail by a small switch while en is low
(tails and diode nodes to vdd, the floor, the ibias pin, the pedestal and the rssi pin to vss);
niv, vfil and C_slow's plate follow the floor through R_iv, R_f and the parking switch, so no
switch leaks into the 1 MOhm filter. powerdown_current rose from 1.72 to 1.89 uA at ff_hot.

**The floor came up after rssi_valid (design review R12).** After a long sleep the floor
network (about 24 pF with C_slow) was charged by the 0.7 uA floor pull-up alone: about 19 us at
ss_cold. Fix: four PMOS units (4 uA) into the floor while rf_short is high.

## Sequencer and its simulation

**A quiet channel with offset tripped the stuck-chain check (design review R11).** With no
tone, +5 mV of driver offset and the chain's own noise (clear, tt), rssi_valid fell five times
and was low 70.6 us: the loop settles st4 at about Vos/beta (42 mV) inside the chain's noise
(about 45 mV rms at st4), st5 limits that, and the polarity repeated for 16 samples far more
often than a tone allows. A window on the loop capacitor would not serve: in recover the
capacitor sits near 20 mV under the 32 mV tone, below what a settled loop needs, while st4
is at +0.72 V after the drop. Fix: lim_det watches st4 itself, a degenerated pair whose
current mirrors flag `far` beyond about +-0.3 V (a third to a half of a saturated stage's
swing at every corner), and the sequencer counts only while far stays high and lim still:
0 us low on the clear channel at every corner, recover still blocked 0 us.

**The first window comparator misread ss_hot and leaked in power-down.** Its pair's high
side went into triode under a narrow PMOS diode (threshold 0.56 V at ss_hot), and its off
NMOS with drains at vdd leaked 89 nA at ff_hot. Fix: a narrow short pair with wide short
diodes, one window node, and every power-down switch a PMOS to vdd (27 nA at ff_hot).

**Two device names differing only in case stopped every whole-block run.** ngspice ignores
case, so XMPa beside XMpa (and XMPA in rssi_iv beside XMpa) is 'device already exists'.
Fix: switches renamed; new names are checked against the cell's others.

**The first reset never fired.** rssi_valid sat at vdd/2 from the first enable and os_fast
did not rise until en had been dropped once. Cause: Icarus starts every flop at X, and
d_cosim's shim sets the inputs to 0 before any process waits on them, so en held low from
t = 0 is never a falling edge for the asynchronous reset. Fix: the simulation wrapper
(spice/wake_seq_cosim.spice) gives the model one falling edge of en at 1 ns; the silicon's
reset is a level and is unchanged.

**A vvp from Icarus 12 stopped ngspice.** /usr/bin/iverilog is 12.0, and ngspice's libvvp
is 13.0, which refuses it at load. Fix: the Makefile checks for Icarus 13.

**rssi_valid high for 15.6 us on an unsettled RSSI (offset wake).** Wake at ss_cold with
7.4 mV in series with inp and 100 uV rms (wake_offset), four attempts:
1. OS_COUNT = 80, loop around st1..st5 (beta = 0.019): the RSSI came within 1 dB only at
   30 us, with rssi_valid high from 14.4 us (15.6 us early).
2. OS_COUNT = 112: the bench read 18.4 us, but the waveforms showed the chain still held at
   +0.56 V when os_fast fell (15.4 us), the RSSI at 200 mV against a true 128 mV: the
   bench's "final" value (45-50 us) was itself unsettled. The wake post script now fails a
   run whose limiter does not move, or whose RSSI still drifts, in the final window.
3. OS_COUNT = 112 with the stuck-limiter rerun (below): rssi_valid at 34.4 us, never early.
4. Cause and fix: with the loop around all five stages (82 dB at ss_cold), f_hp <= 200 kHz
   forced beta down to 0.019, so 7.4 mV needed Vos/beta = 390 mV on the loop capacitor
   against a saturated output of 0.56 V: about 20 us at x12 (2RC/12 = 17 us at wcs). The
   loop now senses st4's outputs: one stage less of gain lets beta rise to about 0.12 for
   the same f_hp (148 kHz tt, 176 kHz ss_cold), and the capacitor needs about 60 mV. With
   OS_COUNT back at 80, rssi_valid at 14.4 us, the RSSI settled and the limiter moving.

**A clear channel read busy for 69 us after a strong signal.** recover at tt (5 mV offset,
32 mV rms, then 100 uV): the RSSI stayed outside 1 dB for 73.7 us after the drop with
rssi_valid high. Cause: under limiting the loop leaves about 4 mV uncancelled, which then
holds the chain on one side, and the normal loop needs tens of microseconds to slew it out.
Fix: lim_det gives the limiter's polarity to the sequencer, which drops rssi_valid and
reruns the speed-ups when it has not moved for 16 cycles: the RSSI is within 1 dB 9.8 us
(13.0 us with the loop around four stages) after the drop, and rssi_valid is never high outside it past the fast filter's own 5 us. That polarity check
then tripped on a quiet channel with offset (below); the detector now watches st4's window.

## Simulation

**A .noise run before the transient stopped the sequencer.** d_cosim's model runs once a
ngspice process: a second analysis finds the vvp already run and gets 0 inputs and 0
outputs. Fix: the noise source's sizing runs .noise in a separate ngspice on the deck's own
netlist (scripts/noise_src.py).

**The noise source 'did not play' (15% misfit) in the conformance run.** The check compared
the source node against the samples on a 5 ns grid, but ngspice's steps do not fall on the
10 ns samples, so the played corners are cut; what is cut lies far above the chain's band.
Fix: both compared through a 50 ns moving mean (misfit 5.5% at ss_hot).

**The drift check read 0.57 dB once the input carried noise.** Noise moves the fast-filtered
RSSI of the low levels by 0.1 to 0.4 dB between 1 us windows, far above the 0.05 dB of
settling being judged. Fix: the drift is the difference of the last and first 2.5 us of each
level's 5 us window, judged on the levels 35 dB or more above the corner's input noise (11 at
ss_hot); the lower levels' figure is printed as drift_low_db. The noiseless runs of the same
rectifiers had drifted at most 0.034 dB on every level.

**A ramped offset is no DC sweep.** offset_sweep first ramped the offset 0 to 12 mV over 240 us
and read -0.47 dB at 1 mV: the loop is a high-pass around about 66 dB of gain, so a ramp of
0.05 mV/us leaves k*tau*A, about 90 mV, at st4. Fix: one wake a point, the offset set while en
is low: -0.14 dB at 5 mV and -0.28 dB at 7.4 mV (ss_cold).

**The extracted core ran the whole-block transients 2.4 times slower.** Magic extracts each
finger as its own device: 343 MOS against the schematic's 104 (wake at tt: about 9 minutes
against 3.7). Fix: parallel identical fingers merged into one instance with m, an exact
rewrite signed off through the configuration's `extracted` key (73 instances; about 3.3
minutes).

**'Timestep too small' at ss_hot.** The wake, ripple and conformance transients stopped at
1.376 us, when os_fast closes the loop's speed-up switches, on the nodes of the 2.5 MOhm
rppd strings. Fix: gear integration of order 2 (`maxord=2`) and a 1 TOhm shunt on every
node (`rshunt=1e12`, about 1 pA a node at 1 V, in the configuration's [spice] options).

## Layout (lim_core)

**Port labels missing from the GDS.** A label in a top cell with no paint of its own is not
written out. Fix: a small Metal4 patch under each label in the top cell, made a port.

**The kit PMOS's guard ring too close.** At w=0.5u the device procedure's guard ring breaks the
pFET-to-tap spacing (pSD.i). Fix: no guard ring; an n-well tie of the script's own 1.1 um away.

**Metal1 notches at the dummies' tie bars.** The bars sat too close to their own gate pads.
Fix: bars 0.75 um lower; the right dummy ties to the R_L ring along its straight side.

**LVS: 56 NMOS in the layout, 51 in the schematic.** The left dummy's tie bar began at its
drain and missed its source, so the dummy was not dropped. Fix: the bar spans both.

**Magic placed a cell on itself and went on.** A reused row index placed the second set of tail
rows over the first; Magic warned, missed the labels and carried on. Fix: placing, label look-ups
and bounding boxes stop the script on failure, and core_layout.sh fails on any error in
Magic's log or a missing size line.

**Extracted bandwidth 6.09 MHz at tt against 7.21 on the schematic.** Separate diffusions for
each input-pair finger gave large drain junctions, and the differential lines ran close. Fix:
one shared diffusion for the pair (A A B B B B A A with end dummies) and wider spacing of the
line pairs: 6.46 MHz. The extracted edge at ss_cold is 4.92 MHz against the stretch goal of 5.

**The extracted chain's -3 dB edge 4.92 MHz at ss_cold (stretch goal 5 MHz).** With every
wire taken out the extracted devices alone gave 5.45 MHz, so the wiring was not the only load:
each stage's output drives the next stage's input pair, w=40u l=1u a side, whose gate
capacitance dominated the node. Fix: the pair at w=32u l=0.8u (the same W/L, W*L 25.6 um2,
still at least the 20 um2 that sigma(Vos) <= 0.8 mV needs): the extracted edge 5.74 MHz at
ss_cold and 7.89 at tt, 1 dB less gain a chain (core-layout, 2026-12-23 17:05 UTC).

## Layout (the other cells)

**sfbuf, first draw.** The vdd line was drawn before the cell widened to take the power-down
switch, so the vdd label sat on an isolated Metal2 square (M2.d and an LVS open on vdd), and the
vbn strap stopped below the top tail row's gate (M3.d, an open gate). Fix: the line drawn once
the width is final; the strap run to the top row's gate.

**sfbuf, the header's gate.** The header's gate via sat 0.44 um from its drain strap (M2.b) and
the pd line no longer reached its label once the cell widened (an LVS open on pd). Fix: the gate
taken right along Metal1 to the tie's column before its via; the pd line drawn to the final width.

**lim_det, first draw.** The via stacks on the 0.5 um NMOS contacts sat 0.18 um from their own
gate contacts (M1.b, eight places), and the 41 um PMOS row had n-well ties only at its ends
(LU.a, its middle 20.9 um from a tie). Fix: the stacks 0.9 um up the Metal1; ties on both sides
of the matched diode and mirror group.

**lim_det: the NMOS row's middle more than 20 um from a substrate tie.** The row had one
substrate tie, at its left end, with Rs's guard ring beyond its right end, so the right end of
MTb and the left end of MNw lay up to 25.2 um from a tie (LU.b, two places, at x 27.0 and
32.7 um). Signoff's DRC passed it: the kit's deck flags only a diffusion with no part within
20 um of a tie. Fix: a second tie in the 0.9 um between MTb and MNw, joined on Metal1 to MTb's
source; the cell's size is unchanged and its extraction moved by 0.07 fF at most.

**os_loop: MIM units cut to 30 um.** The kit's Magic cap_cmim procedure clamps w and l to 30 um
unless told otherwise. Fix: wmax 75 and lmax 75 (the kit allows 75 x 75 um).

**os_loop: the MIM array placed off.** The array's bounding box is one unit's, so placing by box
put it off. Fix: place it once, read the first unit's centre from its label, and place it again.

**os_loop: pSD.i and pSD.j at every kit MOS with a guard ring.** The ring sat 0.22 um from the
gate on the gate-contact side against 0.30 um. Fix: diff_gate_space 0.17 (the ring 0.1 um out).

**os_loop: LVS open on a power-down switch, and Metal1 notches at ring ties.** The kit cell's
labels are not centred in its box, so tracks placed from an assumed centre missed the device;
ties that stopped a little past a ring strip left notches. Fix: track ends taken from the labels;
ties ending at the strip's far edge.

**seq_pwr, first draw.** The column procedure reused the last device's drain x, leaving the
delay inverter's NMOS drain open, and the vdd_seq strap stopped short of the second decoupling
capacitor's top plate. Via pads of 0.26 um and TopMetal1 0.1 um around TopVia1 broke M2.c1,
V1.c1 and TV1.d; the thick-oxide ties broke NW.e1; two stubs at the delay PMOS left M1.b notches.
Fix: each device's drain kept; the strap the full cell width; 0.32 um pads, 0.42 um of
TopMetal1; ties moved in and the well enlarged; stubs the contact column's width.

**rssi_iv, first draw.** The kit's DRC (layout/cell_layout.sh rssi_iv check) found M1.b at
each inverter: the gate strap began 0.15 um above the centre of the kit's 0.51 um gate pad,
0.14 um from the contact columns of the l=0.13u devices. Also M3.b, R_iv's jogged end 0.1 um
from Rs's end, and V1.b, a tie-strip via 0.16 um from a dummy's gate via on the same line.
Fix: the strap ends at the pad's centre; Rs's end leaves 1 um right of both strings; the
strip's vias keep clear of the line's other vias.

**rssi_iv: R_f bypassed by its own wiring.** The first extraction coupled niv and vfil by
23 fF (adjacent channel tracks over about 150 um), a path around R_f (1 MOhm) of about 3% of
C_fast, and vfil carried 51 fF of wiring, with C_f drawn at the far end from R_f and the
switches. Fix: a vss track between niv and vfil, and C_f, C_c and C_iv over the switches:
3.0 fF across R_f and 41 fF on vfil (pex of the check run, 2026-12-24 00:47 UTC).

**rssi_iv: the L=4u isum mirror in the first floorplan.** With XMs1/XMs2 at w=192u l=4u ng=48
the mirror's row grew from 117 to 421 um. Drawn in the first floorplan (resistors and plates
placed from the left edge), the cell was 567 x 126 um and C_slow's last unit, C_f and C_iv sat
about 300 um left of the switches and the NMOS row they join, so vfil would have run the
band's width (seen in the drawn picture; that drawing was not checked). Fix: the resistors
placed leftwards from the NMOS links (R_f in 10 segments, Rs in 2), the plates in one row as
tall as C_iv ending at the right edge (C_iv, C_slow as five 69.41 x 36.5 um units, C_f, C_c):
567 x 89 um, C_slow's top plate down 1 um from its PMOS switch, 34 fF on vfil and 2.2 fF
across R_f (pex of the check run, 2026-12-24 01:11 UTC).

**bias: the pnp drawn as one kit device.** Drawn alone first as the kit's pnpMPA with nx=8
(eight emitters in one base), it was extracted by Magic as one pnpMPA of a single emitter
(a=10p), so LVS read area 10 against the schematic's 80 (a=10p, m=8). Fix: eight single-emitter
devices, 2 x 4, each base ring tied to its collector ring on Metal1 and the emitters joined on
Metal2; signoff merges them in parallel to area 80, and the schematic stays as it was.

**bias, first check.** The kit's DRC (the first layout/cell_layout.sh bias check) found LU.a,
P+ in the n-well more than 20 um from a tie, in the PMOS row and the Mg/Mgc grid, tied only at
their ends; and M3.b, the NMOS row's first substrate tie rising 0.5 um from the load string's
vss riser. Fix: ties between the PMOS row's devices and a tie strip over the grid; the first
tie joined to the array's spine on Metal1.

**bias, redrawn for the vbr diode's follower: an empty device.** The vbr diode Mdr, moved to a
row with its gates up, was asked of the kit's Magic procedure with the same parameters as the
array's unit row (w=1u l=8u, two fingers, gate contacts on top); the procedure made no second
cell ('Can't place a cell on an exact copy of itself'), returned no name, and the script stopped
at its first placement. Fix: Mdr is placed from the array's own unit cell.

**Benches probed devices inside a drawn cell.** rssi_dc read the follower's and its tail's Vdsat
and stab the aux pair's, its return's and its tail's by device name, which the extracted cells
do not keep. Fix: each bench holds a kit device of the same size at the same node voltages
(ideal sources) and reads its Vdsat.

## The sequencer's flow and its power-down current

**The clock tree on the ungated clock drew 3.1 uA in power-down.** The stock clock-tree step
put eight buf_4 buffers on clk ahead of the clock gate (for the latch and the AND's input);
with en low they still toggled at 8 MHz, and the power-down bench read 9.05 uA at ff_hot
with the routed sequencer at transistor level. Fix (flow/config.mk): the tree is built on
the gated clock only, with buf_1 and buf_2; that also took the logic's leakage from 4.08 to
3.59 uA.

**The routed sequencer's leakage alone is above the power-down limit.** With the clock gated,
the 268 cells still leak 3.59 uA at ff_hot (the 41 flops 1.53 uA of it), and the clock pin's
input cells draw 0.26 uA: 5.76 uA in all against 2 uA. A gated clock is not enough; the
logic's supply has to switch off with en (design review R6). Fix: see the power switch below.

**A deck probed a clock-tree net.** The first gate-level power-down deck read
`clknet_0_clk`, which the next flow run no longer had, so the run gave no value. Fix: the
deck probes only ports and nets named in the RTL (clk, gclk).

## The real-number model

**Rectifier law fitted freely: slope 6.7% low at tt.** A free least-squares fit of the
unbalanced-pair law made each tap's step 7% too small. Fix: the law is pinned to the
zero-input current and to the current at the stage's limited swing, and only the pair's
scale voltage is fitted between them.

**Rectifier benched at the wrong output level.** The first rectifier bench held the output at
vdd - 0.45 V, but a rectifier's current moves with its drain (about 0.36 uA/V); the model's
RSSI sat 8 to 16 mV below the transistors'. Fix: each rectifier is benched at its node's
measured level (isum for the taps, the pedestal node for the replica), and the replica's
current is a parameter of its own: the offset is -7.7 to +0.1 mV over the corners.

**tanh for the stage.** A tanh fitted the stage's DC transfer with 34 mV rms error at ff_hot.
Fix: the law vlim·z/(1+|z|^p)^(1/p) with the knee p fitted: 2.6 to 12 mV rms.

**R_iv as a straight line.** The floor moves 41 mV over the current's range at ff_hot, which a
line missed. Fix: bend terms at both ends of the RSSI stage's curve.

**en to en_seq too slow in thick oxide (seq_pwr).** The NAND and buffer from en to en_seq
were thick-oxide devices, chosen for their leakage; at ss_cold they took 1.8 ns from en's
fall to en_seq's, against rssi_valid's 1 ns (design review R4). Fix: that path in thin oxide
(the NMOS stack strong, the buffer's pull-up narrow, since only the fall is timed): 0.35 ns
at ss_cold, unloaded.

**The gate-level sequencer does not converge while it runs.** With the routed sequencer
active (en high, clock running), ngspice stopped with 'timestep too small' at a clock edge at
every step limit tried above 0.2 ns. Three recorded attempts with the logic alone on seq_pwr (a
deck of its own, 8 MHz with 1 ns edges): gear order 2, reltol 1e-4, rshunt 1e12 and a 5 ns
largest step stopped at 1.012 us (node xpwr.enb, as vdd_seq ramps); a 1 ns step stopped at
1.375 us, the first clock edge with the rail up; adding itl4 100, vntol 1e-5 and abstol 1e-11
stopped at the same point; the logic alone on an ideal rail stopped too (1.5 us, inside a buffer).
Cause: not the header, the options or the initial state (the rail-off operating point converges
by gmin stepping, the header's gate sits within 1.3 mV of vss while en is high, seq_pwr's
extraction has no floating node). Each stop is a Newton failure at every step down to 1e-21 s,
in the middle of an input's edge or of enq's fall (en_seq's release), with 'trouble' named at
seq_pwr's enq or enb even where they sat still. With 0.1 ns edges the same deck ran 3 us with en at 1 us, yet
stopped at enq's fall (0.299 us) with en at 0.1 us, the same with KLU or Sparse, gear order 1 or
2, or abstol 1e-10 (itl4 100 with chgtol 1e-16 passed that point in a 0.45 us run). The likely
seat is the kit's PSP model's internal noise node (NOI), tied to ground only through 1/mig, which
the model clips at 1e-40 and which swings by decades with bias: the operating point flags those
nodes as singular. Fix, found by trial rather than proof: cshunt=1e-16
(0.1 fF from every node to ground, the model's internal nodes included, about 1% of a cell
input's load) with 0.1 ns edges: the wake from power-down and the run from the valid state both
ran (benches/seq_active.sp, about 0.2 us of block time a CPU minute). The first try at the valid
state used .nodeset on the flops' slave nodes; the operating point went through gmin stepping
and landed elsewhere (the wake restarted): .ic holds those nodes through the operating point.

**The sequencer's rail fell 76 mV at the load of the wake's counts (seq_active, tt).** vdd minus
the lowest vdd_seq read 75.9 mV against the row's 60 (5% of vdd), at the clock edge that loads
os_cnt and rf_cnt and sets os_fast and rf_short at once (0.626 us in the bench); 32.5 mV in the
valid state. Cause: seq_pwr's Cd (15 pF of MIM) was sized for about 1 pC a cycle, but that one
edge draws about 1.1 pC within a nanosecond, faster than the header recharges the rail: 1.1 pC
over 15 pF is 73 mV, the rest the header's drop.
Three recorded attempts:
1. Decap cells in the flow's fill (FILL_CELLS with sg13g2_decap_4 and decap_8, as the
   platform's default list, and the routed CDL written with its fillers so that the netlist
   holds them): the gaps that placement leaves at 60% utilisation took 105 decap_8 and 38
   decap_4, about 350 um2 of thin-oxide gate (about 4.5 pF): 61.7 mV at the same edge, still
   a miss (signoff sim on a scratch copy, 2026-12-24 23:54:59 to 2026-12-25 00:01:44 UTC;
   the valid state's operating point failed in that run, below). Not kept: the flow's fill
   stays fill cells alone.
2. Thick-oxide MOS decoupling under the MIM pair, in seq_pwr's outline as drawn: 15
   sg13_hv_nmos of 5 fingers of 10 x 8 um, gates on vdd_seq, sources, drains and substrate on
   vss, in five rows between substrate-tap strips (4.2 fF/um2 in inversion at tt, about 25 pF;
   about 40 pF on the rail in all). Thick oxide draws no gate current while the rail is up, and
   every terminal sits at vss once the rail is off. 32.4 mV at the same edge, 13.6 mV in the
   valid state (signoff sim, 2026-12-25 00:07:19 to 00:12:01 UTC); but the power-down bench
   then stopped at its first step (below).
3. Fix (xschem/seq_pwr.sch, layout/seq_pwr.tcl): the decoupling of attempt 2 and a pull-down
   on the rail while en is low (Mpdn, below): 32.4 mV at the counts' load, 13.6 mV in the valid
   state; en_seq's delay 199.8 ns, the rail up 89.0 ns before en_seq (146.6 before: the header
   charges more capacitance), rssi_valid 0.29 ns after en's fall (signoff sim, 2026-12-25
   00:43:32 to 00:47:36 UTC).

**The valid state's operating point failed with more decoupling on the rail.** With either
change above, the second transient of seq_active (the valid state, its flops held by .ic)
stopped before its first step: gmin stepping, then source stepping, failed with the kit's PSP
noise nodes (NOI) in the flops flagged singular, and 'trouble with node vdd_seq' at the initial
timepoint. The same operating point with the old seq_pwr converged; with the new one, more gmin
steps and itl1 500 did not help (scratch runs of that op alone, 2026-12-25 00:03 to 00:07 UTC). Fix
(benches/seq_active.sp): .ic holds vdd_seq too, at vdd in the valid state and at 0 in
power-down, as the flops' nodes are held: the operating point converges by dynamic gmin
stepping.

**The power-down bench stopped at its first step with MOS decoupling on a floating rail.** ipd at
ff_hot with seq_pwr's MOS decoupling stopped with 'timestep too small' about 2 ps into the run
(the trouble named at the input source's common mode), where the rail, off, sat at 0.12 mV, held
only by leakage. Any MOS capacitance there did it: the thick-oxide NMOS as drawn, the same merged
into one instance, a thin-oxide NMOS, a thick-oxide PMOS with its well on the rail or on vdd, and
with cshunt too; an ideal 25 pF in its place ran (1.507 uA), and so did the MOS with the sparse
solver in place of KLU (stopped by hand at 2.2 us) or with a 0.1 ns print step, which changes
KLU's first step (1.507 uA: the decoupling adds nothing in power-down).
Scratch runs of the bench's deck, 2026-12-25 00:17 to 00:43 UTC. Fix (seq_pwr): Mpdn, the
smallest thick-oxide NMOS, gate on enb, holds vdd_seq at vss while en is low, so a switched-off
rail is never left floating; with it the bench, unchanged, read 1.507 uA (signoff sim,
2026-12-25 00:44:53 to 00:49:20 UTC), and the wake at ff_hot (14.38 us) and typ at ss_cold,
which start in power-down with the RTL sequencer, ran (signoff sim, 00:51 to 00:56 UTC).

**The kit's cell models would not compile in Icarus.** Icarus 13 refuses their specify blocks
('ifnone with an edge-sensitive path'), and without them the delayed_* wires stay X. Fix (for
the power check's own copy): specify blocks left out and each delayed_* wire tied to its pin.

## Power-down (the drawn cells)

**The follower leaked 0.44 uA in power-down.** ipd's breakdown by block at ff_hot (1.32 V,
105 C): sfbuf 455 nA of 1.916 uA, its 20 um follower at V_GS = 0 with 1.32 V across it. Fix: a
PMOS header (w=4u l=0.5u, off with pd) in the follower's drain: two off devices in series, 2.4 nA
(ipd, 2026-12-23 17:22 UTC). The core's 1.14 uA is its 204 tail fingers (1u x 8u) at V_GS = 0 with
their drains held at vdd, about 5.6 nA each; it stays.

## Sign-off of the drawn cells

**A schematic fault no longer reached the simulation.** The planted offset-loop fault patched
os_loop's schematic; once the cell was drawn the block simulates its extraction, so the fault
run passed (make test in the working tree, 2026-12-23 17:53 UTC: faults 2 of 3). Fix: the fault is
planted in the layout script (Metal4 straps from ap1 and an1 to sp and sn), rebuilt by
layout/cell_layout.sh: offset_loop_fast_margin 27.8 deg at ss_cold, caught.

**A merged extraction hid the layout fault.** With os_loop simulated through its merged
extracted netlist, the fault's rebuild needs signoff extract, which stops on the LVS mismatch
the fault makes, and a build that fails is no catch. Fix: os_loop is left to signoff's own
extraction (the merge saved only 6 of 22 MOS there); sfbuf and lim_det keep theirs.

**The offset sweep counted a wake with no reading as in range.** At 12 mV rssi_valid never
rose; the first post script took the missing reading as 1 dB and interpolated to 12 mV. Fix: a
wake with no reading counts as past 1 dB, and the range ends at the last offset within it (10 mV).


## The held reading

**A V_BE/R source would not fit under 1.08 V with a follower.** The pnp's V_BE is 0.76 V at
-40 C (8 emitters of 2u x 5u at 0.5 uA); an NMOS follower's or a mirror's V_GS on top of it
(0.4 to 0.5 V at ss, -40 C) passes the supply. Fix: an NMOS-input OTA forces V_BE onto R (its
inputs sit at V_BE, its output drives a PMOS gate near vdd), with a Miller capacitor across the
output device (scratch operating points at the four corners and at tt, -40 and 105 C).

**The slope moved with the supply by +-2.4%.** At tt, 27 C the six-level slope read 4.069,
4.173 and 4.267 mV/dB at 1.08, 1.2 and 1.32 V (scratch transients of the chain, replica, offset
loop, rssi_iv and sfbuf, no noise). Cause: the rectifiers' tails sit at V_DS = the chain's common
mode less a V_GS, which follows vdd, while their diode sits at V_DS = V_GS; a 1u x 8u unit gives
1.6% more current per 0.1 V (DC sweep at tt), and the isum mirror's output (L 2u) added its own.
Fix: the vbr diode's drain held at vcm less a rectifier unit's V_GS (Mx, with the follower Mf
closing the diode), and the isum mirror at L 4u: -0.7% and +0.6% at 1.08 and 1.32 V.

**A PTAT sink mixed by units could not give 43% of the current.** The mix of V_BE/R and PTAT/R
that holds the slope came out near 57:43; in whole bias units it is 1:1 or 2:1. Fix: the PTAT
part sinks at the V_BE/R node (Mps), so the output device carries V_BE/R plus it and R's length
sets the ratio; the copy is 12 of the output's 7 fingers.

**The reading drifted 3.5 dB at ff from 27 to 105 C, not at tt or ss.** reading_cal at ff_hot
on the schematic cells (2026-12-24 01:15 UTC): 3.54 dB after the 27 C offset, 1.86 dB at ss_hot.
Cause: the floor's lift did not rise at ff, 105 C (0.105 to 0.103 V from 27 to 105 C, where it
should rise by a quarter): its sink XMsk sat at V_DS = 0.145 V, the shunt's V_GS, about 4 U_T
there, and lost 20% of its current. Fix: the shunt at w=2u l=2u (its V_GS 0.22 V at ff, 105 C
and still saturated at 12 uA; at w=1u l=4u it left saturation at 12 uA and the floor loop's margin
fell to 44 deg at tt).

**The rssi_dc bench read 1.3 mA.** The replica PMOS that stands in for the drawn isum mirror
(for its Vdsat) had its gate on xdut.isum, which is a port and has no such name inside the cell:
the gate sat at 0 V and the device conducted fully from vdd. Fix: its gate on isum, and the
replica on its own supply, out of idd_blocks_ua.

**The mode bench found no final value.** In the clean-clone CI run of commit dee0da0 its post
script found the RSSI still moving 0.40 mV over the bench's last 10 us, over its 0.38 mV (a
tenth of the 1 dB band): the block ends in slow mode after a change at 41 us, and with the drawn
rssi_iv the slow filter had not quite settled by 80 us. Fix: the bench runs 100 us; run alone at
tt (2026-12-24 04:54 UTC) its rows are met.

**The planted bias fault stopped reaching the simulation, then stopped being caught.** Planted in
bias's schematic, it no longer reached the block once bias was drawn (its extraction is
simulated). Planted in the layout and schematic alike (15 reference fingers for 10, the most the
drawn array holds), it reached it, but with the rectifiers on vbr the model's own conformance
read 1.17 to 1.30 dB (scratch model bench at tt, ss_hot and ff_hot, 2026-12-24 02:21 UTC) and the
CI run of dee0da0 confirmed it uncaught. Kept as a listed miss in signoff/pending; the same patch
moves the reading 17 to 25 dB off the nominal line.


**CI ran out of its 120 minutes.** CI's run of commit 93f9d91 was stopped at its limit after
the block's goals, before its faults; the clean-clone run of dee0da0 had taken 6,956 s. Cause:
the whole-block transients on eight extracted cells with the input's noise came to about 45,000
CPU-seconds (each conformance run about 1,200 s; the run times in that run's folders), so the 8
cores were busy throughout, and the mode bench had grown from 80 to 100 us. On 20 us of the
conformance deck at tt (scratch runs, 2026-12-24 07:00 to 07:35 UTC): the input's noise doubled
the time points (20,122 against 9,883 without it); trtol 70 and itl4 40 left them unchanged;
KLU took 11 to 16% off the time; reltol 3e-4 took a quarter of the points (14,842) and 1e-3
half (10,194), but at 1e-3 the played noise missed its samples by 8.5% rms (the post scripts
allow 10%) and the reading at 105 C moved 0.06 dB; the noise band-limited to 20 MHz took a
sixth of the points and with them 10 to 17% of st4's noise power (its .noise run), so it was
not kept. Fix: KLU in every whole-block transient, reltol 3e-4 in the block's configuration (the
conformance run at tt: err_db 0.549 for 0.542 dB), the model bench's transistor run beside its
model runs, and the block's longest rows first: 80 minutes in the clean-clone run of e3697d3.
Then ngspice's own trtol of 7 kept with `xtrtol` (with an XSPICE device in the circuit it lowers
trtol to 1 for the whole circuit), with at most 5 ns steps in the decks with the input's noise
and the clear-channel bench left at trtol 1 (at 7 its quiet channel's noise played 0.126 rms off
its samples, over the post's 0.1), and the clear-channel rows first among the project's: 59
minutes in the clean-clone run of bacece8.

**The clear-channel bench's noise check failed at reltol 3e-4.** In the clean-clone CI run of
commit 65b230c two of its eight runs gave no value: the played noise was 0.106 and 0.108 rms off
its samples (ss_hot and ss_cold at +5 mV), over the post script's 0.1; its eight runs read 0.088
to 0.108, where the same runs at 1e-4 (the run of dee0da0) read 0.062 to 0.072, and the conformance
and reading runs at 3e-4 at most 0.077. Cause: with no tone the noise is the quiet channel's only
drive, so the steps grow past its 10 ns samples. Fix: the clear bench sets reltol 1e-4 itself;
in the run of e3697d3 all eight gave their values.

**The folded os_loop narrowed the chain.** os_loop drawn folded (each 400 um segment as two
200 um bars in series, 228.7 x 209.2 um, 0.048 mm2 for 0.082; its DRC, LVS and filter_tau pass)
took chain_bandwidth at ss_cold from 5.51 to 5.22 MHz (chain_ac, 2026-12-24 19:05 UTC; the same
deck with only the old os_loop extraction swapped back read 5.51). Cause: the strings' own
capacitance makes the loop filter a distributed RC line, which with the 34 pF across its far
ends adds a second pole of about R C_line / 6; each fF on a tap counts in it by x(1-x), x its
place along the string, and a coupling between the two strings twice. The fold's sixteen new
mid-segment joints a side (0.5 fF to vss and 0.32 fF across to the other string each) and its
ap1/an1 straps (2.0 to 6.1 fF between them) added that lag: the loop's peak at 335 kHz rose
0.076 dB and the response at 5 MHz fell 0.027 dB, and chain_bandwidth, read 3 dB under that
peak where the response falls only 0.35 dB/MHz, moved 0.3 MHz. On the fold's extraction
(chain_ac at ss_cold, ngspice on copies of the deck, 2026-12-24 21:47 to 21:58 UTC): the joints'
capacitance taken out read 5.37 MHz, the straps' coupling set back 5.28; 1 fF more to vss on
both strings moved it -3 kHz at sp and sn, -8 at ap1, -9 at ap8 and nothing at fp, 1 fF across
p8 and n8 -19 kHz, 1 fF on each of dp and dn -2.5 kHz: the taps' lag, not a load on st4 or st1.
Fix: os_loop redrawn with its taps in Metal1 beside the bars' heads (next note): 5.546 MHz.

**os_loop for the macro's floorplan: the bandwidth short four times, and three slips.** Redrawn
above lim_core, the strings as horizontal 200 um bars under a 1 x 4 MIM row, first 306.6 x
139.5 um with 0.8 um rows. chain_bandwidth at ss_cold (chain_ac, 2026-12-24 from 22:05 UTC) read
5.437 MHz with every tap a Metal2 track and n's head stubs crossing under p's (0.45 fF across the
strings a tap), 5.490 with n's column over the ring, 5.497 with both columns on Metal1 0.65 um
beside the heads, 5.521 with them 1.2 um out (0.15 fF across a tap, from the heads of the other
string that a p1 n1 p2 n2 order puts beside every tap; on that extraction the couplings across
taken out read +34 kHz). Fix: the blocks in the order p1 n1 n2 p2 p3 n3 .., so half the taps
are bridges over adjacent heads of one string: 5.545 MHz, the p and n strings still mirrored
about the heads. Then the rows 0.7 um apart and the channel under the MIM row narrowed, 306.6 x
129.5 um (the macro's first floorplan, its channels as drawn, comes to 620 x 351 um, 0.218 mm2,
where 139.5 um gave 0.224), and dp and dn over the macro's o1 columns (x 74 and 77): 5.546 MHz.
Slips: the MIM row placed at the wrong height (its second placement left out the first's y);
Metal2 spacing (M2.b) at the speed-up switches, whose drains went down past their gates' via
pads (the switch block drawn upside down, sources and drains down, gates up); LVS open on fp,
its via one row off (the strings' ends taken from the block list since); os_fast on the
channel's top track, 1.1 um under the MIM row, coupled 5.6 fF onto fn and 0.8 onto fp, a kick
across the filter each time it falls (moved to the channel's bottom track, vdd's between: 0.9
and 2.0 fF). The planted fault
follows the new drawing: the switches' straps taken from the heads of sp and sn, one row off;
on the patched copy DRC passes, LVS fails and offset_loop_fast_margin reads 30.0 deg at ss_cold
(stab, signoff sim, 2026-12-24 22:38 UTC), against 77.4 drawn (22:39 UTC).

## The macro

**seq_pwr's ground reached its net only through the substrate.** The macro's first LVS
matched every device but reported seq_pwr's vss as joined to the block's vss only through
the substrate: the Metal4 strap from the vss pin met the logic's vss but no metal of seq_pwr's
own vss bar. Fix (layout/atrelo.tcl): a via stack on seq_pwr's vss label and a Metal4 bridge
from it to the strap.

**The logic's guard ring stood past the top edge.** The outline was taken from the analog
stack (os_loop's top, C3 and the rings' band), but the n-well ring round the logic reaches
5.7 um over the routed sequencer's top, which sits higher: the bounding box came out 3.5 um
taller than the outline, so the top pins were not on the LEF's edge (its SIZE follows the
bounding box) and signoff's LEF check still passed. Fix: the height is the higher of the two,
and `layout/macro.sh` fails where any shape lies outside the outline that the script printed.

**The output pair's coupling took 0.3 MHz off the chain.** With the top-level wiring in the
benches, chain_bandwidth at ss_cold fell from 5.546 to 5.252 MHz, and to 5.066 at 1.32 V and
-40 C (chain_ac, signoff sim, 2026-12-24 23:03 UTC): outp and outn ran 1 um apart on Metal4
along C1 and 1.2 um apart on Metal5 down V1, 26 fF across the pair, which the last stage sees
doubled. Fix: the pair 1.6 um apart in C1 and 2.4 um in V1 (C1 1 um wider): 10 fF across,
5.349 and 5.161 MHz (23:07 UTC).

**The clear channel's RSSI not settled at rssi_valid (ss_cold, +5 mV), not mended yet.** With
the redrawn os_loop the clear bench at ss_cold with +5 mV of driver offset reads
clear_channel_early 1.32 us (the clean-clone CI run of commit e14368b, 2026-12-25 from 01:17
UTC): the RSSI's 10 us centred mean is 3.8 mV over its final value at rssi_valid and inside
its 3.12 mV band only 1.3 us later. Not the wiring (1.305 us with it taken out, a scratch run
ended 2026-12-25 00:56 UTC) and not the offset loop (its filter flat from 12 us). Cause not
found yet: a tail of about 5 us in the RSSI after rf_short falls, seen smaller at tt and
ss_hot. No fix yet; the row stands in the pending list.
