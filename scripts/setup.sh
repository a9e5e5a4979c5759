#!/usr/bin/env bash
# setup: installs what the build and benches use; the EDA tools and the kit must be there.
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make rsync bc >/dev/null
# the post scripts' import, and the plots' (datasheet, sweep-range)
python3 -m pip install --quiet numpy matplotlib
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
