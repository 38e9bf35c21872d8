#!/usr/bin/env tclsh
# Where the phase bench's supply power goes at tt, against the hand estimate; writes split.txt beside this script

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp

set kit sky130
set source views/sky130/npath4.sizing.tcl
set sizing [::rhisp::sizing::read [file join $root $source]]
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
set corner [lindex [::rhisp::limits::corners [file join $root signoff npath4_sky130.limits.toml]] 0]
set name [dict get $corner name]
set work [expr {[info exists env(LO_GENERATOR_WORK)] ? $env(LO_GENERATOR_WORK) : [file join $root build lo_generator]}]
set work [file join $work split]
file delete -force $work
file mkdir [file join $work cells]

# Cells: the block's netlist as emitted, and the same with every generator
# device (XN and XP, where the switch fingers are XM) given the diffusion of
# a finger's end, as the layout draws it
set text [::rhisp::netlist::emit $kit $sizing $source]
set diffused [lmap line [split $text \n] {
    if {[regexp {^X[NP]\S* .* W=([0-9.]+)$} $line -> width]} {
        append line " [::rhisp::characterise::diffusion $width end]"
    }
    set line
}]
foreach {cell lines} [list npath4 $text npath4_diffused [join $diffused \n]] {
    set channel [open [file join $work cells $cell.spice] w]
    puts -nonewline $channel $lines
    close $channel
}

# Phase bench variants
set bench [::rhisp::bench::emit_phases $kit $sizing $source]
set unloaded [join [lsearch -all -inline -not -regexp [split $bench \n] {^xswitch}] \n]
set variants [list \
    loaded      [file join $work cells npath4.spice] $bench \
    unloaded    [file join $work cells npath4.spice] $unloaded \
    diffused    [file join $work cells npath4_diffused.spice] $unloaded]
set folders [list]
foreach {variant cells text} $variants {
    set folder [file join $work $variant]
    set deck [split [::rhisp::generator::deck $kit $corner "" $cells $text] \n]
    set title "* npath4_lo phase bench at $name, $variant: written by runs/lo_generator/split.tcl"
    ::rhisp::ngspice::prepare $folder [join [lreplace $deck 0 0 $title] \n]
    lappend folders $folder
}

# Input of the generator's common inverter, driven by ideal 50 ps edges and
# loaded by a like inverter, so its output swings as it does in the generator
set wn [dict get $sizing clock_wn]
set wp [dict get $sizing clock_wp]
set l [dict get $sizing lo_l]
set vdd [dict get $corner vdd]
set deck [list "* npath4_lo inverter input charge at $name: written by runs/lo_generator/split.tcl"]
lappend deck {*}[::rhisp::ngspice::header $kit $corner]
lappend deck \
    ".subckt inverter in out vdd vss" \
    "xn out in vss vss [::rhisp::kits::get $kit nfet] l=$l w=$wn" \
    "xp out in vdd vdd [::rhisp::kits::get $kit pfet] l=$l w=$wp" \
    ".ends inverter" \
    "vsupply vdd 0 $vdd" \
    "vin in 0 pulse(0 $vdd 1n 50p 50p 1.2n 2.5n)" \
    "xstage in out vdd 0 inverter" \
    "xload out load vdd 0 inverter" \
    ".control" \
    "set num_threads=1" \
    "tran 0.5p 6n" \
    "meas tran rise_charge integ i(vin) from=3.4n to=3.8n" \
    "meas tran fall_charge integ i(vin) from=4.6n to=5.0n" \
    "echo \"input \$&rise_charge \$&fall_charge\" > input.dat" \
    ".endc" \
    ".end"
set folder [file join $work inverter]
::rhisp::ngspice::prepare $folder [join $deck \n]\n
lappend folders $folder

::rhisp::ngspice::simulate $folders 3

# Figures
set threshold [::rhisp::phases::threshold $devices $name]
set power [dict create]
foreach {variant cells text} $variants {
    set figures [::rhisp::phases::figures [::rhisp::phases::read [file join $work $variant]] $threshold]
    dict set power $variant [expr {1e-3 * [dict get $figures lo_power_mw]}]
}
set path [file join $work inverter input.dat]
if {![file isfile $path]} {
    error "$path: no such file (the deck did not finish)"
}
set words [regexp -all -inline {\S+} [::rhisp::phases::slurp $path]]
if {[llength $words] != 3 || [lindex $words 0] ne "input" \
        || ![::rhisp::numeric::number? [lindex $words 1]] || ![::rhisp::numeric::number? [lindex $words 2]]} {
    error "$path: '[join $words]' is not 'input RISE FALL'"
}
set input [expr {(abs([lindex $words 1]) + abs([lindex $words 2])) / (2.0 * $vdd)}]

set estimate [::rhisp::power::estimate $sizing $devices $name [::rhisp::bench::setting f_lo]]
set switch_row [lindex [lsearch -inline -index 0 [dict get $estimate rows] switch_gate] 3]
set total [dict get $estimate total]
set logic [expr {$total - $switch_row}]
set figures [dict get $devices $name]
set by_hand [expr {$wn * [dict get $figures nfet_01v8 c_gate_w] + $wp * [dict get $figures pfet_01v8 c_gate_w]}]

set lines [list "# written by runs/lo_generator/split.tcl: the phase bench's supply power at $name against runs/lo_generator/hand.txt"]
lappend lines ""
lappend lines [format "%-44s %10s %10s %7s" part bench_mW hand_mW ratio]
foreach {part bench hand} [list \
    "whole bench" [dict get $power loaded] $total \
    "switch gates (bench with less without)" [expr {[dict get $power loaded] - [dict get $power unloaded]}] $switch_row \
    "generator alone (no switches)" [dict get $power unloaded] $logic \
    "generator alone, layout diffusion" [dict get $power diffused] $logic] {
    lappend lines [format "%-44s %10.4f %10.4f %7.3f" $part [expr {1e3 * $bench}] [expr {1e3 * $hand}] [expr {$bench / $hand}]]
}
lappend lines ""
lappend lines [format "input of a %.2f / %.2f um inverter driving a like one: %.3f fF simulated, %.3f fF from c_gate_w" \
    $wn $wp [expr {1e15 * $input}] [expr {1e15 * $by_hand}]]

set channel [open [file join $here split.txt] w]
puts $channel [join $lines \n]
close $channel
