# Prediction of the response bench's figures at every corner

namespace eval ::rhisp::prediction {
    variable figures {loss_db bw_mhz peak_offset_pct rejection_db rejection_p40_db rejection_m40_db}
}

proc ::rhisp::prediction::fail {path message} {
    error "$path: $message" {} {RHISP INPUT}
}

# The floorplan's wiring of rf and of a bank (the mean of the paths), which
# the model takes as if to ground
proc ::rhisp::prediction::wiring {sizing} {
    set kit [::rhisp::kits::of_pdk [dict get $sizing kit]]
    return [dict filter [::rhisp::wiring::estimate $kit $sizing] key rf bank]
}

# The model's circuit at one corner of the devices file, with the phases
# of the delay model (gap_half and edge) or else the bench's own, and the
# floorplan's wiring
proc ::rhisp::prediction::circuit {sizing devices {phases ""} {wiring ""}} {
    if {$wiring eq ""} {
        set wiring [wiring $sizing]
    }
    set device [dict get $devices [dict get $sizing switch_device]]
    set width [expr {[dict get $sizing fingers] * [dict get $sizing finger_w]}]
    set conductance [list]
    foreach {voltage value} [dict get $device conductance_w] {
        lappend conductance $voltage [expr {$value * $width}]
    }
    set capacitance [list]
    foreach {voltage value} [dict get $device capacitance_w] {
        lappend capacitance $voltage [expr {$value * $width}]
    }

    set kit [::rhisp::kits::of_pdk [dict get $sizing kit]]
    set mim [dict get $devices [dict get [::rhisp::kits::get $kit labels] mim]]
    set unit_w [dict get $sizing unit_w]
    set unit_l [dict get $sizing unit_l]
    set unit [expr {[dict get $mim c_area] * $unit_w * $unit_l
        + [dict get $mim c_perimeter] * 2.0 * ($unit_w + $unit_l) + [dict get $mim c_fixed]}]
    set paths [dict get $sizing paths]
    set bank [expr {[dict get $sizing units_per_path] * $unit + [dict get $wiring bank]}]

    return [dict create \
        paths $paths \
        source [::rhisp::bench::setting source] \
        f_lo [::rhisp::bench::setting f_lo] \
        vdd [dict get $devices vdd] \
        edge [expr {$phases eq "" ? [::rhisp::bench::setting edge] : [dict get $phases edge]}] \
        gap [expr {$phases eq "" ? [::rhisp::bench::setting gap] : [dict get $phases gap_half]}] \
        conductance $conductance \
        capacitance $capacitance \
        banks [lrepeat $paths $bank] \
        node_c [dict get $wiring rf]]
}

# Figures of every corner, with the model's gain at each bench tone and the
# relations beside them
proc ::rhisp::prediction::run {sizing devices anchor} {
    set wiring [wiring $sizing]
    set results [dict create]
    set rejection [::rhisp::bench::setting rejection]
    set f_lo [::rhisp::bench::setting f_lo]
    foreach corner [dict keys $devices] {
        set phases ""
        if {[::rhisp::sizing::drive $sizing] eq "generator"} {
            set phases [::rhisp::timing::phases $sizing $devices $corner $anchor]
        }
        set circuit [circuit $sizing [dict get $devices $corner] $phases $wiring]
        set model [::rhisp::model::prepare $circuit]
        set figures [::rhisp::model::figures $model $rejection]
        set gains [list]
        foreach offset [lsort -real $::rhisp::bench::offsets] {
            lappend gains $offset [::rhisp::model::gain $model [expr {$f_lo + $offset * 1e6}]]
        }
        set r_sw [expr {1.0 / [::rhisp::model::interpolate [dict get $circuit conductance] [dict get $circuit vdd]]}]
        set relations [::rhisp::model::relations $r_sw "" [lindex [dict get $circuit banks] 0] \
            [dict get $circuit source] $f_lo $rejection]
        dict set results $corner [dict create figures $figures gains $gains \
            relations [dict merge $relations [dict create r_sw_ohm $r_sw]] circuit $circuit wiring $wiring]
    }
    return $results
}

