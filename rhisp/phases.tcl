# Phase bench of the LO generator: gaps, widths, duty and supply power from the deck's waveforms

namespace eval ::rhisp::phases {
    # Largest miss of the window from a whole number of periods, as a
    # fraction of a period, to allow for the rounding of the echoed times
    variable whole 1e-4

    # The divider's start node must sit this close to a rail at t = 0, as a
    # fraction of the supply.  A start left to rounding sits near mid-rail.
    variable rail 0.1
}

proc ::rhisp::phases::fail {path message} {
    error "$path: $message" {} {RHISP INPUT}
}

proc ::rhisp::phases::number {path where text} {
    if {![::rhisp::numeric::number? $text]} {
        fail $path "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc ::rhisp::phases::slurp {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Gate voltage where the switch finger passes 1 % of its conductance at the
# supply, in a straight line on log(conductance) between the table's points
proc ::rhisp::phases::threshold {devices corner} {
    set label ""
    foreach kit [::rhisp::kits::names] {
        if {[dict exists $devices $corner [::rhisp::kits::get $kit switch] conductance_w]} {
            set label [::rhisp::kits::get $kit switch]
        }
    }
    if {$label eq ""} {
        error "the devices hold no corner '$corner' with a switch conductance table" {} {RHISP INPUT}
    }
    set table [dict get $devices $corner $label conductance_w]
    if {[llength $table] < 4 || [llength $table] % 2} {
        error "corner $corner: $label conductance_w is not a list of gate voltages and conductances" {} {RHISP INPUT}
    }
    foreach value $table {
        if {![::rhisp::numeric::number? $value]} {
            error "corner $corner: $label conductance_w holds '$value'" {} {RHISP INPUT}
        }
    }

    set target [expr {0.01 * [lindex $table end]}]
    foreach {gate value} $table {next_gate next} [lrange $table 2 end] {
        if {$next_gate ne "" && $value > 0.0 && $value < $target && $target <= $next} {
            return [expr {$gate + ($next_gate - $gate) * log($target / $value) / log($next / $value)}]
        }
    }
    error "corner $corner: 1 % of the $label conductance at the supply ($target S/um) is not inside its table" {} {RHISP INPUT}
}

# Run folder -> dict of the period, the window, the start level and the columns
proc ::rhisp::phases::read {folder} {
    variable whole
    variable rail

    # period, window and start level
    set path [file join $folder phases.dat]
    if {![file isfile $path]} {
        fail $path "no such file (the deck did not finish)"
    }
    set settings [dict create]
    set number 0
    foreach line [split [string trimright [slurp $path] \n] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {!([llength $words] == 2 && $key in {period start}) && !([llength $words] == 3 && $key eq "window")} {
            fail $path "line $number is not understood: '$line'"
        }
        if {[dict exists $settings $key]} {
            fail $path "line $number: a second $key"
        }
        dict set settings $key [lmap word [lrange $words 1 end] {number $path "line $number" $word}]
    }
    foreach key {period window start} {
        if {![dict exists $settings $key]} {
            fail $path "no $key line"
        }
    }
    set period [dict get $settings period]
    lassign [dict get $settings window] start stop
    if {$period <= 0.0 || $stop <= $start} {
        fail $path "period [format %g $period] s and window [format %g $start] to [format %g $stop] s make no measurement"
    }
    set periods [expr {($stop - $start) / $period}]
    if {abs($periods - round($periods)) > $whole || round($periods) < 2} {
        fail $path "the window holds [format %.6g $periods] periods, not a whole number of at least 2"
    }

    # columns
    set path [file join $folder phases.wave]
    if {![file isfile $path]} {
        fail $path "no such file (the deck did not finish)"
    }
    set lines [split [string trimright [slurp $path] \n] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        fail $path "the first column is '[lindex $names 0]', not time"
    }
    foreach name {v(vdd) i(vsupply)} {
        if {$name ni $names} {
            fail $path "no column $name"
        }
    }
    if {[lrange $names end-1 end] ne {v(vdd) i(vsupply)}} {
        fail $path "the last columns are '[join [lrange $names end-1 end]]', not v(vdd) and i(vsupply)"
    }
    foreach name [lrange $names 1 end-2] index [::rhisp::numeric::range [expr {[llength $names] - 3}]] {
        if {$name ne "v(xdut.lo$index)"} {
            fail $path "column [expr {$index + 2}] is '$name', not v(xdut.lo$index)"
        }
    }
    if {[llength $names] < 5} {
        fail $path "a phase bench needs at least 2 gates, not [expr {[llength $names] - 3}]"
    }
    set columns [lrepeat [llength $names] {}]
    set fields [llength $names]
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $fields} {
            fail $path "line $number has [llength $words] fields, not $fields"
        }
        set values [lmap word $words {number $path "line $number" $word}]
        if {[lindex $values 0] < $last} {
            fail $path "line $number: time steps back to [format %g [lindex $values 0]] s"
        }
        set last [lindex $values 0]
        foreach value $values index [::rhisp::numeric::range $fields] {
            lset columns $index end+1 $value
        }
    }

    set times [lindex $columns 0]
    if {[llength $times] < 2 || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        fail $path "the window [format %g $start] to [format %g $stop] s does not lie inside the data's [llength $times] samples"
    }

    # start state
    set level [dict get $settings start]
    set supply [lindex $columns end-1 0]
    if {$supply <= 0.0} {
        fail $path "the supply starts at [format %.3f $supply] V, where no initial condition can set the divider's state"
    }
    if {min(abs($level), abs($supply - $level)) > $rail * $supply} {
        fail [file join $folder phases.dat] "the divider's start node sits at [format %.3f $level] V at t = 0, on neither rail of [format %.3f $supply] V, so its initial condition did not hold"
    }
    return [dict create path $path period $period start $start stop $stop periods [expr {round($periods)}] \
        start_v $level time $times lo [lrange $columns 1 end-2] vdd [lindex $columns end-1] current [lindex $columns end]]
}

