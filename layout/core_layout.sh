#!/bin/bash
# make core-layout: draw lim_core, then DRC, LVS, extraction and its chain gain ('gds': draw only).
set -uo pipefail
cd "$(dirname "$0")/.."
PY=${PYTHON_EXE:-python3}
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
mkdir -p build/layout

stamp() { date +%s.%N; }
took() { printf '%s_s = %.1f\n' "$1" "$(echo "$(stamp) - $2" | bc)"; }

# 1. draw: Magic places the kit's devices and the wiring; EXTBlock is added over the rppd bodies
t=$(stamp)
rm -f build/layout/lim_core_magic.gds build/layout/lim_core.gds
magic -dnull -noconsole -rcfile "$RC" layout/lim_core.tcl </dev/null >build/layout/magic.log 2>&1
if ! grep -q '^lim_core: ' build/layout/magic.log || [ ! -s build/layout/lim_core_magic.gds ] \
   || grep -Eq '^(Error|Couldn.t find|no label|no instance)|was not placed|placed at' build/layout/magic.log; then
    echo "core-layout: Magic did not draw lim_core; see build/layout/magic.log"; exit 1
fi
"$PY" layout/extblock.py build/layout/lim_core_magic.gds build/layout/lim_core.gds || exit 1
sed -n 's/^lim_core: \(.*\) x \(.*\) um$/core_width_um = \1 (layout)\ncore_height_um = \2 (layout)/p' build/layout/magic.log
took draw "$t"
[ "${1:-}" = gds ] && exit 0
"$PY" layout/plot.py build/layout/lim_core.gds doc/lim_core_layout.png \
    "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp" || exit 1

for f in build/xschem/lim_stage.spice build/xschem/lim_rect.spice build/xschem/bias.spice build/xschem/os_loop.spice; do
    [ -s "$f" ] || { echo "core-layout: $f is missing (make netlist)"; exit 1; }
done

# 2. sign-off of the drawn block: DRC (the kit's KLayout deck), LVS (Magic and netgen),
#    capacitance extraction, and the chain gain on the extracted netlist at the four corners
t=$(stamp)
signoff run signoff/lim_core.toml >build/layout/signoff.log 2>&1
rc=$?
grep -E '^(PASS|FAIL|N/A|OPEN) |^SIGNOFF' build/layout/signoff.log
took signoff "$t"

# 3. the same bench on the schematic, for comparison
t=$(stamp)
signoff sim signoff/lim_core.toml chain_gain --corner tt,ss_hot,ss_cold,ff_hot --schematic -j 2 \
    --out build/layout/schematic >build/layout/schematic.log 2>&1 || rc=1
took schematic_bench "$t"

# figures, each with its view
"$PY" - <<'EOF' || rc=1
import csv, json, re, sys
from collections import Counter
out = "build/signoff/lim_core"
report = json.load(open(f"{out}/report.json"))
for name, value in sorted(report["figures"].items()):
    if name.startswith("lim_core."):
        print(f"{name} = {value:.6g} ({'layout' if 'area' in name else 'extracted'})")
for row in csv.DictReader(open(f"{out}/spec/values.csv")):
    print(f"chain_gain.gain_db[{row['where']}] = {float(row['value']):.2f} ({'extracted' if row['netlist'] == 'layout' else row['netlist']})")
    log = open(f"{out}/spec/chain_gain/{row['where']}/run.log").read()
    found = re.search(r"^f3db_mhz = (\S+)", log, re.M)
    print(f"chain_gain.f3db_mhz[{row['where']}] = {float(found[1]):.3g} (extracted)" if found else f"chain_gain.f3db_mhz[{row['where']}]: no figure")
for line in open("build/layout/schematic.log"):
    if found := re.match(r"chain_gain (\w+): .*gain_db=([^,\s]+), f3db_mhz=([^,\s]+)", line):
        print(f"chain_gain.gain_db[{found[1]}] = {float(found[2]):.2f} (schematic)")
        print(f"chain_gain.f3db_mhz[{found[1]}] = {float(found[3]):.3g} (schematic)")
# wiring capacitance of each port net: every extracted capacitor on it, to any net
netlist = open(f"{out}/netlists/lim_core.spice").read()
ports = re.search(r"^\.subckt lim_core (.*)$", netlist, re.M)[1].split()
farads = Counter()
for a, b, value in re.findall(r"^Cw\d+ (\S+) (\S+) (\S+)", netlist, re.M):
    farads[a] += float(value)
    farads[b] += float(value)
for port in ports:
    print(f"wiring_fF.{port} = {farads[port] * 1e15:.1f} (extracted)")
EOF
exit $rc
