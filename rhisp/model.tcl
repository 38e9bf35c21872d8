# N-path model: the node's response from a periodic steady state
#
# The paths are linear between clock instants, so over one LO period the
# circuit is a chain of linear segments with constant switch conductances and
# capacitances.  For a tone at f the state is X(t) e^(j 2 pi f t) with X
# periodic, and each segment maps X exactly through exp((A - j w) h).  The
# node's component at f is the mean of its X over the period.  Edges are cut
# into short segments, each with the switch at the gate voltage of its middle.

namespace eval ::rhisp::model {
    # pieces of each clock edge; spans searched for the peak and for the
    # -3 dB points, and the search's tolerance, in hertz
    variable settings {
        edge_steps  12
        quick_edge_steps 4
        peak_span   20e6
        edge_span   80e6
        tolerance   1e3
        quick_tolerance 1e4
    }
}

proc ::rhisp::model::fail {message} {
    error $message {} {RHISP INPUT}
}

# A characterised table at a gate voltage, by straight lines between its
# points
proc ::rhisp::model::interpolate {table voltage} {
    set last_voltage ""
    foreach {point value} $table {
        if {$voltage <= $point} {
            if {$last_voltage eq ""} {
                return $value
            }
            set share [expr {($voltage - $last_voltage) / ($point - $last_voltage)}]
            return [expr {$last_value + $share * ($value - $last_value)}]
        }
        set last_voltage $point
        set last_value $value
    }
    return $last_value
}

# Gate voltage of phase k at time t: a trapezoid whose half-supply points lie
# at k*T/N + gap/2 (rising) and (k+1)*T/N - gap/2 (falling)
proc ::rhisp::model::gate {circuit path time} {
    dict with circuit {}
    set period [expr {1.0 / $f_lo}]
    set rise [expr {$path * $period / $paths + $gap / 2.0 - $edge / 2.0}]
    set plateau [expr {$period / $paths - $gap}]
    set u [expr {fmod($time - $rise, $period)}]
    if {$u < 0} {
        set u [expr {$u + $period}]
    }
    if {$u < $edge} {
        return [expr {$vdd * $u / $edge}]
    }
    if {$u < $plateau} {
        return $vdd
    }
    if {$u < $plateau + $edge} {
        return [expr {$vdd * (1.0 - ($u - $plateau) / $edge)}]
    }
    return 0.0
}

# The period as segments {duration conductances}, cut at every edge's start
# and end, with the edges themselves cut into edge_steps pieces
proc ::rhisp::model::segments {circuit} {
    variable settings
    dict with circuit {}
    set period [expr {1.0 / $f_lo}]
    if {$period / $paths - $gap < $edge} {
        fail "the phases leave no time at the full supply: gap [expr {$gap * 1e12}] ps, edge [expr {$edge * 1e12}] ps"
    }
    set cuts [list 0.0 $period]
    for {set path 0} {$path < $paths} {incr path} {
        set rise [expr {$path * $period / $paths + $gap / 2.0 - $edge / 2.0}]
        set fall [expr {($path + 1) * $period / $paths - $gap / 2.0 - $edge / 2.0}]
        foreach time [list $rise [expr {$rise + $edge}] $fall [expr {$fall + $edge}]] {
            set time [expr {fmod($time, $period)}]
            if {$time < 0} {
                set time [expr {$time + $period}]
            }
            lappend cuts $time
        }
    }
    set cuts [lsort -real -unique $cuts]

    set segments [list]
    set steps [dict get $settings edge_steps]
    if {[dict exists $circuit edge_steps]} {
        set steps [dict get $circuit edge_steps]
    }
    foreach start [lrange $cuts 0 end-1] stop [lrange $cuts 1 end] {
        set length [expr {$stop - $start}]
        if {$length < 1e-16} {
            continue
        }
        set middle [expr {($start + $stop) / 2.0}]
        set moving 0
        for {set path 0} {$path < $paths} {incr path} {
            set voltage [gate $circuit $path $middle]
            if {$voltage > 0 && $voltage < $vdd} {
                set moving 1
            }
        }
        set pieces [expr {$moving ? $steps : 1}]
        set piece [expr {$length / $pieces}]
        for {set index 0} {$index < $pieces} {incr index} {
            set time [expr {$start + ($index + 0.5) * $piece}]
            set values [list]
            set switches [list]
            for {set path 0} {$path < $paths} {incr path} {
                set voltage [gate $circuit $path $time]
                lappend values [interpolate $conductance $voltage]
                lappend switches [expr {$capacitance eq "" ? 0.0 : [interpolate $capacitance $voltage]}]
            }
            lappend segments [list $piece $values $switches]
        }
    }
    return $segments
}

