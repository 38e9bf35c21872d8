#!/usr/bin/env tclsh
# Loss against dead time and rf capacitance in the model, at ff_cold with the characterised switch
#
# tclsh runs/prediction/trends.tcl > runs/prediction/trends.txt

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root rhisp]
package require rhisp

set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]

# The review's probe: 30 um switches, ideal 8 pF banks, no wiring, 60 ps edges
proc probe {corner args} {
    global sizing devices
    set circuit [::rhisp::prediction::circuit $sizing [dict get $devices $corner]]
    dict set circuit banks {8e-12 8e-12 8e-12 8e-12}
    dict set circuit node_c 0.0
    dict set circuit edge 60e-12
    set circuit [dict merge $circuit $args]
    ::rhisp::model::figures [::rhisp::model::prepare $circuit] 40e6
}

puts "# written by runs/prediction/trends.tcl: the model's loss against dead time and rf capacitance"
puts ""
puts "Dead time at ff_cold: gap between adjacent phases at half the supply, 60 ps edges, 8 pF banks."
puts ""
puts "| gap (ps) | loss (dB) | bandwidth (MHz) | rejection +40 / -40 (dB) |"
puts "|---|---|---|---|"
foreach gap {-40 -20 0 20 40 60} {
    set figures [probe ff_cold gap [expr {$gap * 1e-12}]]
    puts [format "| %d | %.2f | %.2f | %.2f / %.2f |" $gap [dict get $figures loss_db] [dict get $figures bw_mhz] \
        [dict get $figures rejection_p40_db] [dict get $figures rejection_m40_db]]
}
puts ""
puts "rf capacitance at ff_cold: fixed capacitance on rf besides the switches' own, 40 ps gap."
puts ""
puts "| added on rf (fF) | loss (dB) | bandwidth (MHz) | rejection +40 / -40 (dB) |"
puts "|---|---|---|---|"
foreach added {0 50 100 200} {
    set figures [probe ff_cold gap 40e-12 node_c [expr {$added * 1e-15}]]
    puts [format "| %d | %.2f | %.2f | %.2f / %.2f |" $added [dict get $figures loss_db] [dict get $figures bw_mhz] \
        [dict get $figures rejection_p40_db] [dict get $figures rejection_m40_db]]
}
