#!/usr/bin/env bash
# setup: installs what the build and benches use; the EDA tools and the kit must be there.
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make rsync bc >/dev/null
# numpy (the post scripts) and matplotlib (the plots) for the python3 first on PATH: pip
# where it may install; a distribution's python3 is externally managed and refuses pip, so
# there its own packages (design review R21)
if ! python3 -c 'import numpy, matplotlib' 2>/dev/null; then
  piplog=$(mktemp)
  if ! python3 -m pip install --quiet numpy matplotlib >"$piplog" 2>&1; then
    if [ "$(python3 -c 'import sys; print(sys.prefix)')" = /usr ]; then
      echo "setup: pip refused for $(command -v python3) ($(grep -m1 -o 'externally-managed-environment\|No module named pip' "$piplog" || echo 'see its message')); installing python3-numpy and python3-matplotlib"
      apt-get install -y -qq python3-numpy python3-matplotlib >/dev/null
    else
      cat "$piplog"; echo "setup: pip could not install numpy and matplotlib for $(command -v python3)"; exit 1
    fi
  fi
  rm -f "$piplog"
  python3 -c 'import numpy, matplotlib' || { echo "setup: numpy and matplotlib still missing for $(command -v python3)"; exit 1; }
fi
# tools the project needs: a missing one fails here, never a silent skip
for tool in signoff ngspice xschem iverilog vvp magic bc openroad yosys; do
  command -v "$tool" >/dev/null || { echo "setup: missing tool: $tool"; exit 1; }
done
ivl=$(iverilog -V 2>&1 || true)
case "$ivl" in *"version 13."*) ;; *) echo "setup: Icarus 13 is needed (d_cosim's libvvp)"; exit 1;; esac
# the kit's OpenROAD flow (make flow)
test -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "setup: no OpenROAD-flow-scripts at ${FLOW_HOME:-/opt/orfs/flow}"; exit 1; }
test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: missing kit: ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"; exit 1; }
# the layout scripts' KLayout module, in the kit's Python
"${PYTHON_EXE:-python3}" -c "import klayout.db, klayout.lay" || { echo "setup: no klayout module in ${PYTHON_EXE:-python3}"; exit 1; }
echo "setup: done"
