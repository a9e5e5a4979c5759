#!/bin/bash
# The macro's top-level wiring for the benches (scripts/wiring.py on the macro): the flat extraction
# of the macro (signoff extract signoff/macro.toml atrelo) less each leaf's own (signoff extract
# signoff/<cell>.toml <cell>), on the nets of spice/atrelo.spice; the routed sequencer has no
# extraction of its own, so all the flat holds on its nets is wiring. Prints the o1 wires'
# capacitance and the unbalanced coupling into inp/inn from st3..st5's outputs, lim, far and the
# logic (the architecture's section "The macro"), in fF.
#   bash scripts/wiring.sh [OUT]    OUT: build/wiring (make wiring); under signoff, $SIGNOFF_DIR
set -euo pipefail
cd "$(dirname "$0")/.."
out=${1:-${SIGNOFF_DIR:-}}
[ -n "$out" ] || { echo "wiring: no output folder (an argument, or SIGNOFF_DIR)" >&2; exit 2; }
leaves=(lim_core os_loop rssi_iv sfbuf bias lim_det seq_pwr lim_rep)
args=()
for c in "${leaves[@]}"; do args+=(--leaf "build/extracted/$c.spice"); done
# the nets of the decks that build part of the top level: the chain with its bias cell and offset
# loop (benches/common/chain.inc: chain_ac, noise; stab), and the bias cell alone (bias_settle)
chain=inp,inn,outp,outn,o1p,o1n,o4p,o4n,isum,vbn,vbp,vbr,vcm,pd,ibias,en,os_fast
bias=ibias,en,vbn,vbp,vbr,vcm,pd
# the aggressors on the input pair: st3..st5's outputs (o3 is inside the core), lim, far and the
# logic's nets, the routed sequencer's inner nets lumped into one
aggr=(xcore_o3p xcore_o3n o4p o4n outp outn lim far os_fast rf_short slow_q rssi_valid en_seq vdd_seq clk slow 'xseq_*')
aargs=()
for x in "${aggr[@]}"; do aargs+=(--aggressor "$x"); done
python3 scripts/wiring.py --top spice/atrelo.spice --cell atrelo --flat build/extracted/atrelo.spice \
    "${args[@]}" --bare wake_seq --wiring "$out/atrelo_wiring.spice" --wired "$out/atrelo_wired.spice" \
    --part "chain=$chain" --part "bias=$bias" --wire-group o1=o1p,o1n --victims in=inp,inn "${aargs[@]}"
