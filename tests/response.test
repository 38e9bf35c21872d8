# Response bench: the emitted deck, the tone-table reader, the fit and the ideal-switch cases

set offsets $::rhisp::bench::offsets
set amplitude [::rhisp::bench::setting amplitude]
set points [expr {round([::rhisp::bench::setting window] / [::rhisp::bench::setting step]) + 1}]

# One-pole band-pass over a floor, H = floor + top / (1 + j (x - centre) / half),
# offsets in MHz: its gain in dB, its loss at f_LO, -3 dB width and peak offset
proc pole_gain {floor top centre half offset} {
    set u [expr {($offset - $centre) / double($half)}]
    set power [expr {(pow($floor + $top, 2) + pow($floor * $u, 2)) / (1.0 + $u * $u)}]
    return [expr {10.0 * log10($power)}]
}

proc pole_width {floor top half} {
    set k [expr {pow(10.0, 0.3)}]
    set peak [expr {pow($floor + $top, 2)}]
    return [expr {2.0 * $half * sqrt($peak * ($k - 1.0) / ($peak - $k * $floor * $floor))}]
}

# A tone table as the deck writes it, with gains from script (offset in MHz
# in the variable offset); changes is a dict of line kinds to replace
proc tone_table {name script {changes {}}} {
    global offsets amplitude
    set lines [list [format "window %g %g %g" [::rhisp::bench::setting settle] \
        [expr {[::rhisp::bench::setting settle] + [::rhisp::bench::setting window]}] [::rhisp::bench::setting step]]]
    set gaps [expr {[dict exists $changes gaps] ? [dict get $changes gaps] : {4E-11 4E-11 4E-11 4E-11}}]
    foreach gap $gaps index {0 1 2 3} {
        lappend lines "gap $index $gap"
    }
    lappend lines "points [expr {[dict exists $changes points] ? [dict get $changes points] : $::points}]"
    lappend lines "level [expr {[dict exists $changes level] ? [dict get $changes level] : {0.3 0.3002 0.3}}]"
    lappend lines "power [expr {[dict exists $changes power] ? [dict get $changes power] : 4.5e-4}]"
    set open [expr {[dict exists $changes open] ? [dict get $changes open] : $amplitude}]
    foreach offset $offsets {
        set gain [apply [list offset $script] $offset]
        lappend lines [format "tone %de6 %.9g %.9g" [expr {400 + $offset}] \
            [expr {$amplitude * pow(10.0, $gain / 20.0)}] $open]
    }
    set path [file join [scratch] $name.dat]
    spit $path [join $lines \n]\n
    return $path
}

proc measured {path {offsets ""}} {
    ::rhisp::response::figures [::rhisp::response::read $path $offsets]
}

# the fit reads a one-pole band-pass over a floor exactly
set pole {pole_gain 0.08 0.72 1.6 9.0 $offset}
set figures [measured [tone_table pole $pole]]
case response.fit.loss {near [dict get $figures loss_db] [expr {-[pole_gain 0.08 0.72 1.6 9.0 0]}] 0.001} 1
case response.fit.width {near [dict get $figures bw_mhz] [pole_width 0.08 0.72 9.0] 0.01} 1
case response.fit.peak {near [dict get $figures peak_offset_pct] 0.4 0.001} 1
case response.fit.peak_below {
    near [dict get [measured [tone_table pole_below {pole_gain 0.08 0.72 -1.6 9.0 $offset}]] peak_offset_pct] -0.4 0.001
} 1

# its width is free: banks 20 % smaller read 25 % wider
case response.fit.free_width {
    set wide [dict get [measured [tone_table pole_wide {pole_gain 0.08 0.72 1.6 11.25 $offset}]] bw_mhz]
    near [expr {$wide / [dict get $figures bw_mhz]}] 1.25 0.001
} 1

# rejection is the smaller side, in both orders
foreach {name plus minus worse} {plus_worse -14.0 -16.0 p40 minus_worse -16.0 -14.0 m40} {
    set path [tone_table $name "expr {\$offset == 40 ? $plus : \$offset == -40 ? $minus : \[$pole\]}"]
    case response.rejection.$name {
        set figures [measured $path]
        list [expr {[dict get $figures rejection_db] == [dict get $figures rejection_$worse\_db]}] \
            [near [dict get $figures rejection_p40_db] [expr {-[dict get $figures loss_db] - $plus}] 1e-6]
    } {1 1}
}

