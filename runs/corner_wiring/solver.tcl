#!/usr/bin/env tclsh
# KLU against ngspice's default solver on the resistive extraction of rhisp corners, ss_hot on both kits; writes solver.txt beside this script
#
# make corners-sky130 corners-sg13g2 && tclsh runs/corner_wiring/solver.tcl   (the sky130A run without KLU takes about 25 minutes of a core)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
cd $root

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc tones {path} {
    set gains [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^tone (\S+) (\S+) (\S+)$} $line -> frequency node open]} {
            dict set gains $frequency [expr {20.0 * log10($node / $open)}]
        }
    }
    if {[dict size $gains] == 0} {
        error "$path holds no tones"
    }
    return $gains
}

set work build/corner_wiring/solver
file delete -force $work
set runs [list]
foreach kit {sky130 sg13g2} {
    set views [::rhisp::kits::get $kit views]
    set klu [file join build corners $views run ss_hot]
    set text [slurp [file join $klu run.sp]]
    if {![regsub -line {^\.options klu\n} $text {} text]} {
        error "[file join $klu run.sp] has no '.options klu' line"
    }
    set folder [file join $work $kit]
    ::rhisp::ngspice::prepare $folder $text $kit
    lappend runs $kit $klu $folder
}
::rhisp::ngspice::simulate [lmap {kit klu folder} $runs {set folder}] 2

set lines [list "# written by runs/corner_wiring/solver.tcl: the ss_hot response run of rhisp corners with KLU and with ngspice's default solver" ""]
lappend lines [format "%-8s %12s %12s %16s" kit klu_s default_s largest_diff_dB]
foreach {kit klu folder} $runs {
    set with [tones [file join $klu response.dat]]
    set without [tones [file join $folder response.dat]]
    set largest 0.0
    dict for {frequency gain} $with {
        set largest [expr {max($largest, abs($gain - [dict get $without $frequency]))}]
    }
    set seconds_klu [expr {[file mtime [file join $klu gates.wave]] - [file mtime [file join $klu run.sp]]}]
    set seconds_default [expr {[file mtime [file join $folder gates.wave]] - [file mtime [file join $folder run.sp]]}]
    lappend lines [format "%-8s %12d %12d %16.2e" $kit $seconds_klu $seconds_default $largest]
}
set channel [open [file join $here solver.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
