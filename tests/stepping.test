# Time-stepping model of npath4 with ideal switches, read through the bench's fit

set tones [::rhisp::bench::tones]
set eight {8e-12 8e-12 8e-12 8e-12}
set period [expr {1.0 / [::rhisp::bench::setting f_lo]}]
set step $::rhisp::stepping::model_step

# Tone table of a run, the bench's figures from it and the run's result
proc stepping_table {name parameters} {
    global tones
    set path [file join [scratch] stepping_$name.dat]
    set result [::rhisp::stepping::table $parameters $tones $path]
    return [dict create result $result figures [::rhisp::response::figures [::rhisp::response::read $path "" model]] path $path]
}

proc stepping_figure {run name} {
    dict get $run figures $name
}

proc within {value want tolerance} {
    expr {abs($value - $want) <= $tolerance}
}

# Hand relations with R_s = 500 ohm: windows of duty d that leave the node
# to the source in between, and the width 1/(pi N R C)
proc stepping_hand_loss {duty switch_r} {
    set source [::rhisp::bench::setting source]
    set x [expr {acos(-1) * $duty}]
    set windows [expr {4.0 * $duty * pow(sin($x) / $x, 2) + 1.0 - 4.0 * $duty}]
    return [expr {-20.0 * log10(($switch_r + $source * $windows) / ($source + $switch_r))}]
}

proc stepping_hand_width {bank switch_r} {
    set source [::rhisp::bench::setting source]
    return [expr {1e-6 / (acos(-1) * 4 * ($source + $switch_r) * $bank)}]
}

# Largest gain difference in dB between two results, tone by tone
proc stepping_apart {first second} {
    set largest 0.0
    foreach one $first other $second {
        set difference [expr {20.0 * log10([lindex $one 1] / [lindex $other 1])}]
        set largest [expr {max($largest, abs($difference))}]
    }
    return $largest
}

set quarter [stepping_table quarter [list switch_r 1 banks $eight]]
set dead [stepping_table dead_time [list switch_r 1 banks $eight gap 40e-12]]
set node [stepping_table node_2pf [list switch_r 1 banks $eight node_c 2e-12]]
set small [stepping_table small_banks [list switch_r 1 banks {6.4e-12 6.4e-12 6.4e-12 6.4e-12}]]

# Harmonic loss within 0.02 dB and width within 1 % of the hand relations.
# A factor of 2 in the banks or in R_s moves the width by 50 % or more.
case stepping.harmonic_loss {within [stepping_figure $quarter loss_db] [stepping_hand_loss 0.25 1.0] 0.02} 1
case stepping.harmonic_width {
    within [expr {[stepping_figure $quarter bw_mhz] / [stepping_hand_width 8e-12 1.0]}] 1.0 0.01
} 1
case stepping.fit_stands {expr {[stepping_figure $quarter fit_error_db] < 0.005}} 1

# Each window 40 ps short, and the node follows the source in between
case stepping.gap_loss {
    within [stepping_figure $dead loss_db] [stepping_hand_loss [expr {(0.25 * $period - 40e-12) / $period}] 1.0] 0.02
} 1
case stepping.gap_in_table {stepping_figure $dead gap_ps} 40.0

# +40 MHz is the worse side at 8 pF, -40 MHz with 2 pF on rf.  The mean of
# the two sides lies near the one-pole figure 10 log10(1 + (80/BW)^2).
case stepping.plus_worse {
    list [expr {[stepping_figure $quarter rejection_p40_db] < [stepping_figure $quarter rejection_m40_db]}] \
        [expr {[stepping_figure $quarter rejection_db] == [stepping_figure $quarter rejection_p40_db]}]
} {1 1}
case stepping.minus_worse {
    list [expr {[stepping_figure $node rejection_m40_db] < [stepping_figure $node rejection_p40_db]}] \
        [expr {[stepping_figure $node rejection_db] == [stepping_figure $node rejection_m40_db]}]
} {1 1}
case stepping.rejection_hand {
    set mean [expr {([stepping_figure $quarter rejection_p40_db] + [stepping_figure $quarter rejection_m40_db]) / 2.0}]
    within $mean [expr {10.0 * log10(1.0 + pow(80.0 / [stepping_figure $quarter bw_mhz], 2))}] 0.5
} 1

