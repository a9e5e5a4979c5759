Design review table
===================

Every finding of the atrelo design review (R1 to R10, R11 to R15 from its review of the
first cut, R16 to R21 from its round on the drawn cells, R22 to R27 from its review of the
held reading), the three cases of its second round (S1 to S3), and the project's own review
items, each with the failing case, its severity, the fix, the test or run that covers it, and
the result. The macro's findings (R28 to R32) each have their test, run on the drawn macro (``make macro``, ``signoff/macro.toml``). Runs are named by bench (``benches/``) and corner; "CI" is
``make test`` (``signoff run`` of ``signoff/lim_core.toml``, each drawn cell's configuration
and ``signoff/atrelo.toml``), whose figures are in the README's results. Whole-block figures
are on transistors: every cell drawn and extracted (``lim_core``, ``os_loop``, ``sfbuf``,
``lim_det``, ``seq_pwr``, ``lim_rep``, ``bias``, ``rssi_iv``); before this round ``bias``,
``rssi_iv`` and the replica rectifier were schematics. Rows
R1 to R15 give the figures of the CI run they were closed with (README, earlier results);
the tree's present figures are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 8 22 7 22 22 19

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1 RSSI output below its floor
     - tt at 100 uV to 1 mV and ss_cold everywhere: one pedestal subtracted where six flow,
       and the follower's V_GS put the pin at or under 0 V
     - serious
     - six pedestals subtracted (a zero-input replica rectifier, x6); R_iv returned to a
       regulated floor (a follower replica plus 75 mV); transmission-gate switches
     - ``rssi_dc`` (rows ``rssi_floor``, ``rssi_top_margin``) and the whole block's pin at
       100 uV in ``conform`` (``rssi_floor_block``; ``rssi_floor_mismatch`` over eight
       mismatch samples), four corners, CI
     - met: pin at 100 uV 0.131 V or more in rssi_dc and 0.153 V or more in the whole block at every corner; least top margin 48 mV (ss_hot); 0.166 V or more over the eight samples
   * - R2 offset loop cannot cancel 5 mV
     - ss_cold with 5 mV of driver offset: the aux tail could not cancel it and the slew
       missed the speed-up
     - serious
     - aux tail 6 uA with rppd degeneration; the loop senses st4 (beta about 0.12), so the
       capacitor needs about 60 mV for 7.4 mV; x12 speed-up for 80 cycles
     - ``wake_pos`` and ``wake_neg`` (+-5 mV, 1 mV rms, every corner: rows
       ``wake_offset_pos_time``, ``wake_offset_neg_time`` and their ``_early`` rows);
       ``wake_offset`` (7.4 mV, 100 uV, ss_cold); ``conform_offset`` (+5 mV, ss_cold,
       ``rssi_conformance_offset``); ``offset_sweep`` (0 to 12 mV, ss_cold,
       ``offset_range``); ``stab`` (both states, every corner), CI
     - met: the +-5 mV wakes 14.38 us at every corner, never early; 7.4 mV at ss_cold 14.38 us; conform with +5 mV 0.67 dB; within 1 dB up to 10.0 mV of offset (-0.15 dB at 5 mV, -0.30 dB at 7.4 mV); margins 73 degrees or more in both states
   * - R3 benches with a constant ibias
     - any corner run from a plain 10 uA source: +11 dB of gain at ss_cold
     - serious
     - one ``ibias_ptat`` source, (kT/q) ln 8 over a kit rppd, in every deck
     - ``opcheck`` (row ``ibias_ptat``), four corners, CI
     - met: 0.06 to 0.51%
   * - R4 sequencer cleared only through its synchroniser
     - en falls and the clock stops within two cycles: rssi_valid high at the next wake
     - serious
     - en low resets every flop asynchronously; rssi_valid = valid_q & en
     - ``seq`` (Icarus, CI, row ``seq_bench``): the clock stopped 0, 50 and 150 ns after en
       falls, en low for 20 ns, 100 ns and 1 us, the clock starting 5 us after en rises;
       rssi_valid checked 1 ns after every fall of en and every ns while en is low; the
       reset test (row ``seq_reset``) takes 32 instances through reset, one for every
       combination of the clock's level, slow, lim, far and two starts of en, sampled every ns
       to 40 us
     - met: failures 0 (237 R4 checks of 511), unknown_outputs 0; both speed-ups fire with
       their full counts on every wake. An instance whose en is low from time 0 with no
       event never resets in Icarus (flops start at X); the reset test prints those starts
       apart, and the d_cosim view gives en one power-on edge for this
   * - R5 slow changed while enabled
     - slow rises while valid: C_slow shares its stale charge and the RSSI drops 26 dB with
       rssi_valid still high
     - serious
     - a registered slow_q alone moves C_slow; rssi_valid falls a cycle first; os_fast keeps
       its full count
     - ``seq`` (row ``seq_bench``): slow toggled 0.5, 3, 7.9, 20 and 40 us after enable, at
       clock phases from a fixed seed, in both modes; the transistor bench ``mode`` at tt,
       3 mV rms, five toggles (rows ``mode_change_early``, ``gate_rail_mode``), CI; the planted
       fault ``logic_valid_late`` (rssi_valid falls with slow_q, not a cycle before)
     - met: failures 0 (144 R5 checks); ``mode``: rssi_valid never high with the RSSI more
       than 1 dB from final (0.31 dB at worst), it falls 130 ns before slow_q moves, the
       RSSI's dips to 155 to 167 mV after each rise of slow_q all fall while it is low; the
       fault is caught (6 failures). A fault with rssi_valid no longer gated by en is not
       caught by any RTL bench: en's asynchronous reset clears valid_q at once
   * - R6 power-down current leaves out the sequencer
     - ff_hot, en low, clock running: the flops' current is not in ``ipd``
     - serious
     - en gates the sequencer's clock and the flow builds the clock tree on the gated clock
       only; with the routed logic's leakage alone at 3.59 uA, its supply is switched off
       with en (``seq_pwr``: a thick-oxide header, en_seq released after the rail is up,
       the outputs clamped low)
     - ``ipd`` (row ``powerdown_current``), ff_hot, the routed sequencer at transistor level
       on its switched supply, clock on, CI
     - met: 1.916 uA (the logic 2.1 nA through the header; its rail 0.9 mV). Before the
       switch 5.76 uA, and 9.05 uA with the clock tree on the ungated clock. The routed logic
       running on its switched rail at transistor level: ``seq_active`` at tt (R16)
   * - R7 d_cosim bridges at the wrong levels
     - dac_bridge's 1.0 V high and 0.5 V undefined: switch gates off their rails
     - serious
     - bridges at 0/vdd with thresholds at vdd/2; the block's own inverters on vdd
     - every transient bench fails past 10 mV of any switch gate from its rail; rows
       ``gate_rail_wake``, ``_conform``, ``_ripple``, four corners, CI
     - met: 0.14 mV at most (ss_hot, clear)
   * - R8 CI time
     - long transients, mismatch samples and faults past CI's limit
     - minor
     - levels held 10 us with a drift check; faults on short benches; the drawn core's
       parallel fingers merged in its extracted netlist (an exact rewrite, a third of the
       time)
     - row ``conform_drift``; run times and CI's wall time in the README
     - CI 59 minutes on 8 cores (the clean-clone run of commit bacece8, README; 80 minutes in that of e3697d3, and it had reached 120 minutes with eight extracted cells before KLU, reltol 3e-4, trtol 7 and the model bench's runs side by side, see Design failures); conform_drift 0.043 dB at most. With the input noise the drift is judged on the levels 35 dB or more above it (11 to 13 of the 22): below that the noise moves the fast RSSI by 0.1 to 0.4 dB between windows, and the same levels drifted 0.034 dB at most without noise (see Design failures)
   * - R9 conformance range stops short
     - 21 levels end at 31.6 mV
     - minor
     - 32 mV added as a level
     - ``conform`` prints its level list
     - met
   * - R10 conformance measured without noise
     - 100 uV at ss_hot: the chain's own noise lifts the lowest levels
     - serious
     - the conformance input carries the block's input-referred noise and the source's, a
       seeded source sized from a ``.noise`` run at the corner
     - ``conform`` with the noise source at every corner (CI); ``noise_check`` (row ``noise_source``: the source's rms over the band against ``.noise``, every corner, CI); the noiseless conform at ss_hot (a ``signoff sim`` run, 2026-12-23 03:11 UTC, schematic core) for the difference
     - met: 0.61 to 0.74 dB with noise; the source within -1.4 to -2.0% of ``.noise``; at ss_hot the 100 uV level reads +0.55 dB with noise against +0.28 dB without (max error 0.63 against 0.55 dB)
   * - S1 rssi_valid before the RSSI is valid
     - the filter still settling when rssi_valid rose
     - serious
     - SETTLE_COUNT = 32 cycles after the speed-ups
     - ``wake`` (row ``valid_early``), four corners, CI
     - met: 0 us at every corner
   * - S2 offset blocks the chain after a strong signal
     - 5 mV offset, 32 mV rms then 100 uV: the RSSI 73.7 us outside 1 dB with rssi_valid high
     - serious
     - a stuck-chain detector drops rssi_valid and reruns the speed-ups
     - ``recover`` (row ``strong_signal_recovery``), four corners, CI
     - met: 0 us at every corner; the RSSI within 1 dB 3.9 to 12.9 us after the drop
   * - S3 wake budget omits the block's own offset
     - ss_cold, 7.4 mV and 100 uV rms: valid 15.6 us early
     - serious
     - the loop around st1..st4 (beta 0.12); OS_COUNT 80
     - ``wake_offset`` (rows ``wake_offset_time``, ``wake_offset_early``), ss_cold, CI
     - met: 14.38 us, never early
   * - R11 false stuck trips on a clear channel
     - no tone, +5 mV, the chain's own noise, tt: rssi_valid fell four times in 130 us
     - serious
     - ``lim_det`` watches st4 itself: a degenerated pair flags ``far`` beyond about +-0.3 V (a third to a half of a saturated stage), and the sequencer counts only while far stays high and the polarity still; a window on the loop capacitor was rejected because the capacitor lags a stuck chain (20 mV under a 32 mV tone)
     - ``clear`` (no tone, input-referred noise, +-5 mV, fast mode, 130 us after the wake;
       rows on the time rssi_valid is low after its first rise), four corners, CI
     - met: 0 us low at every corner, both offsets (70.6 us and five trips at tt before the fix); ``recover`` still 0 us
   * - R12 the RSSI floor rises after rssi_valid
     - ss_cold, no input, after a long sleep: the floor network charged by 0.7 uA, about
       19 us
     - minor
     - 4 uA into the floor while rf_short is high
     - ``clear`` at ss_cold: the RSSI within 1 dB of final whenever rssi_valid is high
     - met: 0 us at every corner, both offsets
   * - R13 mismatch moves the RSSI floor
     - four review samples at tt moved the pin at 100 uV by about 14 mV (sigma), mostly
       through the pedestal mirror's 2u/2u fingers
     - minor
     - pedestal mirror fingers 6u/6u (PMOS x6) and 8u/8u (NMOS sink)
     - ``conform`` with eight mismatch samples at tt (rows ``conformance_mismatch``,
       ``rssi_floor_mismatch``), CI; ``rssi_dc`` with 30 mismatch samples at tt and ss_cold (a ``signoff sim`` run, 2026-12-23 05:08 UTC)
     - met: eight samples 0.166 to 0.188 V at 100 uV (CI); rssi_dc floor sigma 3.1 mV at tt (about 14 mV before the fix), least of 30 samples 0.126 V at ss_cold; the whole block's pin at 100 uV over the 30 samples of ``make mismatch`` (signoff sim, 2026-12-25 02:35 to 03:25 UTC, on the circuits of commit e14368b, with the macro's wiring; datasheet) 0.172 to 0.199 V, sigma 7.6 mV
   * - R14 the wake starts from an unsettled state
     - five benches reached their operating point only by ngspice's transient fallback
     - serious
     - every power-down node held at a rail by a switch while en is low
     - every bench's run log, checked by signoff for the note; ``ipd`` (row
       ``powerdown_current``), CI
     - met: no run of the CI carries the note; powerdown_current 1.91 uA at ff_hot (1.72 before)
   * - R15 the bottom of the range compressed at the hot corners
     - ss_hot and ff_hot: +1.55 and +1.57 dB at 100 uV (noiseless)
     - serious
     - rectifier units of W/L 0.45 (w=0.9u l=2u), every tap about 5 dB lower
     - ``conform`` with noise, four corners (row ``rssi_conformance``), CI; the error at the
       lowest three levels in the README
     - met: 0.61 to 0.74 dB with noise; lowest level +0.37, +0.55, +0.52, +0.74 dB (tt, ss_hot, ss_cold, ff_hot; +1.55 and +1.57 at ss_hot and ff_hot noiseless before)
   * - Start-up
     - no block here is self-biased: ibias and the clock come from the bench
     - none
     - no start-up circuit, so no start-up row
     - none needed
     - n/a
   * - Floor loop margin
     - ``stab`` at tt: 44.5 degrees, C_slow parked on the floor through 5 kOhm
     - serious
     - the parking switch w=0.5u l=10u (about 90 kOhm)
     - ``stab`` (row ``floor_loop_margin``), four corners, CI
     - met: 65.5 to 76.6 degrees
   * - Pedestal replica at another drain level
     - found by the model's rectifier benches: the replica rectifier's output sits on the
       pedestal diode (0.747 V at tt), the taps' on the isum diode (0.825 V); a rectifier's
       output moves about 0.36 uA/V with its drain, so the replica gives 0.654 uA against a
       tap's 0.685 uA and six pedestals leave about 0.19 uA uncancelled, about 10 mV at R_iv
     - minor
     - none: the residue is a constant that lifts the floor (the safe side of R1) and moves
       neither the slope nor the conformance
     - ``rssi_dc`` and ``conform`` (rows ``rssi_floor``, ``rssi_floor_block``), four
       corners, CI, with the residue in them; ``model`` benches each rectifier at its own
       node's level
     - accepted: the floor rows are met with it
   * - vcm replica below the stages' output
     - found by the model's stage bench: the bias cell's vcm sits 14 to 19 mV below the
       stages' output common mode (0.808 against 0.822 V at tt)
     - minor
     - none: st1's input common mode moves by that much, inside its range at every corner
     - every whole-block bench drives the input from vcm (CI)
     - accepted
   * - A slip that the model follows
     - a circuit slip drawn into both views (schematic and layout) reaches the model through
       its block benches, so the model's slope still tracks the transistors' and
       ``model_slope`` cannot see it
     - minor
     - the project's row ``model_conformance``: the model's own conformance over the input
       range, at every corner
     - ``model`` (rows ``model_slope``, ``model_range``, ``model_conformance``), four
       corners, CI; the planted fault ``model_bias_diode`` (the bias diode drawn with twice
       its fingers, every vbn copy at about half its current)
     - met; the fault is caught at ss_hot and ff_hot (2.69 and 2.97 dB; ``make model`` on
       the patched tree, outside CI), and by the sign-off's fault check in CI
   * - R16 supply_current leaves out the sequencer
     - idd at tt, 264.6 uA, with the sequencer as its d_cosim view, whose supply carries no
       current
     - moderate
     - the routed sequencer's own current added from OpenROAD's power report of the routed
       block with its parasitics and a wake's activity (``scripts/logic_power.sh``); the routed
       logic run at transistor level on vdd_seq through the drawn seq_pwr (a wake from
       power-down, and en's fall from the valid state), after 0.1 ns input edges and a 0.1 fF
       shunt on every node let ngspice run it (Design failures); seq_pwr's rail decoupled by
       about 40 pF (its MIM pair and 75 thick-oxide fingers under it) for the count-load edge
     - ``logic_power`` (row ``logic_current``, tt) and the goal ``supply_with_logic_ua``
       (supply_current plus the logic's, at most 290 uA), CI; ``seq_active`` at tt (rows
       ``seq_enseq_delay``, ``seq_rail_lead``, ``seq_rail_droop``, ``seq_valid_fall``), CI;
       ``seq_pwr``'s own row ``header_drop`` at the logic's current (25 uA), four corners, CI
     - met (signoff sim of ``seq_active`` at tt, 2026-12-25 01:01 to 01:06 UTC):
       en_seq 199.8 ns after en with the logic loaded (at most 200), the rail within 30 mV of
       vdd 89.0 ns before it, the rail's lowest 32.4 mV under vdd (at most 60; 75.9 mV on
       seq_pwr's 15 pF of MIM alone, 61.7 mV with decap cells as the flow's fill), rssi_valid
       down 0.29 ns after en falls; the logic at transistor level 13.2 uA over two counting
       cycles and 9.0 uA once valid (no routed wires); logic_current 19.4 uA (OpenROAD)
   * - R17 the offset sweep wakes from a warm loop
     - offset_range at ss_cold: each point of one long run started from the last point's
       cancelling voltage on the 34 pF capacitor
     - suspected
     - each offset a wake of its own from the operating point with en low (a settled
       power-down: the capacitor holds no charge), one ngspice run an offset
       (``scripts/offset_sweep.py``, a command bench: signoff's ``at`` makes separate runs but
       one row cannot take its figure from several of them), read over 2 us from rssi_valid's rise
     - ``offset_sweep`` (row ``offset_range``), ss_cold, CI
     - met: within 1 dB of the zero-offset wake up to 10 mV (-0.22 dB at 5 mV, -0.42 dB at 7.4 mV, -0.65 dB at 10 mV); at 12 mV the aux pair is out of range and rssi_valid never rises (the stuck check holds it low), so no reading is given (the clean-clone CI run of commit 3dec021 (2026-12-23, from 19:25 UTC))
   * - R18 the mode bench cannot fail on R5's order
     - mode_post printed, but did not judge, how long rssi_valid was low before slow_q moved
     - minor
     - the figure from the crossings at vdd/2, judged by a row
     - ``mode`` (row ``mode_valid_first``, at least 125 ns, one clock cycle), tt, CI
     - met: 125 ns, one clock cycle, at each of the five moves of slow_q (the clean-clone CI run of commit 3dec021 (2026-12-23, from 19:25 UTC))
   * - R19 the 1 dB band of the clear and mode benches from a stale slope
     - both took 3.38 mV/dB at 27 C scaled by T, less 10%
     - minor
     - each run measures the RSSI's slope at its corner: a separate ngspice of the run's own
       netlist, a wake at 1 mV rms then +1 dB (``scripts/slope_run.py``)
     - ``clear`` (four corners, +-5 mV) and ``mode`` (tt) print ``band_mv``, CI
     - met: clear 2.43 (ss_cold) to 5.74 mV (ff_hot), 3.68 and 3.89 mV at tt; mode 3.75 mV at tt (the old band: 3.04 mV at tt); every clear and mode row still met (the clean-clone CI run of commit 3dec021 (2026-12-23, from 19:25 UTC))
   * - R20 power-down current with little margin and no junctions in the schematic cells
     - ff_hot, 1.32 V, 105 C: 1.916 uA against 2 uA, with no breakdown
     - moderate
     - ipd prints each block's share (the top level with a 0 V source in each block's vdd,
       generated from it by ``scripts/split_supply.py``); sfbuf's follower, the largest share
       after the core (455 nA), gets a PMOS header off in power-down; os_loop, sfbuf,
       lim_det and seq_pwr drawn, with their junctions
     - ``ipd`` (row ``powerdown_current``), ff_hot, the drawn cells extracted, CI
     - met: 1.463 uA at ff_hot (1.916 before), 27% inside the limit: core 1135.5 nA, rssi_iv 117.6, bias 100.5, os_loop 48.0, lim_det 27.4, replica 22.5, seq_pwr 9.1, sfbuf 2.4 (455 before its header) (the clean-clone CI run of commit 3dec021 (2026-12-23, from 19:25 UTC))
   * - R21 set-up fails on a system Python
     - a distribution's python3 first on PATH: its pip refuses (externally managed) and
       set-up stopped
     - minor
     - set-up tries pip, and where the python3 is the distribution's and pip refuses, installs
       python3-numpy and python3-matplotlib
     - set-up from a clean clone with an empty HOME and /usr/bin/python3 (3.13, externally
       managed) first on PATH, twice (2026-12-23 16:55 UTC): all of /usr/bin first, then only
       python3 taken from it
     - met: pip refused ('externally-managed-environment') and the distribution's packages
       were installed; the first run then stopped, as it should, at /usr/bin/iverilog (Icarus
       12, not d_cosim's 13); the second ended 'setup: done', numpy 2.2.4 and matplotlib
       3.10.1 importing in that python3
   * - R22 the reading moves with temperature and process
     - read against the line fitted at tt, an input read -17.4 to -5.0 dB off at ss_cold and
       +0.7 to +15.2 dB at ff_hot (PTAT/R tails: the slope in proportion to T)
     - beyond the rows
     - the rectifiers' and the replica's tails on their own line vbr: V_BE/R (the kit's pnp,
       an NMOS-input OTA forcing V_BE onto rppd) plus a PTAT/R sink, about 57:43 at 27 C; the
       vbr diode's drain held at the tails' V_DS (the slope had moved +-2.4% with the
       supply); the floor's PTAT lift as the intercept's trim; a nominal line from the fit at
       tt, 27 C (3.9809 mV/dB, 264.64 mV at 1 mV rms)
     - ``reading`` (tt at -40, 27 and 105 C: row ``reading``; at 1.08 and 1.32 V:
       ``reading_supply``), ``reading_cal`` (ss_hot and ff_hot processes and supplies, one
       27 C point taken out: ``reading_cal``), ``conform``'s slope at the four corners
       (``slope_held``), CI
     - tt met, ss and ff in part (the clean-clone CI run of commit dee0da0, 2026-12-24 from 02:39 UTC): reading 0.76, 0.46 and 1.37 dB at -40, 27 and 105 C, 0.62 and 0.71 dB at 1.08 and 1.32 V; after one 27 C point 1.13 dB at ss_hot's process and supply, 1.80 dB at ff_hot's (pending ``reading_cal``); slope 3.981, 3.929, 3.936 and 3.811 mV/dB at tt, ss_hot, ss_cold and ff_hot, ff_hot 4.3% under the nominal (pending ``slope_held``); untrimmed over the four corners -2.94 to +2.07 dB (was -17.4 to +15.2); under mismatch (30 samples at tt, 27 C, ``make mismatch-reading``, 2026-12-24 08:03 UTC) 0.63 to 4.72 dB untrimmed, offset sigma 2.04 dB, slope sigma 0.050 mV/dB, within 1.30 dB after each sample's calibration at 1 mV rms. The figures above are from the run of dee0da0; the clean-clone run of e3697d3 read reading 0.80, 0.47 and 1.40 dB, reading_supply 0.63 and 0.70 dB, reading_cal 1.13 and 1.81 dB, slope 3.980, 3.927, 3.935 and 3.809 mV/dB (reltol 3e-4)
   * - R23 a gain held up at hot has no headroom at ss_hot
     - ss, 1.08 V, 105 C: 15% more tail current drops the stages' output common mode into the
       tails' and replica's headroom
     - serious
     - no gain hold: the stages keep PTAT/R; the detector's current follows the stage gain in
       dB instead, and the intercept is trimmed in rssi_iv
     - ``rssi_dc`` (``rssi_top_margin``), ``conform`` (``rssi_conformance``, ``limiting``) and
       ``chain_ac`` (``chain_gain``) at ss_hot, CI
     - met (the same run): least top margin 0.112 V at ss_hot (rssi_dc), chain gain 73.1 dB and conformance 0.74 dB at ss_hot; the stages' bias unchanged
   * - R24 the RSSI's zero is PTAT and the knee moves
     - the lift (1 uA PTAT/R through 75 kOhm) and the rectifier's knee moved the intercept
       +-1.85 dB at tt
     - serious
     - the lift kept PTAT and raised to 94 kOhm (the mix with a constant line was tried in
       scratch runs and gave less trim per mV of lift); at ff, 105 C its sink left saturation
       (the shunt's V_GS, 0.145 V) and the reading fell 3.5 dB: the shunt at w=2u l=2u
       keeps it at 0.22 V; the follower's tail stays on vbn (the replica's sink and it move
       together)
     - ``reading`` and ``reading_cal`` (the 27 C offset taken out at ss and ff), CI; the
       shunt's operating points at the four corners (a scratch op of rssi_dc's netlist,
       2026-12-24 01:25 UTC)
     - met at tt and ss (the same run: the readings above); at ff, 105 C the intercept holds (+0.91 dB at 100 uV after the 27 C point) and the slope falls (R22); the shunt's gate 0.22 V at ff, 105 C and it 16 mV inside saturation at 12 uA there (scratch op)
   * - R25 a V_GS as the CTAT term spreads the slope +-9% with process
     - a zero-TC mix of V_GS/R and PTAT/R moves the detector's current +9.1 / -8.5% at ss and ff
     - serious
     - V_BE of the kit's pnpMPA (8 emitters of 2u x 5u) over rppd: the slope's I x R_iv a ratio
       of resistors; the OTA's pair 4u/4u (sigma(Vos) about 0.2% of V_BE)
     - ``slope_held`` at the four corners; ``vbr_current`` on the drawn bias (signoff/bias.toml)
     - met with process at 27 C, not with temperature at ff: slope_held as in R22 (ss_hot -1.3%, ss_cold -1.1%, ff_hot -4.3%); the drawn bias's vbr unit current 1.013, 0.916, 0.977 and 1.042 uA at tt, ss_hot, ss_cold and ff_hot (signoff/bias.toml in the same run)
   * - R26 the budgets have little room
     - a 36 uA replica stage or a leaky long branch would pass 300 uA or the power-down margin
     - serious
     - the new branches 4.8 uA at tt (schematic operating point, 2026-12-24 02:05 UTC: the
       pnp's 0.53, the OTA's 0.55, the output's 1.18, its copy's 2.02, the diode's follower 0.55 uA); every new
       vdd-to-vss path has an off device in power-down (og to vdd, vbr and nn to vss, the
       follower's drain behind a PMOS header off with pd); power-down with the drawn cells,
       its breakdown by block (bias and the replica each a line)
     - ``idd`` with ``logic_current`` (goal ``supply_with_logic_ua``, at most 290 uA), ``ipd``
       (``powerdown_current``, goal ``powerdown_goal_ua`` 1.6 uA), CI
     - met (the same run): supply_current 269.6 uA, with the logic's 19.4 uA 289.0 uA against 290 (goal met by 1.0 uA); powerdown_current 1.507 uA at ff_hot (goal 1.6 met); its breakdown by block: bias 140.9 nA (was 100.5), rssi_iv 121.0, replica 22.5, core 1135.5 nA
   * - R27 a replica gain servo would put one pair's offset on all five stages
     - a replica's sigma(Vos) common to the five stages: about 2.3 dB sigma of chain gain
     - serious
     - no servo on the chain; the two new local loops (the V_BE/R OTA loop and the vbr
       diode's follower) are bias loops, checked for settling and ringing
     - ``bias_settle`` (``vbr_settle``, ``vbr_ring``, ``vbr_ring_diode``), four corners, CI
     - met (the same run): the tails' current within 0.2% 8.3 to 9.0 us after en (limit 10 us; overshoot 31 to 56% at start-up), 0.035% or less of ringing 6 to 10 us after a 2% step into either loop; the floor loop's margin 51.5 deg or more, the offset loop's 74.6 or more (stab)
   * - R28 the area budget was spent before the macro began
     - the cells as drawn add up to about 0.17 mm2 before the ring and the wiring
     - serious
     - the budget from the cells as drawn (at most 0.22 mm2, goal 0.18) with two shrinks: os_loop folded, the logic's die
     - the macro's area row and goal (``signoff/macro.toml``), CI
     - row met, goal open: 616.41 x 348.13 um, 0.2146 mm2 (signoff run of ``signoff/macro.toml``, 2026-12-25 01:02 to 01:04 UTC); os_loop 306.6 x 129.5 um (0.040 mm2, was 0.082), the logic's die 89.8 um square (R31). The goal is pending with three recorded attempts and its analysis (the leaves alone take 0.161 mm2)
   * - R29 the macro's own LVS and DRC would fail
     - LVS against a top level with ideal elements; leaves written back by Magic lose EXTBlock
     - serious
     - LVS against a top level with no ideal element (``build/spice/atrelo_lvs.spice``: the routed sequencer's standard cells on vdd_seq directly); every GDS read with ``gds readonly true``; the wiring only in the benches' include
     - the macro's DRC (the kit's deck, one thread) and LVS (flat, every cell and the routed logic), CI
     - met (the same run): DRC clean, LVS matched, 3,414 MOS fingers flat
   * - R30 a hierarchical extraction cannot give the top-level wiring
     - Magic books a parent's wire against its children's inner nodes
     - serious
     - the wiring from the macro's flat extraction, less the leaves' own port capacitance (``scripts/wiring.py``, ``make wiring``), in every whole-block bench and in the decks that build part of the top level
     - the generator's check on a flat netlist with a known wiring (``tests/wiring/synthetic.py``); rows ``o1_wire`` (at most 20 fF) and ``input_coupling`` (at most 0.1 fF); every binding row with the wiring included, CI
     - o1 wires 0.53 and 0.68 fF, unbalanced coupling into inp/inn 0 fF (no extracted coupling from the aggressors; make wiring, 2026-12-25 01:10 UTC); chain_bandwidth at ss_cold 5.35 MHz with it (5.55 without; the output pair's coupling, 26 fF then 10 fF: Design failures). One project row is open with the wiring: clear_channel_early at ss_cold, +5 mV, 1.32 us in the clean-clone CI run of commit e14368b (every other row met at every corner there), which reads 1.305 us with the wiring taken out (pending, with its analysis)
   * - R31 the flow's default power grid takes TopMetal2 and a 17.5 um margin
     - the platform's grid: 5 um rings and 2.2 um stripes on TopMetal1 and TopMetal2, a 17.5 um core margin, a die of 150.6 um square (0.0227 mm2)
     - serious
     - the project's grid (``flow/pdn.tcl``): Metal1 follow-pins and one Metal4 vdd/vss pair of 2 um straps to the die's top and bottom edges, no ring, no TopMetal; a 4 um core margin at 60% utilisation
     - rows ``flow_violations``, ``flow_setup_slack``, ``flow_hold_slack``, ``logic_current``, ``powerdown_current``, CI; the macro's LEF (signoff's lef check), CI
     - met: a die of 89.8 um square (0.0081 mm2), no shape on TopMetal2 in the macro; violations 0, setup slack 37.35 ns, hold slack 0.105 ns; the LEF's check passes, every pin on Metal4 at the edge with its direction and use, obstructions GatPoly to TopMetal1 (the macro's run above)
   * - R32 CI would pass 75 minutes with the macro
     - the macro adds a configuration in series (DRC, flat extractions, LEF, a transient)
     - minor
     - the macro's configuration within 5 minutes (its power-down transient on the flat netlist with parallel fingers merged); each configuration's time recorded
     - the README's CI times
     - met: the macro's configuration 104 s, CI 4,489 s (74.8 minutes) on 8 cores, each configuration's and each bench's time in the README (the clean-clone CI run of commit e14368b, 2026-12-25 01:17 to 02:35 UTC); the block's rows took 27% more run time than before the macro (not yet traced to the redrawn os_loop, the wiring or seq_pwr's decoupling)

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings that the
specification's ranges allow beyond the four locked corners (``signoff sim`` with a scratch
configuration adding these corners, 2026-12-23 04:30 to 04:48 UTC; lim_core extracted).
The whole block's wake stands for the sequencer, ``lim_det`` and the filter.

.. list-table::
   :header-rows: 1

   * - Crossing
     - chain_ac gain (dB), upper -3 dB edge (MHz), f\_hp (kHz)
     - rssi_dc floor, top margin (V)
     - stab margins: offset loop, sped up, floor (deg)
     - wake t_valid (us)
     - Outcome
   * - ff, 1.08 V, 105 C, best-case R and MIM
     - 73.1, 7.86, 117
     - 0.202, 0.119
     - 83.0, 80.4, 76.8
     - 14.38
     - every row met
   * - ff, 1.32 V, -40 C, best-case R and MIM
     - 81.6, 5.31, **245**
     - 0.131, 0.181
     - 74.9, 69.9, 64.8
     - 14.38
     - f_hp over the project's 200 kHz; with the R strings in 16 segments a side (the sped-up
       loop unchanged) CI runs this crossing (row ``offset_hp_cold``): 162.8 kHz, upper edge
       6.02 MHz (the clean-clone CI run of commit 3dec021 (2026-12-23, from 19:25 UTC))
   * - tt, 1.32 V, -40 C
     - 82.0, 5.12, **209**
     - 0.131, 0.182
     - 75.7, 71.5, 65.5
     - 14.38
     - f_hp over the project's 200 kHz; now a CI run of row ``offset_hp_cold``: 139.8 kHz,
       upper edge 5.81 MHz (the same run)
   * - ss, 1.08 V, 105 C, best-case R and MIM
     - 73.0, 7.98, 117
     - 0.213, 0.032
     - 83.0, 80.4, 72.9
     - 14.38
     - every row met; the least top margin of all runs (32 mV)
   * - ff, 1.32 V, 105 C, worst-case R and MIM
     - 74.8, 6.93, 89
     - 0.199, 0.272
     - 83.5, 81.7, 78.7
     - 14.38
     - every row met

``opcheck``'s ibias check compares against the table of the four locked corners, so its error
figure means nothing at a crossing; the ibias it read (13.8, 8.7, 7.8, 13.8, 11.3 uA) follows
(kT/q) ln 8 over the corner's rppd as intended.
