# Sizing search: the least-area npath4 that holds every reachable row
#
# Each candidate of the grid is judged cheapest first (gap at the switch
# threshold, LO power, area, then the LPTV model at every corner) and refused
# at its first failing row.  Rejection cannot reach its row, so among the
# candidates that hold all the others the search takes the largest
# worst-case rejection, and within a small step of it the least area.

namespace eval ::rhisp::search {
    # grid keys, in the order the candidates are counted; a core that the
    # bench drives has no last driver
    variable searched {fingers finger_w unit units_per_path drive2_wn drive2_wp}
    variable core_searched {fingers finger_w unit units_per_path}

    # margin keys of a search file, with and without the generator
    variable margin_keys {loss_db bandwidth_pct peak_pct gap_ps lo_power_pct area_um2}
    variable core_margin_keys {loss_db bandwidth_pct peak_pct area_um2}

    # figures of the response rows that the model judges
    variable model_rows {loss loss_db bandwidth bw_mhz peak peak_offset_pct}
}

proc ::rhisp::search::fail {path message} {
    error "$path: $message" {} {RHISP INPUT}
}

# Grid and margin keys of a search: {searched margin_keys}
proc ::rhisp::search::keys {drive} {
    variable searched
    variable margin_keys
    variable core_searched
    variable core_margin_keys
    if {$drive eq "bench"} {
        return [list $core_searched $core_margin_keys]
    }
    return [list $searched $margin_keys]
}

# Search file -> dict fixed grid margins anchor count keep recheck; a core
# that the bench drives has no anchor
proc ::rhisp::search::read {path} {
    set entries [::rhisp::sizing::commands $path search]
    set setup [dict create fixed [dict create]]
    foreach {key value} $entries {
        switch -- $key {
            grid - margins - anchor {
                if {![string is list $value] || [llength $value] % 2} {
                    fail $path "'$key' is not a list of names and values"
                }
                dict set setup $key $value
            }
            count - recheck - keep - characterised_finger_w {
                dict set setup $key $value
            }
            default {
                dict set setup fixed $key $value
            }
        }
    }
    set drive [::rhisp::sizing::drive [dict get $setup fixed]]
    if {$drive ni $::rhisp::sizing::drives} {
        fail $path "'lo' must be one of [join $::rhisp::sizing::drives {, }], not '$drive'"
    }
    lassign [keys $drive] searched margin_keys
    set needed {grid margins count keep recheck characterised_finger_w}
    if {$drive eq "generator"} {
        lappend needed anchor
    } elseif {[dict exists $setup anchor]} {
        fail $path "a core that the bench drives has no anchor"
    }
    foreach key $needed {
        if {![dict exists $setup $key]} {
            fail $path "'$key' is not set"
        }
    }
    foreach key {count recheck} {
        set value [dict get $setup $key]
        if {![string is entier -strict $value] || $value < 1} {
            fail $path "'$key' must be a whole number above 0, not '$value'"
        }
    }
    if {![::rhisp::numeric::number? [dict get $setup keep]] || [dict get $setup keep] < 0} {
        fail $path "'keep' must be a number of dB, not '[dict get $setup keep]'"
    }

    # grid
    set grid [dict get $setup grid]
    foreach key [dict keys $grid] {
        if {$key ni $searched} {
            fail $path "the grid has an unknown key '$key'"
        }
    }
    foreach key $searched {
        if {![dict exists $grid $key] || [llength [dict get $grid $key]] == 0} {
            fail $path "the grid has no values of '$key'"
        }
        foreach value [dict get $grid $key] {
            if {![::rhisp::numeric::number? $value] || !($value > 0)} {
                fail $path "the grid's '$key' holds '$value', not a positive number"
            }
        }
        if {[dict exists $setup fixed $key]} {
            fail $path "'$key' is searched, so it cannot also be set"
        }
    }

    # margins
    set margins [dict get $setup margins]
    foreach key [dict keys $margins] {
        if {$key ni $margin_keys} {
            fail $path "the margins have an unknown key '$key'"
        }
    }
    foreach key $margin_keys {
        if {![dict exists $margins $key] || ![::rhisp::numeric::number? [dict get $margins $key]] || [dict get $margins $key] < 0} {
            fail $path "the margins need '$key' as a number of zero or more"
        }
    }

    # anchor
    if {$drive eq "bench"} {
        dict set setup anchor [dict create]
        return $setup
    }
    set anchor [dict get $setup anchor]
    if {![dict exists $anchor sizing]} {
        fail $path "the anchor has no sizing"
    }
    dict for {corner figures} $anchor {
        if {$corner eq "sizing"} {
            continue
        }
        foreach key {gap_half_ps gap_threshold_ps phase_gap_ps spread_ps lo_power_mw} {
            if {![dict exists $figures $key] || ![::rhisp::numeric::number? [dict get $figures $key]]} {
                fail $path "the anchor's corner $corner needs '$key' as a number"
            }
        }
    }
    return $setup
}

