#!/bin/bash
# logic power: the routed sequencer's supply current while the block runs, from OpenROAD's
# power report, where ngspice cannot run the logic at transistor level (design review R16).
# One wake of the flow's gate-level netlist in Icarus (benches/seq/wake_seq_power_tb.sv, on
# the kit's standard-cell Verilog models with their specify blocks left out, so each cell's
# delayed_* inputs are its pins), dumped in two windows: wake (en rising to rssi_valid
# rising) and after (64 cycles from one cycle after rssi_valid rose). Each VCD's activity,
# with the routed SPEF, the block's SDC and the typical corner's Liberty (1.20 V, 25 C), in
# its own OpenROAD session. Prints logic_wake_ua, logic_after_ua (total power over 1.2 V)
# and the windows' lengths. A failed compile, run or report, an unannotated pin or a missing
# number exits non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
res=$root/build/flow/results/ihp-sg13g2/wake_seq/base
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
lib=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
vdd=1.2
out=${SIGNOFF_DIR:-$root/build/logic_power}
mkdir -p "$out"
fail() { echo "logic power: $*" >&2; exit 1; }
for f in "$res/6_final.odb" "$res/6_final.spef" "$res/6_final.v" "$root/flow/constraint.sdc" "$lib" \
         "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v"; do
  test -s "$f" || fail "$f is missing (run make flow)"
done

# the cell models without timing: each delayed_X wire (driven by the specify block) is X
python3 - "$cells/verilog/sg13g2_stdcell.v" "$out/cells.v" <<'PY' || fail "cannot rewrite the cell models"
import re, sys
src = open(sys.argv[1]).read()
src, n = re.subn(r'\n\s*specify\b.*?\bendspecify\b', '\n', src, flags=re.S)
src = re.sub(r'wire\s+delayed_[^;]*;',
             lambda m: m.group(0) + ''.join('\n\tassign delayed_%s = %s;' % (x, x)
                                            for x in re.findall(r'delayed_(\w+)', m.group(0))), src)
if n == 0: sys.exit('no specify blocks found')
open(sys.argv[2], 'w').write(src)
PY
iverilog -g2012 -s wake_seq_power_tb -o "$out/power_tb.vvp" "$root/benches/seq/wake_seq_power_tb.sv" \
  "$res/6_final.v" "$out/cells.v" "$cells/verilog/sg13g2_udp.v" >"$out/compile.log" 2>&1 \
  || fail "iverilog failed; see $out/compile.log"

for w in wake after; do
  (cd "$out" && vvp -n power_tb.vvp +window=$w >"vvp_$w.log" 2>&1) || fail "vvp ($w) failed; see $out/vvp_$w.log"
  ns=$(sed -n 's/^window_ns = \([0-9.]*\)$/\1/p' "$out/vvp_$w.log")
  [ -n "$ns" ] && [ -s "$out/wake_seq_$w.vcd" ] || fail "no $w window in $out/vvp_$w.log"
  log=$out/power_$w.log
  LP_LIB=$lib LP_ODB=$res/6_final.odb LP_SDC=$root/flow/constraint.sdc LP_SPEF=$res/6_final.spef \
  LP_VCD=$out/wake_seq_$w.vcd LP_SCOPE=wake_seq_power_tb/dut \
    timeout 600 openroad -no_init -no_splash -exit "$root/scripts/logic_power.tcl" >"$log" 2>&1 \
    || fail "openroad ($w) failed; see $log"
  ! grep -q '^\[ERROR' "$log" || fail "openroad ($w) reported an error; see $log"
  un=$(awk '$1 == "unannotated" {print $2}' "$log")
  [ "$un" = 0 ] || fail "openroad ($w): ${un:-no count of} unannotated pins; see $log"
  p=$(sed -n 's/^lp_total_w = \([-+0-9.eE]*\)$/\1/p' "$log")
  [ -n "$p" ] || fail "no total power in $log"
  echo "logic_${w}_window_ns = $ns"
  python3 -c "print('logic_${w}_ua = %.2f' % ($p / $vdd * 1e6))"
done
