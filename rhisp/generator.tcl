# Phase bench runs of the LO generator at the corners and mismatch samples

namespace eval ::rhisp::generator {}

# Runs as name, corner and seed: every corner, then the samples at each
# corner named in sampled
proc ::rhisp::generator::runs {corners samples sampled} {
    set runs [list]
    set names [list]
    foreach corner $corners {
        lappend runs [list [dict get $corner name] $corner ""]
        lappend names [dict get $corner name]
    }
    foreach name $sampled {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "no corner '$name' to take mismatch samples at" {} {RHISP INPUT}
        }
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend runs [list ${name}_sample_$seed [lindex $corners $index] $seed]
        }
    }
    return $runs
}

# Deck of one run: the corner's model header, the cells and the bench
proc ::rhisp::generator::deck {kit corner seed cells bench} {
    set name [dict get $corner name]
    set what [expr {$seed eq "" ? $name : "$name, mismatch sample $seed"}]
    set out [list "* npath4 phase bench at $what: written by rhisp phases $kit, do not edit"]
    lappend out {*}[::rhisp::ngspice::header $kit $corner $seed]
    foreach path $cells {
        lappend out ".include [file normalize $path]"
    }
    lappend out {*}[lrange [split [string trimright $bench \n] \n] 1 end]
    return [join $out \n]\n
}

# Whether a netlist of the block keeps the generator as a subcircuit of its
# own, as the schematic does, rather than flat as extracted
proc ::rhisp::generator::hierarchical {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [regexp -nocase -line {^\s*\.subckt\s+npath4_lo\s} $text]
}

# Every run, simulated and measured, with the bench written afresh from the
# sizing and the divider started with the master's node x at level.  The
# block is the given netlist, such as the extracted layout, or else the
# schematic written from the sizing.  A run that cannot be read fails the lot.
proc ::rhisp::generator::run {kit sizing source corners samples sampled devices jobs work netlist {level ""}} {
    set runs [runs $corners $samples $sampled]
    if {$netlist ne "" && ![file isfile $netlist]} {
        error "$netlist: no such netlist of the block" {} {RHISP INPUT}
    }
    set bench [::rhisp::bench::emit_phases $kit $sizing $source $level]
    file delete -force $work
    file mkdir [file join $work cells]
    if {$netlist eq ""} {
        set cells [list [file join $work cells npath4.spice]]
        set channel [open [lindex $cells 0] w]
        puts -nonewline $channel [::rhisp::netlist::emit $kit $sizing $source]
        close $channel
    } else {
        set cells [list $netlist]
        if {![hierarchical $netlist]} {
            set bench [::rhisp::bench::flat $bench]
        }
    }

    set folders [list]
    foreach entry $runs {
        lassign $entry name corner seed
        set folder [file join $work $name]
        ::rhisp::ngspice::prepare $folder [deck $kit $corner $seed $cells $bench]
        lappend folders $folder
    }
    ::rhisp::ngspice::simulate $folders $jobs

    set results [list]
    foreach entry $runs folder $folders {
        lassign $entry name corner seed
        set threshold [::rhisp::phases::threshold $devices [dict get $corner name]]
        set data [::rhisp::phases::read $folder]
        set figures [::rhisp::phases::figures $data $threshold]
        dict set figures start_ns [expr {1e9 * [settled $data $threshold]}]
        set channel [open [file join $folder figures.txt] w]
        puts -nonewline $channel [::rhisp::phases::report $figures]
        close $channel
        lappend results $name $figures
    }
    return $results
}

# Start of the regular sequence: going back from the last rise in the data,
# the earliest rise from which every rise is the next gate's, a quarter
# period (within a quarter of that) after the one before
proc ::rhisp::generator::settled {data threshold} {
    set gates [llength [dict get $data lo]]
    set step [expr {[dict get $data period] / $gates}]
    set rises [list]
    foreach values [dict get $data lo] gate [::rhisp::numeric::range $gates] {
        foreach rise [lindex [::rhisp::phases::crossings [dict get $data time] $values $threshold] 0] {
            lappend rises [list $rise $gate]
        }
    }
    set rises [lsort -real -index 0 $rises]
    if {![llength $rises]} {
        error "[dict get $data path]: no gate rises through the threshold" {} {RHISP INPUT}
    }
    set first [lindex $rises end]
    for {set index [expr {[llength $rises] - 2}]} {$index >= 0} {incr index -1} {
        lassign [lindex $rises $index] time gate
        lassign $first next_time next_gate
        if {$next_gate != ($gate + 1) % $gates || abs($next_time - $time - $step) > $step / 4.0} {
            break
        }
        set first [list $time $gate]
    }
    return [lindex $first 0]
}

# Least gap and greatest power of some results, as one line
proc ::rhisp::generator::extremes {label results} {
    set least ""
    set greatest ""
    foreach {name figures} $results {
        set gap [dict get $figures gap_ps]
        set power [dict get $figures lo_power_mw]
        if {$least eq "" || $gap < [lindex $least 1]} {
            set least [list $name $gap]
        }
        if {$greatest eq "" || $power > [lindex $greatest 1]} {
            set greatest [list $name $power]
        }
    }
    format "%sleast gap %.1f ps (%s), greatest power %.3f mW (%s)" $label \
        [lindex $least 1] [lindex $least 0] [lindex $greatest 1] [lindex $greatest 0]
}

# Table of the runs, then the extremes of each set of samples and of all runs
proc ::rhisp::generator::table {results} {
    set out [list]
    lappend out [format "%-18s %9s %8s %8s %8s %8s %8s %8s %8s" run threshold start gap width_lo width_hi duty_err power check]
    lappend out [format "%-18s %9s %8s %8s %8s %8s %8s %8s" "" V ns ps ps ps % mW]
    set sets [dict create]
    foreach {name figures} $results {
        set widths [lsort -real [dict get $figures widths_ps]]
        set gap [dict get $figures gap_ps]
        lappend out [format "%-18s %9.3f %8.2f %8.1f %8.1f %8.1f %8.2f %8.3f %8s" $name \
            [dict get $figures threshold_v] [dict get $figures start_ns] $gap [lindex $widths 0] [lindex $widths end] \
            [dict get $figures duty_error_pct] [dict get $figures lo_power_mw] [expr {$gap > 0 ? "ok" : "overlap"}]]
        if {[regexp {^(.*)_sample_[0-9]+$} $name -> corner]} {
            dict lappend sets $corner $name $figures
        }
    }
    lappend out ""
    dict for {corner samples} $sets {
        lappend out [extremes "[expr {[llength $samples] / 2}] samples at $corner: " $samples]
    }
    lappend out [extremes "" $results]
    return [join $out \n]\n
}

# Names of the runs whose smallest gap is not positive
proc ::rhisp::generator::overlaps {results} {
    set names [list]
    foreach {name figures} $results {
        if {!([dict get $figures gap_ps] > 0)} {
            lappend names $name
        }
    }
    return $names
}
