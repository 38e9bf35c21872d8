#!/usr/bin/env tclsh
# Two-section RC banks in the model: bandwidth and rejection against the split and the series resistor
#
# tclsh runs/rejection/rc_bank/sweep.tcl > runs/rejection/rc_bank/sweep.txt   (about 16 min on one core)

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root rhisp]
package require rhisp

set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]

# State equations with the bank split in two: charges on rf, on each bank
# node (C1, its wiring and half the switch) and on each far plate (C2)
proc rc_equations {circuit values switches first second resistor} {
    dict with circuit {}
    set count [llength $values]
    set size [expr {2 * $count + 1}]
    set node $node_c
    set total [expr {1.0 / $source}]
    foreach value $values switch $switches {
        set node [expr {$node + $switch / 2.0}]
        set total [expr {$total + $value}]
    }
    set g_r [expr {1.0 / $resistor}]
    set rows [lmap _ [::rhisp::numeric::range $size] {lrepeat $size 0.0}]
    lset rows 0 0 [expr {-$total / $node}]
    foreach value $values switch $switches index [::rhisp::numeric::range $count] {
        set bank [expr {1 + $index}]
        set far [expr {1 + $count + $index}]
        set near [expr {$first + $switch / 2.0}]
        lset rows 0 $bank [expr {$value / $near}]
        lset rows $bank 0 [expr {$value / $node}]
        lset rows $bank $bank [expr {-($value + $g_r) / $near}]
        lset rows $bank $far [expr {$g_r / $second}]
        lset rows $far $bank [expr {$g_r / $near}]
        lset rows $far $far [expr {-$g_r / $second}]
    }
    set input [list [expr {1.0 / $source}] {*}[lrepeat [expr {$size - 1}] 0.0]]
    set output [list [expr {1.0 / $node}] {*}[lrepeat [expr {$size - 1}] 0.0]]
    return [list $rows $input $output 0.0]
}

# The model with C1 and C2 per path and R between them; with no C2 it is
# the tool's own model of a plain bank
proc rc_model {circuit first second resistor} {
    if {$second == 0} {
        dict set circuit banks [lrepeat [dict get $circuit paths] $first]
        return [::rhisp::model::prepare $circuit]
    }
    set circuit [dict merge {paths 4 node_c 0.0 edge 0.0 gap 0.0 capacitance ""} $circuit]
    set prepared [list]
    set product ""
    foreach segment [::rhisp::model::segments $circuit] {
        lassign $segment length values switches
        lassign [rc_equations $circuit $values $switches $first $second $resistor] matrix input output feed
        set transition [::rhisp::model::expm [::rhisp::model::scale $matrix $length]]
        set product [expr {$product eq "" ? $transition : [::rhisp::model::multiply $transition $product]}]
        lappend prepared [dict create length $length matrix $matrix transition $transition \
            input $input output $output feed $feed]
    }
    return [dict create circuit $circuit segments $prepared product $product]
}

proc unit_capacitance {corner} {
    global sizing devices
    set mim [dict get $devices $corner mim_m3_1]
    set w [dict get $sizing unit_w]
    set l [dict get $sizing unit_l]
    expr {[dict get $mim c_area] * $w * $l + [dict get $mim c_perimeter] * 2.0 * ($w + $l) + [dict get $mim c_fixed]}
}

# Figures at one corner for n1 and n2 units and R; scale multiplies both
proc figures {corner near far resistor {scale 1.0}} {
    global sizing devices
    set circuit [::rhisp::prediction::circuit $sizing [dict get $devices $corner]]
    set unit [unit_capacitance $corner]
    set wiring [dict get $::rhisp::prediction::wiring bank]
    set first [expr {$scale * $near * $unit + $wiring}]
    set second [expr {$scale * $far * $unit}]
    ::rhisp::model::figures [rc_model $circuit $first $second $resistor] 40e6
}

# Scale of the whole bank that brings the ss_hot width to 14 MHz, by secant
# steps on 1/width, which is nearly linear in the bank
proc fourteen {near far resistor} {
    set a 1.0
    set fa [figures ss_hot $near $far $resistor $a]
    set b [expr {[dict get $fa bw_mhz] / 14.0}]
    set fb [figures ss_hot $near $far $resistor $b]
    for {set step 0} {$step < 6 && abs([dict get $fb bw_mhz] - 14.0) > 0.005} {incr step} {
        set ya [expr {1.0 / [dict get $fa bw_mhz] - 1.0 / 14.0}]
        set yb [expr {1.0 / [dict get $fb bw_mhz] - 1.0 / 14.0}]
        set c [expr {$b - $yb * ($b - $a) / ($yb - $ya)}]
        set a $b
        set fa $fb
        set b $c
        set fb [figures ss_hot $near $far $resistor $b]
    }
    return [list $b $fb]
}

set units [dict get $sizing units_per_path]
puts "# written by runs/rejection/rc_bank/sweep.tcl: the model with C1 and C2 in each bank, R between them"
puts ""
puts "The tool's model (the characterised 30 um switch, the bench's former phases with a 40 ps gap, 31 fF on rf"
puts "and 460 fF of wiring on each bank node), with $units MIM units per path split into n1 units at the switch"
puts "(C1) and n2 units behind R (C2).  n2 = 0 is the present bank.  The last two columns scale both"
puts "capacitors until the ss_hot width is 14.00 MHz, and give that scale and the ss_hot rejection there."
puts ""
puts "| n1 / n2 | R (ohm) | tt loss (dB) | tt BW (MHz) | tt rej +40 / -40 (dB) | ss_hot BW (MHz) | ss_hot rej (dB) | ff_cold rej (dB) | bank for 14 MHz | ss_hot rej at 14 MHz (dB) |"
puts "|---|---|---|---|---|---|---|---|---|---|"
set cases [list [list $units 0 0]]
foreach near {8 6 4 2} {
    foreach resistor {100 300 1000 3000 10000} {
        lappend cases [list $near [expr {$units - $near}] $resistor]
    }
}
foreach case $cases {
    lassign $case near far resistor
    set typical [figures tt $near $far $resistor]
    set slow [figures ss_hot $near $far $resistor]
    set fast [figures ff_cold $near $far $resistor]
    lassign [fourteen $near $far $resistor] scale narrow
    puts [format "| %d / %d | %s | %.2f | %.2f | %.2f / %.2f | %.2f | %.2f | %.2f | %.3f | %.2f |" \
        $near $far [expr {$far ? $resistor : "-"}] \
        [dict get $typical loss_db] [dict get $typical bw_mhz] \
        [dict get $typical rejection_p40_db] [dict get $typical rejection_m40_db] \
        [dict get $slow bw_mhz] [dict get $slow rejection_db] [dict get $fast rejection_db] \
        $scale [dict get $narrow rejection_db]]
    flush stdout
}
