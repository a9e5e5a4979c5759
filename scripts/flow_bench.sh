#!/bin/bash
# flow bench: the sequencer's routed block from `make flow` (build/flow), judged as sign-off
# judges a block. Prints violations = routing DRC (the detailed router's report) + antenna
# violations (check_antennas on 6_final.odb) + unrouted signal nets, and the worst setup and
# hold slack over the slow and the fast corner, each in its own OpenROAD session with only
# that corner's Liberty, the routed SPEF and the block's SDC (5% derate). Any missing report,
# file or number stops it non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
res=$root/build/flow/results/ihp-sg13g2/wake_seq/base
rep=$root/build/flow/reports/ihp-sg13g2/wake_seq/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
out=${SIGNOFF_DIR:-$root/build/flow_bench}
mkdir -p "$out"
fail() { echo "flow bench: $*" >&2; exit 1; }
for f in "$res/6_final.odb" "$res/6_final.spef" "$root/flow/constraint.sdc" \
         "$lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
  test -s "$f" || fail "$f is missing (run make flow)"
done
# the detailed router writes its report even when clean (then empty); its log says the count
drc_rpt=$rep/5_route_drc.rpt
drt_log=$root/build/flow/logs/ihp-sg13g2/wake_seq/base/5_2_route.log
test -f "$drc_rpt" || fail "$drc_rpt is missing"
drc=$(grep -c '^ *violation type' "$drc_rpt" || true)
drt=$(grep -o 'DRT-0199\]   Number of violations = [0-9]*' "$drt_log" | tail -1 | grep -o '[0-9]*$') \
  || fail "no final violation count in $drt_log"
[ "$drc" -eq "$drt" ] || fail "the router's report has $drc violations, its log $drt"

run() {  # mode, corner: one OpenROAD session, its log kept in the run folder
  local log=$out/flow_$1$2.log
  FB_MODE=$1 FB_ODB=$res/6_final.odb FB_SPEF=$res/6_final.spef FB_SDC=$root/flow/constraint.sdc \
  FB_LIB=${3:-} timeout 600 openroad -no_init -no_splash -exit "$root/scripts/flow_bench.tcl" \
    >"$log" 2>&1 || fail "openroad ($1 $2) failed; see $log"
  ! grep -q '^\[ERROR' "$log" || fail "openroad ($1 $2) reported an error; see $log"
  echo "$log"
}
num() {  # key, log: the one number printed as 'key = N'
  local v
  v=$(sed -n "s/^$1 = \([-+0-9.eE]*\)$/\1/p" "$2")
  [ "$(wc -w <<<"$v")" -eq 1 ] || fail "no single '$1' in $2"
  echo "$v"
}

log=$(run route "")
ant=$(grep -o 'ANT-0002\] Found [0-9]* net violations' "$log" | grep -o '[0-9]\+' | tail -1) \
  || fail "check_antennas printed no count; see $log"
unrouted=$(num fb_unrouted_nets "$log")
routed=$(num fb_routed_nets "$log")
[ "$routed" -gt 0 ] || fail "no routed net in the odb"

setup=""; hold=""
for c in slow fast; do
  case $c in slow) l=$lib/sg13g2_stdcell_slow_1p08V_125C.lib;; fast) l=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib;; esac
  log=$(run sta _$c "$l")
  grep -q 'Warning: .*\(unconstrained\|no clock\|unclocked\)' "$log" && fail "check_setup found untimed paths at $c; see $log"
  grep -qi 'spef.*\(not found\|error\)' "$log" && fail "SPEF read with errors at $c; see $log"
  s=$(num fb_setup_ns "$log"); h=$(num fb_hold_ns "$log")
  echo "# $c: setup $s ns, hold $h ns"
  setup=$(python3 -c "print(min(float(x) for x in '$setup $s'.split()))")
  hold=$(python3 -c "print(min(float(x) for x in '$hold $h'.split()))")
done
echo "# routing DRC $drc, antenna nets $ant, unrouted nets $unrouted (of $((routed + unrouted)))"
echo "violations = $((drc + ant + unrouted))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
