#!/bin/bash
# flow/run.sh: the stock OpenROAD-flow-scripts flow on the sequencer (rtl/wake_seq.sv) for
# ihp-sg13g2 at 8 MHz, from synthesis to the routed, filled, extracted block, then its
# transistor netlist. Everything is written under build/flow/; any error stops it non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD-flow-scripts flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$root/build/flow
res=$work/results/ihp-sg13g2/wake_seq/base
# a fresh run each time: the stock flow tracks files, not the settings in config.mk
rm -rf "$work"
mkdir -p "$work"
t0=$(date +%s)
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      ATRELO_ROOT="$root" NUM_CORES=2)
"${orfs[@]}" finish
# the routed netlist in CDL, from the kit's CDL masters (OpenROAD's write_cdl)
"${orfs[@]}" "$res/6_final.cdl"
for f in 6_final.odb 6_final.spef 6_final.sdc 6_final.v 6_final.cdl; do
  test -s "$res/$f" || { echo "flow: $res/$f is missing"; exit 1; }
done
logs=$work/logs/ihp-sg13g2/wake_seq/base
if grep -l '^\[ERROR' "$logs"/*.log; then echo "flow: a stage logged an error (files above)"; exit 1; fi
# the transistor-level view for ngspice
python3 "$root/flow/cdl_to_spice.py" "$res/6_final.cdl" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" \
  "$work/wake_seq_routed.spice"
echo "flow: done in $(( $(date +%s) - t0 )) s"
