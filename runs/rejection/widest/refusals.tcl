#!/usr/bin/env tclsh
# Every candidate of a search file's grid with the figures the search reached and the row that refused it
#
# tclsh runs/rejection/widest/refusals.tcl runs/rejection/widest/wider.tcl > runs/rejection/widest/refusals.txt

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root rhisp]
package require rhisp

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh refusals.tcl SEARCH_FILE"
    exit 2
}
set search_path [lindex $argv 0]
set setup [::rhisp::search::read $search_path]
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
set limits [file join $root signoff npath4_sky130.limits.toml]
set corners [::rhisp::limits::corners $limits]
set windows [::rhisp::search::windows [::rhisp::limits::rows $limits] [dict get $setup margins]]
set anchor [dict get $setup anchor]

proc figure {figures corner name format} {
    if {![dict exists $figures $corner $name]} {
        return -
    }
    return [format $format [dict get $figures $corner $name]]
}

# the search's own coarse judgement, as rhisp size makes it before the recheck
set layout "%6s %5s %9s  %7s %7s %7s  %7s %7s %7s  %6s %6s %6s  %7s  %s"
puts "# written by runs/rejection/widest/refusals.tcl from [file tail $search_path]"
puts "# windows: $windows"
puts [format $layout switch unit drive2 gap_tt gap_ss gap_ff power_tt power_ss power_ff loss_tt loss_ss loss_ff area verdict]
puts [format $layout um um um ps ps ps mW mW mW dB dB dB um2 ""]
foreach sizing [::rhisp::search::candidates $setup] {
    set result [::rhisp::search::judge sky130 $sizing $devices $corners $windows $anchor]
    set figures [dict get $result figures]
    set width [expr {[dict get $sizing fingers] * [dict get $sizing finger_w]}]
    set values [list [format %.1f $width] [dict get $sizing unit_w] \
        "[dict get $sizing drive2_wn]/[dict get $sizing drive2_wp]"]
    foreach name {gap_ps lo_power_mw loss_db} format {%.1f %.3f %.3f} {
        foreach corner {tt ss_hot ff_cold} {
            lappend values [figure $figures $corner $name $format]
        }
    }
    lappend values [if {[dict exists $result area_um2]} {format %.0f [dict get $result area_um2]} {list -}]

    if {[dict get $result refused] eq ""} {
        set verdict [format "holds, rejection %.2f dB at %s" [dict get $result rejection_db] [dict get $result rejection_corner]]
    } else {
        lassign [dict get $result refused] row corner value
        if {[string is double -strict $value]} {
            set value [format %.3f $value]
        }
        set verdict "$row $corner $value"
    }
    puts [format $layout {*}$values $verdict]
}
