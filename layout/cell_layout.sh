#!/bin/bash
# Draw one leaf cell from layout/CELL.tcl in Magic, add EXTBlock over its rppd, and picture it;
# with 'check', also its configuration's DRC, LVS and extraction (signoff run --only drc,lvs,pex).
#   bash layout/cell_layout.sh CELL [check]
set -uo pipefail
cd "$(dirname "$0")/.."
cell=${1:?usage: layout/cell_layout.sh CELL [check]}
PY=${PYTHON_EXE:-python3}
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
[ -f "layout/$cell.tcl" ] || { echo "cell-layout: no layout/$cell.tcl"; exit 1; }
mkdir -p build/layout

stamp() { date +%s.%N; }
t=$(stamp)
raw=build/layout/${cell}_magic.gds
rm -f "$raw" "build/layout/$cell.gds"
CELL_GDS=$raw magic -dnull -noconsole -rcfile "$RC" "layout/$cell.tcl" </dev/null >"build/layout/${cell}_magic.log" 2>&1
if ! grep -q "^$cell: " "build/layout/${cell}_magic.log" || [ ! -s "$raw" ] \
   || grep -Eq '^(Error|Couldn.t find|no label|no instance)|was not placed|placed at' "build/layout/${cell}_magic.log"; then
    echo "cell-layout: Magic did not draw $cell; see build/layout/${cell}_magic.log"; exit 1
fi
# Magic writes rppd without EXTBlock (111/0): a cell with rppd gets it over every body
if grep -q ' rppd ' "build/xschem/$cell.spice" 2>/dev/null; then
    "$PY" layout/extblock.py "$raw" "build/layout/$cell.gds" >/dev/null || exit 1
else
    cp "$raw" "build/layout/$cell.gds"
fi
sed -n "s/^$cell: \(.*\) x \(.*\) um\$/${cell}.width_um = \1 (layout)\n${cell}.height_um = \2 (layout)/p" "build/layout/${cell}_magic.log"
printf '%s.draw_s = %.1f\n' "$cell" "$(echo "$(stamp) - $t" | bc)"
"$PY" layout/plot.py "build/layout/$cell.gds" "doc/${cell}_layout.png" \
    "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp" >/dev/null || exit 1
[ "${2:-}" = check ] || exit 0

t=$(stamp)
signoff run "signoff/$cell.toml" --only drc,lvs,pex --out "build/layout/check_$cell" >"build/layout/check_$cell.log" 2>&1
rc=$?
grep -E '^(PASS|FAIL|N/A|OPEN) |^SIGNOFF' "build/layout/check_$cell.log"
printf '%s.check_s = %.1f\n' "$cell" "$(echo "$(stamp) - $t" | bc)"
exit $rc