# Rising and falling times of a column through level, between samples
proc ::rhisp::phases::crossings {times values level} {
    set rising [list]
    set falling [list]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend rising [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        } elseif {$v0 >= $level && $v1 < $level} {
            lappend falling [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [list $rising $falling]
}

# Samples inside start..stop, with the ends interpolated
proc ::rhisp::phases::clip {times values start stop} {
    set inside [list]
    foreach t0 [lrange $times 0 end-1] v0 [lrange $values 0 end-1] t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 < $start || $t0 > $stop || $t1 == $t0} {
            continue
        }
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        lappend inside $a [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}] \
            $b [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
    }
    return $inside
}

proc ::rhisp::phases::mean {times values start stop} {
    set sum 0.0
    foreach {a va b vb} [clip $times $values $start $stop] {
        set sum [expr {$sum + ($b - $a) * ($va + $vb) / 2.0}]
    }
    return [expr {$sum / ($stop - $start)}]
}

# Time a column spends at or above level inside start..stop
proc ::rhisp::phases::above {times values level start stop} {
    set sum 0.0
    foreach {a va b vb} [clip $times $values $start $stop] {
        if {$va >= $level && $vb >= $level} {
            set sum [expr {$sum + $b - $a}]
        } elseif {$va >= $level || $vb >= $level} {
            set high [expr {$va >= $level ? $va : $vb}]
            set low [expr {$va >= $level ? $vb : $va}]
            set sum [expr {$sum + ($b - $a) * ($high - $level) / ($high - $low)}]
        }
    }
    return $sum
}

# Times from start up to but not including stop
proc ::rhisp::phases::inside {times start stop} {
    set kept [list]
    foreach time $times {
        if {$time >= $start && $time < $stop} {
            lappend kept $time
        }
    }
    return $kept
}

