#!/usr/bin/env bash
# Phase bench of npath4_lo on sky130A: the corners, with 30 samples at tt and 30 at ff_cold, as CI runs it
set -euo pipefail
cd "$(dirname "$0")/../.."

echo "# written by runs/lo_generator/phases.sh: bin/rhisp phases sky130, gaps at the switch threshold"
echo
bin/rhisp phases sky130 --samples 30 --sample-corner "tt ff_cold" --work build/lo_generator/phases
