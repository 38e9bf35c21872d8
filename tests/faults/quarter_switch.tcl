#!/usr/bin/env tclsh
# Writes a kit's quarter_switch patch from its committed netlist and layout script
#
# Every switch finger keeps its poly and metal, and its diffusion and contacts
# shrink to the middle quarter of the finger, so the drawn width is a quarter
# and the source and drain straps still reach the fingers.  The netlist's
# switch fingers get the same width.
#
# tclsh tests/faults/quarter_switch.tcl [sky130|sg13g2] [OUT]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
source [file join $here diff.tcl]

set kit [expr {$argc ? [lindex $argv 0] : "sky130"}]
set names {sky130 quarter_switch.patch sg13g2 sg13g2_quarter_switch.patch}
if {![dict exists $names $kit]} {
    puts stderr "quarter_switch.tcl: no quarter_switch patch for kit '$kit'"
    exit 2
}
set out [expr {$argc > 1 ? [lindex $argv 1] : [file join $here [dict get $names $kit]]}]
set netlist cells/$kit/npath4.spice
set layout layout/$kit/npath4.tcl

# contacts sit diff_end inside the diffusion, and sky130's local
# interconnect li_end beyond the contacts
set rules [::rhisp::layout::rules_of $kit]
set inset [expr {[dict get $rules diff_end] / 1000.0}]
set local_reach [expr {[dict exists $rules li_end] ? ([dict get $rules li_end] - [dict get $rules diff_end]) / 1000.0 : ""}]
set contacts [expr {$kit eq "sky130" ? {ndc mcon} : {ndc}}]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# netlist: the fingers of npath4_switch
set lines [list]
set inside 0
set changed 0
foreach line [split [slurp [file join $root $netlist]] \n] {
    if {[string match ".subckt npath4_switch *" $line]} {
        set inside 1
    } elseif {[string match ".ends*" $line]} {
        set inside 0
    }
    if {$inside && [regexp {^(XM\d+ .* W=)([0-9.]+)(u?)$} $line -> head width unit]} {
        set line $head[grid [expr {$width / 4.0}]]$unit
        incr changed
    }
    lappend lines $line
}
if {$changed == 0} {
    error "$netlist: no switch finger found"
}
set netlist_text [join $lines \n]

# layout: each switch's diffusion, contacts and local interconnect
set lines [list]
set section ""
set switches 0
foreach line [split [slurp [file join $root $layout]] \n] {
    if {[regexp {^# (.*)$} $line -> title]} {
        set section $title
        set band ""
    }
    if {[regexp {^switch \d+$} $section] && [regexp {^rect (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> layer x0 y0 x1 y1]} {
        if {$layer eq "ndiff"} {
            set middle [expr {($y0 + $y1) / 2.0}]
            set quarter [expr {($y1 - $y0) / 4.0}]
            set b0 [grid [expr {$middle - $quarter / 2.0}]]
            set b1 [grid [expr {$middle + $quarter / 2.0}]]
            set band [list $y0 $y1 $b0 $b1]
            set line "rect ndiff $x0 $b0 $x1 $b1"
            incr switches
        } elseif {$band ne ""} {
            lassign $band d0 d1 b0 b1
            set contact [list [grid [expr {$d0 + $inset}]] [grid [expr {$d1 - $inset}]]]
            if {$layer in $contacts && [list $y0 $y1] eq $contact} {
                set line "rect $layer $x0 [grid [expr {$b0 + $inset}]] $x1 [grid [expr {$b1 - $inset}]]"
            } elseif {$local_reach ne "" && $layer eq "li"} {
                set local [list [grid [expr {$d0 - $local_reach}]] [grid [expr {$d1 + $local_reach}]]]
                if {[list $y0 $y1] eq $local} {
                    set line "rect li $x0 [grid [expr {$b0 - $local_reach}]] $x1 [grid [expr {$b1 + $local_reach}]]"
                }
            }
        }
    }
    lappend lines $line
}
if {$switches != 4} {
    error "$layout: $switches switch diffusions found, not 4"
}
set layout_text [join $lines \n]

# the patch
set diff [fault_diff $root quarter_switch [list $netlist $netlist_text $layout $layout_text]]

if {$kit eq "sky130"} {
    set head {Deliberate test bug: quarters the width of every switch finger. In the emitted
netlist each finger of npath4_switch gets a quarter of its width, and in the
emitted layout script each switch's diffusion, contacts and local interconnect
shrink to the middle quarter of the finger, so the drawn gates are a quarter as
wide while the straps still reach them. Written by tests/faults/quarter_switch.tcl.
}
} else {
    set head "Deliberate test bug: quarters the width of every switch finger. In the emitted
netlist each finger of npath4_switch gets a quarter of its width, and in the
emitted layout script each switch's diffusion and contacts shrink to the middle
quarter of the finger, so the drawn gates are a quarter as wide while the metal1
columns still reach them. Written by tests/faults/quarter_switch.tcl $kit.
"
}
set channel [open $out w]
puts -nonewline $channel "$head\n$diff"
close $channel
