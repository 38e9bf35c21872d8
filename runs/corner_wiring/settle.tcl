#!/usr/bin/env tclsh
# Start-up residue on the tones: the fit's worst miss at ss_hot on the ngspice(hrhc) extraction against tone amplitude and settle time; writes settle.txt beside this script
#
# make corners-sky130 && tclsh runs/corner_wiring/settle.tcl   (six response runs on the lumped netlist, about a minute on six cores)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
cd $root

set lumped build/corners/sky130/ngspice_hrhc/lumped.spice
set work build/corner_wiring/settle
file delete -force $work
file mkdir $work

# the lumped extraction, with the ports in the bench's order
set netlist [file join $work npath4.spice]
set assembled [::rhisp::corners::assemble $lumped $lumped {rf clk vdd vss}]
set channel [open $netlist w]
puts -nonewline $channel [dict get $assembled text]
close $channel

set corner [lsearch -inline -index 1 [::rhisp::limits::corners signoff/npath4_sky130.limits.toml] ss_hot]
set sizing_path views/sky130/npath4.sizing.tcl
set sizing [::rhisp::sizing::read $sizing_path]
set saved $::rhisp::bench::settings

# bench variants: amplitude (V) and settle (s)
set variants {
    amplitude_2.5mV  2.5e-3 150e-9
    amplitude_5mV    5e-3   150e-9
    amplitude_10mV   10e-3  150e-9
    settle_200ns     5e-3   200e-9
    settle_250ns     5e-3   250e-9
    settle_300ns     5e-3   300e-9
}
set folders [list]
foreach {name amplitude settle} $variants {
    set ::rhisp::bench::settings [dict replace $saved amplitude $amplitude settle $settle]
    set bench [file join $work $name.sp]
    set channel [open $bench w]
    puts -nonewline $channel [::rhisp::bench::emit sky130 $sizing $sizing_path]
    close $channel
    set folder [file join $work $name]
    ::rhisp::ngspice::prepare $folder [::rhisp::corners::deck sky130 $corner $bench $netlist] sky130
    lappend folders $folder
}
set ::rhisp::bench::settings $saved
::rhisp::ngspice::simulate $folders 6

# the tool's fit on the tones inside the rejection offset, and its worst miss
proc misses {path} {
    set gains [list]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tone (\S+) (\S+) (\S+)$} $line -> frequency node open]} {
            set offset [expr {round(($frequency - 400e6) / 1e6)}]
            if {abs($offset) < 40} {
                lappend gains $offset [expr {20.0 * log10($node / $open)}]
            }
        }
    }
    close $channel
    set coefficients [::rhisp::response::fit $gains]
    set misses [list]
    foreach {offset gain} $gains {
        lappend misses [expr {-10.0 * log10([::rhisp::response::shape $coefficients [expr {$offset / 10.0}]]) - $gain}]
    }
    return $misses
}

set lines [list "# written by runs/corner_wiring/settle.tcl: the response bench at ss_hot on $lumped (ngspice(hrhc), capacitance only)" \
    "# miss of the tool's fit at each tone inside the rejection offset, in dB" ""]
lappend lines [format "%-18s %9s %8s %8s  %s" variant amplitude settle worst "-32 -24 -16 -8 +4 +12 +20 +28 MHz"]
foreach {name amplitude settle} $variants folder $folders {
    set misses [misses [file join $folder response.dat]]
    set worst [tcl::mathfunc::max {*}[lmap miss $misses {expr {abs($miss)}}]]
    lappend lines [format "%-18s %7.1fmV %6.0fns %8.4f  %s" $name [expr {1e3 * $amplitude}] [expr {1e9 * $settle}] $worst \
        [join [lmap miss $misses {format %+.4f $miss}]]]
}
set channel [open [file join $here settle.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
