# Figures of the response bench, from the tone table and the gate record that its deck writes
#
# The table gives each tone's amplitude at rf and at the open-circuit source.
# Loss, bandwidth and peak come from a least-squares fit over the tones inside
# the rejection offset, whose width is free, so it follows the circuit, and
# which can lean with the skewed response.  The two rejection tones are read
# as they stand.

namespace eval ::rhisp::response {
    # Source amplitude read back from the DFT, relative to the bench's
    variable coherence 0.01

    # Largest departure of rf's mean and of the source's mean from the DC
    # level that the bench sets, in volts
    variable level_limit 0.005

    # Largest miss of the fit at a tone, in dB, for the fit to stand.  The
    # extracted core stays under 0.003 dB, the open-bank fault included.
    variable fit_limit 0.02

    # Largest rise of the fitted peak over the highest tone, in dB
    variable peak_limit 3.0
}

proc ::rhisp::response::fail {path message} {
    error "$path: $message" {} {RHISP INPUT}
}

proc ::rhisp::response::number {path number text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        fail $path "line $number: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Tone table -> dict with gaps (seconds, by path), gains (offset in MHz and
# gain in dB, lowest offset first) and the LO power drawn from vdd (watts).
# Every expected tone must be there once.  A table that the time-stepping
# model writes (from model) keeps its own step and holds no power line,
# because the model has no LO generator.
proc ::rhisp::response::read {path {offsets ""} {from bench}} {
    variable coherence
    variable level_limit
    if {![file isfile $path]} {
        fail $path "no tone table (the deck did not finish)"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set f_lo [::rhisp::bench::setting f_lo]
    set expected [::rhisp::bench::tones $offsets]
    set window ""
    set points ""
    set level ""
    set power ""
    set gaps [dict create]
    set amplitudes [dict create]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0]/[llength $words] {
            window/4 {
                if {$window ne ""} {fail $path "line $number: a second window"}
                foreach word [lrange $words 1 end] {
                    lappend window [number $path $number $word]
                }
            }
            points/2 {
                if {$points ne ""} {fail $path "line $number: a second point count"}
                set points [number $path $number [lindex $words 1]]
            }
            level/4 {
                if {$level ne ""} {fail $path "line $number: a second level"}
                foreach word [lrange $words 1 end] {
                    lappend level [number $path $number $word]
                }
            }
            power/2 {
                if {$power ne ""} {fail $path "line $number: a second power"}
                set power [number $path $number [lindex $words 1]]
            }
            gap/3 {
                set index [lindex $words 1]
                if {![string is digit -strict $index] || [dict exists $gaps $index]} {
                    fail $path "line $number: gap '$index' is not a new path number"
                }
                dict set gaps $index [number $path $number [lindex $words 2]]
            }
            tone/4 {
                lassign [lrange $words 1 end] frequency node open
                set frequency [format %.6g [number $path $number $frequency]]
                if {$frequency ni $expected || [dict exists $amplitudes $frequency]} {
                    fail $path "line $number: tone $frequency Hz is not expected here"
                }
                dict set amplitudes $frequency [list [number $path $number $node] [number $path $number $open]]
            }
            default {
                fail $path "line $number is not understood: '$line'"
            }
        }
    }

    # The window must be the bench's and whole
    # A core driven by the bench's own phases draws no LO power of its own
    if {$from ni {bench core model}} {
        error "a tone table comes from the bench, the core's bench or the model, not '$from'"
    }
    set supplied [expr {$from eq "bench"}]
    if {$window eq ""} {
        fail $path "no window line"
    }
    set bench [list [::rhisp::bench::setting settle] \
        [expr {[::rhisp::bench::setting settle] + [::rhisp::bench::setting window]}] \
        [expr {$from ne "model" ? [::rhisp::bench::setting step] : [lindex $window 2]}]]
    foreach value $window want $bench {
        if {abs($value - $want) > 1e-6 * $want} {
            fail $path "window [join $window] is not the bench's [join $bench]"
        }
    }
    set want [expr {round(([lindex $bench 1] - [lindex $bench 0]) / [lindex $bench 2]) + 1}]
    if {$points eq "" || $points != $want} {
        fail $path "the window holds [expr {$points eq "" ? "no" : int($points)}] points, not $want: the run was cut short"
    }
    if {$level eq ""} {
        fail $path "no level line"
    }
    lassign $level want node open
    foreach {name value} [list "the source" $open rf $node] {
        if {abs($value - $want) > $level_limit} {
            fail $path "$name sits at [format %.4f $value] V over the window, not at the bench's [format %.4f $want] V"
        }
    }
    if {$supplied && $power eq ""} {
        fail $path "no power line"
    }
    if {!$supplied && $power ne ""} {
        fail $path "a power line in a table without an LO generator"
    }

    # Power flows out of vdd into the block, so a reading of zero or less
    # means a sign or a probe gone wrong, never a block that needs no drive
    if {$supplied && !($power > 0.0)} {
        fail $path "the block draws [format %g $power] W from vdd, where it must draw power"
    }
    foreach index [::rhisp::numeric::range 4] {
        if {![dict exists $gaps $index]} {
            fail $path "no gap for path $index"
        }
    }
    if {[dict size $gaps] != 4} {
        fail $path "gaps for [dict size $gaps] paths, not 4"
    }

    set gains [list]
    set amplitude [::rhisp::bench::setting amplitude]
    foreach frequency $expected {
        if {![dict exists $amplitudes $frequency]} {
            fail $path "tone $frequency Hz is missing"
        }
        lassign [dict get $amplitudes $frequency] node open
        if {abs($open / $amplitude - 1.0) > $coherence} {
            fail $path "the source reads $open V at $frequency Hz, not $amplitude V: the window is not coherent"
        }
        if {$node <= 0.0} {
            fail $path "tone $frequency Hz has no amplitude at rf"
        }
        lappend gains [expr {round(($frequency - $f_lo) / 1e4) / 100.0}] [expr {20.0 * log10($node / $open)}]
    }
    set data [dict create gaps [lmap index [lsort -integer [dict keys $gaps]] {dict get $gaps $index}] gains $gains]
    if {$supplied} {
        dict set data power $power
    }
    return $data
}

