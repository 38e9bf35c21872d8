#!/usr/bin/env tclsh
# Hand estimate of the npath4_lo supply power at tt, written to hand.txt beside this script

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp

set corner tt
set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
set f_lo [::rhisp::bench::setting f_lo]
set estimate [::rhisp::power::estimate $sizing $devices $corner $f_lo]
set figures [dict get $devices $corner]

set lines [list "# written by runs/lo_generator/hand.tcl: C V^2 f of every node that vdd charges in npath4_lo, $corner"]
lappend lines "# from views/sky130/npath4.sizing.tcl and views/sky130/devices.tcl"
lappend lines [format "# vdd %.2f V, f_LO %.0f MHz" [dict get $figures vdd] [expr {$f_lo / 1e6}]]
foreach label {nfet_01v8 pfet_01v8} {
    lappend lines [format "# %s c_gate_w %.4f fF/um, c_junction_w %.4f fF/um" $label \
        [expr {1e15 * [dict get $figures $label c_gate_w]}] [expr {1e15 * [dict get $figures $label c_junction_w]}]]
}
lappend lines ""
lappend lines [format "%-14s %10s %12s %10s" group f_MHz C_fF P_uW]
foreach row [dict get $estimate rows] {
    lassign $row group frequency capacitance power
    lappend lines [format "%-14s %10.0f %12.2f %10.2f" $group [expr {$frequency / 1e6}] \
        [expr {$capacitance * 1e15}] [expr {$power * 1e6}]]
}
lappend lines ""
lappend lines [format "total %.4f mW" [expr {1e3 * [dict get $estimate total]}]]

set channel [open [file join $here hand.txt] w]
puts $channel [join $lines \n]
close $channel
