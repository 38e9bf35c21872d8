#!/usr/bin/env bash
# Capacitance at rf with every switch off, from the netlist that signoff extracted (or the one given)
set -euo pipefail
[ $# -gt 0 ] && netlist=$(realpath -m "$1")
cd "$(dirname "$0")/../.."
netlist=${netlist:-$PWD/build/signoff/npath4_sky130/netlists/npath4.spice}
work=$(realpath -m "${CRF_WORK:-build/hand_sizing}")
[ -s "$netlist" ] || { echo "crf.sh: no netlist $netlist (run signoff run signoff/npath4_sky130.toml first)" >&2; exit 1; }
mkdir -p "$work"
# ngspice in the sign-off's compatibility mode, run inside the work folder
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' >"$work/.spiceinit"

echo "# written by runs/hand_sizing/crf.sh: rf capacitance in fF at 400 MHz, rf at 0.3 V, lo0 to lo3 at 0 V"
for corner in tt:27 ss:125 ff:-40; do
    process=${corner%%:*}
    temp=${corner#*:}
    cat >"$work/crf_$process.sp" <<DECK
* npath4 rf capacitance at $process
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.temp $temp
.include $netlist
xdut rf 0 0 0 0 0 npath4
vrf rf 0 dc 0.3 ac 1
.control
set num_threads=1
ac lin 1 400e6 400e6
let crf = -imag(i(vrf)) / (2 * pi * 400e6) * 1e15
echo "crf_ff = \$&crf"
.endc
.end
DECK
    (cd "$work" && ngspice -b "crf_$process.sp" >"crf_$process.log" 2>&1) || true
    value=$(awk '/^crf_ff = / {print $3}' "$work/crf_$process.log")
    if ! [[ $value =~ ^[0-9.eE+-]+$ ]] || grep -qiE '^error|fatal' "$work/crf_$process.log"; then
        echo "crf.sh: no capacitance from $work/crf_$process.log" >&2
        exit 1
    fi
    printf '%-4s %6.1f\n' "$process" "$value"
done
