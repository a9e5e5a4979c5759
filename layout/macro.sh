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
