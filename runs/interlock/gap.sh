#!/usr/bin/env bash
# Dead time at the npath4 switch gates, interlocked and skewed phases, at the three corners
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
work=build/interlock
corners="tt:tt:1.8:27 ss_hot:ss:1.62:125 ff_cold:ff:1.98:-40"

# Phase k starts on the divider edge at 0.5 ns + k * 625 ps. We measure the third period and open
# each window 100 ps before its edge, so the first crossings found are the ones that edge causes.
start() {
    awk -v k="$1" 'BEGIN { printf "%.3fn", 5.4 + 0.625 * k }'
}

gaps() {
    local set=$1 level=$2 value=$3 k previous
    for k in 0 1 2 3; do
        previous=$(( (k + 3) % 4 ))
        echo "meas tran fall when v($set$previous)=$value fall=1 td=$(start "$k")"
        echo "meas tran rise when v($set$k)=$value rise=1 td=$(start "$k")"
        echo "let gap = 1e12 * (rise - fall)"
        echo "echo gap $set $level \$&gap"
    done
}

# interlock gap of phase 1 split at the 50 % crossings
stages() {
    local half=$1 window
    window=$(start 1)
    echo "meas tran previous when v(lock0)=$half fall=1 td=$window"
    echo "meas tran clear when v(xlock1.clear)=$half rise=1 td=$window"
    echo "meas tran and_out when v(xlock1.and)=$half rise=1 td=$window"
    echo "meas tran gate when v(lock1)=$half rise=1 td=$window"
    echo "let sense = 1e12 * (clear - previous)"
    echo "let and_gate = 1e12 * (and_out - clear)"
    echo "let drive = 1e12 * (gate - and_out)"
    echo "echo stages \$&sense \$&and_gate \$&drive"
}

for corner in $corners; do
    IFS=: read -r name process vdd temp <<<"$corner"
    mkdir -p "$work/$name"
    half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
    {
        cat <<DECK
* npath4 switch-gate dead time at $name
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.temp $temp
.param vdd=$vdd
.include $root/cells/sky130/npath4.spice
.include $root/runs/interlock/phases.sp
.control
set num_threads=1
op
let threshold = 0.3 + @m.xswitch_lock1.xm0.msky130_fd_pr__nfet_01v8[vth]
echo threshold \$&threshold
set threshold = \$&threshold
tran 1p 9n
DECK
        for set in lock skew; do
            gaps "$set" threshold '$threshold'
            gaps "$set" half "$half"
        done
        stages "$half"
        printf '.endc\n.end\n'
    } >"$work/$name/gap.sp"
    (cd "$work/$name" && ngspice -b gap.sp >gap.log 2>&1)
    if grep -qi error "$work/$name/gap.log"; then
        echo "ngspice failed at $name, see $work/$name/gap.log" >&2
        exit 1
    fi
done

# smallest gap of the four phase transitions
echo "# written by runs/interlock/gap.sh: switch-gate dead time on sky130A, threshold in V, gaps in ps"
printf '%-8s %5s %10s %9s %9s %9s %9s\n' corner vdd threshold lock_thr lock_50 skew_thr skew_50
for corner in $corners; do
    IFS=: read -r name process vdd temp <<<"$corner"
    awk -v name="$name" -v vdd="$vdd" '
        $1 == "threshold" { threshold = $2 }
        $1 == "gap" { key = $2 " " $3; if (!(key in low) || $4 < low[key]) low[key] = $4 }
        END {
            printf "%-8s %5.2f %10.3f %9.0f %9.0f %9.0f %9.0f\n", name, vdd, threshold,
                low["lock threshold"], low["lock half"], low["skew threshold"], low["skew half"]
        }' "$work/$name/gap.log"
done

echo
echo "# interlock gap of phase 1 at the 50 % crossings, by stage, in ps"
printf '%-8s %8s %8s %8s %8s\n' corner sense and driver sum
for corner in $corners; do
    name=${corner%%:*}
    awk -v name="$name" '$1 == "stages" {
        printf "%-8s %8.0f %8.0f %8.0f %8.0f\n", name, $2, $3, $4, $2 + $3 + $4
    }' "$work/$name/gap.log"
done
