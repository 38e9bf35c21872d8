# LO phase bench: the waveform reader, the switch threshold, the figures and one ngspice run

# Synthetic benches.  The supply stands at 1.8 V from t = 0, the divider's
# start node reads start (0 V unless changed), and the gates toggle from the
# second period on, with 36 ps edges placed so that
# they cross level (1.0 V unless changed) at the times asked for.  At the
# 0.9 V half supply every pulse is then 4 ps wider than at 1.0 V.  Gaps are
# in ps, by transition.
set phases_defaults {
    gates 4 period 2.5e-9 gaps {40 40 40 40} changes {} late {} dead {} extra {}
    level 1.0 window {1e-8 2e-8} end 2.2e-8 start 0
}

# Gap of a transition in one period, from changes ("transition period" -> ps) or gaps
proc phases_gap {options transition period} {
    if {[dict exists $options changes "$transition $period"]} {
        return [expr {1e-12 * [dict get $options changes "$transition $period"]}]
    }
    return [expr {1e-12 * [lindex [dict get $options gaps] $transition]}]
}

# Corners (time value ...) of one gate's waveform
proc phases_gate {options gate} {
    dict with options {}
    set slot [expr {$period / $gates}]
    set edge 36e-12
    set top 1.8
    set pulses [list]
    if {$gate ni $dead} {
        set next [expr {($gate + 1) % $gates}]
        for {set index 1} {$index * $period < $end} {incr index} {
            set rise [expr {$index * $period + $gate * $slot + [phases_gap $options $gate $index] / 2.0}]
            set fall [expr {$index * $period + ($gate + 1) * $slot \
                - [phases_gap $options $next [expr {$next == 0 ? $index + 1 : $index}]] / 2.0}]
            if {[dict exists $late $gate]} {
                set fall [expr {$fall + [dict get $late $gate]}]
            }
            lappend pulses $rise $fall
        }
    }
    foreach {owner rise fall} $extra {
        if {$owner == $gate} {
            lappend pulses $rise $fall
        }
    }
    set points [list 0.0 0.0]
    foreach {rise fall} [lsort -real -stride 2 $pulses] {
        set up [expr {$rise - $edge * $level / $top}]
        set down [expr {$fall - $edge * ($top - $level) / $top}]
        lappend points $up 0.0 [expr {$up + $edge}] $top $down $top [expr {$down + $edge}] 0.0
    }
    return $points
}