# the gap is the least of the four, wherever it stands
foreach {name gaps least} {
    first  {3.5E-11 4E-11 5E-11 4.5E-11} 35
    last   {5E-11 4.5E-11 4E-11 3.5E-11} 35
    middle {4E-11 -1E-11 5E-11 4.5E-11} -10
} {
    case response.gap.$name {near [dict get [measured [tone_table gap_$name $pole [list gaps $gaps]]] gap_ps] $least 1e-6} 1
}

# a flat response has no peak, and the loss comes from the nearest tones
case response.flat {
    set figures [measured [tone_table flat {expr {-30.0}}]]
    list [dict get $figures bw_mhz] [dict get $figures peak_offset_pct] [near [dict get $figures loss_db] 30.0 1e-6]
} {nan nan 1}
case response.falling {
    set figures [measured [tone_table falling {expr {-20.0 - 0.1 * $offset}}]]
    list [dict get $figures bw_mhz] [dict get $figures peak_offset_pct]
} {nan nan}

# an edge just inside the tones' span is read, and just past it is not,
# while the peak and the loss still come from the fit
set span [tcl::mathfunc::max {*}[lmap offset $offsets {expr {abs($offset) < 40 ? $offset : -99}}]]
foreach {name reach expected} {inside -0.1 1 outside 0.1 0} {
    set half [expr {2.0 * ($span - 14.0 + $reach) / [pole_width 0.08 0.72 1.0]}]
    set figures [measured [tone_table edge_$name "pole_gain 0.08 0.72 14.0 $half \$offset"]]
    case response.edge_$name {
        list [expr {[dict get $figures bw_mhz] ne "nan"}] \
            [near [dict get $figures peak_offset_pct] 3.5 0.001] \
            [near [dict get $figures loss_db] [expr {-[pole_gain 0.08 0.72 14.0 $half 0]}] 0.001]
    } [list $expected 1 1]
}

# the fit stands while it misses no tone by more than 0.02 dB; one tone is
# moved until the fit's largest miss lies just inside and just past that
set moved {expr {[pole_gain 0.08 0.72 1.6 9.0 $offset] + ($offset == 12 ? $shift : 0.0)}}
set trial [dict get [measured [tone_table fit_trial [string map {$shift 0.05} $moved]]] fit_error_db]
case response.fit.exact_error {expr {[dict get [measured [tone_table pole_error $pole]] fit_error_db] < 1e-4}} 1
foreach {name error expected} {fit_inside 0.0199 1 fit_outside 0.0201 0} {
    case response.$name {
        set shift [expr {0.05 * $error / $trial}]
        set figures [measured [tone_table $name [string map [list \$shift $shift] $moved]]]
        list [near [dict get $figures fit_error_db] $error 0.0002] [expr {[dict get $figures bw_mhz] ne "nan"}] \
            [expr {[dict get $figures loss_db] ne "nan"}]
    } [list 1 $expected $expected]
}

# a fitted peak may stand at most 3 dB above the highest tone: a narrow
# one-pole between the -8 and +4 MHz tones, 2.9 and 3.1 dB above both
foreach {name rise expected} {peak_supported 2.9 1 peak_unsupported 3.1 0} {
    case response.$name {
        set half [expr {6.0 / sqrt(pow(10.0, $rise / 10.0) - 1.0)}]
        set figures [measured [tone_table $name "pole_gain 0.0 0.8 -2.0 $half \$offset"]]
        list [expr {[dict get $figures peak_offset_pct] ne "nan"}] [expr {[dict get $figures loss_db] ne "nan"}]
    } [list $expected $expected]
}

# the source read back must be the bench's within 1 %
foreach {name scale expected} {coherent 1.0099 ok incoherent 1.0101 fails} {
    case response.source_$name {
        set path [tone_table source_$name $pole [list open [expr {$amplitude * $scale}]]]
        expr {[catch {measured $path}] ? "fails" : "ok"}
    } $expected
}

