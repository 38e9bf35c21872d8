#!/usr/bin/env tclsh
# Area of the search's choice with a larger unit, against the area row; writes area.txt beside this script
#
# tclsh runs/rejection/narrow/area.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root rhisp]
package require rhisp

set sizing [::rhisp::sizing::read [file join $here sizing.tcl]]
set lines [list "# written by runs/rejection/narrow/area.tcl from runs/rejection/narrow/sizing.tcl" \
    [format "%-8s %-6s %12s %12s" unit units "C (pF, tt)" "area (um2)"]]
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
set mim [dict get $devices tt mim_m3_1]
foreach {unit units} {20.0 10 20.5 10 21.0 10 18.0 12 19.0 12 20.0 12} {
    set candidate [dict replace $sizing unit_w $unit unit_l $unit units_per_path $units]
    set c [expr {$units * ([dict get $mim c_area] * $unit * $unit + [dict get $mim c_perimeter] * 4.0 * $unit + [dict get $mim c_fixed])}]
    lappend lines [format "%-8s %-6s %12.2f %12.0f" $unit $units [expr {$c * 1e12}] [::rhisp::search::area sky130 $candidate]]
}
set channel [open [file join $here area.txt] w]
puts $channel [join $lines \n]
close $channel
