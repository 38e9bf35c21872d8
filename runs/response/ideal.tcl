#!/usr/bin/env tclsh
# Response bench on npath4 with ideal switches, against the hand relations

namespace eval ::ideal {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable switch_r 1.0
    variable vdd 1.8

    # The supply's only load, so the LO power reads vdd^2 / supply_r = 1.8 mW
    variable supply_r 1800.0
}
lappend auto_path [file join $::ideal::root rhisp]
package require rhisp

# Phase parameters of the cases: the bench phases that the prediction models,
# or with high of the period's quarters, the phases that OR gates make.  The
# phases start 10 ps late, so that no threshold crossing of the ideal switches
# falls on a breakpoint of the clock's edges.  On a breakpoint a switch turns
# a step early or late from period to period, which reads as 0.04 dB of
# scatter over the tones.  A later start would also turn the image of a
# mismatched bank against the other rejection tone.
proc ::ideal::phases {{high 1}} {
    set period [expr {1.0 / [::rhisp::bench::setting f_lo]}]
    set gap [::rhisp::bench::setting gap]
    set edge [::rhisp::bench::setting edge]
    set low [expr {(4 - $high) * $period / 4 + $gap - $edge}]
    return [format "phase_delay=10p phase_period=%.6g phase_gap=%.6g phase_edge=%.6g phase_low=%.6g" \
        $period $gap $edge $low]
}

