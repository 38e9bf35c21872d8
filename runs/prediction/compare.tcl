#!/usr/bin/env tclsh
# Prediction against the response bench on the schematic and on the extracted core
#
# tclsh runs/prediction/compare.tcl > runs/prediction/compare.txt
# Runs `signoff sim` twice (schematic, then extracted) at the three corners.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root rhisp]
package require rhisp
cd $root

# figures of each corner from the lines 'response CORNER: name=value, ...'
proc simulate {args} {
    set status [catch {exec signoff sim signoff/npath4_sky130.toml response --samples 0 {*}$args 2>@1} output]
    set results [dict create]
    foreach line [split $output \n] {
        if {[regexp {^response (\S+): (.*)$} $line -> corner pairs]} {
            foreach pair [split $pairs ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    dict set results $corner $name $value
                }
            }
        }
    }
    if {[dict size $results] != 3} {
        puts stderr "compare.tcl: signoff sim $args gave [dict size $results] corners, not 3\n$output"
        exit 1
    }
    return $results
}

proc cell {value format} {
    if {$value eq "nan"} {
        return nan
    }
    return [format $format $value]
}

set prediction [::rhisp::prediction::read views/sky130/npath4.prediction.tcl]
set schematic [simulate --schematic]
set extracted [simulate]

puts "# written by runs/prediction/compare.tcl: the tool's prediction against the response bench"
puts ""
puts "| corner | figure | predicted | schematic | extracted | difference, schematic | difference, extracted |"
puts "|---|---|---|---|---|---|---|"
set rows {
    loss_db           {loss (dB)}            %.3f
    bw_mhz            {bandwidth (MHz)}      %.2f
    peak_offset_pct   {peak (%)}             %.3f
    rejection_p40_db  {rejection +40 (dB)}   %.2f
    rejection_m40_db  {rejection -40 (dB)}   %.2f
    rejection_db      {rejection (dB)}       %.2f
}
set errors {loss_db loss_error_db bw_mhz bw_error_pct rejection_db rejection_error_db}
foreach corner {tt ss_hot ff_cold} {
    set predicted [dict get $prediction $corner]
    set error_schematic [::rhisp::prediction::errors [dict get $schematic $corner] $predicted]
    set error_extracted [::rhisp::prediction::errors [dict get $extracted $corner] $predicted]
    foreach {name label format} $rows {
        set cells [list $corner $label]
        foreach source [list $predicted [dict get $schematic $corner] [dict get $extracted $corner]] {
            lappend cells [cell [dict get $source $name] $format]
        }
        if {[dict exists $errors $name]} {
            set key [dict get $errors $name]
            foreach source [list $error_schematic $error_extracted] {
                lappend cells [cell [dict get $source $key] [expr {$key eq "bw_error_pct" ? "%.2f %%" : "%.2f dB"}]]
            }
        } else {
            lappend cells "" ""
        }
        puts "| [join $cells { | }] |"
    }
}