# the window must be the bench's to a part in a million
foreach {name start expected} {window_inside 2.500002e-07 ok window_outside 2.500003e-07 fails} {
    case response.$name {
        set path [file join [scratch] $name.dat]
        spit $path [string map [list "window 2.5e-07" "window $start"] [slurp [tone_table $name $pole]]]
        expr {[catch {measured $path}] ? "fails" : "ok"}
    } $expected
}

# rf and the source must sit at the bench's DC level within 5 mV
foreach {name level expected} {
    level_inside        {0.3 0.3049 0.3}   ok
    level_rf_past       {0.3 0.3051 0.3}   fails
    level_rf_below      {0.3 0.2949 0.3}   fails
    level_source_past   {0.3 0.3 0.2949}   fails
    level_source_zero   {0.3 0.0 0.0}      fails
} {
    case response.$name {
        set path [tone_table $name $pole [list level $level]]
        expr {[catch {measured $path}] ? "fails" : "ok"}
    } $expected
}

# the LO power reads in mW, and the block must draw power from vdd: a hair
# above zero is read, and zero or a hair below is refused
case response.power.read {format %.4f [dict get [measured [tone_table power_read $pole {power 4.53e-4}]] lo_power_mw]} 0.4530
foreach {name power expected} {
    power_above_zero  1e-15    ok
    power_zero        0        fails
    power_below_zero  -1e-15   fails
    power_negative    -4.5e-4  fails
} {
    case response.$name {
        set path [tone_table $name $pole [list power $power]]
        expr {[catch {measured $path}] ? "fails" : "ok"}
    } $expected
}

# the time-stepping model's table has no LO generator, so no power line
case response.power.model_table {
    set path [file join [scratch] model_power.dat]
    spit $path [regsub {power [^\n]*\n} [slurp [tone_table model_power $pole]] ""]
    list [catch {measured $path}] [dict exists [::rhisp::response::figures [::rhisp::response::read $path "" model]] lo_power_mw]
} {1 0}
case response.power.model_table_with_power {
    catch {::rhisp::response::read [tone_table model_with_power $pole] "" model} message
    string match "*a power line in a table without an LO generator" $message
} 1

# the least gap at a threshold, from the gate record: 0.9 V is the record's
# mid-rail, where the gaps are as placed
proc least_gap_ps {name level args} {
    set path [gate_record [file join [scratch] gates_$name.wave] {*}$args]
    set gap [::rhisp::response::least_gap [::rhisp::response::gates $path] $level]
    if {$gap eq "nan"} {
        return nan
    }
    format %.2f [expr {1e12 * $gap}]
}
foreach {name gaps} {
    first   {35 40 45 50}
    last    {50 45 40 35}
    middle  {45 50 35 40}
} {
    case response.threshold_gap.$name {least_gap_ps $name 0.9 $gaps} 35.00
}
case response.threshold_gap.overlap {least_gap_ps overlap 0.9 {40 -20 40 40}} -20.00

# at 1.0 V the 40 ps edges of 1.8 V cross 2.22 ps later rising and as much
# earlier falling
case response.threshold_gap.level {least_gap_ps level 1.0 {40 40 40 40}} 44.44

# 75 % phases, as OR gates make them, overlap by half a period less the gap;
# a gate that stays low leaves no gap to read
case response.threshold_gap.or_phases {least_gap_ps or_phases 0.9 {40 40 40 40} 3} -1210.00
case response.threshold_gap.dead_gate {least_gap_ps dead_gate 0.9 {40 40 40 40} 1 2} nan

