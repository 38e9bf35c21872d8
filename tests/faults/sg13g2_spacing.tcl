#!/usr/bin/env tclsh
# Writes tests/faults/sg13g2_spacing.patch from the committed layout script
#
# A metal1 island of 0.4 um by 0.4 um goes in left of the script's leftmost
# metal1, 0.175 um from it, one grid step inside the metal1 spacing of
# 0.18 um.  Its run along the neighbour is 0.4 um, under the 1.0 um at which
# the wide-metal spacing starts, so the only rule it breaks is M1.b.
#
# tclsh tests/faults/sg13g2_spacing.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set layout layout/sg13g2/npath4.tcl
source [file join $here diff.tcl]

# layers that Magic draws with metal1 in them
set metal1 {metal1 m1 ndc pdc nsc psc pc ptapc ntapc via1 v1}
set spacing 0.18
set gap 0.175
set side 0.4

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {hypot($dx, $dy)}]
}

# metal1 rects from the left, and the first place beside one that lies
# near its own shape alone
set rects [list]
set lines [split [slurp [file join $root $layout]] \n]
foreach line $lines {
    if {[regexp {^rect (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> layer x0 y0 x1 y1] && $layer in $metal1} {
        lappend rects [list $line [list $x0 $y0 $x1 $y1]]
    }
}
if {[llength $rects] == 0} {
    error "$layout: no metal1"
}
set target ""
foreach entry [lsort -real -index {1 0} $rects] {
    lassign $entry line box
    lassign $box x0 y0 x1 y1
    foreach top [list [expr {min($y1, $y0 + $side)}] $y1] {
        set island [list [expr {$x0 - $gap - $side}] [expr {$top - $side}] [expr {$x0 - $gap}] $top]
        set island [lmap value $island {format %.3f [expr {round($value * 200.0) / 200.0}]}]
        set clear 1
        foreach other $rects {
            set near [distance $island [lindex $other 1]]
            if {[distance $box [lindex $other 1]] == 0.0} {
                set limit [expr {$gap - 1e-6}]
            } else {
                set limit $spacing
            }
            if {$near < $limit} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set target [list $line $box $island]
            break
        }
    }
    if {$target ne ""} break
}
if {$target eq ""} {
    error "$layout: no metal1 has a clear place $gap um to its left"
}
lassign $target target_line box island

set changed [list]
set placed 0
foreach line $lines {
    lappend changed $line
    if {!$placed && $line eq $target_line} {
        lappend changed "rect m1 [join $island { }]"
        set placed 1
    }
}

# the patch
set diff [fault_diff $root sg13g2_spacing [list $layout [join $changed \n]]]

set head "Deliberate test bug: adds a metal1 island of $side um by $side um to the emitted layout
script, [format %.3f $gap] um left of the leftmost metal1 (the line '$target_line'),
one grid step inside the metal1 spacing of $spacing um. Written by
tests/faults/sg13g2_spacing.tcl.
"
set channel [open [file join $here sg13g2_spacing.patch] w]
puts -nonewline $channel "$head\n$diff"
close $channel
