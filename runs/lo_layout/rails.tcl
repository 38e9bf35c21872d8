#!/usr/bin/env tclsh
# Where the wiring resistance sits: the phase bench on the resistive extraction with the rails' resistors, or the LO lines', made 0.01 ohm; writes rails.txt beside this script
#
# tclsh runs/lo_layout/rails.tcl   (after runs/lo_layout/resistance.tcl)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root

set source build/signoff/npath4_rc/netlists/npath4.spice
if {![file isfile $source]} {
    puts stderr "no $source: run runs/lo_layout/resistance.tcl first"
    exit 1
}
set work build/lo_layout/rails
file delete -force $work
file mkdir $work
set channel [open $source]
set lines [split [read $channel] \n]
close $channel

# A resistor belongs to a net when its first node is that net or one of its pieces
set report [list "# written by runs/lo_layout/rails.tcl: rhisp phases on $source with some resistors made 0.01 ohm" ""]
foreach {variant pattern} {rails {^(vdd|vss)(__|$)} lo_lines {^lo[0-3](__|$)}} {
    set count 0
    set out [lmap line $lines {
        if {[regexp {^R\S*\s+(\S+)\s+\S+\s+\S+} $line -> node] && [regexp $pattern $node]} {
            incr count
            lreplace $line 3 3 0.01
        } else {
            set line
        }
    }]
    set netlist [file join $work $variant.spice]
    set channel [open $netlist w]
    puts $channel [join $out \n]
    close $channel
    catch {exec tclsh bin/rhisp phases sky130 --samples 0 --netlist $netlist --work [file join $work $variant] \
        --jobs 3 2>@1} output
    lappend report "== $variant: $count resistors at 0.01 ohm" $output
}
set channel [open [file join $here rails.txt] w]
puts $channel [join $report \n]
close $channel
puts [join $report \n]