# gate records that cannot be read fail
set record [slurp [gate_record [file join [scratch] gates_good.wave]]]
set record_lines [split [string trimright $record \n] \n]
foreach {name text pattern} [list \
    no_column     [join [lmap line $record_lines {lrange $line 0 end-1}] \n]  "*the columns are 'time lo0 lo1 lo2', not*" \
    other_gate    [string map {lo3 vdd} $record]                               "*the columns are*" \
    garbled       [join [lreplace $record_lines 9 9 [lreplace [lindex $record_lines 9] 2 2 1.2.3]] \n] "*line 10: '1.2.3' is not a number" \
    short_row     [join [lreplace $record_lines 9 9 [lrange [lindex $record_lines 9] 0 end-1]] \n] "*line 10 has 4 fields, not 5" \
    cut_short     [join [lrange $record_lines 0 end-1] \n]                     "*does not span the last *" \
    late_start    [join [lreplace $record_lines 1 1] \n]                       "*does not span the last *" \
    time_stands   [join [lreplace $record_lines 2 2 [lindex $record_lines 1]] \n] "*line 3: time does not advance" \
    empty         ""                                                           "*the columns are ''*" \
] {
    case response.record.$name {
        set path [file join [scratch] gates_$name.wave]
        spit $path $text
        expr {[catch {::rhisp::response::gates $path} message] && [string match $pattern $message] ? "refused" : $message}
    } refused
}
case response.record.missing {
    catch {::rhisp::response::gates [file join [scratch] no_such.wave]} message
    string match "*no gate record*" $message
} 1

# missing and garbled tables fail
proc refused_table {path {offsets ""}} {
    if {[catch {measured $path $offsets} message]} {
        return [string match "$path: *" $message]
    }
    return "read"
}
set good [slurp [tone_table good $pole]]
foreach {name text} [list \
    truncated      [join [lrange [split [string trimright $good \n] \n] 0 end-1] \n] \
    short_window   [string map [list "points $points" "points [expr {$points - 1}]"] $good] \
    no_points      [regsub {points [^\n]*\n} $good ""] \
    garbled        [regsub -line {^(tone 404e6) \S+} $good {\1 1.2.3}] \
    unknown_line   "$good\nfrequency 400e6\n" \
    repeated_tone  "$good[lindex [split $good \n] end-1]\n" \
    stray_tone     [string map {"tone 404e6" "tone 401e6"} $good] \
    empty_gap      [regsub -line {^gap 2 .*$} $good {gap 2 }] \
    no_gap         [regsub {gap 3 [^\n]*\n} $good ""] \
    other_window   [string map {"window 2.5e-07" "window 1e-07"} $good] \
    two_windows    "[lindex [split $good \n] 0]\n$good" \
    silent_node    [regsub -line {^(tone 412e6) \S+} $good {\1 0}] \
    no_level       [regsub {level [^\n]*\n} $good ""] \
    short_level    [regsub -line {^level .*$} $good {level 0.3 0.3}] \
    garbled_level  [regsub -line {^level .*$} $good {level 0.3 0.3O 0.3}] \
    two_levels     "level 0.3 0.3 0.3\n$good" \
    no_power       [regsub {power [^\n]*\n} $good ""] \
    garbled_power  [regsub -line {^power .*$} $good {power 4.5e-4.1}] \
    word_power     [regsub -line {^power .*$} $good {power $\&lo_power}] \
    short_power    [regsub -line {^power .*$} $good {power}] \
    two_powers     "power 4.5e-4\n$good" \
] {
    set path [file join [scratch] table_$name.dat]
    spit $path $text
    case response.refused.$name {refused_table $path} 1
}
case response.refused.missing {refused_table [file join [scratch] no_such.dat]} 1

# the command line
set table [tone_table command $pole]
case response.command.lines {lrange [rhisp measure sky130 --data $table] 0 1} {0 9}
case response.command.power {regexp -line -inline {^lo_power_mw = .*$} [lindex [rhisp measure sky130 --data $table] 2]} {{lo_power_mw = 0.4500}}
foreach {name line} {missing "" negative "power -4.5e-4\n" garbled "power 0.45mW\n"} {
    case response.command.power_$name {
        set path [file join [scratch] command_power_$name.dat]
        spit $path [regsub {power [^\n]*\n} [slurp $table] $line]
        lrange [rhisp measure sky130 --data $path] 0 1
    } {1 1}
}

