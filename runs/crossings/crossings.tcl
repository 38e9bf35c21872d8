#!/usr/bin/env tclsh
# Response bench of the extracted npath4 at the specification's corners and at the crossings of its ranges; writes crossings.txt beside this script
#
# tclsh runs/crossings/crossings.tcl   (after make gds)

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

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set config runs/crossings/npath4_crossings.toml
set limits signoff/npath4_sky130.limits.toml
set work build/crossings
file delete -force $work
file mkdir $work

# corners, the specification's first
set specified [::rhisp::limits::corners $limits]
set crossings [::rhisp::limits::corners $config]
set corners [concat $specified $crossings]
set names [lmap corner $corners {dict get $corner name}]

# rows judged at every corner, from the locked limits
proc rows {path} {
    set rows [list]
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set row [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set row $key $value
        }
    }
    if {$inside} {
        lappend rows $row
    }
    return [lmap row $rows {
        if {[dict exists $row samples] || [dict exists $row stretch]
                || ![string match response.* [dict get $row figure]]} {
            continue
        }
        set row
    }]
}
set rows [rows $limits]

# switch thresholds of the crossings, from the characterisation's deck of
# the switch finger.  We run that deck alone, because rhisp characterise stops
# at ss_cold, where the PMOS finger conducts too little to pass its own check.
set sizing [::rhisp::sizing::read views/sky130/npath4.sizing.tcl]
set label [::rhisp::characterise::label sky130 nfet]
set folders [list]
foreach corner $crossings {
    set folder [file join $work threshold [dict get $corner name]]
    ::rhisp::ngspice::prepare $folder [::rhisp::characterise::deck nfet sky130 $corner $sizing]
    lappend folders $folder
}
::rhisp::ngspice::simulate $folders 3
set devices [::rhisp::devices::read views/sky130/devices.tcl]
foreach corner $crossings {
    set name [dict get $corner name]
    set finger [::rhisp::characterise::figures nfet $name/$label \
        [file join $work threshold $name results.txt] $corner $sizing]
    dict set devices $name $label conductance_w [dict get $finger conductance_w]
    dict set devices $name $label ron_w [dict get $finger ron_w]
}

# one signoff sim for every corner, three ngspice runs at a time.  It exits 1
# while the rejection rows stay open, so only a run without figures fails.
catch {exec signoff sim $config response --corner [join $names ,] --samples 0 -j 3 \
    --out $work/sim >$work/sim.log 2>@1}

# figures of each run, and the gap through the corner's switch threshold
set results [dict create]
foreach name $names {
    set folder [file join $work sim spec response $name]
    set figures [dict create]
    if {[file isfile $folder/post.log]} {
        foreach line [split [slurp $folder/post.log] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
                dict set figures $key $value
            }
        }
    }
    if {![dict exists $figures loss_db]} {
        dict set results $name failed
        continue
    }
    set threshold [::rhisp::phases::threshold $devices $name]
    set gap [::rhisp::response::least_gap [::rhisp::response::gates $folder/gates.wave] $threshold]
    dict set figures threshold_v $threshold
    dict set figures switch_ohm [expr {[dict get $devices $name $label ron_w] \
        / ([dict get $sizing fingers] * [dict get $sizing finger_w])}]
    dict set figures threshold_gap_ps [expr {$gap eq "nan" ? "nan" : 1e12 * $gap}]
    regexp -line {^level \S+ (\S+)} [slurp $folder/response.dat] -> level
    dict set figures rf_v $level
    dict set results $name $figures
}

proc cell {figures key format} {
    if {![dict exists $figures $key] || [dict get $figures $key] eq "nan"} {
        return nan
    }
    return [format $format [dict get $figures $key]]
}