# Piecewise-linear waveform (time value ...) at sorted times
proc phases_sample {points times} {
    set values [list]
    set index 0
    foreach time $times {
        while {$index + 2 < [llength $points] && [lindex $points $index+2] <= $time} {
            incr index 2
        }
        lassign [lrange $points $index $index+3] t0 v0 t1 v1
        if {$t1 eq "" || $time <= $t0} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# A run folder as the bench leaves it.  The supply draws 1.8 mA through its
# load plus a triangle of 0 to 0.5 mA each period, so 3.69 mW over whole periods.
proc phases_bench {name args} {
    global phases_defaults
    set options [dict merge $phases_defaults $args]
    dict with options {}
    set folder [file join [scratch] phases $name]
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder phases.dat] [format "period %.10g\nwindow %.10g %.10g\nstart %s\n" $period {*}$window $start]

    # uneven steps, every corner, and one time point twice
    set supply [list 0.0 1.8]
    set triangle [list]
    for {set index 0} {$index * $period < $end} {incr index} {
        lappend triangle [expr {($index + 0.3) * $period}] 0.0 [expr {($index + 0.8) * $period}] 1.0
    }
    set corners [lmap gate [::rhisp::numeric::range $gates] {phases_gate $options $gate}]
    set times [list]
    set time 0.0
    set index 0
    while {$time < $end} {
        lappend times $time
        set time [expr {$time + 1e-12 * [lindex {7 13 23 11} [expr {[incr index] % 4}]]}]
    }
    foreach points [list $supply $triangle {*}$corners] {
        foreach {time value} $points {
            if {$time < $end} {
                lappend times $time
            }
        }
    }
    set times [lsort -real -unique [lappend times $end]]
    set middle [expr {[llength $times] / 2}]
    set times [linsert $times $middle [lindex $times $middle]]

    set columns [list $times]
    foreach points $corners {
        lappend columns [phases_sample $points $times]
    }
    set vdd [phases_sample $supply $times]
    lappend columns $vdd [lmap volts $vdd load [phases_sample $triangle $times] {
        expr {-($volts / 1000.0 + 0.5e-3 * $load)}
    }]
    set names [list time {*}[lmap gate [::rhisp::numeric::range $gates] {string cat v(xdut.lo $gate )}] v(vdd) i(vsupply)]
    set lines [list " [join [lmap name $names {format %-16s $name}] {}]"]
    foreach row [::rhisp::numeric::range [llength $times]] {
        lappend lines " [join [lmap column $columns {format %.8e [lindex $column $row]}] {  }] "
    }
    spit [file join $folder phases.wave] [join $lines \n]\n
    return $folder
}

# Rewrite a file of a run folder: body gets its lines and returns the new ones
proc phases_edit {folder file body} {
    set path [file join $folder $file]
    set lines [split [string trimright [slurp $path] \n] \n]
    spit $path [join [apply [list lines $body] $lines] \n]\n
    return $folder
}

proc phases_figures {folder {threshold 1.0}} {
    ::rhisp::phases::figures [::rhisp::phases::read $folder] $threshold
}

proc phases_round {values} {
    lmap value $values {format %.3f $value}
}

# error code, and "as expected" or the message
proc phases_fails {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [dict get $options -errorcode] [expr {[string match $pattern $message] ? "as expected" : $message}]
}

set phases_refused {{RHISP INPUT} {as expected}}

# Reading and the plain figures: 40 ps gaps leave 585 ps above the threshold
# and 589 ps above half supply, a duty of 23.56 %
set folder [phases_bench plain]
set data [::rhisp::phases::read $folder]
case phases.read.shape {
    list [llength [dict get $data lo]] [dict get $data periods] \
        {*}[lmap key {period start stop} {format %g [dict get $data $key]}] \
        [expr {[llength [dict get $data time]] == [llength [dict get $data current]]}]
} {4 4 2.5e-09 1e-08 2e-08 1}
case phases.read.repeated_time {
    set times [dict get $data time]
    expr {[llength $times] > [llength [lsort -real -unique $times]]}
} 1
set figures [::rhisp::phases::figures $data 1.0]
case phases.plain.gaps {list [phases_round [dict get $figures gap_ps]] [phases_round [dict get $figures gaps_ps]]} \
    {40.000 {40.000 40.000 40.000 40.000}}
case phases.plain.widths {phases_round [dict get $figures widths_ps]} {585.000 585.000 585.000 585.000}
case phases.plain.duty {
    list [phases_round [dict get $figures duties_pct]] [phases_round [dict get $figures duty_error_pct]]
} {{23.560 23.560 23.560 23.560} 1.440}
case phases.plain.supply {list [format %.6f [dict get $figures supply_v]] [dict get $figures threshold_v]} {1.800000 1.0}
case phases.plain.power {near [dict get $figures lo_power_mw] 3.69 1e-6} 1
case phases.report {::rhisp::phases::report $figures} [join {
    "threshold_v = 1.000" "gap_ps = 40.000"
    "gap0_ps = 40.000" "gap1_ps = 40.000" "gap2_ps = 40.000" "gap3_ps = 40.000"
    "width0_ps = 585.000" "width1_ps = 585.000" "width2_ps = 585.000" "width3_ps = 585.000"
    "duty_error_pct = 1.440" "lo_power_mw = 3.6900"
} \n]\n

# The window's ends fall between samples: the power must still be exact
case phases.power_between_samples {
    set data [::rhisp::phases::read [phases_bench between window {1.03e-8 2.03e-8}]]
    set start [dict get $data start]
    list [expr {$start ni [dict get $data time]}] \
        [near [dict get [::rhisp::phases::figures $data 1.0] lo_power_mw] 3.69 1e-6]
} {1 1}

# An overlap reads negative, and both gates around it stay 615 ps wide
case phases.overlap {
    set figures [phases_figures [phases_bench overlap gaps {40 -20 40 40}]]
    list [phases_round [dict get $figures gap_ps]] [dict get $figures gap_transition] \
        [phases_round [dict get $figures widths_ps]]
} {-20.000 1 {615.000 615.000 585.000 585.000}}

# The least gap wherever it stands, in both orders
foreach {name gaps transition} {
    first           {35 45 50 55} 0
    first_reversed  {55 50 45 35} 3
    middle          {55 45 35 50} 2
    middle_reversed {50 35 45 55} 1
} {
    case phases.least.$name {
        set figures [phases_figures [phases_bench least_$name gaps $gaps]]
        list [phases_round [dict get $figures gap_ps]] [dict get $figures gap_transition] \
            [lmap gap [dict get $figures gaps_ps] {expr {round($gap)}}]
    } [list 35.000 $transition $gaps]
}

# One short gap in the window's second period is found, and the two gates
# around it, 7.5 ps wider there, read 1.875 ps wider on the mean.  A shorter
# gap before the window does not count.
case phases.least.one_period {
    set figures [phases_figures [phases_bench one_period changes {"2 5" 25 "1 2" 10}]]
    list [phases_round [dict get $figures gaps_ps]] [dict get $figures gap_transition] \
        [phases_round [dict get $figures widths_ps]]
} {{40.000 40.000 25.000 40.000} 2 {585.000 586.875 586.875 585.000}}

# The last fall of lo3 in the window has its lo0 rise after the window; the
# fall just before the window does not count
case phases.least.after_window {
    set figures [phases_figures [phases_bench after_window changes {"0 4" 10 "0 8" 25}]]
    list [phases_round [dict get $figures gaps_ps]] [dict get $figures gap_transition]
} {{25.000 40.000 40.000 40.000} 0}

# Three gates are read from three columns
case phases.three_gates {
    set figures [phases_figures [phases_bench three gates 3 period 2.4e-9 gaps {40 40 40} window {9.6e-9 1.92e-8}]]
    list [phases_round [dict get $figures gaps_ps]] [phases_round [dict get $figures widths_ps]] \
        [phases_round [dict get $figures duty_error_pct]]
} {{40.000 40.000 40.000} {760.000 760.000 760.000} 1.500}

# A gap near half a period is still read: two gates 50 ps wide
case phases.wide_gap {
    set figures [phases_figures [phases_bench wide_gap gates 2 gaps {1200 1200}]]
    list [phases_round [dict get $figures gaps_ps]] [phases_round [dict get $figures widths_ps]]
} {{1200.000 1200.000} {50.000 50.000}}

# With 4 ps gaps every duty is 25 %.  A gate 12.75 ps late or early in
# falling reads 0.51 points off, and the greatest error wins in either order.
foreach {name late duties} {
    late            {2 12.75e-12}             {25.000 25.000 25.510 25.000}
    early           {1 -12.75e-12}            {25.000 24.490 25.000 25.000}
    greatest_last   {0 7.5e-12 3 -12.75e-12}  {25.300 25.000 25.000 24.490}
    greatest_first  {0 -12.75e-12 3 7.5e-12}  {24.490 25.000 25.000 25.300}
} {
    case phases.duty.$name {
        set figures [phases_figures [phases_bench duty_$name gaps {4 4 4 4} late $late]]
        list [phases_round [dict get $figures duties_pct]] [phases_round [dict get $figures duty_error_pct]] \
            [expr {[dict get $figures duty_error_pct] > 0.5}]
    } [list $duties 0.510 1]
}
case phases.duty.exact {
    phases_round [dict get [phases_figures [phases_bench duty_exact gaps {4 4 4 4}]] duty_error_pct]
} 0.000

# Threshold from a made-up table.  1 % of 2e-3 S/um is 2e-5, between 1e-7 at
# 0.4 V and 1e-4 at 0.9 V: 0.4 + 0.5 log(200) / log(1000) = 0.783505 V.
proc phases_devices {table} {
    dict create tt [dict create vdd 1.8 nfet_01v8 [dict create conductance_w $table]]
}
case phases.threshold.between {
    format %.6f [::rhisp::phases::threshold [phases_devices {0.0 1e-9 0.4 1e-7 0.9 1e-4 1.8 2e-3}] tt]
} 0.783505
case phases.threshold.on_point {
    format %.6f [::rhisp::phases::threshold [phases_devices {0.0 1e-8 1.0 1e-5 1.8 1e-3}] tt]
} 1.000000

# The first point must lie below 1 %.  At 0.99 % of the on conductance it
# does, and at 1 % it does not.
case phases.threshold.just_bracketed {
    format %.6f [::rhisp::phases::threshold [phases_devices {0.0 0.99e-5 1.8 1e-3}] tt]
} [format %.6f [expr {1.8 * log(1.0 / 0.99) / log(100.0 / 0.99)}]]
case phases.threshold.not_bracketed {
    phases_fails {::rhisp::phases::threshold [phases_devices {0.0 1e-5 1.8 1e-3}] tt} "corner tt: 1 % of the nfet_01v8 *not inside its table"
} $phases_refused
case phases.threshold.missing_corner {
    phases_fails {::rhisp::phases::threshold [phases_devices {0.0 1e-9 1.8 1e-3}] nocorner} "*no corner 'nocorner'*"
} $phases_refused
case phases.threshold.missing_table {
    phases_fails {::rhisp::phases::threshold [dict create tt [dict create nfet_01v8 {}]] tt} "*no corner 'tt' with a switch conductance table"
} $phases_refused
case phases.threshold.garbled {
    phases_fails {::rhisp::phases::threshold [phases_devices {0.0 1e-9 0.9 1e-5x 1.8 1e-3}] tt} "*holds '1e-5x'"
} $phases_refused
case phases.threshold.odd {
    phases_fails {::rhisp::phases::threshold [phases_devices {0.0 1e-9 1.8}] tt} "*is not a list of gate voltages and conductances"
} $phases_refused
case phases.threshold.sky130_tt {
    set threshold [::rhisp::phases::threshold [::rhisp::devices::read [file join $root views sky130 devices.tcl]] tt]
    expr {$threshold > 0.9 && $threshold < 1.1}
} 1

# Missing and garbled files
foreach {name pattern file body} {
    no_dat          "*/phases.dat: no such file*"                     - -
    no_wave         "*/phases.wave: no such file*"                    - -
    dat_garbled     "*/phases.dat: line 1: '2.5e-O9' is not a number" phases.dat {list "period 2.5e-O9" {*}[lrange $lines 1 end]}
    dat_unknown     "*/phases.dat: line 4 is not understood: 'tstop 2.2e-08'" phases.dat {lappend lines "tstop 2.2e-08"}
    dat_second      "*/phases.dat: line 4: a second window"            phases.dat {lappend lines [lindex $lines 1]}
    dat_no_start    "*/phases.dat: no start line"                     phases.dat {lrange $lines 0 1}
    dat_start_empty "*/phases.dat: line 3 is not understood: 'start '" phases.dat {lreplace $lines 2 2 "start "}
    dat_start_garbled "*/phases.dat: line 3: '0.0.1' is not a number" phases.dat {lreplace $lines 2 2 "start 0.0.1"}
    dat_second_start "*/phases.dat: line 4: a second start"           phases.dat {lappend lines "start 1.8"}
    dat_no_window   "*/phases.dat: no window line"                    phases.dat {lrange $lines 0 0}
    dat_short       "*/phases.dat: line 2 is not understood: 'window 1e-08'" phases.dat {list [lindex $lines 0] "window 1e-08"}
    wave_empty      "*/phases.wave: the first column is '', not time" phases.wave {list}
    header_only     "*/phases.wave: the window * does not lie inside the data's 0 samples" phases.wave {lrange $lines 0 0}
    garbled         "*/phases.wave: line 100: '1.2.3e-01' is not a number" phases.wave {lset lines 99 [lreplace [lindex $lines 99] 2 2 1.2.3e-01]}
    nan             "*/phases.wave: line 100: 'nan' is not a number"  phases.wave {lset lines 99 [lreplace [lindex $lines 99] 3 3 nan]}
    no_current      "*/phases.wave: no column i(vsupply)"             phases.wave {lmap line $lines {lrange $line 0 end-1}}
    unknown         "*/phases.wave: column 4 is 'v(clk)', not v(xdut.lo2)" phases.wave {lset lines 0 [lreplace [lindex $lines 0] 3 3 v(clk)]}
    extra_column    "*/phases.wave: the last columns are 'i(vsupply) v(x)', not v(vdd) and i(vsupply)" phases.wave {lmap line $lines {linsert $line end [expr {[string match *time* $line] ? "v(x)" : "0.0"}]}}
    swapped         "*/phases.wave: the last columns are 'i(vsupply) v(vdd)', not v(vdd) and i(vsupply)" phases.wave {lmap line $lines {lreplace $line end-1 end [lindex $line end] [lindex $line end-1]}}
    one_gate        "*/phases.wave: a phase bench needs at least 2 gates, not 1" phases.wave {lmap line $lines {lreplace $line 2 4}}
    short_row       "*/phases.wave: line 200 has 6 fields, not 7"     phases.wave {lset lines 199 [lrange [lindex $lines 199] 0 end-1]}
    step_back       "*/phases.wave: line 301: time steps back to *"   phases.wave {lreplace $lines 299 300 [lindex $lines 300] [lindex $lines 299]}
} {
    case phases.fail.$name {
        set folder [phases_bench broken_$name]
        switch -- $name {
            no_dat {file delete [file join $folder phases.dat]}
            no_wave {file delete [file join $folder phases.wave]}
            default {phases_edit $folder $file $body}
        }
        phases_fails {phases_figures $folder} $pattern
    } $phases_refused
}

# The divider's start node must sit within 10 % of the supply from a rail
# at t = 0.  Near mid-rail, where a balanced divider sits, the run is refused,
# and so is a supply that starts at 0 V, where no initial condition holds.
foreach {name start expected} {
    low          0       0
    high         1.8     1.8
    near_high    1.63    1.63
    near_low     0.17    0.17
    below_high   1.61    fails
    above_low    0.19    fails
    mid_rail     0.831   fails
} {
    case phases.start.$name {
        if {[catch {::rhisp::phases::read [phases_bench start_$name start $start]} data]} {
            expr {[string match "*/phases.dat: the divider's start node sits at * V at t = 0, on neither rail of 1.800 V*" $data] ? "fails" : $data}
        } else {
            format %g [dict get $data start_v]
        }
    } $expected
}
case phases.start.supply_from_zero {
    set folder [phases_edit [phases_bench start_ramp] phases.wave {lset lines 1 [lreplace [lindex $lines 1] end-1 end-1 0.0]}]
    phases_fails {::rhisp::phases::read $folder} "*/phases.wave: the supply starts at 0.000 V, where no initial condition can set the divider's state"
} $phases_refused

# The window must hold a whole number of periods, to 1e-4 of a period, and
# at least two
foreach {name window expected} {
    whole_inside   {1e-8 2.0000225e-8}  4
    whole_past     {1e-8 2.0000275e-8}  fails
    whole_short    {1e-8 1.9999725e-8}  fails
    one_period     {1e-8 1.25e-8}       fails
    two_periods    {1e-8 1.5e-8}        2
} {
    case phases.window.$name {
        if {[catch {::rhisp::phases::read [phases_bench window_$name window $window]} data]} {
            expr {[string match "*/phases.dat: the window holds * periods, not a whole number of at least 2" $data] ? "fails" : $data}
        } else {
            ::rhisp::phases::figures $data 1.0
            dict get $data periods
        }
    } $expected
}

# A crossing on the window's start counts and one on its stop does not.  At
# a threshold of 1.8 V the rises of lo0 fall exactly on samples, and the
# window is placed on two of them.
case phases.window.half_open {
    set figures [phases_figures [phases_bench half_open level 1.8 window {1.002e-8 2.002e-8}] 1.8]
    phases_round [dict get $figures gaps_ps]
} {40.000 40.000 40.000 40.000}

# The window must lie inside the data.  It may start on the first sample and
# end on the last, but data 1 ps short fail, as does a start before 0.
case phases.window.at_end {
    format %g [dict get [::rhisp::phases::read [phases_bench at_end end 2e-8]] stop]
} 2e-08
case phases.window.at_start {
    format %g [dict get [::rhisp::phases::read [phases_bench at_start window {0 1e-8}]] start]
} 0
case phases.window.past_end {
    phases_fails {::rhisp::phases::read [phases_bench past_end end 1.9999e-8]} "*/phases.wave: the window 1e-08 to 2e-08 s does not lie inside*"
} $phases_refused
case phases.window.before_start {
    phases_fails {::rhisp::phases::read [phases_bench before_start window {-2.5e-9 7.5e-9}]} "*/phases.wave: the window -2.5e-09 to 7.5e-09 s does not lie inside*"
} $phases_refused

# Data that stop with the window cut off the last rise of lo0, and data that
# stop inside a pulse cut off its fall
case phases.fail.cut_rise {
    phases_fails {phases_figures [phases_bench cut_rise end 2e-8]} "*/phases.wave: lo0 has no rise within half a period of the fall of lo3 at *"
} $phases_refused
case phases.fail.cut_fall {
    phases_fails {phases_figures [phases_bench cut_fall window {1.05e-8 2.05e-8} end 2.05e-8]} "*/phases.wave: lo0 does not fall after its rise at *"
} $phases_refused

# A gate that never starts, and one that toggles twice in a period
case phases.fail.dead {
    phases_fails {phases_figures [phases_bench dead dead 2]} "*/phases.wave: lo2 rises 0 times in 4 periods"
} $phases_refused
case phases.fail.twice {
    phases_fails {phases_figures [phases_bench twice extra {1 16.8e-9 17.0e-9}]} "*/phases.wave: lo1 rises 5 times in 4 periods"
} $phases_refused

# Through ngspice: PWL gates with a 30 ps gap from lo0 to lo1, and the supply
# into 1 kohm, so 3.24 mW.  The gates sit inside a hierarchy that holds a
# node xlo.xmaster.x, and the start lines come from the phase bench itself.
set options [dict merge $phases_defaults {gaps {60 30 60 60}}]
set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]