proc ::rhisp::prediction::number {value {format %.4f}} {
    if {$value eq "nan" || $value eq "inf"} {
        return $value
    }
    set text [format $format $value]
    # no negative zero in a committed file
    if {[regexp {^-0\.0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc ::rhisp::prediction::emit {kit results sources} {
    variable figures
    set out [list]
    lappend out "# npath4 prediction on [::rhisp::kits::get $kit pdk]: written by rhisp predict from [join $sources { and }], do not edit"
    lappend out "# the model's figures for the response bench at each corner, and its gain in dB at each tone (offset in MHz)"
    dict for {corner result} $results {
        lappend out "set $corner \{"
        foreach name $figures {
            lappend out [format "    %-17s %s" $name [number [dict get $result figures $name]]]
        }
        set gains [list]
        foreach {offset gain} [dict get $result gains] {
            lappend gains $offset [number $gain]
        }
        lappend out "    gains             \{$gains\}"
        lappend out "\}"
    }
    return [join $out \n]\n
}

# Prediction file -> dict corner -> figures (gains as a dict of offsets)
proc ::rhisp::prediction::read {path} {
    variable figures
    set results [dict create]
    foreach {corner body} [::rhisp::sizing::commands $path prediction] {
        if {![string is list $body] || [llength $body] % 2} {
            fail $path "corner $corner: the figures are not name and value pairs"
        }
        set entry [dict create]
        foreach {name value} $body {
            if {$name ni [list {*}$figures gains] || [dict exists $entry $name]} {
                fail $path "corner $corner: unknown or repeated figure '$name'"
            }
            set values [list $value]
            if {$name eq "gains"} {
                if {![string is list $value] || [llength $value] % 2} {
                    fail $path "corner $corner: the gains are not offset and gain pairs"
                }
                set values $value
            }
            foreach item $values {
                if {$item ne "nan" && ![string is double -strict $item]} {
                    fail $path "corner $corner: $name holds '$item', not a number"
                }
            }
            dict set entry $name $value
        }
        foreach name [list {*}$figures gains] {
            if {![dict exists $entry $name]} {
                fail $path "corner $corner: no $name"
            }
        }
        dict set results $corner $entry
    }
    if {[dict size $results] == 0} {
        fail $path "holds no corner"
    }
    return $results
}

# Differences between the measured figures and the prediction for a corner,
# nan where either side has none
proc ::rhisp::prediction::errors {measured predicted} {
    set errors [dict create]
    foreach {name figure} {rejection_error_db rejection_db loss_error_db loss_db bw_error_pct bw_mhz} {
        set a [dict get $measured $figure]
        set b [dict get $predicted $figure]
        if {$a eq "nan" || $b eq "nan"} {
            dict set errors $name nan
        } elseif {$name ne "bw_error_pct"} {
            dict set errors $name [expr {abs($b - $a)}]
        } elseif {$a > 0} {
            dict set errors $name [expr {100.0 * abs($b - $a) / $a}]
        } else {
            dict set errors $name nan
        }
    }
    return $errors
}

# The model beside the relations, a table for the terminal
proc ::rhisp::prediction::table {results} {
    set lines [list]
    lappend lines [format "%-8s %-10s %9s %9s %9s %9s %9s" corner from R_sw(ohm) loss(dB) BW(MHz) rej+40 rej-40]
    dict for {corner result} $results {
        set figures [dict get $result figures]
        set relations [dict get $result relations]
        set r_sw [format %.1f [dict get $relations r_sw_ohm]]
        lappend lines [format "%-8s %-10s %9s %9s %9s %9s %9s" $corner model $r_sw \
            [number [dict get $figures loss_db] %.2f] [number [dict get $figures bw_mhz] %.2f] \
            [number [dict get $figures rejection_p40_db] %.2f] [number [dict get $figures rejection_m40_db] %.2f]]
        lappend lines [format "%-8s %-10s %9s %9s %9s %9s %9s" "" relations $r_sw \
            [number [dict get $relations loss_db] %.2f] [number [dict get $relations bw_mhz] %.2f] \
            [number [dict get $relations rejection_db] %.2f] [number [dict get $relations rejection_db] %.2f]]
    }
    set wiring [dict get [lindex [dict values $results] 0] wiring]
    lappend lines [format "wiring from the floorplan: %.1f fF on rf, %.1f fF on each bank" \
        [expr {[dict get $wiring rf] * 1e15}] [expr {[dict get $wiring bank] * 1e15}]]
    lappend lines "relations: (4-1) to (4-3) with no baseband resistor, so Z(f_LO) and the blocker attenuation are unbounded;"
    lappend lines "the node's gain is Z / (R_s + Z) with Z = R_sw + (2/pi^2) / (j 2 pi df C) at each offset df"
    return [join $lines \n]\n
}
