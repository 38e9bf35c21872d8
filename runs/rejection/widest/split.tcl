#!/usr/bin/env tclsh
# The model's loss and rejection of the widest switch with its conductance, capacitance and rf wiring taken apart
#
# tclsh runs/rejection/widest/split.tcl > runs/rejection/widest/split.txt

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root rhisp]
package require rhisp

# run with the committed views, so that views/sky130 holds the present sizing
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
set anchor [dict get [::rhisp::search::read [file join $here search.tcl]] anchor]
set present [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
set widest [::rhisp::sizing::read [file join $here sizing.tcl]]
set rejection [::rhisp::bench::setting rejection]
set f_lo [::rhisp::bench::setting f_lo]

proc width {sizing} {
    return [expr {[dict get $sizing fingers] * [dict get $sizing finger_w]}]
}

proc scaled {table factor} {
    return [lmap {voltage value} $table {list $voltage [expr {$value * $factor}]}]
}

set ratio [expr {[width $present] / [width $widest]}]
set present_rf [dict get [::rhisp::prediction::wiring $present] rf]

set layout "%-8s %-34s %7s %7s %7s %7s %9s %9s"
puts "# written by runs/rejection/widest/split.tcl: [width $present] um against [width $widest] um, the model of rhisp predict"
puts [format $layout corner circuit loss bw rej+40 rej-40 gain_lo gain_p40]
puts [format $layout "" "" dB MHz dB dB dB dB]
foreach corner {tt ss_hot ff_cold} {
    set cases [list \
        "present, [width $present] um" $present {} \
        "widest, [width $widest] um" $widest {} \
        "widest, present capacitance" $widest capacitance \
        "widest, present capacitance and rf" $widest {capacitance rf} \
        "widest, present conductance" $widest conductance]
    foreach {label sizing narrowed} $cases {
        set phases [::rhisp::timing::phases $sizing $devices $corner $anchor]
        set circuit [::rhisp::prediction::circuit $sizing [dict get $devices $corner] $phases]
        foreach piece $narrowed {
            switch -- $piece {
                capacitance - conductance {
                    dict set circuit $piece [concat {*}[scaled [dict get $circuit $piece] $ratio]]
                }
                rf {
                    dict set circuit node_c $present_rf
                }
            }
        }
        set model [::rhisp::model::prepare $circuit]
        set figures [::rhisp::model::figures $model $rejection]
        puts [format $layout $corner $label \
            [format %.3f [dict get $figures loss_db]] [format %.2f [dict get $figures bw_mhz]] \
            [format %.2f [dict get $figures rejection_p40_db]] [format %.2f [dict get $figures rejection_m40_db]] \
            [format %.3f [::rhisp::model::gain $model $f_lo]] \
            [format %.3f [::rhisp::model::gain $model [expr {$f_lo + 40e6}]]]]
    }
}