# Real matrices are lists of rows
proc ::rhisp::model::identity {size} {
    set rows [list]
    for {set row 0} {$row < $size} {incr row} {
        set values [lrepeat $size 0.0]
        lset values $row 1.0
        lappend rows $values
    }
    return $rows
}

proc ::rhisp::model::multiply {a b} {
    set columns [list]
    set size [llength [lindex $b 0]]
    for {set column 0} {$column < $size} {incr column} {
        lappend columns [lmap row $b {lindex $row $column}]
    }
    set product [list]
    foreach row $a {
        set values [list]
        foreach column $columns {
            set sum 0.0
            foreach x $row y $column {
                set sum [expr {$sum + $x * $y}]
            }
            lappend values $sum
        }
        lappend product $values
    }
    return $product
}

proc ::rhisp::model::scale {a factor} {
    lmap row $a {lmap value $row {expr {$value * $factor}}}
}

proc ::rhisp::model::add {a b} {
    lmap row_a $a row_b $b {lmap x $row_a y $row_b {expr {$x + $y}}}
}

proc ::rhisp::model::apply_real {a vector} {
    lmap row $a {
        set sum 0.0
        foreach x $row y $vector {
            set sum [expr {$sum + $x * $y}]
        }
        set sum
    }
}

# exp(A) by scaling and squaring with a Taylor series
proc ::rhisp::model::expm {a} {
    set norm 0.0
    foreach row $a {
        set sum 0.0
        foreach value $row {
            set sum [expr {$sum + abs($value)}]
        }
        set norm [expr {max($norm, $sum)}]
    }
    set squarings [expr {$norm > 0.25 ? int(ceil(log($norm / 0.25) / log(2.0))) : 0}]
    set small [scale $a [expr {pow(2.0, -$squarings)}]]
    set size [llength $a]
    set result [identity $size]
    set term [identity $size]
    for {set order 1} {$order <= 14} {incr order} {
        set term [scale [multiply $term $small] [expr {1.0 / $order}]]
        set result [add $result $term]
    }
    for {set index 0} {$index < $squarings} {incr index} {
        set result [multiply $result $result]
    }
    return $result
}

# Solve (A - j w I) z = r, or its transpose, for complex r given as real and
# imaginary lists, by elimination with partial pivoting
proc ::rhisp::model::shifted_solve {a omega real imaginary {transpose 0}} {
    set size [llength $a]
    if {$transpose} {
        set rows [list]
        for {set column 0} {$column < $size} {incr column} {
            lappend rows [lmap row $a {lindex $row $column}]
        }
        set a $rows
    }
    set are [list]
    set aim [list]
    foreach row $a index [::rhisp::numeric::range $size] {
        set imaginary_row [lrepeat $size 0.0]
        lset imaginary_row $index [expr {-$omega}]
        lappend are $row
        lappend aim $imaginary_row
    }
    set bre $real
    set bim $imaginary

    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        set largest -1.0
        for {set row $pivot} {$row < $size} {incr row} {
            set magnitude [expr {hypot([lindex $are $row $pivot], [lindex $aim $row $pivot])}]
            if {$magnitude > $largest} {
                set largest $magnitude
                set best $row
            }
        }
        if {$largest == 0.0} {
            fail "the model's segment matrix is singular"
        }
        if {$best != $pivot} {
            foreach name {are aim} {
                set swap [lindex [set $name] $pivot]
                lset $name $pivot [lindex [set $name] $best]
                lset $name $best $swap
            }
            foreach name {bre bim} {
                set swap [lindex [set $name] $pivot]
                lset $name $pivot [lindex [set $name] $best]
                lset $name $best $swap
            }
        }
        set pr [lindex $are $pivot $pivot]
        set pi_ [lindex $aim $pivot $pivot]
        set denominator [expr {$pr * $pr + $pi_ * $pi_}]
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set xr [lindex $are $row $pivot]
            set xi [lindex $aim $row $pivot]
            if {$xr == 0.0 && $xi == 0.0} {
                continue
            }
            set fr [expr {($xr * $pr + $xi * $pi_) / $denominator}]
            set fi [expr {($xi * $pr - $xr * $pi_) / $denominator}]
            for {set column $pivot} {$column < $size} {incr column} {
                set yr [lindex $are $pivot $column]
                set yi [lindex $aim $pivot $column]
                lset are $row $column [expr {[lindex $are $row $column] - ($fr * $yr - $fi * $yi)}]
                lset aim $row $column [expr {[lindex $aim $row $column] - ($fr * $yi + $fi * $yr)}]
            }
            set yr [lindex $bre $pivot]
            set yi [lindex $bim $pivot]
            lset bre $row [expr {[lindex $bre $row] - ($fr * $yr - $fi * $yi)}]
            lset bim $row [expr {[lindex $bim $row] - ($fr * $yi + $fi * $yr)}]
        }
    }

    set zre [lrepeat $size 0.0]
    set zim [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sr [lindex $bre $row]
        set si [lindex $bim $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set ar [lindex $are $row $column]
            set ai [lindex $aim $row $column]
            set zr [lindex $zre $column]
            set zi [lindex $zim $column]
            set sr [expr {$sr - ($ar * $zr - $ai * $zi)}]
            set si [expr {$si - ($ar * $zi + $ai * $zr)}]
        }
        set pr [lindex $are $row $row]
        set pi_ [lindex $aim $row $row]
        set denominator [expr {$pr * $pr + $pi_ * $pi_}]
        lset zre $row [expr {($sr * $pr + $si * $pi_) / $denominator}]
        lset zim $row [expr {($si * $pr - $sr * $pi_) / $denominator}]
    }
    return [list $zre $zim]
}