# Runs the emitted bench on a case in its own folder under work, in the
# compatibility modes that signoff gives ngspice, and returns the figures
# with the least gap at the switch threshold.  edits is a string map applied
# to the bench; offsets narrows the tone set.
proc ::ideal::run {work name case parameters {offsets ""} {edits {}}} {
    variable root
    variable vdd
    variable supply_r
    set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
    set bench [::rhisp::bench::emit sky130 $sizing ideal.tcl $offsets]
    set body [join [lrange [split [string map $edits $bench] \n] 1 end] \n]
    set folder [file join $work $name]
    if {![regexp {phase_low=} $parameters]} {
        append parameters " [phases]"
    }
    ::rhisp::ngspice::prepare $folder [join [list \
        "* npath4 response, ideal case $name" \
        ".param vdd=$vdd switch_r=1 supply_r=$supply_r $parameters" \
        ".include [file normalize [file join $root tests cases $case]]" \
        $body] \n]
    catch {exec sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1"}
    set figures [::rhisp::response::figures [::rhisp::response::read [file join $folder response.dat] $offsets]]
    regexp {switch_threshold=(\S+)} $parameters -> threshold
    set gap [::rhisp::response::least_gap [::rhisp::response::gates [file join $folder gates.wave]] $threshold]
    dict set figures threshold_gap_ps [if {$gap eq "nan"} {list nan} {expr {1e12 * $gap}}]
    return $figures
}

# Hand relations with R_s = 500 ohm and the 1 ohm switch: the loss of
# windows of duty d that leave the node to the source in between, and the
# bandwidth 1/(pi N R C)
proc ::ideal::hand_loss {duty} {
    variable switch_r
    set source [::rhisp::bench::setting source]
    set x [expr {acos(-1) * $duty}]
    set windows [expr {4.0 * $duty * pow(sin($x) / $x, 2) + 1.0 - 4.0 * $duty}]
    return [expr {-20.0 * log10(($switch_r + $source * $windows) / ($source + $switch_r))}]
}

proc ::ideal::hand_bandwidth {bank} {
    variable switch_r
    set source [::rhisp::bench::setting source]
    return [expr {1e-6 / (acos(-1) * 4 * ($source + $switch_r) * $bank)}]
}

# name case parameters offsets edits hand_loss hand_bandwidth
proc ::ideal::cases {} {
    variable vdd
    set period [expr {1.0 / [::rhisp::bench::setting f_lo]}]
    set gap [::rhisp::bench::setting gap]
    set edge [::rhisp::bench::setting edge]

    # With the switch threshold at a tenth of the supply, the bench's gap at
    # mid-rail closes to nothing at the switches and the windows are exact
    # quarters.  At mid-rail the switches see the whole gap.
    set closed [expr {$vdd * (1.0 - $gap / $edge) / 2.0}]
    set quarter [hand_loss 0.25]
    set open [hand_loss [expr {0.25 - $gap / $period}]]
    set all $::rhisp::bench::offsets
    set no_minus [lsearch -all -inline -not -exact $all -40]
    set no_plus [lsearch -all -inline -not -exact $all 40]
    return [list \
        quarter       npath4_ideal.spice    "switch_threshold=$closed bank_c=8p node_c=0" "" {} $quarter [hand_bandwidth 8e-12] \
        dead_time     npath4_ideal.spice    "switch_threshold=[expr {$vdd / 2}] bank_c=8p node_c=0" "" {} $open - \
        small_banks   npath4_ideal.spice    "switch_threshold=$closed bank_c=6.4p node_c=0" "" {} $quarter [hand_bandwidth 6.4e-12] \
        node_2pf      npath4_ideal.spice    "switch_threshold=$closed bank_c=8p node_c=2p" "" {} - - \
        overlap_75    npath4_ideal.spice    "switch_threshold=[expr {$vdd / 2}] bank_c=8p node_c=0 [phases 3]" "" {} - - \
        mismatch      npath4_mismatch.spice "switch_threshold=$closed bank_c=8p node_c=0" "" {} - - \
        mismatch_plus npath4_mismatch.spice "switch_threshold=$closed bank_c=8p node_c=0" $no_minus {} - - \
        mismatch_minus npath4_mismatch.spice "switch_threshold=$closed bank_c=8p node_c=0" $no_plus {} - - \
        wide_band     npath4_ideal.spice    "switch_threshold=[expr {$vdd / 2}] switch_r=20 bank_c=3p node_c=0.3p" "" {} - - \
        high_switch_r npath4_ideal.spice    "switch_threshold=[expr {$vdd / 2}] switch_r=250 bank_c=18p node_c=1p" "" {} - -]
}

proc ::ideal::value {value format} {
    if {$value eq "nan" || $value eq "-"} {
        return $value
    }
    return [regsub {^-(0\.0*)$} [format $format $value] {\1}]
}

# The table, one line a case
proc ::ideal::table {work} {
    variable vdd
    variable supply_r
    set lines [list "# written by runs/response/ideal.tcl: the response bench on ideal switches against the hand relations"]
    lappend lines "# gap_ps at half the supply, at_vt_ps at the switch threshold; power from vdd into [format %g $supply_r] ohm, by hand [format %.4f [expr {1e3 * $vdd * $vdd / $supply_r}]] mW"
    lappend lines [format "%-15s %8s %8s %8s %8s %8s %8s %8s %8s %8s %9s %8s" case loss_db hand_db bw_mhz hand_mhz \
        peak_pct rej_db rej_p40 rej_m40 gap_ps at_vt_ps power_mw]
    foreach {name case parameters offsets edits hand_loss hand_bandwidth} [cases] {
        set figures [run $work $name $case $parameters $offsets $edits]
        set row [list $name]
        lappend row [value [dict get $figures loss_db] %.4f] [value $hand_loss %.4f] \
            [value [dict get $figures bw_mhz] %.3f] [value $hand_bandwidth %.3f] \
            [value [dict get $figures peak_offset_pct] %.4f] [value [dict get $figures rejection_db] %.3f] \
            [value [dict get $figures rejection_p40_db] %.3f] [value [dict get $figures rejection_m40_db] %.3f] \
            [value [dict get $figures gap_ps] %.1f] [value [dict get $figures threshold_gap_ps] %.1f] \
            [value [dict get $figures lo_power_mw] %.4f]
        lappend lines [format "%-15s %8s %8s %8s %8s %8s %8s %8s %8s %8s %9s %8s" {*}$row]
    }
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set work [expr {[info exists env(RESPONSE_WORK)] ? $env(RESPONSE_WORK) : [file join $::ideal::root build response]}]
    puts -nonewline [::ideal::table $work]
}
