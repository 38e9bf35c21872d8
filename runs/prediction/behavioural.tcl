#!/usr/bin/env tclsh
# The model against ngspice on a behavioural core: switches as conductances of the gate voltage
#
# tclsh runs/prediction/behavioural.tcl > runs/prediction/behavioural.txt
# Each switch is a B source whose conductance follows the characterised
# table at tt, with fixed capacitance on rf, driven by the response bench.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root rhisp]
package require rhisp

set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
set circuit [::rhisp::prediction::circuit $sizing [dict get $devices tt]]
set bank 8.12e-12
set bench [split [::rhisp::bench::emit sky130 $sizing views/sky130/npath4.sizing.tcl] \n]
set work [file join $root build prediction behavioural]

puts "# written by runs/prediction/behavioural.tcl: the model against ngspice with the same conductance table, tt"
puts ""
puts "| rf capacitance (fF) | from | loss (dB) | bandwidth (MHz) | rejection +40 / -40 (dB) |"
puts "|---|---|---|---|---|"
foreach node_c {50e-15 100e-15} {
    set folder [file join $work [expr {round($node_c * 1e15)}]]
    set pairs [join [lmap {voltage value} [dict get $circuit conductance] {format %s,%.6g $voltage $value}] ,]
    set lines [list "* npath4 with behavioural switches, $node_c F on rf" ".param vdd=[dict get $circuit vdd]"]
    lappend lines ".subckt npath4 rf lo0 lo1 lo2 lo3 vss"
    foreach path {0 1 2 3} {
        lappend lines "b$path rf bank$path i = v(rf,bank$path) * pwl(v(lo$path), $pairs)"
        lappend lines "c$path bank$path vss $bank"
    }
    lappend lines "cnode rf vss $node_c" ".ends npath4"
    lappend lines {*}[lrange $bench 1 end]
    ::rhisp::ngspice::prepare $folder [join $lines \n]\n
    exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder
    set simulated [::rhisp::response::figures [::rhisp::response::read [file join $folder response.dat]]]

    set model_circuit [dict merge $circuit [dict create capacitance "" node_c $node_c banks [lrepeat 4 $bank]]]
    set modelled [::rhisp::model::figures [::rhisp::model::prepare $model_circuit] [::rhisp::bench::setting rejection]]
    foreach {from figures} [list ngspice $simulated model $modelled] {
        puts [format "| %d | %s | %.4f | %.3f | %.3f / %.3f |" [expr {round($node_c * 1e15)}] $from \
            [dict get $figures loss_db] [dict get $figures bw_mhz] \
            [dict get $figures rejection_p40_db] [dict get $figures rejection_m40_db]]
    }
}