# State equations of one segment, in charges so that charge is kept where a
# switch's capacitance changes between segments.  Half of each switch's
# capacitance sits on rf, half on its bank.  Without a node capacitance the
# states are the banks alone, with the node solved from them.  The node
# voltage is output . state + feed * source.
proc ::rhisp::model::equations {circuit values switches} {
    dict with circuit {}
    set source_g [expr {1.0 / $source}]
    set total $source_g
    set node $node_c
    foreach value $values switch $switches {
        set total [expr {$total + $value}]
        set node [expr {$node + $switch / 2.0}]
    }
    set sides [lmap bank $banks switch $switches {expr {$bank + $switch / 2.0}}]
    set count [llength $values]
    set rows [list]
    if {$node > 0} {
        set first [list [expr {-$total / $node}]]
        foreach value $values side $sides {
            lappend first [expr {$value / $side}]
        }
        lappend rows $first
        foreach value $values side $sides index [::rhisp::numeric::range $count] {
            set row [lrepeat [expr {$count + 1}] 0.0]
            lset row 0 [expr {$value / $node}]
            lset row [expr {$index + 1}] [expr {-$value / $side}]
            lappend rows $row
        }
        set input [list $source_g {*}[lrepeat $count 0.0]]
        set output [list [expr {1.0 / $node}] {*}[lrepeat $count 0.0]]
        set feed 0.0
    } else {
        set weights [lmap value $values {expr {$value / $total}}]
        set feed [expr {$source_g / $total}]
        foreach value $values index [::rhisp::numeric::range $count] {
            set row [lmap weight $weights side $sides {expr {$value * $weight / $side}}]
            lset row $index [expr {[lindex $row $index] - $value / [lindex $sides $index]}]
            lappend rows $row
        }
        set input [lmap value $values {expr {$value * $feed}}]
        set output [lmap weight $weights side $sides {expr {$weight / $side}}]
    }
    return [list $rows $input $output $feed]
}