# The sizing that characterisation draws: the fixed keys, with the finger
# that the search file names
proc ::rhisp::search::characterised {setup} {
    return [dict replace [dict get $setup fixed] finger_w [dict get $setup characterised_finger_w]]
}

# Candidates of the grid, each a sizing
proc ::rhisp::search::candidates {setup} {
    set grid [dict get $setup grid]
    set base [dict get $setup fixed]
    set generator [expr {[::rhisp::sizing::drive $base] eq "generator"}]
    lassign [keys [::rhisp::sizing::drive $base]] searched
    set sizings [list [dict create]]
    foreach key $searched {
        set next [list]
        foreach sizing $sizings {
            foreach value [dict get $grid $key] {
                lappend next [dict replace $sizing $key $value]
            }
        }
        set sizings $next
    }
    set result [list]
    foreach sizing $sizings {
        set unit [dict get $sizing unit]
        set sizing [dict remove $sizing unit]
        # the last driver's PMOS is never wider than its NMOS
        if {$generator && [dict get $sizing drive2_wp] > [dict get $sizing drive2_wn]} {
            continue
        }
        lappend result [dict merge $base $sizing [dict create unit_w $unit unit_l $unit]]
    }
    if {[llength $result] > [dict get $setup count]} {
        fail search "the grid holds [llength $result] candidates, more than the count of [dict get $setup count]"
    }
    return $result
}

# Limit of a row with its margin: {low high}, "" for an open side
proc ::rhisp::search::window {row margin kind} {
    set low ""
    set high ""
    if {[dict exists $row min]} {
        set low [dict get $row min]
    }
    if {[dict exists $row max]} {
        set high [dict get $row max]
    }
    switch -- $kind {
        relative {
            if {$low ne ""} {set low [expr {$low * (1.0 + $margin / 100.0)}]}
            if {$high ne ""} {set high [expr {$high * (1.0 - $margin / 100.0)}]}
        }
        absolute {
            if {$low ne ""} {set low [expr {$low + $margin}]}
            if {$high ne ""} {set high [expr {$high - $margin}]}
        }
    }
    return [list $low $high]
}

# Where a figure stands in a window: {pass slack}, slack the distance to the
# nearer limit as a share of that limit
proc ::rhisp::search::inside {value window} {
    lassign $window low high
    if {$value eq "nan" || ![string is double -strict $value]} {
        return [list 0 -1.0]
    }
    set slack ""
    foreach {limit sense} [list $low 1 $high -1] {
        if {$limit eq ""} {
            continue
        }
        set distance [expr {$sense * ($value - $limit) / max(abs($limit), 1e-12)}]
        if {$slack eq "" || $distance < $slack} {
            set slack $distance
        }
    }
    return [list [expr {$slack >= 0.0}] $slack]
}

# The rows a candidate is judged by, with their margins: dict of row name
# and window.  Without the generator the LO power, the gap and the
# settling are not the core's.
proc ::rhisp::search::windows {rows margins {drive generator}} {
    set generator [expr {$drive eq "generator"}]
    set windows [dict create]
    foreach row $rows {
        if {[dict exists $row samples] || [dict exists $row stretch]} {
            continue
        }
        set name [dict get $row name]
        switch -- $name {
            loss {dict set windows loss [window $row [dict get $margins loss_db] absolute]}
            bandwidth {dict set windows bandwidth [window $row [dict get $margins bandwidth_pct] relative]}
            peak {dict set windows peak [window $row [dict get $margins peak_pct] absolute]}
            lo_power {
                if {$generator} {
                    dict set windows lo_power [window $row [dict get $margins lo_power_pct] relative]
                }
            }
            area {dict set windows area [window $row [dict get $margins area_um2] absolute]}
        }
    }
    set needed [expr {$generator ? {loss bandwidth peak lo_power area} : {loss bandwidth peak area}}]
    foreach name $needed {
        if {![dict exists $windows $name]} {
            error "the specification has no '$name' row for the search" {} {RHISP INPUT}
        }
    }
    if {$generator} {
        dict set windows gap [list [dict get $margins gap_ps] ""]
        dict set windows settling [list 0.0 ""]
    }
    return $windows
}

