#!/usr/bin/env tclsh
# The block at each corner under four extractions: capacitance or capacitance and resistance, nominal rules or the corner's style; writes figures.txt beside this script
#
# make corners-sky130 corners-sg13g2 && tclsh runs/corner_wiring/table.tcl
#
# Capacitance at nominal rules is the sign-off's own extraction (signoff sim),
# resistance at nominal rules the sign-off's with parasitics = "rc", the
# corner's style the runs of rhisp corners, and capacitance in the corner's
# style the lumped netlist of the same Magic run.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
source [file join $root runs table.tcl]
cd $root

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

# seconds from a run folder's deck to its last output
proc run_seconds {folder} {
    expr {[file mtime [file join $folder gates.wave]] - [file mtime [file join $folder run.sp]]}
}

set names {loss_db bw_mhz peak_offset_pct rejection_db lo_power_mw threshold_gap_ps fit_error_db}
set work build/corner_wiring/table
file delete -force $work
file mkdir $work
set rows [list]

foreach kit {sky130 sg13g2} {
    set views [::rhisp::kits::get $kit views]
    set corners [::rhisp::limits::corners signoff/npath4_$kit.limits.toml]
    set sizing views/$views/npath4.sizing.tcl
    set devices views/$views/devices.tcl
    set core [expr {[::rhisp::sizing::drive [::rhisp::sizing::read $sizing]] eq "bench"}]
    set ports [expr {$core ? {rf lo0 lo1 lo2 lo3 vss} : {rf clk vdd vss}}]
    set kit_names [expr {$core ? [lsearch -all -inline -not $names lo_power_mw] : $names}]

    # the sign-off's extraction, capacitance only and with resistance
    set config [file join $work npath4_${kit}_rc.toml]
    set text [slurp signoff/npath4_$kit.toml]
    if {![regsub -line {^parasitics = "c"$} $text {parasitics = "rc"} text]} {
        error "signoff/npath4_$kit.toml has no 'parasitics = \"c\"' line"
    }
    regsub -line {^include = (.*)$} $text "include = \\1\nname = \"npath4_${kit}_rc\"" text
    spit $config $text
    foreach {variant name} [list c signoff/npath4_$kit.toml rc $config] {
        catch {exec signoff sim $name response --samples 0 >@stdout 2>@stderr}
    }

    # capacitance in the corner's style, from the lumped netlists of rhisp corners
    set folders [list]
    foreach corner $corners {
        set style [::rhisp::corners::style $kit $corner]
        set lumped [file join build corners $views [string map {( _ ) ""} $style] lumped.spice]
        set netlist [file join $work ${kit}_[dict get $corner name].spice]
        spit $netlist [dict get [::rhisp::corners::assemble $lumped $lumped $ports [::rhisp::kits::get $kit extracted]] text]
        set folder [file join $work $kit [dict get $corner name]]
        ::rhisp::ngspice::prepare $folder [::rhisp::corners::deck $kit $corner benches/$views/response.sp $netlist] $kit
        lappend folders $folder
    }

    # the check's nominal extraction with resistance at ss_hot too, to hold
    # against the sign-off's own at nominal rules
    set ss_hot [lsearch -inline -index 1 $corners ss_hot]
    set nominal_rc [file join $work $kit ss_hot_nominal_rc]
    ::rhisp::ngspice::prepare $nominal_rc [::rhisp::corners::deck $kit $ss_hot benches/$views/response.sp \
        [file join build corners $views ngspice_ npath4.spice]] $kit
    ::rhisp::ngspice::simulate [list {*}$folders $nominal_rc] 4

    foreach corner $corners folder $folders {
        set name [dict get $corner name]
        set style [::rhisp::corners::style $kit $corner]
        set runs [list \
            "C, nominal"        [file join build signoff npath4_$kit.sim.response spec response $name] "signoff sim signoff/npath4_$kit.toml" \
            "C, $style"         $folder "runs/corner_wiring/table.tcl" \
            "RC, nominal"       [file join build signoff npath4_${kit}_rc.sim.response spec response $name] "signoff sim, parasitics rc" \
            "RC, $style"        [file join build corners $views run $name] "rhisp corners $kit"]
        if {$name eq "ss_hot"} {
            lappend runs "RC, ngspice()" $nominal_rc "the check's tt extraction at ss_hot"
        }
        foreach {extraction run source} $runs {
            if {[file isfile [file join $run post.log]]} {
                set values [table_figures [file join $run post.log] $kit_names]
            } else {
                set figures [::rhisp::response::measure [file join $run response.dat] $sizing $name $devices]
                set values [lmap figure $kit_names {dict get $figures $figure}]
            }
            if {$core} {
                set values [linsert $values 4 -]
            }
            lappend rows [list $kit $name $extraction {*}$values [run_seconds $run] $source]
        }
    }
}

set layout "%-7s %-8s %-20s %8s %8s %8s %8s %9s %8s %8s %6s  %s"
set lines [list "# written by runs/corner_wiring/table.tcl: npath4 under four extractions at each corner, one response run each" ""]
lappend lines [format $layout kit corner extraction loss bw peak rej power gap fit run source]
lappend lines [format $layout "" "" "" dB MHz % dB mW ps dB s ""]
foreach row $rows {
    lassign $row kit corner extraction loss bw peak rejection power gap fit seconds source
    set shown [lmap value [list $loss $bw $peak $rejection $power] {
        if {$value eq "-"} {
            set value
        } else {
            format %.3f $value
        }
    }]
    lappend lines [format $layout $kit $corner $extraction {*}$shown [format %.1f $gap] [format %.4f $fit] $seconds $source]
}
spit [file join $here figures.txt] [join $lines \n]\n
puts [join $lines \n]
