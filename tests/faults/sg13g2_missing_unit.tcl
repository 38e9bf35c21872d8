#!/usr/bin/env tclsh
# Writes tests/faults/sg13g2_missing_unit.patch from the committed layout script
#
# The first bank unit of the script loses its MIM, its top plate contact
# and the TopVia2 over it.  A contact painted alone still makes a MIM in
# Magic, so all three lines must go.
#
# tclsh tests/faults/sg13g2_missing_unit.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set layout layout/sg13g2/npath4.tcl
source [file join $here diff.tcl]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the first bank unit: a mimcap line and the mimcc and via6 lines after it
set lines [split [slurp [file join $root $layout]] \n]
set start [lsearch -regexp $lines {^rect mimcap \S+ \S+ \S+ \S+$}]
if {$start < 0} {
    error "$layout: no bank unit"
}
set above [lreverse [lrange $lines 0 $start]]
set section [string range [lindex $above [lsearch -regexp $above {^# }]] 2 end]
set end $start
while {[regexp {^rect (mimcc|via6) } [lindex $lines $end+1]]} {
    incr end
}
set removed [lrange $lines $start $end]
if {[llength [lsearch -all -regexp $removed {^rect mimcc }]] == 0} {
    error "$layout: the unit at line [expr {$start + 1}] has no top plate contact"
}
set changed [lreplace $lines $start $end]

# the patch
set diff [fault_diff $root sg13g2_missing_unit [list $layout [join $changed \n]]]

set head "Deliberate test bug: removes the first bank unit of $section from the emitted
layout script (its MIM, top plate contact and TopVia2, [llength $removed] lines), so that
bank has one unit fewer than the netlist. Written by
tests/faults/sg13g2_missing_unit.tcl.
"
set channel [open [file join $here sg13g2_missing_unit.patch] w]
puts -nonewline $channel "$head\n$diff"
close $channel