# Everything that does not depend on the tone: the segments, their state
# equations and exp(A h)
proc ::rhisp::model::prepare {circuit} {
    set defaults {paths 4 node_c 0.0 edge 0.0 gap 0.0 capacitance ""}
    set circuit [dict merge $defaults $circuit]
    foreach key {source f_lo vdd conductance banks} {
        if {![dict exists $circuit $key]} {
            fail "the model needs '$key'"
        }
    }
    dict with circuit {}
    foreach key {source f_lo vdd} {
        if {![string is double -strict [set $key]] || [set $key] <= 0} {
            fail "the model's $key must be a positive number, not '[set $key]'"
        }
    }
    foreach key {node_c edge} {
        if {![string is double -strict [set $key]] || [set $key] < 0} {
            fail "the model's $key must be zero or more, not '[set $key]'"
        }
    }
    if {![string is double -strict $gap]} {
        fail "the model's gap must be a number, not '$gap'"
    }
    if {[llength $banks] != $paths} {
        fail "the model needs $paths banks, not [llength $banks]"
    }
    foreach capacitance $banks {
        if {![string is double -strict $capacitance] || $capacitance <= 0} {
            fail "a bank must be a positive capacitance, not '$capacitance'"
        }
    }
    if {[llength $conductance] < 2 || [llength $conductance] % 2} {
        fail "the switch conductance must be a list of gate voltages and conductances"
    }
    set last ""
    foreach {voltage value} $conductance {
        if {![string is double -strict $voltage] || ![string is double -strict $value] || $value < 0} {
            fail "the switch conductance holds '$voltage $value'"
        }
        if {$last ne "" && $voltage <= $last} {
            fail "the switch conductance's gate voltages must rise"
        }
        set last $voltage
    }

    set prepared [list]
    set product ""
    foreach segment [segments $circuit] {
        lassign $segment length values switches
        lassign [equations $circuit $values $switches] matrix input output feed
        set transition [expm [scale $matrix $length]]
        set product [expr {$product eq "" ? $transition : [multiply $transition $product]}]
        lappend prepared [dict create length $length matrix $matrix transition $transition \
            input $input output $output feed $feed]
    }
    return [dict create circuit $circuit segments $prepared product $product]
}

