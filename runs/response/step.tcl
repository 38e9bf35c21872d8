#!/usr/bin/env tclsh
# Step and settle of the response bench on the whole-block schematic, through signoff sim; writes step.txt beside this script
#
# tclsh runs/response/step.tcl
# Each variant runs its own bench and configuration from build/response/step,
# three signoff runs at a time.  The post script is this file in measure
# mode, which reads the table with the variant's step and settle.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
cd $root

if {[lindex $argv 0] eq "measure"} {
    lassign $argv - step settle
    dict set ::rhisp::bench::settings step $step
    dict set ::rhisp::bench::settings settle $settle
    exit [::rhisp::cli::main $root [list measure sky130]]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# name, step, settle and corners of each variant
set variants {
    step_2.5ps          2.5e-12 150e-9  {tt ff_cold}
    step_5ps            5e-12   150e-9  {tt ss_hot ff_cold}
    step_10ps           10e-12  150e-9  {tt ss_hot ff_cold}
    step_5ps_settle300  5e-12   300e-9  {ss_hot}
    step_10ps_settle300 10e-12  300e-9  {ss_hot}
}

set work [file join $root build response step]
file delete -force $work
file mkdir $work
set sizing_path views/sky130/npath4.sizing.tcl
set sizing [::rhisp::sizing::read $sizing_path]
set defaults $::rhisp::bench::settings
set config [slurp signoff/npath4_sky130.toml]

# bench and configuration of every run
set runs [list]
foreach {name step settle corners} $variants {
    set ::rhisp::bench::settings [dict merge $defaults [list step $step settle $settle]]
    set bench [file join build response step $name.sp]
    spit $bench [string map [list "written by rhisp bench" "written by runs/response/step.tcl"] \
        [::rhisp::bench::emit sky130 $sizing $sizing_path]]
    foreach corner $corners {
        set text [string map [list \
            {deck = "benches/sky130/response.sp"} "deck = \"$bench\"" \
            {post = "bin/rhisp measure sky130"} "post = \"tclsh runs/response/step.tcl measure $step $settle\""] $config]
        if {$text eq $config} {
            error "signoff/npath4_sky130.toml: no response deck and post script to replace"
        }
        set path [file join build response step ${name}_$corner.toml]
        spit $path $text
        lappend runs [list $name $corner $path]
    }
}
set ::rhisp::bench::settings $defaults

# signoff sim, three at a time, each timed from start to end
set waiting $runs
set running 0
set outputs [dict create]
proc launch {} {
    global waiting running
    while {$running < 3 && [llength $waiting]} {
        set waiting [lassign $waiting run]
        lassign $run name corner path
        set channel [open "|signoff sim $path response --corner $corner --samples 0 --schematic 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $name $corner [clock milliseconds]]
        incr running
    }
}
proc collect {channel name corner start} {
    global outputs running done
    dict append outputs "$name $corner" [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        dict set outputs "$name $corner time" [expr {([clock milliseconds] - $start) / 1000.0}]
        incr running -1
        launch
        set done 1
    }
}
launch
while {$running > 0} {
    vwait done
}

# figures from the 'response CORNER: name=value, ...' line, tones and level
# from the run's tone table
proc figures {name corner} {
    global outputs root
    set figures [dict create]
    foreach line [split [dict get $outputs "$name $corner"] \n] {
        if {[regexp "^response $corner: (.*)\$" $line -> pairs]} {
            foreach pair [split $pairs ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                    dict set figures $key $value
                }
            }
        }
    }
    if {![dict exists $figures loss_db]} {
        error "signoff sim of $name at $corner printed no figures:\n[dict get $outputs "$name $corner"]"
    }
    set table [file join $root build signoff ${name}_$corner.sim.response spec response $corner response.dat]
    set tones [dict create]
    foreach line [split [slurp $table] \n] {
        if {[regexp {^tone (\S+) (\S+) (\S+)$} $line -> frequency node open]} {
            dict set tones $frequency [expr {$node / $open}]
        } elseif {[regexp {^level \S+ (\S+) \S+$} $line -> level]} {
            dict set figures rf_v $level
        }
    }
    dict set figures tones $tones
    dict set figures time_s [dict get $outputs "$name $corner time"]
    return $figures
}

proc cell {value format} {
    if {$value eq "nan"} {
        return nan
    }
    return [format $format $value]
}

# largest difference of a tone's gain in dB between two runs
proc apart {first second} {
    set largest 0.0
    dict for {frequency gain} [dict get $first tones] {
        set difference [expr {20.0 * log10($gain / [dict get $second tones $frequency])}]
        set largest [expr {max($largest, abs($difference))}]
    }
    return $largest
}

set lines [list "# written by runs/response/step.tcl: the response bench on the whole-block schematic through signoff sim, by step and settle"]
lappend lines "# time_s is the wall time of one signoff sim, three running at once on a machine shared with other runs"
lappend lines ""
set layout "%-20s %-8s %7s %8s %7s %7s %8s %8s %7s %7s %7s %8s %7s"
lappend lines [format $layout variant corner time_s loss_dB bw_MHz peak_% rej+40 rej-40 fit_dB gap_ps vt_ps power_mW rf_V]
set results [dict create]
foreach run $runs {
    lassign $run name corner
    set figures [figures $name $corner]
    dict set results "$name $corner" $figures
    lappend lines [format $layout $name $corner [format %.1f [dict get $figures time_s]] \
        [cell [dict get $figures loss_db] %.4f] [cell [dict get $figures bw_mhz] %.3f] \
        [cell [dict get $figures peak_offset_pct] %.3f] [cell [dict get $figures rejection_p40_db] %.3f] \
        [cell [dict get $figures rejection_m40_db] %.3f] [cell [dict get $figures fit_error_db] %.4f] \
        [cell [dict get $figures gap_ps] %.1f] \
        [cell [dict get $figures threshold_gap_ps] %.1f] [cell [dict get $figures lo_power_mw] %.4f] \
        [format %.4f [dict get $figures rf_v]]]
}

# each change against the run it changes
lappend lines ""
set layout "%-40s %-8s %9s %9s %9s %9s %9s"
lappend lines [format $layout change corner tone_dB loss_dB bw_% rej_dB power_%]
foreach {from to corners} {
    step_2.5ps step_5ps {tt ff_cold}
    step_2.5ps step_10ps {tt ff_cold}
    step_5ps step_10ps {tt ss_hot ff_cold}
    step_5ps step_5ps_settle300 ss_hot
    step_10ps step_10ps_settle300 ss_hot
} {
    foreach corner $corners {
        set a [dict get $results "$from $corner"]
        set b [dict get $results "$to $corner"]
        set rejection [expr {max(abs([dict get $b rejection_p40_db] - [dict get $a rejection_p40_db]),
            abs([dict get $b rejection_m40_db] - [dict get $a rejection_m40_db]))}]
        lappend lines [format $layout "$from -> $to" $corner [format %.4f [apart $a $b]] \
            [format %+.4f [expr {[dict get $b loss_db] - [dict get $a loss_db]}]] \
            [format %+.3f [expr {100.0 * ([dict get $b bw_mhz] / [dict get $a bw_mhz] - 1.0)}]] \
            [format %.4f $rejection] \
            [format %+.3f [expr {100.0 * ([dict get $b lo_power_mw] / [dict get $a lo_power_mw] - 1.0)}]]]
    }
}
spit [file join $here step.txt] [join $lines \n]\n
puts [join $lines \n]
