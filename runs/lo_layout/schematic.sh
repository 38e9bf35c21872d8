#!/usr/bin/env bash
# Phase bench of npath4 on sky130A on the schematic, for comparison with the extracted block
set -euo pipefail
cd "$(dirname "$0")/../.."

echo "# written by runs/lo_layout/schematic.sh: bin/rhisp phases sky130 on the schematic, gaps at the switch threshold"
echo
bin/rhisp phases sky130 --samples 0 --work build/lo_layout/schematic --jobs 3