# corners and figures
set lines [list "# written by runs/crossings/crossings.tcl: the response bench of the extracted npath4 through signoff sim, at the specification's corners and at the crossings of its ranges"]
lappend lines "# gap_ps: least gap at half the supply; vt_V, vt_gap_ps: the switch threshold (1 % of the on conductance) and the least gap through it; ron_ohm: the 30 um switch with its gate at the supply"
lappend lines ""
set layout "%-20s %-4s %5s %5s %-9s %8s %8s %7s %7s %7s %8s %7s %7s %9s %7s %8s %7s"
lappend lines [format $layout corner proc temp vdd res_cap loss_dB bw_MHz peak_% rej+40 rej-40 power_mW gap_ps vt_V vt_gap_ps ron_ohm fit_dB rf_V]
foreach corner $corners {
    set name [dict get $corner name]
    set rescap nominal
    if {[dict exists $corner res]} {
        set rescap [dict get $corner res]/[dict get $corner cap]
    }
    set head [list $name [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] $rescap]
    set figures [dict get $results $name]
    if {$figures eq "failed"} {
        lappend lines [format "%-20s %-4s %5s %5s %-9s %s" {*}$head "run failed, see $work/sim/spec/response/$name"]
        continue
    }
    lappend lines [format $layout {*}$head \
        [cell $figures loss_db %.4f] [cell $figures bw_mhz %.3f] [cell $figures peak_offset_pct %+.3f] \
        [cell $figures rejection_p40_db %.3f] [cell $figures rejection_m40_db %.3f] \
        [cell $figures lo_power_mw %.4f] [cell $figures gap_ps %.1f] [cell $figures threshold_v %.3f] \
        [cell $figures threshold_gap_ps %.1f] [cell $figures switch_ohm %.1f] \
        [cell $figures fit_error_db %.4f] [cell $figures rf_v %.4f]]
}

# each row at each corner: its margin to the nearer limit, negative where it
# fails, and its thinnest margin over the corners
lappend lines ""
lappend lines "# margin of each row to its nearer limit, in the row's unit; negative fails"
set layout "%-20s [join [lrepeat [llength $rows] %11s]]"
lappend lines [format $layout corner {*}[lmap row $rows {dict get $row name}]]
set least [dict create]
foreach name $names {
    set figures [dict get $results $name]
    set margins [list]
    foreach row $rows {
        set key [lindex [split [dict get $row figure] .] 1]
        if {$figures eq "failed" || ![dict exists $figures $key]} {
            lappend margins "n/a"
            continue
        }
        set value [dict get $figures $key]
        if {$value eq "nan"} {
            lappend margins nan
            continue
        }
        set margin ""
        if {[dict exists $row min]} {
            set margin [expr {$value - [dict get $row min]}]
        }
        if {[dict exists $row max]} {
            set above [expr {[dict get $row max] - $value}]
            set margin [expr {$margin eq "" ? $above : min($margin, $above)}]
        }
        lappend margins [format %+.3f $margin]
        set row_name [dict get $row name]
        if {![dict exists $least $row_name] || $margin < [lindex [dict get $least $row_name] 0]} {
            dict set least $row_name [list $margin $name]
        }
    }
    lappend lines [format $layout $name {*}$margins]
}
lappend lines ""
lappend lines "# thinnest margin of each row"
dict for {row_name entry} $least {
    lassign $entry margin name
    lappend lines [format "%-20s %+9.3f  at %s" $row_name $margin $name]
}
lappend lines ""
lappend lines "# n/a: no figure, because the post is given no corner and prints no prediction"

# the rows as signoff sim judged them
lappend lines ""
lappend lines "# signoff sim"
foreach line [split [slurp $work/sim.log] \n] {
    if {[string match "row *" $line]} {
        lappend lines [regsub {(not measured: \d+ of \d+ runs gave no value).*} $line {\1}]
    }
}

spit [file join $here crossings.txt] [join $lines \n]\n
puts [join $lines \n]

set failed [dict keys [dict filter $results value failed]]
if {[llength $failed]} {
    puts stderr "no figures at [join $failed {, }]"
    exit 1
}