# The model's circuit for a candidate at a corner, with the phases that the
# delay model gives it, or the bench's for a core, and the wiring that the
# floorplan estimates
proc ::rhisp::search::circuit {kit sizing devices corner anchor {pieces ""}} {
    set phases ""
    if {[::rhisp::sizing::drive $sizing] eq "generator"} {
        set phases [::rhisp::timing::phases $sizing $devices $corner $anchor]
    }
    set circuit [::rhisp::prediction::circuit $sizing [dict get $devices $corner] $phases [wiring $sizing]]
    if {$pieces ne ""} {
        dict set circuit edge_steps $pieces
    }
    return [list $circuit $phases]
}

# The floorplan's wiring, once for each floorplan: the drivers' widths do
# not move the core
proc ::rhisp::search::wiring {sizing} {
    variable wirings
    set key [dict remove $sizing drive2_wn drive2_wp]
    if {![info exists wirings] || ![dict exists $wirings $key]} {
        dict set wirings $key [::rhisp::prediction::wiring $sizing]
    }
    return [dict get $wirings $key]
}

# LO power of a candidate at a corner, in mW: the hand estimate scaled by
# the anchor's measured power over its own estimate
proc ::rhisp::search::power {sizing devices corner anchor} {
    set f_lo [::rhisp::bench::setting f_lo]
    set estimate [dict get [::rhisp::power::estimate $sizing $devices $corner $f_lo] total]
    set reference [dict merge $sizing [dict get $anchor sizing]]
    set at_anchor [dict get [::rhisp::power::estimate $reference $devices $corner $f_lo] total]
    return [expr {[dict get $anchor $corner lo_power_mw] * $estimate / $at_anchor}]
}