# Banks 20 % smaller read 25 % wider
case stepping.free_width {
    within [expr {[stepping_figure $small bw_mhz] / [stepping_figure $quarter bw_mhz]}] 1.25 0.01
} 1

# Phase of a one-pole band-pass, -atan(2 offset / BW), within a degree: the
# node leads below f_LO and lags above it
case stepping.phase {
    set width [stepping_hand_width 8e-12 1.0]
    set result [dict get $quarter result]
    lmap frequency {392e6 404e6} {
        set entry [lsearch -inline -exact -real -index 0 $result $frequency]
        set offset [expr {($frequency - 400e6) / 1e6}]
        within [expr {[lindex $entry 3] * 180.0 / acos(-1)}] [expr {-atan(2.0 * $offset / $width) * 180.0 / acos(-1)}] 1.0
    }
} {1 1}

# Against ngspice on the same circuit (Response bench: accuracy and run
# time, "Ideal switches against the hand relations")
foreach {name run loss width plus minus} [list \
    quarter $quarter 1.8195 19.801 11.411 13.855 \
    dead_time $dead 1.4787 18.642 11.695 13.579 \
    node_2pf $node 11.3331 45.393 5.937 4.281 \
    small_banks $small 1.8189 24.746 9.613 12.056 \
] {
    case stepping.ngspice.$name {
        list [within [stepping_figure $run loss_db] $loss 0.01] \
            [within [expr {[stepping_figure $run bw_mhz] / $width}] 1.0 0.002] \
            [within [stepping_figure $run rejection_p40_db] $plus 0.02] \
            [within [stepping_figure $run rejection_m40_db] $minus 0.02]
    } {1 1 1 1}
}

# The table is the bench's: read takes it, and its window and count match
case stepping.table_lines {
    set lines [split [slurp [dict get $quarter path]] \n]
    list [lindex $lines 0] [lindex $lines 5] [llength [lsearch -all $lines "tone *"]]
} {{window 2.5e-07 5e-07 5e-12} {points 50001} 10}

# Half the step moves no tone by 0.005 dB: with the node jumping at every
# switch instant, with 2 pF on rf, whose time constant through the closed
# switch is 2 ps, and with 0.1 pF (0.1 ps) and a gap, where rf follows the
# source with 50 ps
set node_gap [list switch_r 1 banks $eight node_c 0.1e-12 gap 40e-12]
foreach {name parameters full} [list \
    quarter [list switch_r 1 banks $eight] [dict get $quarter result] \
    node_2pf [list switch_r 1 banks $eight node_c 2e-12] [dict get $node result] \
    node_gap $node_gap [::rhisp::stepping::run $node_gap $tones] \
] {
    case stepping.half_step.$name {
        set half [::rhisp::stepping::run [list {*}$parameters step [expr {$step / 2}]] $tones]
        expr {[stepping_apart $full $half] < 0.005}
    } 1
}

# A bank 5 % short turns a tone at f_LO + 8 MHz into an image at
# f_LO - 8 MHz.  By hand, with H_k = 1/(1 + j 2 pi 8 MHz 4 (R_s + R_sw) C_k)
# for each path, the image is (8/pi^2)/4 |H_short - H| of the source.
proc stepping_image {banks} {
    set result [::rhisp::stepping::run [list switch_r 1 banks $banks read 392e6] 408e6]
    return [expr {20.0 * log10([lindex $result 1 1] / [lindex $result 0 2])}]
}

proc stepping_hand_image {} {
    set x [expr {2.0 * acos(-1) * 8e6 * 4 * 501.0 * 8e-12}]
    set short [expr {0.95 * $x}]
    set difference [expr {($x - $short) / sqrt((1.0 + $x * $x) * (1.0 + $short * $short))}]
    return [expr {20.0 * log10(8.0 / pow(acos(-1), 2) / 4.0 * $difference)}]
}

