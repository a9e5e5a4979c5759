#!/bin/bash
# Draw the macro from layout/atrelo.tcl in Magic (the leaves' GDS from make draw, the flow's
# routed GDS from make flow) and picture it.
#   bash layout/macro.sh
set -uo pipefail
cd "$(dirname "$0")/.."
PY=${PYTHON_EXE:-python3}
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
mkdir -p build/layout
rm -f build/layout/atrelo.gds build/layout/atrelo.lef
MACRO_GDS=build/layout/atrelo.gds MACRO_LEF=build/layout/atrelo.lef magic -dnull -noconsole -rcfile "$RC" layout/atrelo.tcl </dev/null >build/layout/atrelo_magic.log 2>&1
if ! grep -q "^atrelo: " build/layout/atrelo_magic.log || [ ! -s build/layout/atrelo.gds ] || [ ! -s build/layout/atrelo.lef ] \
   || grep -Eq '^(Error|Couldn.t find|no label|no instance)|was not placed|not Manhattan|too narrow' build/layout/atrelo_magic.log; then
    echo "macro: Magic did not draw atrelo; see build/layout/atrelo_magic.log"; exit 1
fi
grep "^atrelo" build/layout/atrelo_magic.log
# every shape inside the outline that the script printed, so that the pins are on the macro's edge
"$PY" - build/layout/atrelo.gds $(sed -n 's/^atrelo: \([0-9.]*\) x \([0-9.]*\) um$/\1 \2/p' build/layout/atrelo_magic.log) <<'EOF' || exit 1
import sys, klayout.db as db
w, h = float(sys.argv[2]), float(sys.argv[3])
lay = db.Layout(); lay.read(sys.argv[1]); b = lay.top_cell().dbbox()
if b.left < -1e-3 or b.bottom < -1e-3 or b.right > w + 0.006 or b.top > h + 0.006:
    sys.exit(f"macro: a shape outside the outline: {b} against {w} x {h} um")
EOF
"$PY" layout/plot.py build/layout/atrelo.gds doc/atrelo_layout.png \
    "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp" >/dev/null || exit 1