# Area of a candidate's layout script, in um2
proc ::rhisp::search::area {kit sizing} {
    lassign [::rhisp::layout::extent [::rhisp::layout::emit $kit $sizing search]] x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

# Judge one candidate: dict of its figures, the refusal (row corner value)
# or "", and the least slack with the row that sets it.  pieces is the
# pieces an edge of the model: quick for the screen's, "" for full
# resolution
proc ::rhisp::search::judge {kit sizing devices corners windows anchor {pieces quick}} {
    variable model_rows
    if {$pieces eq "quick"} {
        set pieces [dict get $::rhisp::model::settings quick_edge_steps]
    }
    set result [dict create sizing $sizing refused "" figures [dict create] binding "" slack ""]
    set names [lmap corner $corners {dict get $corner name}]

    set note [list]
    try {
        ::rhisp::sizing::check candidate $sizing
    } trap {RHISP INPUT} message {
        dict set result refused [list sizing - $message]
        return $result
    }

    # phase bench's gap less the samples' spread, settling and power at
    # every corner
    set quarter [expr {0.25 / [::rhisp::bench::setting f_lo]}]
    if {[::rhisp::sizing::drive $sizing] eq "bench"} {
        set generator_corners {}
    } else {
        set generator_corners $names
    }
    foreach name $generator_corners {
        set phases [::rhisp::timing::phases $sizing $devices $name $anchor]
        set gap [expr {1e12 * [dict get $phases phase_gap]}]
        dict set result figures $name gap_ps $gap
        lappend note [list gap $name [expr {$gap - [dict get $anchor $name spread_ps]}]]
        set slowest [expr {max([dict get $phases tau_rise], [dict get $phases tau_fall])}]
        set settled [expr {1e12 * ($quarter - [dict get $phases gap_half] - log(50.0) * $slowest)}]
        lappend note [list settling $name $settled]
        set power [power $sizing $devices $name $anchor]
        dict set result figures $name lo_power_mw $power
        lappend note [list lo_power $name $power]
    }
    foreach entry $note {
        lassign $entry row corner value
        lassign [inside $value [dict get $windows $row]] pass slack
        if {!$pass} {
            dict set result refused [list $row $corner $value]
            return $result
        }
        set result [tighter $result $row $corner $slack]
    }

    # area, where the layout can draw the candidate
    try {
        set area [area $kit $sizing]
    } trap {RHISP INPUT} message {
        dict set result refused [list layout - $message]
        return $result
    }
    dict set result area_um2 $area
    lassign [inside $area [dict get $windows area]] pass slack
    if {!$pass} {
        dict set result refused [list area - $area]
        return $result
    }
    set result [tighter $result area - $slack]

    # the model at every corner
    set worst ""
    foreach name $names {
        lassign [circuit $kit $sizing $devices $name $anchor $pieces] circuit
        try {
            set model [::rhisp::model::prepare $circuit]
            set figures [::rhisp::model::quick_figures $model [::rhisp::bench::setting rejection]]
        } trap {RHISP INPUT} message {
            dict set result refused [list model $name $message]
            return $result
        }
        if {[dict exists $result figures $name]} {
            set figures [dict merge [dict get $result figures $name] $figures]
        }
        dict set result figures $name $figures
        foreach {row figure} $model_rows {
            set value [dict get $figures $figure]
            lassign [inside $value [dict get $windows $row]] pass slack
            if {!$pass} {
                dict set result refused [list $row $name $value]
                return $result
            }
            set result [tighter $result $row $name $slack]
        }
        set rejection [dict get $figures rejection_db]
        if {$worst eq "" || $rejection < [lindex $worst 0]} {
            set worst [list $rejection $name]
        }
    }
    dict set result rejection_db [lindex $worst 0]
    dict set result rejection_corner [lindex $worst 1]
    return $result
}

proc ::rhisp::search::tighter {result row corner slack} {
    if {[dict get $result slack] eq "" || $slack < [dict get $result slack]} {
        dict set result slack $slack
        dict set result binding [expr {$corner eq "-" ? $row : "$row $corner"}]
    }
    return $result
}

# Width of a candidate's switch, in um
proc ::rhisp::search::width {result} {
    return [expr {[dict get $result sizing fingers] * [dict get $result sizing finger_w]}]
}

# Order of the kept candidates: those within keep dB of the best worst-case
# rejection first, least area first, then the rest by rejection; at equal
# area the better rejection goes first, then the narrower switch
proc ::rhisp::search::order {kept keep} {
    if {[llength $kept] == 0} {
        return {}
    }
    set best [tcl::mathfunc::max {*}[lmap result $kept {dict get $result rejection_db}]]
    set near [list]
    set far [list]
    foreach result $kept {
        if {[dict get $result rejection_db] >= $best - $keep} {
            lappend near $result
        } else {
            lappend far $result
        }
    }
    set near [lsort -command [list ::rhisp::search::by_area] $near]
    set far [lsort -command [list ::rhisp::search::by_rejection] $far]
    return [concat $near $far]
}

proc ::rhisp::search::by_area {a b} {
    set difference [expr {[dict get $a area_um2] - [dict get $b area_um2]}]
    if {abs($difference) > 1e-6} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    set difference [expr {[dict get $b rejection_db] - [dict get $a rejection_db]}]
    if {abs($difference) > 1e-9} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    return [by_width $a $b]
}

proc ::rhisp::search::by_rejection {a b} {
    set difference [expr {[dict get $b rejection_db] - [dict get $a rejection_db]}]
    if {abs($difference) > 1e-9} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    return [by_area $a $b]
}

proc ::rhisp::search::by_width {a b} {
    set difference [expr {[width $a] - [width $b]}]
    if {abs($difference) > 1e-9} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    return [string compare [dict get $a sizing] [dict get $b sizing]]
}

# The trade of least area against worst-case rejection: from the best
# rejection down, each candidate that needs less area than every one above it
proc ::rhisp::search::trade {kept} {
    set front [list]
    set least ""
    foreach result [lsort -command [list ::rhisp::search::by_rejection] $kept] {
        set area [dict get $result area_um2]
        if {$least eq "" || $area < $least - 1e-6} {
            lappend front $result
            set least $area
        }
    }
    return $front
}

# The whole search: dict chosen, best (the candidates rechecked, in order),
# trade, counts {judged kept refused_by}
proc ::rhisp::search::run {kit setup devices limits_path} {
    set corners [::rhisp::limits::corners $limits_path]
    set rows [::rhisp::limits::rows $limits_path]
    set drive [::rhisp::sizing::drive [dict get $setup fixed]]
    set windows [windows $rows [dict get $setup margins] $drive]
    set anchor [dict get $setup anchor]
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $devices $name]} {
            error "the devices hold no corner '$name'" {} {RHISP INPUT}
        }
        if {$drive eq "generator" && ![dict exists $anchor $name]} {
            error "the anchor has no corner '$name'" {} {RHISP INPUT}
        }
    }

    set kept [list]
    set refused [dict create]
    set candidates [candidates $setup]
    foreach sizing $candidates {
        set result [judge $kit $sizing $devices $corners $windows $anchor]
        if {[dict get $result refused] eq ""} {
            lappend kept $result
        } else {
            dict incr refused [lindex [dict get $result refused] 0]
        }
    }
    if {[llength $kept] == 0} {
        set reasons [join [lmap {row count} $refused {format "%s %d" $row $count}] {, }]
        error "no candidate of the [llength $candidates] holds every row (refused by $reasons)" {} {RHISP CHECK}
    }

    # the best and the trade again at full resolution
    set full [list ::rhisp::search::judge $kit]
    set tail [list $devices $corners $windows $anchor ""]
    set best [finalists $kept [dict get $setup keep] [dict get $setup recheck] $full $tail]
    set front [list]
    foreach result [trade $kept] {
        set again [{*}$full [dict get $result sizing] {*}$tail]
        if {[dict get $again refused] eq ""} {
            lappend front $again
        }
    }
    return [dict create chosen [lindex $best 0] best $best trade [trade [concat $best $front]] \
        judged [llength $candidates] kept [llength $kept] refused $refused windows $windows]
}