foreach {name banks} {
    bank0 {7.6e-12 8e-12 8e-12 8e-12}
    bank3 {8e-12 8e-12 8e-12 7.6e-12}
} {
    case stepping.image.$name {within [stepping_image $banks] [stepping_hand_image] 0.2} 1
}
case stepping.image.equal {expr {[stepping_image $eight] < -100.0}} 1
case stepping.image.no_source {
    lindex [::rhisp::stepping::run [list switch_r 1 banks $eight read 392e6] 408e6] 1 2
} 0.0

# The error code of a run, or ran
proc stepping_refused {parameters {frequencies 440e6}} {
    if {[catch {::rhisp::stepping::run $parameters $frequencies} message options]} {
        return [dict get $options -errorcode]
    }
    return ran
}

# A 25 ns run with no settling, for the cases that must run
proc stepping_short {args} {
    global eight
    return [list switch_r 1 banks $eight settle 0 window 25e-9 {*}$args]
}

# Limits: the widest gap and the widest overlap that leave a switch moving,
# a grid miss inside the tolerance, and the longest run
foreach {name gap expected} [list \
    gap_widest [expr {$period / 4 - $step}] ran \
    gap_past [expr {$period / 4}] {RHISP INPUT} \
    overlap_widest [expr {-3 * $period / 4 + $step}] ran \
    overlap_past [expr {-3 * $period / 4}] {RHISP INPUT} \
    grid_inside 40.000005e-12 ran \
    grid_outside 40.00002e-12 {RHISP INPUT} \
] {
    case stepping.limit.$name {stepping_refused [stepping_short gap $gap]} $expected
}
foreach {name settle expected} {longest 0 ok too_long 5e-12 {RHISP INPUT}} {
    case stepping.limit.$name {
        set parameters [list switch_r 1 banks $eight settle $settle window 10e-6]
        expr {[catch {::rhisp::stepping::prepare $parameters 440e6} message options] ?
            [dict get $options -errorcode] : "ok"}
    } $expected
}
case stepping.limit.half_rate {stepping_refused [stepping_short step 125e-12] 3.96e9} ran
case stepping.limit.past_half_rate {stepping_refused [stepping_short step 125e-12] 4e9} {RHISP INPUT}

# Garbled inputs fail
foreach {name parameters frequencies} [list \
    not_a_number      [stepping_short switch_r one] 440e6 \
    nan               [stepping_short node_c nan] 440e6 \
    suffix            [list switch_r 1 banks {8e-12 8p 8e-12 8e-12}] 440e6 \
    missing_bank      [list switch_r 1 banks {8e-12 8e-12 8e-12}] 440e6 \
    extra_bank        [list switch_r 1 banks {8e-12 8e-12 8e-12 8e-12 8e-12}] 440e6 \
    no_switch_r       [list banks $eight] 440e6 \
    unknown           [stepping_short swich_r 1] 440e6 \
    odd_parameters    [list switch_r 1 banks] 440e6 \
    zero_switch_r     [stepping_short switch_r 0] 440e6 \
    zero_source       [stepping_short source 0] 440e6 \
    negative_bank     [list switch_r 1 banks {8e-12 -8e-12 8e-12 8e-12}] 440e6 \
    negative_node_c   [stepping_short node_c -1e-13] 440e6 \
    zero_step         [stepping_short step 0] 440e6 \
    negative_step     [stepping_short step -5e-12] 440e6 \
    step_off_period   [stepping_short step 3e-12] 440e6 \
    window_off_grid   [stepping_short window 25.0025e-9] 440e6 \
    window_not_whole  [stepping_short window 25.005e-9] 440e6 \
    settle_off_grid   [stepping_short settle 1.0025e-9] 440e6 \
    gap_off_grid      [stepping_short gap 42e-12] 440e6 \
    tone_off_grid     [stepping_short] 441e6 \
    tone_garbled      [stepping_short] 4.4e8x \
    no_tone           [stepping_short] {} \
    tone_twice        [stepping_short] {440e6 440e6} \
    read_driven       [stepping_short read 440e6] 440e6 \
] {
    case stepping.refused.$name {stepping_refused $parameters $frequencies} {RHISP INPUT}
}
case stepping.refused.table_unwritten {
    set path [file join [scratch] stepping_refused.dat]
    catch {::rhisp::stepping::table [stepping_short switch_r one] 440e6 $path}
    file exists $path
} 0
