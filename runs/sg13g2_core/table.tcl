#!/usr/bin/env tclsh
# Figures of the ihp-sg13g2 core from the last signoff run's response folders, beside the prediction; writes figures.txt beside this script, or OUT
#
# make signoff-sg13g2 && tclsh runs/sg13g2_core/table.tcl [OUT]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
source [file join $root runs table.tcl]

set runs [file join $root build signoff npath4_sg13g2 spec response]
set names {loss_db bw_mhz peak_offset_pct rejection_p40_db rejection_m40_db gap_ps threshold_gap_ps fit_error_db}

set layout "%-18s %8s %8s %8s %9s %9s %8s %9s %8s"
set out [expr {$argc ? [file normalize [lindex $argv 0]] : [file join $here figures.txt]}]
set lines [list "# written by runs/sg13g2_core/table.tcl from build/signoff/npath4_sg13g2/spec/response/*/post.log and views/sg13g2/npath4.prediction.tcl"]
lappend lines [format $layout run loss bw peak rej+40 rej-40 gap_half gap_thresh fit_err]
lappend lines [format $layout "" dB MHz % dB dB ps ps dB]
lappend lines {*}[table_rows $runs $names $layout]

# the tool's prediction for each corner
lappend lines ""
lappend lines [format $layout prediction loss bw peak rej+40 rej-40 "" "" ""]
set prediction [::rhisp::prediction::read [file join $root views sg13g2 npath4.prediction.tcl]]
foreach corner {tt ss_hot ff_cold} {
    set figures [dict get $prediction $corner]
    lappend lines [format $layout $corner {*}[lmap name {loss_db bw_mhz peak_offset_pct rejection_p40_db rejection_m40_db} {
        format %.3f [dict get $figures $name]
    }] "" "" ""]
}

set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