# Complex response of the node at frequency f, as {real imaginary}: the
# component at f of the node voltage over the source's open-circuit voltage
proc ::rhisp::model::response {model frequency} {
    set circuit [dict get $model circuit]
    set period [expr {1.0 / [dict get $circuit f_lo]}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set segments [dict get $model segments]
    set size [llength [dict get [lindex $segments 0] input]]

    # Each segment: X' = E X + F with E = exp(-j w h) exp(A h) and
    # F = (A - j w)^-1 (E - 1) B
    set steps [list]
    foreach segment $segments {
        dict with segment {}
        set c [expr {cos($omega * $length)}]
        set s [expr {-sin($omega * $length)}]
        set ere [scale $transition $c]
        set eim [scale $transition $s]
        set real_input [apply_real $ere $input]
        set imaginary_input [apply_real $eim $input]
        set real_input [lmap x $real_input value $input {expr {$x - $value}}]
        lassign [shifted_solve $matrix $omega $real_input $imaginary_input] fre fim
        lappend steps [list $ere $eim $fre $fim]
    }

    # Forced part over one period from rest, then the periodic start
    set xre [lrepeat $size 0.0]
    set xim [lrepeat $size 0.0]
    foreach step $steps {
        lassign $step ere eim fre fim
        set next_re [lmap a [apply_real $ere $xre] b [apply_real $eim $xim] f $fre {expr {$a - $b + $f}}]
        set next_im [lmap a [apply_real $ere $xim] b [apply_real $eim $xre] f $fim {expr {$a + $b + $f}}]
        set xre $next_re
        set xim $next_im
    }
    set c [expr {cos($omega * $period)}]
    set s [expr {-sin($omega * $period)}]
    set product [dict get $model product]
    set system [list]
    for {set row 0} {$row < $size} {incr row} {
        set values [list]
        for {set column 0} {$column < $size} {incr column} {
            set p [lindex $product $row $column]
            lappend values [expr {($row == $column ? 1.0 : 0.0) - $c * $p}] [expr {-$s * $p}]
        }
        lappend system $values
    }
    lassign [complex_solve $system $xre $xim] xre xim

    # Mean of the node over the period
    set sum_re 0.0
    set sum_im 0.0
    foreach segment $segments step $steps {
        dict with segment {}
        lassign $step ere eim fre fim
        # integral of X = (A - j w)^-1 ((E - 1) X0 + F - h B)
        set are [lmap a [apply_real $ere $xre] b [apply_real $eim $xim] x $xre f $fre value $input {
            expr {$a - $b - $x + $f - $length * $value}
        }]
        set aim [lmap a [apply_real $ere $xim] b [apply_real $eim $xre] x $xim f $fim {
            expr {$a + $b - $x + $f}
        }]
        lassign [shifted_solve $matrix $omega $are $aim] ire iim
        foreach weight $output r $ire i $iim {
            set sum_re [expr {$sum_re + $weight * $r}]
            set sum_im [expr {$sum_im + $weight * $i}]
        }
        set sum_re [expr {$sum_re + $feed * $length}]

        set next_re [lmap a [apply_real $ere $xre] b [apply_real $eim $xim] f $fre {expr {$a - $b + $f}}]
        set next_im [lmap a [apply_real $ere $xim] b [apply_real $eim $xre] f $fim {expr {$a + $b + $f}}]
        set xre $next_re
        set xim $next_im
    }
    return [list [expr {$sum_re / $period}] [expr {$sum_im / $period}]]
}

# Solve a complex system whose rows interleave real and imaginary parts
proc ::rhisp::model::complex_solve {system real imaginary} {
    set size [llength $real]
    set matrix [list]
    foreach row $system {
        set top [list]
        set bottom [list]
        foreach {r i} $row {
            lappend top $r
            lappend bottom $i
        }
        lappend matrix [list $top $bottom]
    }
    # real block form [[R -I] [I R]]
    set rows [list]
    foreach entry $matrix {
        lassign $entry r i
        lappend rows [concat $r [lmap value $i {expr {-$value}}]]
    }
    foreach entry $matrix {
        lassign $entry r i
        lappend rows [concat $i $r]
    }
    set solution [::rhisp::numeric::solve $rows [concat $real $imaginary]]
    if {$solution eq ""} {
        fail "the model's periodic state is singular"
    }
    return [list [lrange $solution 0 $size-1] [lrange $solution $size end]]
}

# Gain in dB at frequency f
proc ::rhisp::model::gain {model frequency} {
    lassign [response $model $frequency] real imaginary
    return [expr {20.0 * log10(hypot($real, $imaginary))}]
}

# Highest gain by golden section between two frequencies
proc ::rhisp::model::highest {model low high} {
    variable settings
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set gain_a [gain $model $a]
    set gain_b [gain $model $b]
    while {$high - $low > [dict get $settings tolerance]} {
        if {$gain_a >= $gain_b} {
            set high $b
            set b $a
            set gain_b $gain_a
            set a [expr {$high - $ratio * ($high - $low)}]
            set gain_a [gain $model $a]
        } else {
            set low $a
            set a $b
            set gain_a $gain_b
            set b [expr {$low + $ratio * ($high - $low)}]
            set gain_b [gain $model $b]
        }
    }
    set centre [expr {($low + $high) / 2.0}]
    return [list $centre [gain $model $centre]]
}

# Frequency between inside and outside where the gain falls to target, or
# "" where it does not fall that far
proc ::rhisp::model::edge {model inside outside target} {
    variable settings
    if {[gain $model $outside] > $target} {
        return ""
    }
    while {abs($outside - $inside) > [dict get $settings tolerance]} {
        set middle [expr {($inside + $outside) / 2.0}]
        if {[gain $model $middle] > $target} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return [expr {($inside + $outside) / 2.0}]
}

# The bench's figures, read from the model as the bench reads the circuit:
# loss at f_LO, -3 dB width about the peak, peak offset and the two sides at
# the rejection offset
proc ::rhisp::model::figures {model rejection} {
    variable settings
    set f_lo [dict get $model circuit f_lo]
    set span [dict get $settings peak_span]
    set at_lo [gain $model $f_lo]
    lassign [highest $model [expr {$f_lo - $span}] [expr {$f_lo + $span}]] centre top
    set peak nan
    set bandwidth nan
    if {abs($centre - $f_lo) < $span - 2.0 * [dict get $settings tolerance]} {
        set peak [expr {100.0 * ($centre - $f_lo) / $f_lo}]
        set reach [dict get $settings edge_span]
        set lower [edge $model $centre [expr {$centre - $reach}] [expr {$top - 3.0}]]
        set upper [edge $model $centre [expr {$centre + $reach}] [expr {$top - 3.0}]]
        if {$lower ne "" && $upper ne ""} {
            set bandwidth [expr {($upper - $lower) / 1e6}]
        }
    }
    set plus [expr {$at_lo - [gain $model [expr {$f_lo + $rejection}]]}]
    set minus [expr {$at_lo - [gain $model [expr {$f_lo - $rejection}]]}]
    return [dict create \
        loss_db [expr {-$at_lo}] \
        bw_mhz $bandwidth \
        peak_offset_pct $peak \
        rejection_db [expr {min($plus, $minus)}] \
        rejection_p40_db $plus \
        rejection_m40_db $minus]
}

# The same figures from fewer tones, for the sizing search: the peak from a
# parabola through three tones in dB, each -3 dB edge by the secant method
# from the parabola's width, to within the search's tolerance
proc ::rhisp::model::quick_figures {model rejection} {
    set f_lo [dict get $model circuit f_lo]
    set step 2e6
    set at_lo [gain $model $f_lo]
    set below [gain $model [expr {$f_lo - $step}]]
    set above [gain $model [expr {$f_lo + $step}]]
    set curvature [expr {($above + $below - 2.0 * $at_lo) / ($step * $step)}]
    if {!($curvature < 0.0)} {
        fail "the response has no peak near f_LO"
    }
    set shift [expr {-($above - $below) / (4.0 * $step * $curvature) * 2.0}]
    set shift [expr {max(-2.0 * $step, min(2.0 * $step, $shift))}]
    set centre [expr {$f_lo + $shift}]
    set top [gain $model $centre]
    set target [expr {$top - 3.0}]
    set width [expr {sqrt(-3.0 / $curvature)}]

    set edges [list]
    foreach sign {-1 1} {
        set f0 [expr {$centre + $sign * 0.9 * $width}]
        set f1 [expr {$centre + $sign * 1.2 * $width}]
        set g0 [expr {[gain $model $f0] - $target}]
        set g1 [expr {[gain $model $f1] - $target}]
        set found ""
        for {set count 0} {$count < 12} {incr count} {
            if {$g1 == $g0} {
                break
            }
            set f2 [expr {$f1 - $g1 * ($f1 - $f0) / ($g1 - $g0)}]
            if {$sign * ($f2 - $centre) <= 0} {
                set f2 [expr {($centre + $f1) / 2.0}]
            }
            if {abs($f2 - $f1) < [dict get $::rhisp::model::settings quick_tolerance]} {
                set found $f2
                break
            }
            set f0 $f1
            set g0 $g1
            set f1 $f2
            set g1 [expr {[gain $model $f1] - $target}]
        }
        if {$found eq ""} {
            fail "the model's -3 dB edge was not found"
        }
        lappend edges $found
    }
    lassign $edges lower upper
    set plus [expr {$at_lo - [gain $model [expr {$f_lo + $rejection}]]}]
    set minus [expr {$at_lo - [gain $model [expr {$f_lo - $rejection}]]}]
    return [dict create \
        loss_db [expr {-$at_lo}] \
        bw_mhz [expr {($upper - $lower) / 1e6}] \
        peak_offset_pct [expr {100.0 * ($centre - $f_lo) / $f_lo}] \
        rejection_db [expr {min($plus, $minus)}] \
        rejection_p40_db $plus \
        rejection_m40_db $minus]
}

# The passive-mixer relations of "Advances in Integrated Circuit Design and
# Implementation for New Generation of Wireless Transceivers", section IV.2,
# equations (4-1) to (4-3), for switch resistance r_sw, baseband resistance
# r_in ("" where the banks have none) and bank capacitance, with the node's
# gain behind a source resistance.  They assume a current drive and no
# harmonic loss, so beside the model they read the loss low and the
# rejection high at a 500 ohm node.
proc ::rhisp::model::relations {r_sw r_in bank source f_lo offset} {
    set pi [expr {acos(-1.0)}]
    set k [expr {2.0 / ($pi * $pi)}]
    set omega [expr {2.0 * $pi * $offset}]

    # baseband impedance at the offset: R_IN in parallel with the bank
    set yr [expr {$r_in eq "" ? 0.0 : 1.0 / $r_in}]
    set yi [expr {$omega * $bank}]
    set magnitude [expr {$yr * $yr + $yi * $yi}]
    set zr [expr {$r_sw + $k * $yr / $magnitude}]
    set zi [expr {-$k * $yi / $magnitude}]

    # node gain Z / (R_s + Z) at f_LO and at the offset
    set at_offset [expr {hypot($zr, $zi) / hypot($source + $zr, $zi)}]
    if {$r_in eq ""} {
        set at_lo 1.0
        set z_lo inf
        set attenuation inf
        set width [expr {$k / ($pi * $bank * sqrt(pow($source + $r_sw, 2) - 2.0 * $r_sw * $r_sw))}]
    } else {
        set z_lo [expr {$r_sw + $k * $r_in}]
        set at_lo [expr {$z_lo / ($source + $z_lo)}]
        set attenuation [expr {20.0 * log10(1.0 + $k * $r_in / $r_sw)}]
        set width nan
    }
    return [dict create \
        z_lo_ohm $z_lo \
        z_offset_ohm [expr {hypot($zr, $zi)}] \
        attenuation_db $attenuation \
        loss_db [expr {$r_in eq "" ? 0.0 : -20.0 * log10($at_lo)}] \
        rejection_db [expr {20.0 * log10($at_lo / $at_offset)}] \
        bw_mhz [expr {$width eq "nan" ? "nan" : $width / 1e6}]]
}
