#!/usr/bin/env tclsh
# Hand estimate of the generator's power by stage at every corner, beside the phase bench on the extracted block; writes power.txt beside this script
#
# tclsh runs/lo_layout/power.tcl   (after runs/lo_layout/phases.sh)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp

set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
set f_lo [::rhisp::bench::setting f_lo]
set channel [open [file join $here phases.txt]]
set phases [read $channel]
close $channel

set lines [list "# written by runs/lo_layout/power.tcl: ::rhisp::power::estimate on the committed sizing, C V^2 f by stage" ""]
lappend lines [format "%-14s %10s %10s %10s" stage tt ss_hot ff_cold]
lappend lines [format "%-14s %10s %10s %10s" "" uW uW uW]
set estimates [dict create]
foreach corner {tt ss_hot ff_cold} {
    dict set estimates $corner [::rhisp::power::estimate $sizing $devices $corner $f_lo]
}
foreach row [dict get $estimates tt rows] index [::rhisp::numeric::range [llength [dict get $estimates tt rows]]] {
    set values [lmap corner {tt ss_hot ff_cold} {
        format %.1f [expr {1e6 * [lindex [dict get $estimates $corner rows] $index 3]}]
    }]
    lappend lines [format "%-14s %10s %10s %10s" [lindex $row 0] {*}$values]
}
set totals [lmap corner {tt ss_hot ff_cold} {format %.1f [expr {1e6 * [dict get $estimates $corner total]}]}]
lappend lines [format "%-14s %10s %10s %10s" "hand total" {*}$totals]

# Wiring of the generator's nets in the extracted block, each charged once
# an LO period (ck and ckb twice).  Magic names an unlabelled net after a
# point on it, with n for a negative y, and the generator lies below y = 0.
# A capacitor between two switching nets counts for both.
set extracted [file join $root build extracted npath4.spice]
if {![file isfile $extracted]} {
    puts stderr "no $extracted: run runs/lo_layout/phases.sh first"
    exit 1
}
set channel [open $extracted]
set netlist [read $channel]
close $channel
set wiring 0.0
set weighted 0.0
foreach {- a b value} [regexp -all -inline -line {^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $netlist] {
    foreach net [list $a $b] {
        if {[regexp {^(lo\d|xlo_\w+|net_[0-9_]+_n[0-9_]+)$} $net]} {
            set wiring [expr {$wiring + $value}]
            set rate [expr {$net in {xlo_ck xlo_ckb} ? 2.0 : 1.0}]
            set weighted [expr {$weighted + $rate * $value}]
        }
    }
}
set wires [list]
foreach corner {tt ss_hot ff_cold} {
    set vdd [dict get $devices $corner vdd]
    lappend wires [format %.1f [expr {1e6 * $weighted * $vdd * $vdd * $f_lo}]]
}
lappend lines [format "%-14s %10s %10s %10s" "wiring" {*}$wires]
lappend lines "# wiring: [format %.1f [expr {1e15 * $wiring}]] fF on the generator's nets in build/extracted/npath4.spice"
set bench [list]
foreach corner {tt ss_hot ff_cold} {
    if {![regexp -line "^$corner\\s+(?:\\S+\\s+){6}(\\S+)\\s+ok$" $phases -> power]} {
        puts stderr "phases.txt has no row for $corner"
        exit 1
    }
    lappend bench [format %.1f [expr {1e3 * $power}]]
}
lappend lines [format "%-14s %10s %10s %10s" "phase bench" {*}$bench]
lappend lines [format "%-14s %10s %10s %10s" "bench / hand" {*}[lmap b $bench h $totals {format %.2f [expr {$b / $h}]}]]
lappend lines [format "%-14s %10s %10s %10s" "bench / (hand + wiring)" {*}[lmap b $bench h $totals w $wires {format %.2f [expr {$b / ($h + $w)}]}]]

set channel [open [file join $here power.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
