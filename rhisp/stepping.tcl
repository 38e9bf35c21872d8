# Time-stepping model of npath4 with ideal switches

namespace eval ::rhisp::stepping {
    # Grid tolerance in steps or periods, as in the bench's own check
    variable tolerance 1e-6

    # Longest run in steps, settling included.  The run keeps every step's
    # node voltage, and takes about 0.6 s and 6 MB for each 100,000 steps.
    variable longest 2000000

    # Parameters without a default
    variable required {switch_r banks}

    # Default time step.  The bench phases' 20 ps half gap must fall on the
    # grid, so the model keeps a step of its own, finer than the bench's.
    variable model_step 5e-12
}

proc ::rhisp::stepping::fail {message} {
    error "stepping: $message" {} {RHISP INPUT}
}

proc ::rhisp::stepping::number {name text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        fail "$name '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Steps in a time that must lie on the grid
proc ::rhisp::stepping::count {time step what} {
    variable tolerance
    set ratio [expr {$time / $step}]
    if {abs($ratio - round($ratio)) > $tolerance} {
        fail "$what ([format %g $time] s) is off the grid of [format %g $step] s steps"
    }
    return [expr {round($ratio)}]
}

# Periods of a frequency in the window, which must be whole
proc ::rhisp::stepping::whole {frequency window what} {
    variable tolerance
    set cycles [expr {$frequency * $window}]
    if {abs($cycles - round($cycles)) > $tolerance} {
        fail "$what ([format %g $frequency] Hz) has no whole number of periods in the window"
    }
    return [expr {round($cycles)}]
}

# Parameters with defaults, checked, and the grid counts that the run needs
proc ::rhisp::stepping::prepare {parameters tones} {
    variable required
    variable model_step
    if {[catch {dict size $parameters}]} {
        fail "the parameters are not a dict"
    }
    set defaults [dict create \
        source [::rhisp::bench::setting source] node_c 0 f_lo [::rhisp::bench::setting f_lo] gap 0 \
        amplitude [::rhisp::bench::setting amplitude] settle [::rhisp::bench::setting settle] \
        window [::rhisp::bench::setting window] step $model_step read {}]
    foreach key [dict keys $parameters] {
        if {![dict exists $defaults $key] && $key ni $required} {
            fail "unknown parameter '$key'"
        }
    }
    foreach key $required {
        if {![dict exists $parameters $key]} {
            fail "parameter '$key' is missing"
        }
    }
    set run [dict merge $defaults $parameters]

    foreach key {source switch_r node_c f_lo gap amplitude settle window step} {
        dict set run $key [number $key [dict get $run $key]]
    }
    foreach key {source switch_r f_lo amplitude window step} {
        if {[dict get $run $key] <= 0} {
            fail "$key must be positive, not [dict get $run $key]"
        }
    }
    foreach key {node_c settle} {
        if {[dict get $run $key] < 0} {
            fail "$key must not be negative, not [dict get $run $key]"
        }
    }
    set banks [dict get $run banks]
    if {[catch {llength $banks} size] || $size != 4} {
        fail "four banks are needed, not '$banks'"
    }
    dict set run banks [lmap bank $banks {
        set bank [number bank $bank]
        if {$bank <= 0} {
            fail "a bank must be positive, not $bank"
        }
        set bank
    }]

    # The window and the switch instants on the step grid
    variable longest
    dict with run {}
    set period [expr {1.0 / $f_lo}]
    dict set run steps_period [count $period $step "the LO period"]
    dict set run steps_settle [count $settle $step "the settling time"]
    dict set run steps_window [count $window $step "the window"]
    set total [expr {[dict get $run steps_settle] + [dict get $run steps_window]}]
    if {$total > $longest} {
        fail "the run needs $total steps, more than $longest"
    }
    whole $f_lo $window "f_LO"
    set starts [list]
    for {set path 0} {$path < 4} {incr path} {
        set close [expr {$path * $period / 4 + $gap / 2}]
        set open [expr {($path + 1) * $period / 4 - $gap / 2}]
        lappend starts [count $close $step "switch $path's closing"]
        count $open $step "switch $path's opening"
    }
    set closed [count [expr {$period / 4 - $gap}] $step "the switch window"]
    if {$closed <= 0 || $closed >= [dict get $run steps_period]} {
        fail "a gap of [format %g $gap] s leaves the switches always open or always closed"
    }
    dict set run starts $starts
    dict set run steps_closed $closed

    # Driven tones first, then the frequencies that are only read
    set driven [list]
    set frequencies [list]
    set cycles [list]
    set steps [dict get $run steps_window]
    foreach list [list $tones [dict get $run read]] kind {tone read} {
        if {[catch {llength $list}]} {
            fail "the ${kind}s are not a list"
        }
        foreach text $list {
            set frequency [number $kind $text]
            if {$frequency <= 0} {
                fail "$kind [format %g $frequency] Hz is not positive"
            }
            set count [whole $frequency $window $kind]
            if {$count in $cycles} {
                fail "$kind [format %g $frequency] Hz is given twice"
            }
            if {2 * $count >= $steps} {
                fail "$kind [format %g $frequency] Hz lies past half the step rate"
            }
            lappend frequencies $frequency
            lappend cycles $count
            lappend driven [expr {$kind eq "tone"}]
        }
    }
    if {[llength $tones] == 0} {
        fail "no tone is given"
    }
    dict set run frequencies $frequencies
    dict set run cycles $cycles
    dict set run driven $driven
    return $run
}

# Small dense matrices are lists of rows
proc ::rhisp::stepping::multiply {a b} {
    set size [llength $b]
    set columns [llength [lindex $b 0]]
    lmap row $a {
        set out [lrepeat $columns 0.0]
        foreach x $row inner [::rhisp::numeric::range $size] {
            if {$x == 0.0} continue
            set other [lindex $b $inner]
            set out [lmap value $out y $other {expr {$value + $x * $y}}]
        }
        set out
    }
}

# exp(M) by scaling and squaring with a Taylor series
proc ::rhisp::stepping::exponential {matrix} {
    set norm 0.0
    foreach row $matrix {
        set sum 0.0
        foreach value $row {
            set sum [expr {$sum + abs($value)}]
        }
        set norm [expr {max($norm, $sum)}]
    }
    set squarings [expr {$norm > 0.25 ? int(ceil(log($norm / 0.25) / log(2.0))) : 0}]
    set scale [expr {pow(2.0, -$squarings)}]
    set small [lmap row $matrix {lmap value $row {expr {$value * $scale}}}]
    set size [llength $matrix]
    set result [lmap i [::rhisp::numeric::range $size] {
        lmap j [::rhisp::numeric::range $size] {expr {$i == $j ? 1.0 : 0.0}}
    }]
    set term $result
    for {set order 1} {$order <= 16} {incr order} {
        set term [lmap row [multiply $term $small] {lmap value $row {expr {$value / $order}}}]
        set result [lmap row $result other $term {lmap x $row y $other {expr {$x + $y}}}]
    }
    for {set index 0} {$index < $squarings} {incr index} {
        set result [multiply $result $result]
    }
    return $result
}

# Update of one set of closed switches over one step: the states it moves,
# next = phi . states + first * u0 + last * u1, and the node's mean over
# the step, mean . states + mean_first * u0 + mean_last * u1
proc ::rhisp::stepping::update {run closed} {
    dict with run {}
    set states [list]
    set matrix [list]
    set input [list]
    set conductance [expr {1.0 / $source + [llength $closed] / $switch_r}]
    if {$node_c > 0} {
        lappend states node
        set row [list [expr {-$conductance / $node_c}]]
        foreach path $closed {
            lappend row [expr {1.0 / ($switch_r * $node_c)}]
        }
        lappend matrix $row
        lappend input [expr {1.0 / ($source * $node_c)}]
        foreach path $closed index [::rhisp::numeric::range [llength $closed]] {
            set bank [lindex $banks $path]
            set row [lrepeat [expr {[llength $closed] + 1}] 0.0]
            lset row 0 [expr {1.0 / ($switch_r * $bank)}]
            lset row [expr {$index + 1}] [expr {-1.0 / ($switch_r * $bank)}]
            lappend matrix $row
            lappend input 0.0
        }
        set feed 0.0
        set weights [list 1.0 {*}[lrepeat [llength $closed] 0.0]]
    } else {
        set feed [expr {1.0 / ($source * $conductance)}]
        set weight [expr {1.0 / ($switch_r * $conductance)}]
        set weights [lrepeat [llength $closed] $weight]
        foreach path $closed index [::rhisp::numeric::range [llength $closed]] {
            set bank [lindex $banks $path]
            set row [lrepeat [llength $closed] [expr {$weight / ($switch_r * $bank)}]]
            lset row $index [expr {($weight - 1.0) / ($switch_r * $bank)}]
            lappend matrix $row
            lappend input [expr {$feed / ($switch_r * $bank)}]
        }
    }
    foreach path $closed {
        lappend states bank$path
    }
    set size [llength $states]
    if {$size == 0} {
        return [dict create states {} phi {} first {} last {} mean {} mean_first 0.5 mean_last 0.5]
    }

    # In units of the step, the augmented state is the states, the source,
    # its rise over the step and the integral of the states, so that one
    # exponential gives both the update and the mean
    set augmented [list]
    foreach row $matrix value $input {
        lappend augmented [list {*}[lmap x $row {expr {$x * $step}}] [expr {$value * $step}] 0.0 {*}[lrepeat $size 0.0]]
    }
    lappend augmented [list {*}[lrepeat $size 0.0] 0.0 1.0 {*}[lrepeat $size 0.0]]
    lappend augmented [lrepeat [expr {2 * $size + 2}] 0.0]
    for {set index 0} {$index < $size} {incr index} {
        set row [lrepeat [expr {2 * $size + 2}] 0.0]
        lset row $index 1.0
        lappend augmented $row
    }
    set exponential [exponential $augmented]
    set phi [list]
    set first [list]
    set last [list]
    foreach row [lrange $exponential 0 $size-1] {
        lappend phi [lrange $row 0 $size-1]
        set ramp [lindex $row $size+1]
        lappend first [expr {[lindex $row $size] - $ramp}]
        lappend last $ramp
    }
    set mean [lrepeat $size 0.0]
    set mean_first [expr {0.5 * $feed}]
    set mean_last [expr {0.5 * $feed}]
    foreach row [lrange $exponential $size+2 end] weight $weights {
        set mean [lmap value $mean x [lrange $row 0 $size-1] {expr {$value + $weight * $x}}]
        set ramp [lindex $row $size+1]
        set mean_first [expr {$mean_first + $weight * ([lindex $row $size] - $ramp)}]
        set mean_last [expr {$mean_last + $weight * $ramp}]
    }
    return [dict create states $states phi $phi first $first last $last \
        mean $mean mean_first $mean_first mean_last $mean_last]
}

# Sum of coefficient * $variable terms, for generated code
proc ::rhisp::stepping::terms {pairs} {
    set parts [list]
    foreach {coefficient variable} $pairs {
        if {$coefficient != 0.0} {
            lappend parts "[format %.17g $coefficient]*\$$variable"
        }
    }
    if {[llength $parts] == 0} {
        return 0.0
    }
    return [join $parts " + "]
}

# Code of one step: the node's mean, then the new states
proc ::rhisp::stepping::advance {update} {
    set states [dict get $update states]
    set pairs [concat {*}[lmap coefficient [dict get $update mean] state $states {list $coefficient $state}]]
    set lines [list "lappend samples \[expr {[terms [list {*}$pairs \
        [dict get $update mean_first] u0 [dict get $update mean_last] u1]]}\]"]
    foreach state $states row [dict get $update phi] first [dict get $update first] last [dict get $update last] {
        set pairs [concat {*}[lmap coefficient $row other $states {list $coefficient $other}]]
        lappend lines "set next_$state \[expr {[terms [list {*}$pairs $first u0 $last u1]]}\]"
    }
    foreach state $states {
        lappend lines "set $state \$next_$state"
    }
    return [join $lines \n]
}

# One LO period as segments {closed steps}, from phase zero
proc ::rhisp::stepping::segments {run} {
    dict with run {}
    set segments [list]
    for {set index 0} {$index < $steps_period} {incr index} {
        set closed [list]
        foreach path {0 1 2 3} start $starts {
            if {($index - $start) % $steps_period < $steps_closed} {
                lappend closed $path
            }
        }
        if {[llength $segments] && [lindex $segments end 0] eq $closed} {
            lset segments end 1 [expr {[lindex $segments end 1] + 1}]
        } else {
            lappend segments [list $closed 1]
        }
    }
    return $segments
}

# Mean node voltage over every step from zero to total.  The switches stand
# still within a step and the source is a straight line across it, so each
# step is exact, and the loop is generated with the coefficients written in
# to keep it fast.  We keep the mean rather than the voltage at the grid
# point, because rf moves within a step where its time constant is shorter
# than the step, and jumps where it has no capacitance.
proc ::rhisp::stepping::integrate {run wave total} {
    set segments [segments $run]
    set updates [dict create]
    foreach segment $segments {
        set closed [lindex $segment 0]
        if {![dict exists $updates $closed]} {
            dict set updates $closed [update $run $closed]
        }
    }

    set body [list]
    lappend body "set node 0.0" "set bank0 0.0" "set bank1 0.0" "set bank2 0.0" "set bank3 0.0"
    lappend body "set samples \[list\]" "set g 0" "set u0 \[lindex \$wave 0\]"
    lappend body "while {\$g < \$total} {"
    foreach segment $segments {
        lassign $segment closed steps
        lappend body "set end \[expr {min(\$g + $steps, \$total)}\]"
        lappend body "while {\$g < \$end} {" "set u1 \[lindex \$wave \[incr g\]\]"
        lappend body [advance [dict get $updates $closed]] "set u0 \$u1" "}"
    }
    lappend body "}" "return \$samples"
    return [apply [list {wave total} [join $body \n]] $wave $total]
}

# Sums of v cos and v sin over the window at each frequency, for the node
# and the open-circuit source, as the bench's control script takes them
proc ::rhisp::stepping::transform {run samples opens cosines sines} {
    dict with run {}
    set body [list]
    foreach cycles_here $cycles index [::rhisp::numeric::range [llength $cycles]] {
        lappend body "set k$index [expr {($cycles_here * $steps_settle) % $steps_window}]"
        lappend body "set nc$index 0.0" "set ns$index 0.0" "set oc$index 0.0" "set os$index 0.0"
    }
    lappend body "foreach v \$samples u \$opens {"
    foreach cycles_here $cycles driven_here $driven index [::rhisp::numeric::range [llength $cycles]] {
        lappend body "set c \[lindex \$cosines \$k$index\]" "set s \[lindex \$sines \$k$index\]"
        lappend body "set nc$index \[expr {\$nc$index + \$v*\$c}\]" "set ns$index \[expr {\$ns$index + \$v*\$s}\]"
        if {$driven_here} {
            lappend body "set oc$index \[expr {\$oc$index + \$u*\$c}\]" "set os$index \[expr {\$os$index + \$u*\$s}\]"
        }
        lappend body "if {\[incr k$index $cycles_here\] >= $steps_window} {incr k$index -$steps_window}"
    }
    lappend body "}"
    lappend body "list [join [lmap index [::rhisp::numeric::range [llength $cycles]] {
        format {$nc%d $ns%d $oc%d $os%d} $index $index $index $index
    }]]"
    return [apply [list {samples opens cosines sines} [join $body \n]] $samples $opens $cosines $sines]
}