# Least squares for 1/|H|^2 = (p0 + p1 x + p2 x^2) / (1 + q1 x + q2 x^2),
# with x the offset in units of 10 MHz.  This is the magnitude of a one-pole
# band-pass over a floor, with centre, width, gain, floor and lean all free.
# Multiplied out it is linear in the five coefficients.  Each equation is
# weighted by 1/|H|^2 at its tone, so the residuals are relative to their
# points where the denominator stays near one, as it does on the core.  Returns p0 p1 p2 q1 q2, or "" when the tones
# cannot decide them (a flat response).
proc ::rhisp::response::fit {gains} {
    set size 5
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach {offset gain} $gains {
        set x [expr {$offset / 10.0}]
        set value [expr {pow(10.0, -$gain / 10.0)}]
        set weight [expr {1.0 / ($value * $value)}]
        set terms [list 1.0 $x [expr {$x * $x}] [expr {-$x * $value}] [expr {-$x * $x * $value}]]
        foreach row [::rhisp::numeric::range $size] {
            set term [lindex $terms $row]
            lset vector $row [expr {[lindex $vector $row] + $weight * $term * $value}]
            foreach column [::rhisp::numeric::range $size] {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $weight * $term * [lindex $terms $column]}]
            }
        }
    }
    return [::rhisp::numeric::solve $matrix $vector]
}

# 1/|H|^2 of the fit at x, or "" where its denominator is not positive
proc ::rhisp::response::shape {coefficients x} {
    lassign $coefficients p0 p1 p2 q1 q2
    set denominator [expr {1.0 + $x * ($q1 + $x * $q2)}]
    if {$denominator <= 0.0} {
        return ""
    }
    return [expr {($p0 + $x * ($p1 + $x * $p2)) / $denominator}]
}

# Samples of the fit across low..high, or "" if it has a pole or goes
# negative there
proc ::rhisp::response::samples {coefficients low high count} {
    set values [list]
    for {set step 0} {$step <= $count} {incr step} {
        set value [shape $coefficients [expr {$low + ($high - $low) * $step / double($count)}]]
        if {$value eq "" || $value <= 0.0} {
            return ""
        }
        lappend values $value
    }
    return $values
}

