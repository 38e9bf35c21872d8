#!/usr/bin/env tclsh
# Figures of the whole block from the last signoff run's response folders, the corners and the spread over the samples; writes figures.txt beside this script, or OUT
#
# make signoff-sky130 && tclsh runs/whole_block/table.tcl [OUT]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set runs [file join $root build signoff npath4_sky130 spec response]
set names {loss_db bw_mhz peak_offset_pct rejection_p40_db rejection_m40_db lo_power_mw gap_ps threshold_gap_ps fit_error_db}

proc figures {path names} {
    if {![file isfile $path]} {
        error "$path: no post log (run make signoff-sky130 first)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [list]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
            error "$path: no $name"
        }
        lappend values $value
    }
    return $values
}

set layout "%-16s %8s %8s %8s %9s %9s %8s %8s %9s %8s"
set out [expr {$argc ? [file normalize [lindex $argv 0]] : [file join $here figures.txt]}]
set lines [list "# written by runs/whole_block/table.tcl from build/signoff/npath4_sky130/spec/response/*/post.log"]
lappend lines [format $layout run loss bw peak rej+40 rej-40 power gap_half gap_thresh fit_err]
lappend lines [format $layout "" dB MHz % dB dB mW ps ps dB]
foreach corner {tt ss_hot ff_cold} {
    lappend lines [format $layout $corner {*}[figures [file join $runs $corner post.log] $names]]
}

# least and greatest of each figure over the samples
set samples [lsort -dictionary [glob -nocomplain -directory $runs -type d tt_sample_*]]
if {[llength $samples] != 30} {
    error "$runs holds [llength $samples] sample runs, not 30"
}
set least [list]
set greatest [list]
foreach folder $samples {
    set values [figures [file join $folder post.log] $names]
    if {![llength $least]} {
        set least $values
        set greatest $values
        continue
    }
    set least [lmap low $least value $values {expr {$value < $low ? $value : $low}}]
    set greatest [lmap high $greatest value $values {expr {$value > $high ? $value : $high}}]
}
lappend lines [format $layout "30 samples, least" {*}$least]
lappend lines [format $layout "greatest" {*}$greatest]

set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