# A deck whose latch names its node node and starts it at level, and its folder
proc phases_readback {name node level} {
    global options sizing
    set start_lines [lsearch -all -inline -regexp [split [::rhisp::bench::emit_phases sky130 $sizing test $level] \n] \
        {^(\.ic|let start|echo "start)}]
    set deck [list "* phase bench readback: PWL gates inside the block, and a resistive supply"]
    lappend deck ".param vdd=1.8" ".subckt latch" "rkeep $node 0 1meg" ".ends latch" \
        ".subckt divider" "xmaster latch" ".ends divider"
    lappend deck ".subckt gates" "xlo divider"
    foreach gate {0 1 2 3} {
        lappend deck "vlo$gate lo$gate 0 pwl("
        foreach {time value} [phases_gate $options $gate] {
            lappend deck [format "+ %.10g %.10g" $time $value]
        }
        lappend deck "+ )"
    }
    lappend deck ".ends gates" "xdut gates" [lindex $start_lines 0]
    lappend deck "vsupply vdd 0 {vdd}" "rload vdd 0 1k" \
        ".control" "set num_threads=1" "tran 10p 22n" \
        {echo "period 2.5e-09" > phases.dat} {echo "window 1.0e-08 2.0e-08" >> phases.dat} \
        {*}[lrange $start_lines 1 end] "set wr_singlescale" "set wr_vecnames" \
        "wrdata phases.wave v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(vdd) i(vsupply)" ".endc" ".end"
    set folder [file join [scratch] phases $name]
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder .spiceinit] [join [::rhisp::ngspice::init_lines sky130] \n]\n
    spit [file join $folder run.sp] [join $deck \n]\n
    lassign [run sh -c {cd "$1" && exec ngspice -b run.sp </dev/null >run.log 2>&1} sh $folder] status
    return [list $status $folder]
}

lassign [phases_readback ngspice x vdd] status folder
case phases.ngspice.status {list $status [slurp [file join $folder phases.dat]]} \
    [list 0 "period 2.5e-09\nwindow 1.0e-08 2.0e-08\nstart 1.8\n"]
case phases.ngspice.figures {
    set figures [phases_figures $folder]
    list [near [dict get $figures gap_ps] 30.0 1.0] [dict get $figures gap_transition] \
        [near [dict get $figures lo_power_mw] 3.24 [expr {0.001 * 3.24}]]
} {1 1 1}

# A block with no node xlo.xmaster.x, as an extraction without the layout's
# label would be.  With the node at 0 V ngspice only warns of the initial
# condition and runs on, and the reader must refuse the run.
lassign [phases_readback ngspice_no_node y 0] status folder
case phases.ngspice.no_start_node {
    list $status [phases_fails {::rhisp::phases::read $folder} "*/phases.dat: line 3 is not understood: 'start*'"]
} [list 0 $phases_refused]

# The emitted benches hold the start state: the node x of the master latch
# at 0 V through the operating point, with the supply up from t = 0
foreach {name text} [list \
    response [::rhisp::bench::emit sky130 $sizing test] \
    phases [::rhisp::bench::emit_phases sky130 $sizing test]] {
    case phases.bench_start.$name {
        list [regexp -all -line -inline {^\.ic .*} $text] [regexp -nocase {uic|\.nodeset} $text] \
            [regexp -all -line -inline {^vsupply .*} $text]
    } {{{.ic v(xdut.xlo.xmaster.x)=0}} 0 {{vsupply vdd 0 {vdd}}}}
}
case phases.bench_start.level_vdd {
    regexp -all -line -inline {^\.ic .*} [::rhisp::bench::emit_phases sky130 $sizing test vdd]
} {{.ic v(xdut.xlo.xmaster.x)={vdd}}}
case phases.bench_start.level_refused {
    phases_fails {::rhisp::bench::emit_phases sky130 $sizing test 1.8} "*start level must be 0 or vdd, not '1.8'"
} $phases_refused
case phases.bench_start.read_back {
    regexp -all -line -inline {^let start_level = .*} [::rhisp::bench::emit_phases sky130 $sizing test]
} {{let start_level = v(xdut.xlo.xmaster.x)[0]}}

# The extracted netlist is flat, so the node takes the spelling of its
# layout label there, and only names below an instance change
case phases.flat.names {
    ::rhisp::bench::flat ".ic v(xdut.xlo.xmaster.x)=0\nwrdata v(xdut.lo0) v(vdd) v(xdut.xlo.ck)"
} ".ic v(xdut.xlo_xmaster_x)=0\nwrdata v(xdut.lo0) v(vdd) v(xdut.xlo_ck)"
case phases.flat.label {
    regexp -all -line {^name xlo_xmaster_x m1 } [slurp [file join $root layout sky130 npath4.tcl]]
} 1
case phases.flat.hierarchical {
    set flat [file join [scratch] flat.spice]
    spit $flat ".subckt npath4 rf clk vdd vss\nX0 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends npath4\n"
    list [::rhisp::generator::hierarchical [file join $root cells sky130 npath4.spice]] \
        [::rhisp::generator::hierarchical $flat]
} {1 0}
