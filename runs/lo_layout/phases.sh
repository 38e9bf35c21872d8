#!/usr/bin/env bash
# Phase bench of the extracted npath4 on sky130A: the corners, with 30 samples at tt and 30 at ff_cold, as CI runs it
set -euo pipefail
cd "$(dirname "$0")/../.."

make --no-print-directory build/sky130/npath4.gds >/dev/null
signoff extract signoff/npath4_sky130.toml npath4 >/dev/null
echo "# written by runs/lo_layout/phases.sh: bin/rhisp phases sky130 on build/extracted/npath4.spice, gaps at the switch threshold"
echo
bin/rhisp phases sky130 --samples 30 --sample-corner "tt ff_cold" --netlist build/extracted/npath4.spice \
    --work build/lo_layout/phases --jobs 3
