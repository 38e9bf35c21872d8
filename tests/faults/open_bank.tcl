#!/usr/bin/env tclsh
# Writes the open_bank patch of a kit from its committed layout script
#
# The patch removes the first via of the "drains to the collector bars"
# section, the one that joins switch 0's drain to bank 0's collector bar.
#
# tclsh tests/faults/open_bank.tcl [sky130|sg13g2] [OUT]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set kit [expr {$argc ? [lindex $argv 0] : "sky130"}]
set names {sky130 open_bank.patch sg13g2 sg13g2_open_bank.patch}
if {![dict exists $names $kit]} {
    puts stderr "open_bank.tcl: no open_bank patch for kit '$kit'"
    exit 2
}
set out [expr {$argc > 1 ? [lindex $argv 1] : [file join $here [dict get $names $kit]]}]
set layout layout/$kit/npath4.tcl

set channel [open [file join $root $layout]]
set lines [split [read $channel] \n]
close $channel

# the first via after the section's comment
set section [lsearch -exact $lines "# drains to the collector bars"]
if {$section < 0} {
    puts stderr "$layout: no section 'drains to the collector bars'"
    exit 1
}
set target [expr {$section + 1}]
if {![regexp {^rect (via\d) } [lindex $lines $target] -> via]} {
    puts stderr "$layout: the section does not start with a via"
    exit 1
}

# a hunk of three lines of context on each side
set first [expr {max(0, $target - 3)}]
set last [expr {min([llength $lines] - 1, $target + 3)}]
set before [expr {$last - $first + 1}]
set hunk [list [format "@@ -%d,%d +%d,%d @@" [expr {$first + 1}] $before [expr {$first + 1}] [expr {$before - 1}]]]
for {set index $first} {$index <= $last} {incr index} {
    set line [lindex $lines $index]
    set mark [expr {$index == $target ? "-" : " "}]
    lappend hunk "$mark$line"
}

set text "Deliberate test bug: removes the $via that joins switch 0's drain to the bank 0
collector bar in the emitted layout, so bank 0 is left unconnected from its switch.

--- a/$layout
+++ b/$layout
[join $hunk \n]
"
set channel [open $out w]
puts -nonewline $channel $text
close $channel
