#!/usr/bin/env tclsh
# Figures of the whole block from the last signoff run's response folders, the corners and the spread over the samples; writes figures.txt beside this script, or OUT
#
# make signoff-sky130 && tclsh runs/whole_block/table.tcl [OUT]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
source [file join $root runs table.tcl]
set runs [file join $root build signoff npath4_sky130 spec response]
set names {loss_db bw_mhz peak_offset_pct rejection_p40_db rejection_m40_db lo_power_mw gap_ps threshold_gap_ps fit_error_db}

set layout "%-16s %8s %8s %8s %9s %9s %8s %8s %9s %8s"
set out [expr {$argc ? [file normalize [lindex $argv 0]] : [file join $here figures.txt]}]
set lines [list "# written by runs/whole_block/table.tcl from build/signoff/npath4_sky130/spec/response/*/post.log"]
lappend lines [format $layout run loss bw peak rej+40 rej-40 power gap_half gap_thresh fit_err]
lappend lines [format $layout "" dB MHz % dB dB mW ps ps dB]
lappend lines {*}[table_rows $runs $names $layout]

set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