# With a corner, the least gap at its switch threshold comes from the gate
# record beside the table, before the differences from the prediction
set folder [file join [scratch] command_corner]
file mkdir $folder
file copy -force $table [file join $folder response.dat]
gate_record [file join $folder gates.wave]
set threshold [::rhisp::phases::threshold [::rhisp::devices::read [file join $root views sky130 devices.tcl]] tt]
case response.command.threshold_gap {
    lassign [rhisp measure sky130 --data [file join $folder response.dat] --corner tt] status lines output
    set names [lmap line [split [string trim $output] \n] {lindex $line 0}]
    regexp -line {^threshold_gap_ps = (\S+)$} $output -> gap
    list $status [lrange $names 7 10] [near $gap [expr {40.0 + 2.0 * 40.0 * ($threshold - 0.9) / 1.8}] 0.01]
} {0 {gap_ps lo_power_mw threshold_gap_ps rejection_error_db} 1}
case response.command.no_record {
    file delete [file join $folder gates.wave]
    lrange [rhisp measure sky130 --data [file join $folder response.dat] --corner tt] 0 1
} {1 1}
case response.command.nokit {lindex [rhisp measure nokit --data $table] 0} 2
case response.command.missing {lrange [rhisp measure sky130 --data [file join [scratch] no_such.dat]] 0 1} {1 1}
case response.command.signoff_dir {
    set saved [array get env SIGNOFF_DIR]
    file copy -force $table [file join [scratch] response.dat]
    set env(SIGNOFF_DIR) [scratch]
    set result [lrange [rhisp measure sky130] 0 1]
    unset env(SIGNOFF_DIR)
    array set env $saved
    set result
} {0 9}
case response.command.no_data {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set result [lindex [rhisp measure sky130] 0]
    array set env $saved
    set result
} 2

# the emitted bench
set committed [file join $root benches sky130 response.sp]
set fresh [file join [scratch] response.sp]
rhisp bench sky130 --out $fresh
case bench.committed_is_current {expr {[slurp $committed] eq [slurp $fresh]}} 1
case bench.first_line {string match "* npath4 response on sky130A: written by rhisp bench*" [lindex [split [slurp $fresh] \n] 0]} 1
case bench.nokit {lindex [rhisp bench nokit --out -] 0} 2
case bench.one_thread {regexp -line {^set num_threads=1$} [slurp $fresh]} 1

# the whole block from clk and vdd; its only ideal elements are the supply,
# the clock, the tones and the source resistor
case bench.block {regexp -all -line {^xdut rf clk vdd 0 npath4$} [slurp $fresh]} 1
case bench.elements {
    set names [list]
    set control 0
    foreach line [split [slurp $fresh] \n] {
        if {[regexp {^\.control} $line]} {set control 1}
        if {!$control && [regexp {^[a-zA-Z]\S*} $line name]} {
            lappend names [regsub {[0-9]+$} $name ""]
        }
    }
    lsort -unique $names
} {rsource vclk vsupply vtone xdut}
case bench.supply {regexp -all -line {^vsupply vdd 0 \{vdd\}$} [slurp $fresh]} 1

# 800 MHz, rail to rail, 50 ps edges and high for half of the period
# between the edges' midpoints
case bench.clock {
    set text [slurp $fresh]
    regexp -line {^vclk clk 0 pulse\(0 \{vdd\} 0 \{edge\} \{edge\} \{(.*)\} \{(.*)\}\)$} $text -> width period
    set f_lo 400e6
    set edge 50e-12
    set width [expr [string map [list f_lo $f_lo edge $edge] $width]]
    set period [expr [string map [list f_lo $f_lo] $period]]
    list [regexp -line {^\.param f_lo=400meg edge=50p } $text] [format %.4g [expr {1.0 / $period}]] \
        [format %.4f [expr {($width + $edge) / $period}]]
} {1 8e+08 0.5000}

# the power is the mean over the DFT window, which holds whole LO periods
case bench.power_window {
    regexp -line -inline {^meas tran drawn_power .*$} [slurp $fresh]
} {{meas tran drawn_power avg drawn from=250n to=500n}}
case bench.power_sign {regexp -all -line {^let drawn = -v\(vdd\)\*i\(vsupply\)$} [slurp $fresh]} 1
case bench.window_periods {
    set periods [expr {[::rhisp::bench::setting window] * [::rhisp::bench::setting f_lo]}]
    list [expr {$periods == round($periods)}] [format %g $periods]
} {1 100}

# the gates go to their own record, over whole LO periods ending with the run
case bench.gate_record {
    set text [slurp $fresh]
    list [regexp -all -line {^linearize v\(rf\) v\(src\) v\(xdut\.lo0\) v\(xdut\.lo1\) v\(xdut\.lo2\) v\(xdut\.lo3\)$} $text] \
        [regexp -all -line {^wrdata gates\.wave lo0 lo1 lo2 lo3$} $text]
} {1 1}