proc ::rhisp::phases::figures {data threshold} {
    dict with data {}
    set gates [llength $lo]
    set supply [mean $time $vdd $start $stop]

    # one rise and one fall per period
    set edges [list]
    foreach values $lo gate [::rhisp::numeric::range $gates] {
        lassign [crossings $time $values $threshold] rising falling
        foreach {kind list} [list rises $rising falls $falling] {
            set count [llength [inside $list $start $stop]]
            if {$count != $periods} {
                fail $path "lo$gate $kind $count times in $periods periods"
            }
        }
        lappend edges [list $rising $falling]
    }

    # gaps, gate k-1 falling to gate k rising
    set gaps [list]
    foreach gate [::rhisp::numeric::range $gates] {
        set rising [lindex $edges $gate 0]
        set least ""
        foreach fall [inside [lindex $edges [expr {($gate - 1) % $gates}] 1] $start $stop] {
            set nearest [lindex $rising 0]
            foreach rise $rising {
                if {abs($rise - $fall) < abs($nearest - $fall)} {
                    set nearest $rise
                }
            }
            set gap [expr {$nearest - $fall}]

            # A fall near the end of the data can have its rise cut off, and
            # the nearest rise is then a period early.  Fail rather than read
            # that as an overlap.
            if {abs($gap) >= $period / 2.0} {
                fail $path "lo$gate has no rise within half a period of the fall of lo[expr {($gate - 1) % $gates}] at $fall s"
            }
            if {$least eq "" || $gap < $least} {
                set least $gap
            }
        }
        lappend gaps $least
    }
    set transition 0
    foreach gap $gaps index [::rhisp::numeric::range $gates] {
        if {$gap < [lindex $gaps $transition]} {
            set transition $index
        }
    }

    # widths above the threshold
    set widths [list]
    foreach gate [::rhisp::numeric::range $gates] {
        lassign [lindex $edges $gate] rising falling
        set sum 0.0
        foreach rise [inside $rising $start $stop] {
            set fall ""
            foreach candidate $falling {
                if {$candidate > $rise} {
                    set fall $candidate
                    break
                }
            }
            if {$fall eq ""} {
                fail $path "lo$gate does not fall after its rise at $rise s"
            }
            set sum [expr {$sum + $fall - $rise}]
        }
        lappend widths [expr {$sum / $periods}]
    }

    # duty at half supply
    set duties [lmap values $lo {
        expr {100.0 * [above $time $values [expr {$supply / 2.0}] $start $stop] / ($stop - $start)}
    }]
    set worst [tcl::mathfunc::max {*}[lmap duty $duties {expr {abs($duty - 100.0 / $gates)}}]]

    set powers [lmap voltage $vdd amperes $current {expr {-$voltage * $amperes}}]
    return [dict create \
        threshold_v $threshold \
        supply_v $supply \
        gap_ps [expr {1e12 * [lindex $gaps $transition]}] \
        gap_transition $transition \
        gaps_ps [lmap gap $gaps {expr {1e12 * $gap}}] \
        widths_ps [lmap width $widths {expr {1e12 * $width}}] \
        duties_pct $duties \
        duty_error_pct $worst \
        lo_power_mw [expr {1e3 * [mean $time $powers $start $stop]}]]
}

# Lines "name = number" in a fixed order
proc ::rhisp::phases::report {figures} {
    set lines [list [format "threshold_v = %.3f" [dict get $figures threshold_v]]]
    lappend lines [format "gap_ps = %.3f" [dict get $figures gap_ps]]
    set gates [llength [dict get $figures gaps_ps]]
    foreach key {gap width} {
        foreach index [::rhisp::numeric::range $gates] {
            lappend lines [format "%s%d_ps = %.3f" $key $index [lindex [dict get $figures ${key}s_ps] $index]]
        }
    }
    lappend lines [format "duty_error_pct = %.3f" [dict get $figures duty_error_pct]]
    lappend lines [format "lo_power_mw = %.4f" [dict get $figures lo_power_mw]]
    return [join $lines \n]\n
}