# {frequency node source phase} for every tone, then for every frequency
# that is only read, with the phase in radians against the source tone
proc ::rhisp::stepping::run {parameters tones} {
    set run [prepare $parameters $tones]
    dict with run {}
    set pi [expr {acos(-1.0)}]

    # One table of the window serves the source and the DFT, because every
    # frequency is whole over the window and the source repeats with it
    set cosines [list]
    set sines [list]
    for {set index 0} {$index < $steps_window} {incr index} {
        set angle [expr {2.0 * $pi * $index / $steps_window}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }
    set repeat [lrepeat $steps_window 0.0]
    foreach cycles_here $cycles driven_here $driven {
        if {!$driven_here} continue
        set k 0
        set repeat [lmap value $repeat {
            set value [expr {$value + $amplitude * [lindex $sines $k]}]
            if {[incr k $cycles_here] >= $steps_window} {
                incr k -$steps_window
            }
            set value
        }]
    }
    set total [expr {$steps_settle + $steps_window}]
    set wave [list]
    while {[llength $wave] <= $total} {
        lappend wave {*}$repeat
    }

    set samples [integrate $run $wave $total]
    set first $steps_settle
    set last [expr {$total - 1}]
    set opens [lmap u0 [lrange $wave $first $last] u1 [lrange $wave $first+1 $total] {expr {0.5 * ($u0 + $u1)}}]
    set sums [transform $run [lrange $samples $first $last] $opens $cosines $sines]

    # Each mean stands at the middle of its step, half a step after the
    # table's phase.  That cancels against a driven tone, but a frequency
    # that is only read keeps its phase against sin(2 pi f t).
    set result [list]
    foreach frequency $frequencies driven_here $driven {nc ns oc os} $sums {
        set node [expr {2.0 * hypot($nc, $ns) / $steps_window}]
        set phase [expr {atan2($nc, $ns)}]
        set open 0.0
        if {$driven_here} {
            set open [expr {2.0 * hypot($oc, $os) / $steps_window}]
            set phase [expr {$phase - atan2($oc, $os)}]
        } else {
            set phase [expr {$phase - $pi * $frequency * $step}]
        }
        set phase [expr {atan2(sin($phase), cos($phase))}]
        lappend result [list $frequency $node $open $phase]
    }
    return $result
}

# Tone table as the response bench writes it, but on the model's step and
# without a power line, since the model has no LO generator; and the run's
# result
proc ::rhisp::stepping::table {parameters tones path} {
    set run [prepare $parameters $tones]
    set result [run $parameters $tones]
    dict with run {}
    set lines [list [format "window %.10g %.10g %.10g" $settle [expr {$settle + $window}] $step]]
    foreach path_index {0 1 2 3} {
        lappend lines [format "gap %d %.10g" $path_index $gap]
    }
    lappend lines "points [expr {$steps_window + 1}]"
    # the model is linear about a DC level of zero, held by the source
    lappend lines "level 0 0 0"
    foreach entry $result driven_here $driven {
        if {$driven_here} {
            lassign $entry frequency node open
            lappend lines [format "tone %.9g %.12g %.12g" $frequency $node $open]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $result
}