# no tone has its mismatch image in the set, but for the rejection pair
case bench.images {
    set clashes [list]
    foreach offset $offsets {
        if {-$offset in $offsets && abs($offset) != 40} {
            lappend clashes $offset
        }
    }
    set clashes
} {}
case bench.off_grid {
    set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
    catch {::rhisp::bench::emit sky130 $sizing test {-40 -8 5 40}} message
    string match "*does not lie on the window's grid" $message
} 1

# the ideal-switch cases against the hand relations, from one run of the study script
set env(RESPONSE_WORK) [file join [scratch] response]
lassign [run tclsh [file join $root runs response ideal.tcl]] status output
case response.ideal.status {set status} 0
set rows [dict create]
foreach line [split $output \n] {
    if {[llength $line] == 12 && [lindex $line 0] ne "case" && [string index $line 0] ne "#"} {
        dict set rows [lindex $line 0] [dict create {*}[concat {*}[lmap key \
            {loss hand_loss bw hand_bw peak rejection plus minus gap threshold_gap power} value [lrange $line 1 end] \
            {list $key $value}]]]
    }
}
proc row {name key} {
    global rows
    if {![dict exists $rows $name $key]} {
        return missing
    }
    return [dict get $rows $name $key]
}

# Loss within 0.05 dB and width within 2 % of the hand relations.  That is
# a seventh of the 0.34 dB that the dead time alone moves the loss and under
# half the 5 % that a 5 % bank error moves the width, and the runs land a
# tenth of the way inside it.
case response.ideal.quarter_loss {near [row quarter loss] [row quarter hand_loss] 0.05} 1
case response.ideal.quarter_width {near [expr {[row quarter bw] / [row quarter hand_bw]}] 1.0 0.02} 1
case response.ideal.dead_time_loss {near [row dead_time loss] [row dead_time hand_loss] 0.05} 1
case response.ideal.small_banks_width {near [expr {[row small_banks bw] / [row small_banks hand_bw]}] 1.0 0.02} 1
case response.ideal.free_width {near [expr {[row small_banks bw] / [row quarter bw]}] 1.25 0.02} 1
case response.ideal.gap {near [row quarter gap] 40.0 1.0} 1

# at a threshold of a tenth of the supply the bench phases meet, and at
# mid-rail the gap is the one at half the supply
case response.ideal.threshold_gap {
    list [near [row quarter threshold_gap] 0.0 1.0] [near [row dead_time threshold_gap] 40.0 1.0]
} {1 1}

# The bench's control script reads the power that vdd delivers into the
# case's 1.8 kohm, 1.8 V^2 / 1.8 kohm = 1.8 mW, to 0.1 %.  Half the supply,
# twice the current or the other sign each miss by 50 % or more.
case response.ideal.power {
    set hand [expr {1e3 * 1.8 * 1.8 / 1800.0}]
    lsort -unique [lmap name [dict keys $rows] {near [row $name power] $hand [expr {0.001 * $hand}]}]
} 1

# The two sides straddle the one-pole figure 10 log10(1 + (80/BW)^2) at the
# measured width.  Their mean sits 0.25 dB above it, where a reading off by a
# factor of 2 would be 6 dB away.
case response.ideal.rejection_hand {
    set mean [expr {([row quarter plus] + [row quarter minus]) / 2.0}]
    near $mean [expr {10.0 * log10(1.0 + pow(80.0 / [row quarter bw], 2))}] 0.5
} 1

# ideal switches lean up, so +40 MHz is worse; 2 pF on the node pulls the
# peak down and -40 MHz becomes worse
case response.ideal.plus_worse {
    list [expr {[row quarter plus] < [row quarter minus]}] [expr {[row quarter rejection] == [row quarter plus]}]
} {1 1}
case response.ideal.minus_worse {
    list [expr {[row node_2pf minus] < [row node_2pf plus]}] [expr {[row node_2pf rejection] == [row node_2pf minus]}]
} {1 1}

