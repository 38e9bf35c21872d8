#!/usr/bin/env tclsh
# The model at the hand sizing, with the delay model's phases and the floorplan's wiring, against the extracted hand-sized block; writes hand_prediction.txt beside this script
#
# tclsh runs/sizing/hand_prediction.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp

set sizing [::rhisp::sizing::read [file join $here hand.sizing.tcl]]
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
set anchor [dict get [::rhisp::search::read [file join $root views sky130 npath4.search.tcl]] anchor]

# extracted hand-sized block, sign-off run of f94b9a3 (runs/whole_block/figures.txt)
set extracted {
    tt      {1.8526 17.3511 11.9736}
    ss_hot  {1.5259 14.5246 11.0859}
    ff_cold {2.0495 20.3385 11.4071}
}

set results [::rhisp::prediction::run $sizing $devices $anchor]
set lines [list "# written by runs/sizing/hand_prediction.tcl: the model at the hand sizing against the extracted block" \
    [format "%-8s %9s %9s %9s %9s %9s %9s" corner loss(dB) extr. BW(MHz) extr. rej(dB) extr.]]
dict for {corner result} $results {
    set figures [dict get $result figures]
    lassign [dict get $extracted $corner] loss bandwidth rejection
    lappend lines [format "%-8s %9.3f %9.3f %9.2f %9.2f %9.2f %9.2f" $corner \
        [dict get $figures loss_db] $loss [dict get $figures bw_mhz] $bandwidth [dict get $figures rejection_db] $rejection]
}
set channel [open [file join $here hand_prediction.txt] w]
puts $channel [join $lines \n]
close $channel
