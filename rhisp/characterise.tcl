# Device figures of a kit from its models with ngspice, and the reader of the devices file

namespace eval ::rhisp::characterise {
    # Volts, seconds, hertz, um
    variable settings {
        gate_step      0.05
        probe          1e-3
        f_ac           400e6
        ramp_start     100e-12
        ramp           1e-9
        ramp_stop      2e-9
        ramp_step      1e-12
        fanout         4
        period         2.5e-9
        periods        3
        edge           50e-12
        step           0.5e-12
        mim_tolerance  1e-3
        terminal_tolerance 1e-3
    }

    # FO4 inverter of each kit, in um
    variable inverters {
        sky130 {wn 1.0 wp 2.0 l 0.15}
        sg13g2 {wn 1.0 wp 2.0 l 0.13}
    }

    # W L of the three MIM sizes that the fit is solved from, then the one it
    # is checked at.  On ihp-sg13g2 every size must keep the least width of
    # 1.14 um and the area of 1.30 to 5625 um2 that the SG13G2 Layout Rules
    # (section 6.11 MIM, rules MIM.a, MIM.f and MIM.g) allow a MIM device.
    variable mim_sizes {
        sky130 {2 2 10 10 10 2 20 20}
        sg13g2 {2 2 10 10 10 2 20 20}
    }

    variable kinds {nfet pfet inverter mim}
}

proc ::rhisp::characterise::setting {name} {
    variable settings
    return [dict get $settings $name]
}

proc ::rhisp::characterise::inverter_size {kit key} {
    variable inverters
    if {![dict exists $inverters $kit]} {
        error "no FO4 inverter for kit '$kit'" {} {RHISP INPUT}
    }
    return [dict get $inverters $kit $key]
}

proc ::rhisp::characterise::mim_sizes {kit} {
    variable mim_sizes
    if {![dict exists $mim_sizes $kit]} {
        error "no MIM sizes for kit '$kit'" {} {RHISP INPUT}
    }
    return [dict get $mim_sizes $kit]
}

# Suffixes of a length and an area in um and um2: none where the kit's models
# take um, u and p where they take metres
proc ::rhisp::characterise::units {kit} {
    set unit [::rhisp::kits::get $kit unit]
    switch -- $unit {
        "" {return {"" ""}}
        u {return {u p}}
    }
    error "kit '$kit': no area unit for length unit '$unit'" {} {RHISP INPUT}
}

# W and L of a device in the kit's units
proc ::rhisp::characterise::size {kit w l} {
    set unit [lindex [units $kit] 0]
    return "l=$l$unit w=$w$unit"
}

proc ::rhisp::characterise::label {kit kind} {
    if {$kind eq "inverter"} {
        return inverter
    }
    return [dict get [::rhisp::kits::get $kit labels] $kind]
}

# Gate voltages of the conductance sweep: the grid up to the supply, then the supply
proc ::rhisp::characterise::gate_points {vdd} {
    set step [setting gate_step]
    set points [list]
    for {set index 0} {$index * $step < $vdd - 1e-6} {incr index} {
        lappend points [format %.6g [expr {$index * $step}]]
    }
    lappend points [format %.6g $vdd]
    return $points
}

# Area and perimeter of one source or drain of a finger of width w, as the
# layout draws them: a diffusion shared with the next finger counts half
proc ::rhisp::characterise::diffusion {w placement {kit sky130}} {
    set rules [::rhisp::layout::rules_of $kit]
    if {$placement eq "shared"} {
        set length [expr {([dict get $rules contact] + 2 * [dict get $rules contact_to_gate]) / 1000.0}]
        set area [expr {$w * $length / 2.0}]
        set perimeter [expr {$w + $length}]
    } else {
        set length [expr {([dict get $rules diff_end] + [dict get $rules contact] + [dict get $rules contact_to_gate]) / 1000.0}]
        set area [expr {$w * $length}]
        set perimeter [expr {2.0 * ($w + $length)}]
    }
    lassign [units $kit] unit area_unit
    return [format "ad=%.6g%s as=%.6g%s pd=%.6g%s ps=%.6g%s" \
        $area $area_unit $area $area_unit $perimeter $unit $perimeter $unit]
}