# The first count candidates in the search's order that hold every row when
# judged again by judge (a command prefix, the sizing and then tail), in the
# order of their new figures; a candidate that fails is passed over
proc ::rhisp::search::finalists {kept keep count judge tail} {
    set rechecked [list]
    foreach result [order $kept $keep] {
        set again [{*}$judge [dict get $result sizing] {*}$tail]
        if {[dict get $again refused] eq ""} {
            lappend rechecked $again
        }
        if {[llength $rechecked] >= $count} {
            break
        }
    }
    if {[llength $rechecked] == 0} {
        error "no candidate holds every row when judged again at full resolution" {} {RHISP CHECK}
    }
    return [order $rechecked $keep]
}

# Tables for the terminal
proc ::rhisp::search::table {search} {
    set lines [list]
    set refused [join [lmap {row count} [dict get $search refused] {format "%s %d" $row $count}] {, }]
    if {$refused eq ""} {
        set refused none
    }
    lappend lines "[dict get $search judged] candidates judged, [dict get $search kept] hold every row, refused by row: $refused"
    lappend lines ""
    lappend lines "best candidates, at full resolution"
    lappend lines [format "%-7s %-8s %-6s %-6s %-12s %10s %9s %-8s  %s" fingers finger_w unit units drive2 area(um2) rej(dB) worst binding]
    foreach result [dict get $search best] {
        lappend lines [line $result]
    }
    lappend lines ""
    lappend lines "least area against worst-case rejection"
    lappend lines [format "%-7s %-8s %-6s %-6s %-12s %10s %9s %-8s  %s" fingers finger_w unit units drive2 area(um2) rej(dB) worst binding]
    foreach result [dict get $search trade] {
        lappend lines [line $result]
    }
    return [join $lines \n]\n
}

proc ::rhisp::search::line {result} {
    set sizing [dict get $result sizing]
    set driver -
    if {[dict exists $sizing drive2_wn]} {
        set driver "[dict get $sizing drive2_wn]/[dict get $sizing drive2_wp]"
    }
    return [format "%-7s %-8s %-6s %-6s %-12s %10.0f %9.2f %-8s  %s" \
        [dict get $sizing fingers] [dict get $sizing finger_w] [dict get $sizing unit_w] \
        [dict get $sizing units_per_path] $driver \
        [dict get $result area_um2] [dict get $result rejection_db] [dict get $result rejection_corner] \
        [dict get $result binding]]
}

# The chosen sizing as a sizing file
proc ::rhisp::search::emit {kit search sources} {
    set chosen [dict get $search chosen]
    set sizing [dict get $chosen sizing]
    set out [list]
    lappend out "# npath4 on [::rhisp::kits::get $kit pdk]: written by rhisp size $kit from [join $sources {, }], do not edit"
    lappend out [format "# worst-case rejection %.2f dB at %s, area %.0f um2, binding row %s" \
        [dict get $chosen rejection_db] [dict get $chosen rejection_corner] [dict get $chosen area_um2] [dict get $chosen binding]]
    foreach {key kind low high} $::rhisp::sizing::fields {
        if {[dict exists $sizing $key]} {
            lappend out [format "set %-14s %s" $key [dict get $sizing $key]]
        }
        if {$key eq "paths" && [dict exists $sizing lo]} {
            lappend out [format "set %-14s %s" lo [dict get $sizing lo]]
        }
    }
    return [join $out \n]\n
}