# Where the fit has its lowest 1/|H|^2 inside low..high, from its samples
# there, or "" if it has none.  A lowest point at an end of the span is no
# peak.
proc ::rhisp::response::minimum {coefficients low high values} {
    set count [expr {[llength $values] - 1}]
    set best 0
    foreach value $values index [::rhisp::numeric::range [llength $values]] {
        if {$value < [lindex $values $best]} {
            set best $index
        }
    }
    if {$best == 0 || $best == $count} {
        return ""
    }

    # Golden-section search between the neighbouring samples
    set step [expr {($high - $low) / double($count)}]
    set a [expr {$low + ($best - 1) * $step}]
    set b [expr {$low + ($best + 1) * $step}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 60} {incr i} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[shape $coefficients $c] < [shape $coefficients $d]} {
            set b $d
        } else {
            set a $c
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# Where the fit first climbs to target going from start towards stop, or ""
# if it does not get there.  A fine scan finds the first crossing and
# bisection places it.
proc ::rhisp::response::crossing {coefficients start stop target} {
    set steps 2000
    set previous $start
    for {set step 1} {$step <= $steps} {incr step} {
        set x [expr {$start + ($stop - $start) * $step / double($steps)}]
        if {[shape $coefficients $x] >= $target} {
            set low $previous
            set high $x
            for {set i 0} {$i < 60} {incr i} {
                set middle [expr {($low + $high) / 2.0}]
                if {[shape $coefficients $middle] >= $target} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            return [expr {($low + $high) / 2.0}]
        }
        set previous $x
    }
    return ""
}

# Gain in dB at offset zero from the nearest tone on each side, straight
# line between them
proc ::rhisp::response::nearest {gains} {
    set below ""
    set above ""
    foreach {offset gain} $gains {
        if {$offset < 0} {
            set below [list $offset $gain]
        } elseif {$above eq ""} {
            set above [list $offset $gain]
        }
    }
    if {$below eq "" || $above eq ""} {
        error "no tone on one side of f_LO" {} {RHISP INPUT}
    }
    lassign $below x0 g0
    lassign $above x1 g1
    return [expr {$g0 + ($g1 - $g0) * (0.0 - $x0) / ($x1 - $x0)}]
}

# dict of figures, with nan where the response has no peak
proc ::rhisp::response::figures {data} {
    set rejection [expr {[::rhisp::bench::setting rejection] / 1e6}]
    set f_lo [::rhisp::bench::setting f_lo]
    set band [list]
    set sides [dict create]
    foreach {offset gain} [dict get $data gains] {
        if {abs($offset) < $rejection - 1e-9} {
            lappend band $offset $gain
        } elseif {abs(abs($offset) - $rejection) < 1e-9} {
            dict set sides [expr {$offset > 0 ? "plus" : "minus"}] $gain
        }
    }

    # The fit stands where it is positive across the span of the tones and
    # misses none of them by more than fit_limit.  Its lowest point inside the
    # span is the peak, unless it rises more than peak_limit over the highest
    # tone, which no tone would then support.  The bandwidth also needs both
    # -3 dB points inside the span.
    variable fit_limit
    variable peak_limit
    set low [expr {[lindex $band 0] / 10.0}]
    set high [expr {[lindex $band end-1] / 10.0}]
    set error nan
    set state flat
    set coefficients [fit $band]
    if {$coefficients ne ""} {
        set state refused
        set values [samples $coefficients $low $high 4000]
        if {$values ne ""} {
            set error 0.0
            foreach {offset gain} $band {
                set miss [expr {abs(-10.0 * log10([shape $coefficients [expr {$offset / 10.0}]]) - $gain)}]
                set error [expr {max($error, $miss)}]
            }
            if {$error <= $fit_limit} {
                set state flat
                set centre [minimum $coefficients $low $high $values]
                if {$centre ne ""} {
                    set state peak
                    set top [expr {-10.0 * log10([shape $coefficients $centre])}]
                    set highest [tcl::mathfunc::max {*}[lmap {offset gain} $band {set gain}]]
                    if {$top - $highest > $peak_limit} {
                        set state refused
                    }
                }
            }
        }
    }

    # A response with no peak, or one so flat that the fit is singular,
    # takes its loss from a straight line between the nearest tones.  A
    # refused fit leaves the loss unknown.
    set bandwidth nan
    set peak nan
    switch -- $state {
        flat {
            set at_lo [nearest $band]
        }
        refused {
            set at_lo nan
        }
        peak {
            set peak [expr {100.0 * $centre * 10e6 / $f_lo}]
            set at_lo [expr {-10.0 * log10([shape $coefficients 0.0])}]
            set target [expr {[shape $coefficients $centre] * pow(10.0, 0.3)}]
            set lower [crossing $coefficients $centre $low $target]
            set upper [crossing $coefficients $centre $high $target]
            if {$lower ne "" && $upper ne ""} {
                set bandwidth [expr {10.0 * ($upper - $lower)}]
            }
        }
    }

    # A side is missing only where the caller asked for a tone set without it
    foreach side {plus minus} {
        set $side nan
        if {[dict exists $sides $side] && $at_lo ne "nan"} {
            set $side [expr {$at_lo - [dict get $sides $side]}]
        }
    }
    set smaller nan
    if {$plus ne "nan" && $minus ne "nan"} {
        set smaller [expr {min($plus, $minus)}]
    }
    set figures [dict create \
        loss_db [expr {$at_lo eq "nan" ? "nan" : -$at_lo}] \
        bw_mhz $bandwidth \
        peak_offset_pct $peak \
        rejection_db $smaller \
        rejection_p40_db $plus \
        rejection_m40_db $minus \
        fit_error_db $error \
        gap_ps [expr {1e12 * [tcl::mathfunc::min {*}[dict get $data gaps]]}]]
    if {[dict exists $data power]} {
        dict set figures lo_power_mw [expr {1e3 * [dict get $data power]}]
    }
    return $figures
}

# Gate waveforms that the deck writes beside its tone table -> dict of the
# times and one column a gate.  The record must end with the run and span
# the bench's gate_periods.
proc ::rhisp::response::gates {path} {
    if {![file isfile $path]} {
        fail $path "no gate record (the deck did not finish)"
    }
    set channel [open $path]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set want [list time {*}[lmap index [::rhisp::numeric::range 4] {string cat lo $index}]]
    if {$names ne $want} {
        fail $path "the columns are '[join $names]', not '[join $want]'"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            fail $path "line $number has [llength $words] fields, not [llength $names]"
        }
        foreach word $words index [::rhisp::numeric::range [llength $words]] {
            lset columns $index end+1 [number $path $number $word]
        }
        if {$number > 2 && [lindex $columns 0 end] <= [lindex $columns 0 end-1]} {
            fail $path "line $number: time does not advance"
        }
    }

    set period [expr {1.0 / [::rhisp::bench::setting f_lo]}]
    set stop [expr {[::rhisp::bench::setting settle] + [::rhisp::bench::setting window]}]
    set span [expr {[::rhisp::bench::setting gate_periods] * $period}]
    set times [lindex $columns 0]
    set step [::rhisp::bench::setting step]
    if {[llength $times] < 2 || abs([lindex $times end] - $stop) > 0.01 * $step
            || abs([lindex $times end] - [lindex $times 0] - $span) > 0.01 * $step} {
        fail $path "the record does not span the last [format %g $span] s of the run"
    }
    return [dict create path $path period $period time $times lo [lrange $columns 1 end]]
}

# Least gap in seconds from a gate's fall through level to the next gate's
# rise, over every pulse of the record but the last period's.  The next gate's
# rise is its first after the pulse began, so phases that overlap by more
# than half a period still read as an overlap.  nan if some gate does not
# cross the level in the record.
proc ::rhisp::response::least_gap {record level} {
    set period [dict get $record period]
    set times [dict get $record time]
    set last [expr {[lindex $times end] - $period}]
    set edges [lmap values [dict get $record lo] {::rhisp::phases::crossings $times $values $level}]
    set gates [llength $edges]
    set least ""
    foreach gate [::rhisp::numeric::range $gates] {
        lassign [lindex $edges $gate] rises falls
        set next_rises [lindex $edges [expr {($gate + 1) % $gates}] 0]
        foreach rise $rises {
            if {$rise >= $last} {
                break
            }
            set fall [first_after $falls $rise]
            set next [first_after $next_rises $rise]
            if {$fall eq "" || $next eq ""} {
                return nan
            }
            set gap [expr {$next - $fall}]
            if {$least eq "" || $gap < $least} {
                set least $gap
            }
        }
    }
    if {$least eq ""} {
        return nan
    }
    return $least
}

proc ::rhisp::response::first_after {times time} {
    foreach candidate $times {
        if {$candidate > $time} {
            return $candidate
        }
    }
    return ""
}

# Figures of one response run from its tone table, and for a corner (not
# "" or none) the least gap at the switch threshold from the gate record
# beside it and, where a prediction file is given, the differences from
# the prediction for the corner
proc ::rhisp::response::measure {data sizing_path corner devices_path {prediction_path ""}} {
    set drive [::rhisp::sizing::drive [::rhisp::sizing::read $sizing_path]]
    set from [expr {$drive eq "bench" ? "core" : "bench"}]
    set figures [figures [read $data "" $from]]
    if {$corner in {"" none}} {
        return $figures
    }
    set devices [::rhisp::devices::read $devices_path]
    set threshold [::rhisp::phases::threshold $devices $corner]
    set record [gates [file join [file dirname $data] gates.wave]]
    set gap [least_gap $record $threshold]
    dict set figures threshold_gap_ps [if {$gap eq "nan"} {list nan} {expr {1e12 * $gap}}]
    if {$prediction_path eq ""} {
        return $figures
    }
    set prediction [::rhisp::prediction::read $prediction_path]
    if {![dict exists $prediction $corner]} {
        error "$prediction_path: no prediction for corner '$corner'" {} {RHISP INPUT}
    }
    return [dict merge $figures [::rhisp::prediction::errors $figures [dict get $prediction $corner]]]
}

# Lines "name = number" for signoff
proc ::rhisp::response::report {figures} {
    set lines [list]
    dict for {name value} $figures {
        if {$value eq "nan"} {
            lappend lines "$name = nan"
        } else {
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    return [join $lines \n]\n
}