proc ::rhisp::characterise::deck {kind kit corner sizing} {
    set label [label $kit $kind]
    set name [dict get $corner name]
    set out [list]
    set levels "res [dict get $corner res], cap [dict get $corner cap]"
    if {[dict exists $corner hbt]} {
        append levels ", hbt [dict get $corner hbt]"
    }
    lappend out [format "* %s at %s (%s, %s V, %s C, %s): written by rhisp characterise %s, do not edit" \
        $label $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] $levels $kit]
    lappend out {*}[::rhisp::ngspice::header $kit $corner]
    lappend out ""
    lappend out {*}[${kind}_deck $kit $corner $sizing]
    lappend out ".end"
    return [join $out \n]\n
}

# Switch finger: conductance sweep, junction at the source when off, gate charge
proc ::rhisp::characterise::finger_deck {kind kit corner sizing} {
    set vdd [dict get $corner vdd]
    set rf_dc [dict get $sizing rf_dc]
    set probe [setting probe]
    set f_ac [setting f_ac]
    set model [::rhisp::kits::get $kit $kind]
    set w [dict get $sizing finger_w]
    set size "[size $kit $w [dict get $sizing switch_l]] [diffusion $w shared $kit]"
    if {$kind eq "nfet"} {
        set body 0
        set off 0
    } else {
        set body $vdd
        set off $vdd
    }
    set ramp_end [expr {[setting ramp_start] + [setting ramp]}]

    set drain [string map [list <instance> xfinger <device> $model] [::rhisp::kits::get $kit drain]]

    set out [list]
    lappend out "* The twin has no voltage across, so its source current is the junction's own"
    lappend out "* leakage, which is taken off the finger's current to leave the channel."
    lappend out "* That difference drowns in rounding below about 1e-15 S, so the sweep reads"
    lappend out "* the model's channel current, and the difference checks it at the on end."
    lappend out "vbody body 0 $body"
    lappend out "vgate gate 0 0"
    lappend out "vdrain drain 0 [format %.6g [expr {$rf_dc + $probe}]]"
    lappend out "vsource source 0 $rf_dc"
    lappend out "vtwin_drain twin_drain 0 $rf_dc"
    lappend out "vtwin_source twin_source 0 $rf_dc"
    lappend out "xfinger drain gate source body $model $size"
    lappend out "xtwin twin_drain gate twin_source body $model $size"
    lappend out ""
    lappend out "* finger with source and drain tied, small signal at both, at every gate voltage"
    lappend out "vtied tied 0 dc $rf_dc ac 1"
    lappend out "xtied tied gate tied body $model $size"
    lappend out ""
    lappend out "* off finger, small signal at its source"
    lappend out "voff_gate off_gate 0 $off"
    lappend out "voff_drain off_drain 0 $rf_dc"
    lappend out "vjunction off_source 0 dc $rf_dc ac 1"
    lappend out "xoff off_drain off_gate off_source body $model $size"
    lappend out ""
    lappend out "* gate ramp from 0 V to the supply"
    lappend out [format "vramp ramp_gate 0 pwl(0 0 %s 0 %s %s %s %s)" [::rhisp::bench::spice [setting ramp_start]] \
        [::rhisp::bench::spice $ramp_end] $vdd [::rhisp::bench::spice [setting ramp_stop]] $vdd]
    lappend out "vramp_side ramp_side 0 $rf_dc"
    lappend out "xramp ramp_side ramp_gate ramp_side body $model $size"
    lappend out ""
    lappend out ".control"
    lappend out "set num_threads=1"
    lappend out "foreach gate [gate_points $vdd]"
    lappend out "  alter vgate dc = \$gate"
    lappend out "  op"
    lappend out "  let conductance = $drain / [format %g $probe]"
    lappend out "  let terminal = (i(vsource) - i(vtwin_source)) / [format %g $probe]"
    lappend out "  echo \"conductance \$gate \$&conductance \$&terminal\" >> results.txt"
    lappend out "end"
    lappend out "foreach gate [gate_points $vdd]"
    lappend out "  alter vgate dc = \$gate"
    lappend out "  ac lin 1 [::rhisp::bench::spice $f_ac] [::rhisp::bench::spice $f_ac]"
    lappend out "  let tied = -imag(i(vtied)) / (2 * pi * [format %g $f_ac])"
    lappend out "  echo \"capacitance \$gate \$&tied\" >> results.txt"
    lappend out "end"
    lappend out "let capacitance = -imag(i(vjunction)) / (2 * pi * [format %g $f_ac])"
    lappend out "echo \"junction \$&capacitance\" >> results.txt"
    set step [::rhisp::bench::spice [setting ramp_step]]
    set stop [::rhisp::bench::spice [setting ramp_stop]]
    lappend out "tran $step $stop 0 $step"
    lappend out "meas tran charge integ i(vramp) from=0 to=$stop"
    lappend out "let gate_charge = -charge"
    lappend out "echo \"gate_charge \$&gate_charge\" >> results.txt"
    lappend out ".endc"
    return $out
}

