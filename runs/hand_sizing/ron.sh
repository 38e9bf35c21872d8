#!/usr/bin/env bash
# On-resistance of the npath4 switch (6 x 5 um nfet_01v8) against rf's DC level, at the three corners
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(realpath -m "${RON_WORK:-build/hand_sizing}")
mkdir -p "$work"
# ngspice in the sign-off's compatibility mode, run inside the work folder
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' >"$work/.spiceinit"

echo "# written by runs/hand_sizing/ron.sh: R_on in ohm of 6 x 5 um nfet_01v8, L = 0.15 um, gate at the corner's supply"
printf '%-6s' "dc_v"
corners="tt:1.8:27 ss:1.62:125 ff:1.98:-40"
for corner in $corners; do printf '%10s' "${corner%%:*}"; done
echo
for corner in $corners; do
    IFS=: read -r process vdd temp <<<"$corner"
    cat >"$work/ron_$process.sp" <<DECK
* npath4 switch on-resistance at $process
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.temp $temp
vgate gate 0 $vdd
vdc rf 0 0
vprobe bank rf 1m
xswitch bank gate rf 0 sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6
.control
set num_threads=1
dc vdc 0 0.8 0.1
let ron = 1m / (-i(vprobe))
wrdata $work/ron_$process.txt ron
.endc
.end
DECK
    (cd "$work" && ngspice -b "ron_$process.sp" >"ron_$process.log" 2>&1)
done
paste "$work/ron_tt.txt" "$work/ron_ss.txt" "$work/ron_ff.txt" \
    | awk '{printf "%-6.1f%10.1f%10.1f%10.1f\n", $1, $2, $4, $6}'