# 75 % phases, as OR gates would make them, leave no peak and the run stands
case response.ideal.overlap {
    list [row overlap_75 bw] [row overlap_75 peak] [expr {[row overlap_75 loss] > 25}] [expr {[row overlap_75 gap] < 0}] \
        [expr {[row overlap_75 threshold_gap] < 0}]
} {nan nan 1 1 1}

# 3 pF banks put the upper edge past the tones, so only the bandwidth is
# lost; 250 ohm switches with 1 pF on the node bend the response away from
# one resonance, and the refused fit leaves the loss unknown
case response.ideal.wide_band {
    list [row wide_band bw] [expr {[row wide_band peak] ne "nan"}] [expr {[row wide_band loss] ne "nan"}]
} {nan 1 1}
case response.ideal.high_switch_r {list [row high_switch_r bw] [row high_switch_r loss]} {nan nan}

# with one bank 5 % short, the rejection tones read alike together and apart
case response.ideal.separate_plus {near [row mismatch plus] [row mismatch_plus plus] 0.1} 1
case response.ideal.separate_minus {near [row mismatch minus] [row mismatch_minus minus] 0.1} 1

# a run cut short or a vector missing leaves a table that fails
source [file join $root runs response ideal.tcl]
set work [file join [scratch] response]
set parameters "switch_threshold=0.18 bank_c=8p node_c=0"
case response.deck.cut_short {
    set step [::rhisp::bench::spice [::rhisp::bench::setting step]]
    catch {::ideal::run $work cut_short npath4_ideal.spice $parameters "" [list "tran $step 500n 250n" "tran $step 490n 250n"]} message
    string match "*not $points: the run was cut short" $message
} 1
case response.deck.missing_vector {
    catch {::ideal::run $work missing_vector npath4_ideal.spice $parameters "" {"linearize v(rf) v(src)" "linearize v(rf_gone) v(src)"}} message
    string match "*response.dat: *" $message
} 1

# the core's own bench drives the gates and has no supply, so no power line
case response.power.core_table {
    set path [file join [scratch] core_power.dat]
    spit $path [regsub {power [^\n]*\n} [slurp [tone_table core_power $pole]] ""]
    dict exists [::rhisp::response::figures [::rhisp::response::read $path "" core]] lo_power_mw
} 0
case response.power.core_table_with_power {
    catch {::rhisp::response::read [tone_table core_with_power $pole] "" core} message
    string match "*a power line in a table without an LO generator" $message
} 1
case response.power.core_step {
    set path [file join [scratch] core_step.dat]
    set text [regsub {power [^\n]*\n} [slurp [tone_table core_step $pole]] ""]
    spit $path [regsub {^(window \S+ \S+) \S+} $text {\1 5e-12}]
    catch {::rhisp::response::read $path "" core} message
    string match "*is not the bench's*" $message
} 1
case response.read.unknown_source {
    catch {::rhisp::response::read [tone_table unknown_source $pole] "" generator} message
    string match "*not 'generator'" $message
} 1

# the core's bench on ihp-sg13g2: its own phases, no supply and no start state
set core_sizing [::rhisp::sizing::read [file join $root runs sg13g2_core hand.sizing.tcl]]
set core_bench [::rhisp::bench::emit sg13g2 $core_sizing runs/sg13g2_core/hand.sizing.tcl]
case response.core_bench.dut {regexp -line {^xdut rf lo0 lo1 lo2 lo3 0 npath4$} $core_bench} 1
case response.core_bench.phases {regexp -all -line {^vlo[0-3] lo[0-3] 0 pulse\(\{vdd\} 0 } $core_bench} 4
case response.core_bench.no_supply {regexp {vsupply|vclk|\.ic|power} $core_bench} 0
case response.core_bench.gates {regexp -line {^wrdata gates.wave lo0 lo1 lo2 lo3$} $core_bench} 1
case response.core_bench.gap_probe {regexp -line {^meas tran fall0 when v\(lo0\)=} $core_bench} 1

# the bench's phases at half the supply: lo_k falls at (k+1) T/4 - gap/2 and
# lo_k+1 rises at (k+1) T/4 + gap/2, each edge 50 ps
case response.core_bench.timing {
    regexp -line {^\.param paths=4 period=\{1/f_lo\} low=\{\(paths - 1\)\*period/paths \+ gap - edge\}$} $core_bench
} 1