proc ::rhisp::characterise::nfet_deck {kit corner sizing} {
    finger_deck nfet $kit $corner $sizing
}

proc ::rhisp::characterise::pfet_deck {kit corner sizing} {
    finger_deck pfet $kit $corner $sizing
}

# FO4 inverter, its input from a like inverter with the same load
proc ::rhisp::characterise::inverter_deck {kit corner sizing} {
    set vdd [dict get $corner vdd]
    set wn [inverter_size $kit wn]
    set wp [inverter_size $kit wp]
    set l [inverter_size $kit l]
    set period [setting period]
    set edge [setting edge]
    set from [expr {([setting periods] - 1) * $period}]
    set stop [expr {[setting periods] * $period}]
    set td [::rhisp::bench::spice $from]
    set half [format %.6g [expr {0.5 * $vdd}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]

    set out [list]
    lappend out ".subckt inverter in out vdd vss"
    lappend out "xn out in vss vss [::rhisp::kits::get $kit nfet] [size $kit $wn $l] [diffusion $wn end $kit]"
    lappend out "xp out in vdd vdd [::rhisp::kits::get $kit pfet] [size $kit $wp $l] [diffusion $wp end $kit]"
    lappend out ".ends inverter"
    lappend out ""
    lappend out "* the stage under test has a supply of its own"
    lappend out "vsupply vdd 0 $vdd"
    lappend out "vstage stage_vdd 0 $vdd"
    lappend out [format "vin in 0 pulse(0 %s 0 %s %s %s %s)" $vdd [::rhisp::bench::spice $edge] \
        [::rhisp::bench::spice $edge] [::rhisp::bench::spice [expr {$period / 2.0 - $edge}]] [::rhisp::bench::spice $period]]
    lappend out "xdriver in a vdd 0 inverter"
    for {set copy 1} {$copy < [setting fanout]} {incr copy} {
        lappend out "xdriver_load$copy a driver_load$copy vdd 0 inverter"
    }
    lappend out "xstage a b stage_vdd 0 inverter"
    for {set copy 1} {$copy <= [setting fanout]} {incr copy} {
        lappend out "xload$copy b load$copy vdd 0 inverter"
    }
    lappend out ""
    lappend out "* the last period, where the edges have settled"
    lappend out ".control"
    lappend out "set num_threads=1"
    set step [::rhisp::bench::spice [setting step]]
    lappend out "tran $step [::rhisp::bench::spice $stop] 0 $step"
    lappend out "meas tran delay_fall trig v(a) val=$half rise=1 td=$td targ v(b) val=$half fall=1 td=$td"
    lappend out "meas tran delay_rise trig v(a) val=$half fall=1 td=$td targ v(b) val=$half rise=1 td=$td"
    lappend out "meas tran edge_fall trig v(b) val=$high fall=1 td=$td targ v(b) val=$low fall=1 td=$td"
    lappend out "meas tran edge_rise trig v(b) val=$low rise=1 td=$td targ v(b) val=$high rise=1 td=$td"
    lappend out "meas tran charge integ i(vstage) from=$td to=[::rhisp::bench::spice $stop]"
    lappend out "let energy = -charge * $vdd"
    foreach name {delay_fall delay_rise edge_fall edge_rise energy} {
        lappend out "echo \"$name \$&$name\" >> results.txt"
    }
    lappend out ".endc"
    return $out
}

proc ::rhisp::characterise::mim_deck {kit corner sizing} {
    set f_ac [setting f_ac]
    set model [::rhisp::kits::get $kit mim]
    set unit [lindex [units $kit] 0]
    set out [list]
    set index 0
    foreach {w l} [mim_sizes $kit] {
        lappend out "vtop$index top$index 0 dc 0 ac 1"
        lappend out "xmim$index top$index 0 $model w=$w$unit l=$l$unit"
        incr index
    }
    lappend out ""
    lappend out ".control"
    lappend out "set num_threads=1"
    lappend out "ac lin 1 [::rhisp::bench::spice $f_ac] [::rhisp::bench::spice $f_ac]"
    set index 0
    foreach {w l} [mim_sizes $kit] {
        lappend out "let capacitance = -imag(i(vtop$index)) / (2 * pi * [format %g $f_ac])"
        lappend out "echo \"capacitance $w $l \$&capacitance\" >> results.txt"
        incr index
    }
    lappend out ".endc"
    return $out
}

# Result lines

# The lines that a deck must write, each a list of words where ? stands for a number
proc ::rhisp::characterise::expected {kit kind corner} {
    switch -- $kind {
        nfet - pfet {
            set gates [gate_points [dict get $corner vdd]]
            set lines [lmap gate $gates {list conductance $gate ? ?}]
            lappend lines {*}[lmap gate $gates {list capacitance $gate ?}]
            lappend lines {junction ?} {gate_charge ?}
        }
        inverter {
            set lines {{delay_fall ?} {delay_rise ?} {edge_fall ?} {edge_rise ?} {energy ?}}
        }
        mim {
            set lines [list]
            foreach {w l} [mim_sizes $kit] {
                lappend lines [list capacitance $w $l ?]
            }
        }
    }
    return $lines
}

proc ::rhisp::characterise::fail {deck message} {
    error "$deck: $message" {} {RHISP RUN}
}

# The numbers of a results file, in order; every deviation from the expected
# lines is an error that names the deck
proc ::rhisp::characterise::read_results {deck path expected} {
    if {![file isfile $path]} {
        fail $deck "no results ($path)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]

    set values [list]
    foreach pattern $expected index [::rhisp::numeric::range [llength $expected]] {
        if {$index >= [llength $lines]} {
            fail $deck "no '[lindex $pattern 0]' line in $path"
        }
        set line [string trim [lindex $lines $index]]
        if {![string is list $line] || [llength $line] != [llength $pattern]} {
            fail $deck "line '$line' of $path is not '[join $pattern]'"
        }
        foreach word $line want $pattern {
            if {$want eq "?"} {
                if {![::rhisp::numeric::number? $word]} {
                    fail $deck "'$word' in line '$line' of $path is not a number"
                }
                lappend values [expr {double($word)}]
            } elseif {[::rhisp::numeric::number? $want] ? !([::rhisp::numeric::number? $word] && $word == $want) : $word ne $want} {
                fail $deck "line '$line' of $path is not '[join $pattern]'"
            }
        }
    }
    if {[llength $lines] > [llength $expected]} {
        fail $deck "extra line '[lindex $lines [llength $expected]]' in $path"
    }
    return $values
}

proc ::rhisp::characterise::positive {deck name value} {
    if {!($value > 0.0)} {
        fail $deck "$name is $value, not positive"
    }
    return $value
}

# Figures of a deck from its results file
proc ::rhisp::characterise::figures {kit kind deck path corner sizing} {
    set values [read_results $deck $path [expected $kit $kind $corner]]
    switch -- $kind {
        nfet - pfet {
            set w [dict get $sizing finger_w]
            set gates [gate_points [dict get $corner vdd]]
            set curve [list]
            set terminals [list]
            set capacitances [list]
            set count [expr {2 * [llength $gates]}]
            set tieds [lrange $values $count [expr {$count + [llength $gates] - 1}]]
            foreach gate $gates {value terminal} [lrange $values 0 $count-1] tied $tieds {
                positive $deck "the conductance at $gate V" $value
                positive $deck "the tied capacitance at $gate V" $tied
                lappend curve $gate [expr {$value / $w}]
                lappend terminals $terminal
                lappend capacitances $gate [expr {$tied / $w}]
            }
            set count [expr {3 * [llength $gates]}]
            lassign [lrange $values $count end] junction charge
            set on [expr {$kind eq "nfet" ? [lindex $curve end] : [lindex $curve 1]}]
            set terminal [expr {[lindex $terminals [expr {$kind eq "nfet" ? "end" : 0}]] / $w}]
            if {abs($terminal / $on - 1.0) > [setting terminal_tolerance]} {
                fail $deck [format "the channel conductance at the on end, %.5g S/um, differs from the terminals' %.5g S/um" \
                    $on $terminal]
            }
            return [dict create l [dict get $sizing switch_l] w $w \
                ron_w [expr {1.0 / $on}] \
                c_gate_w [expr {[positive $deck "the gate charge" $charge] / [dict get $corner vdd] / $w}] \
                c_junction_w [expr {[positive $deck "the junction capacitance" $junction] / $w}] \
                conductance_w $curve \
                capacitance_w $capacitances]
        }
        inverter {
            foreach value $values name {delay_fall delay_rise edge_fall edge_rise energy} {
                positive $deck $name $value
            }
            lassign $values fall rise edge_fall edge_rise energy
            set wn [inverter_size $kit wn]
            return [dict create wn $wn wp [inverter_size $kit wp] l [inverter_size $kit l] \
                delay_fo4 [expr {($fall + $rise) / 2.0}] \
                edge_fo4 [expr {($edge_fall + $edge_rise) / 2.0}] \
                energy_w [expr {$energy / $wn}]]
        }
        mim {
            set sizes [mim_sizes $kit]
            set rows [list]
            set right [list]
            foreach {w l} [lrange $sizes 0 5] value [lrange $values 0 2] {
                lappend rows [list [expr {$w * $l}] [expr {2.0 * ($w + $l)}] 1.0]
                lappend right [positive $deck "the capacitance of $w x $l" $value]
            }
            lassign [cramer $rows $right] area perimeter fixed
            lassign [lrange $sizes 6 7] w l
            set check [positive $deck "the capacitance of $w x $l" [lindex $values 3]]
            set fit [expr {$area * $w * $l + $perimeter * 2.0 * ($w + $l) + $fixed}]
            if {abs($fit / $check - 1.0) > [setting mim_tolerance]} {
                fail $deck [format "the fit gives %.5g F at %s x %s, the model %.5g F" $fit $w $l $check]
            }
            return [dict create c_area $area c_perimeter $perimeter c_fixed $fixed]
        }
    }
}

proc ::rhisp::characterise::determinant {rows} {
    lassign $rows a b c
    expr {[lindex $a 0] * ([lindex $b 1] * [lindex $c 2] - [lindex $b 2] * [lindex $c 1])
        - [lindex $a 1] * ([lindex $b 0] * [lindex $c 2] - [lindex $b 2] * [lindex $c 0])
        + [lindex $a 2] * ([lindex $b 0] * [lindex $c 1] - [lindex $b 1] * [lindex $c 0])}
}

# Three equations in three unknowns
proc ::rhisp::characterise::cramer {rows right} {
    set whole [determinant $rows]
    set result [list]
    foreach column {0 1 2} {
        set replaced [lmap row $rows value $right {lreplace $row $column $column $value}]
        lappend result [expr {[determinant $replaced] / $whole}]
    }
    return $result
}

# The devices file of a kit: every deck of every corner of the limits file
proc ::rhisp::characterise::emit {kit sizing source limits_path limits_source jobs work} {
    variable kinds
    set corners [::rhisp::limits::corners $limits_path]

    # inverters first, the longest runs
    set folders [list]
    foreach kind [list inverter {*}[lsearch -all -inline -not $kinds inverter]] {
        foreach corner $corners {
            set folder [file join $work [dict get $corner name] [label $kit $kind]]
            ::rhisp::ngspice::prepare $folder [deck $kind $kit $corner $sizing] $kit
            lappend folders $folder
        }
    }
    ::rhisp::ngspice::simulate $folders $jobs

    set out [list]
    lappend out "# written by rhisp characterise $kit from the kit's models with ngspice, do not edit"
    lappend out "# from $source at the corners of $limits_source"
    lappend out "# Units: um, ohm, F, S, s and J, so c_gate_w is in F/um and energy_w in J/um."
    lappend out "# c_junction_w is seen at the source of an off finger: its junction and gate"
    lappend out "# overlap together, which is what the rf node sees. capacitance_w is seen at"
    lappend out "# source and drain tied together, so it adds the channel when the finger is on."
    lappend out "set kit [::rhisp::kits::get $kit pdk]"
    lappend out "set rf_dc [dict get $sizing rf_dc]"
    lappend out "set corners {[lmap corner $corners {dict get $corner name}]}"
    foreach corner $corners {
        set name [dict get $corner name]
        set results [dict create]
        foreach kind $kinds {
            set label [label $kit $kind]
            dict set results $kind [figures $kit $kind $name/$label \
                [file join $work $name $label results.txt] $corner $sizing]
        }
        lappend out ""
        lappend out "set $name \{"
        lappend out "    [dict remove $corner name]"
        foreach kind {nfet pfet} {
            set finger [dict get $results $kind]
            lappend out ""
            lappend out "    # switch finger, per um of W"
            lappend out "    [label $kit $kind] \{"
            lappend out "        l [dict get $finger l] w [dict get $finger w]"
            lappend out "        # ohm um"
            lappend out "        ron_w [fixed [dict get $finger ron_w]]"
            lappend out "        # F/um"
            lappend out "        c_gate_w [fixed [dict get $finger c_gate_w]]"
            lappend out "        c_junction_w [fixed [dict get $finger c_junction_w]]"
            lappend out "        # gate V, S/um"
            lappend out "        conductance_w \{"
            foreach {gate value} [dict get $finger conductance_w] {
                lappend out [format "            %.3f %s" $gate [fixed $value]]
            }
            lappend out "        \}"
            lappend out "        # gate V, F/um"
            lappend out "        capacitance_w \{"
            foreach {gate value} [dict get $finger capacitance_w] {
                lappend out [format "            %.3f %s" $gate [fixed $value]]
            }
            lappend out "        \}"
            lappend out "    \}"
        }
        set inverter [dict get $results inverter]
        lappend out ""
        lappend out "    # FO4 inverter, energy per cycle and um of nfet W"
        lappend out "    inverter \{"
        lappend out "        wn [dict get $inverter wn] wp [dict get $inverter wp] l [dict get $inverter l]"
        lappend out "        # s"
        lappend out "        delay_fo4 [fixed [dict get $inverter delay_fo4]]"
        lappend out "        edge_fo4 [fixed [dict get $inverter edge_fo4]]"
        lappend out "        # J/um"
        lappend out "        energy_w [fixed [dict get $inverter energy_w]]"
        lappend out "    \}"
        set mim [dict get $results mim]
        lappend out ""
        lappend out "    # MIM unit, C = c_area W L + c_perimeter 2 (W + L) + c_fixed"
        lappend out "    [label $kit mim] \{"
        lappend out "        # F/um2, F/um, F"
        lappend out "        c_area [fixed [dict get $mim c_area]]"
        lappend out "        c_perimeter [fixed [dict get $mim c_perimeter]]"
        lappend out "        c_fixed [fixed [dict get $mim c_fixed]]"
        lappend out "    \}"
        lappend out "\}"
    }
    return [join $out \n]\n
}

# Five digits, and never a bare integer, which expr would divide as one
proc ::rhisp::characterise::fixed {value} {
    set text [format %.5g $value]
    if {[regexp {^-?[0-9]+$} $text]} {
        append text .0
    }
    return $text
}

# Devices file reader
#
# The file is read as data and never evaluated, in the way of the sizing
# file: 'set NAME VALUE' commands and comment lines, also inside the values.

namespace eval ::rhisp::devices {
    # Low and high of each key, in the units of the file
    variable ranges {
        vdd           {0.5 6.0}
        temp          {-60 200}
        l             {0.01 100}
        w             {0.01 1000}
        ron_w         {1.0 1e15}
        c_gate_w      {1e-17 1e-13}
        c_junction_w  {1e-18 1e-13}
        conductance   {0.0 1.0}
        capacitance   {1e-18 1e-13}
        wn            {0.01 1000}
        wp            {0.01 1000}
        delay_fo4     {1e-13 1e-9}
        edge_fo4      {1e-13 1e-9}
        energy_w      {1e-17 1e-11}
        c_area        {1e-17 1e-13}
        c_perimeter   {-1e-14 1e-14}
        c_fixed       {-1e-13 1e-13}
    }

    variable layout {
        finger    {l w ron_w c_gate_w c_junction_w conductance_w capacitance_w}
        inverter  {wn wp l delay_fo4 edge_fo4 energy_w}
        mim       {c_area c_perimeter c_fixed}
    }
}

proc ::rhisp::devices::fail {path message} {
    error "$path: $message" {} {RHISP INPUT}
}

# A number of the file, within the range of its key if it has one
proc ::rhisp::devices::number {path where value {key ""}} {
    variable ranges
    if {![::rhisp::numeric::number? $value]} {
        fail $path "$where must be a number, not '$value'"
    }
    if {$key ne ""} {
        lassign [dict get $ranges $key] low high
        if {$value < $low || $value > $high} {
            fail $path "$where = $value lies outside $low to $high"
        }
    }
    return $value
}

# A dict from a value of the file, comment lines dropped; every key must be
# there, an optional one may be
proc ::rhisp::devices::table {path where text keys {optional {}}} {
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {![string is list $text] || [llength $text] % 2} {
        fail $path "$where is not a list of names and values"
    }
    set table [dict create]
    foreach {key value} $text {
        if {$key ni $keys && $key ni $optional} {
            fail $path "$where has an unknown entry '$key'"
        }
        if {[dict exists $table $key]} {
            fail $path "$where has '$key' twice"
        }
        dict set table $key $value
    }
    foreach key $keys {
        if {![dict exists $table $key]} {
            fail $path "$where has no '$key'"
        }
    }
    return $table
}

proc ::rhisp::devices::finger {path where text vdd kind} {
    variable layout
    set finger [table $path $where $text [dict get $layout finger]]
    foreach key {l w ron_w c_gate_w c_junction_w} {
        number $path $where.$key [dict get $finger $key] $key
    }

    # Conductance curve.  The models clamp the subthreshold current, so the
    # off end can be flat: a step the wrong way fails, a level one does not.
    set curve [dict get $finger conductance_w]
    if {![string is list $curve] || [llength $curve] % 2 || [llength $curve] < 4} {
        fail $path "$where.conductance_w is not a list of gate voltages and conductances"
    }
    set previous ""
    set last_gate ""
    foreach {gate value} $curve {
        number $path "$where.conductance_w gate" $gate
        number $path "$where.conductance_w at $gate V" $value conductance
        if {$value <= 0} {
            fail $path "$where.conductance_w at $gate V is not positive"
        }
        if {$last_gate ne "" && $gate <= $last_gate} {
            fail $path "$where.conductance_w gate voltages do not rise at $gate V"
        }
        if {$previous ne "" && ($kind eq "nfet" ? $value < $previous : $value > $previous)} {
            fail $path "$where.conductance_w [expr {$kind eq "nfet" ? "falls" : "rises"}] at $gate V"
        }
        set previous $value
        set last_gate $gate
    }
    set off [expr {$kind eq "nfet" ? [lindex $curve 1] : [lindex $curve end]}]
    set on [expr {$kind eq "nfet" ? [lindex $curve end] : [lindex $curve 1]}]
    if {$on <= $off} {
        fail $path "$where.conductance_w is no higher at the on end than at the off end"
    }
    if {abs([lindex $curve 0]) > 0.0005 || abs($last_gate - $vdd) > 0.0005} {
        fail $path "$where.conductance_w must run from 0 V to the supply, $vdd V"
    }

    # Tied capacitance, on the gate voltages of the conductance curve
    set tied [dict get $finger capacitance_w]
    if {![string is list $tied] || [llength $tied] != [llength $curve]} {
        fail $path "$where.capacitance_w is not a list of the conductance curve's gate voltages and capacitances"
    }
    foreach {gate value} $tied {want -} $curve {
        number $path "$where.capacitance_w gate" $gate
        if {$gate != $want} {
            fail $path "$where.capacitance_w has gate $gate V where the conductance curve has $want V"
        }
        number $path "$where.capacitance_w at $gate V" $value capacitance
    }

    # R_on at the on end
    set ron_w [dict get $finger ron_w]
    if {abs($ron_w * $on - 1.0) > 2e-4} {
        fail $path "$where.ron_w = $ron_w is not 1 / $on"
    }
    return $finger
}

proc ::rhisp::devices::read {path} {
    variable layout
    set settings [::rhisp::sizing::commands $path devices]
    foreach key {kit rf_dc corners} {
        if {![dict exists $settings $key]} {
            fail $path "'$key' is not set"
        }
    }

    # kit, rf_dc, corners
    set pdk [dict get $settings kit]
    set kit ""
    foreach name [::rhisp::kits::names] {
        if {[::rhisp::kits::get $name pdk] eq $pdk} {
            set kit $name
        }
    }
    if {$kit eq ""} {
        fail $path "kit '$pdk' is not known"
    }
    set labels [::rhisp::kits::get $kit labels]
    set rf_dc [dict get $settings rf_dc]
    if {![::rhisp::numeric::number? $rf_dc] || $rf_dc < 0 || $rf_dc > 6} {
        fail $path "rf_dc must be a voltage, not '$rf_dc'"
    }
    set names [dict get $settings corners]
    if {![string is list $names] || [llength $names] == 0} {
        fail $path "'corners' must name at least one corner"
    }
    foreach key [dict keys $settings] {
        if {$key ni [list kit rf_dc corners {*}$names]} {
            fail $path "'$key' is set but is no corner"
        }
    }

    set devices [dict create]
    foreach name $names {
        if {[dict exists $devices $name]} {
            fail $path "corner '$name' is listed twice"
        }
        if {![dict exists $settings $name]} {
            fail $path "corner '$name' is not set"
        }
        set keys [list process vdd temp res cap {*}[lmap kind {nfet pfet mim} {dict get $labels $kind}] inverter]
        set corner [table $path $name [dict get $settings $name] $keys hbt]
        foreach key {process res cap hbt} {
            if {[dict exists $corner $key] && ![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} [dict get $corner $key]]} {
                fail $path "$name.$key must be a name, not '[dict get $corner $key]'"
            }
        }
        set vdd [number $path $name.vdd [dict get $corner vdd] vdd]
        number $path $name.temp [dict get $corner temp] temp
        foreach kind {nfet pfet} {
            set label [dict get $labels $kind]
            dict set corner $label [finger $path $name.$label [dict get $corner $label] $vdd $kind]
        }
        foreach {kind group} [list inverter inverter [dict get $labels mim] mim] {
            set entry [table $path $name.$kind [dict get $corner $kind] [dict get $layout $group]]
            dict for {key value} $entry {
                number $path $name.$kind.$key $value $key
            }
            dict set corner $kind $entry
        }
        dict set devices $name $corner
    }
    return $devices
}
