# Sizing search, its search file, the delay model of the last stage and rhisp size

set search_path [file join $root views sky130 npath4.search.tcl]
set search_text [slurp $search_path]
set limits_path [file join $root signoff npath4_sky130.limits.toml]
set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
set setup [::rhisp::search::read $search_path]
set anchor [dict get $setup anchor]
set hand [::rhisp::sizing::read [file join $root runs sizing hand.sizing.tcl]]

# search file with TEXT mapped, written to scratch
proc search_with {map} {
    global search_text
    set path [file join [scratch] search_[incr ::search_count].tcl]
    spit $path [string map $map $search_text]
    return $path
}

proc search_refused {map word} {
    set caught [catch {::rhisp::search::read [search_with $map]} message options]
    list $caught [string match *$word* $message]
}

# a search file whose grid is the candidates given, one value a key
proc search_grid {fingers finger_w unit units wn wp} {
    global search_text
    set start [string first "set grid \{" $search_text]
    set stop [string first "\n\}\n" $search_text $start]
    set text [string replace $search_text $start [expr {$stop + 2}] \
        "set grid \{\n    fingers {$fingers}\n    finger_w {$finger_w}\n    unit {$unit}\n    units_per_path {$units}\n    drive2_wn {$wn}\n    drive2_wp {$wp}\n\}\n"]
    set path [file join [scratch] search_grid_[incr ::search_count].tcl]
    spit $path $text
    return $path
}

# a kept result as the search records it
proc kept {rejection area fingers {finger_w 5.0}} {
    dict create sizing [dict create fingers $fingers finger_w $finger_w units_per_path 10] \
        rejection_db $rejection area_um2 $area refused ""
}

proc sizes {results} {
    lmap result $results {list [dict get $result rejection_db] [dict get $result area_um2]}
}

# search file
case search.committed_count {llength [::rhisp::search::candidates $setup]} 810
case search.characterised_finger {dict get [::rhisp::search::characterised $setup] finger_w} 5.0
case search.no_grid {search_refused {{set grid} {set grids}} {'grid' is not set}} {1 1}
case search.unknown_grid_key {search_refused {{fingers        } {fingerz }} fingerz} {1 1}
case search.searched_and_fixed {search_refused {{set lo_l } {set fingers 6
set lo_l }} {'fingers' is searched}} {1 1}
case search.garbled_margin {search_refused {{gap_ps         1.0} {gap_ps one}} gap_ps} {1 1}
case search.anchor_corner_garbled {search_refused {{gap_half_ps 12.5} {gap_half_ps twelve}} gap_half_ps} {1 1}
case search.count_exceeded {
    set caught [catch {::rhisp::search::candidates [dict replace $setup count 809]} message]
    list $caught [string match "*810 candidates, more than the count of 809*" $message]
} {1 1}
case search.count_met {llength [::rhisp::search::candidates [dict replace $setup count 810]]} 810
case search.pmos_never_wider {
    set wider 0
    foreach sizing [::rhisp::search::candidates $setup] {
        if {[dict get $sizing drive2_wp] > [dict get $sizing drive2_wn]} {
            incr wider
        }
    }
    set wider
} 0

# choice: rejection first, then area within keep, then the narrower switch
case search.order_rejection_ab {sizes [::rhisp::search::order [list [kept 11.5 39000 6] [kept 11.2 30000 6]] 0.1]} {{11.5 39000} {11.2 30000}}
case search.order_rejection_ba {sizes [::rhisp::search::order [list [kept 11.2 30000 6] [kept 11.5 39000 6]] 0.1]} {{11.5 39000} {11.2 30000}}
case search.order_area_ab {sizes [::rhisp::search::order [list [kept 11.3 39000 6] [kept 11.3 38000 6]] 0.1]} {{11.3 38000} {11.3 39000}}
case search.order_area_ba {sizes [::rhisp::search::order [list [kept 11.3 38000 6] [kept 11.3 39000 6]] 0.1]} {{11.3 38000} {11.3 39000}}
case search.order_inside_keep {sizes [::rhisp::search::order [list [kept 11.30 39000 6] [kept 11.21 38000 6]] 0.1]} {{11.21 38000} {11.30 39000}}
case search.order_past_keep {sizes [::rhisp::search::order [list [kept 11.30 39000 6] [kept 11.19 38000 6]] 0.1]} {{11.30 39000} {11.19 38000}}
case search.order_width {
    lmap result [::rhisp::search::order [list [kept 11.3 38000 6 5.0] [kept 11.3 38000 4 5.0]] 0.1] {dict get $result sizing fingers}
} {4 6}
case search.trade {
    sizes [::rhisp::search::trade [list [kept 11.0 37000 6] [kept 11.3 39000 6] [kept 11.2 39500 6] [kept 10.0 31000 6]]]
} {{11.3 39000} {11.0 37000} {10.0 31000}}

# rows and their margins: just past each limit is refused, just inside kept
set windows [::rhisp::search::windows [::rhisp::limits::rows $limits_path] [dict get $setup margins]]
proc judged {row value} {
    global windows
    lindex [::rhisp::search::inside $value [dict get $windows $row]] 0
}
case search.windows {
    lmap row {loss bandwidth peak lo_power area gap} {dict get $windows $row}
} {{{} 2.8} {14.42 27.16} {-0.5 0.5} {{} 3.6} {{} 40000.0} {1.0 {}}}
case search.loss_inside {judged loss 2.7999} 1
case search.loss_past {judged loss 2.8001} 0
case search.bandwidth_low_inside {judged bandwidth 14.4201} 1
case search.bandwidth_low_past {judged bandwidth 14.4199} 0
case search.bandwidth_high_inside {judged bandwidth 27.1599} 1
case search.bandwidth_high_past {judged bandwidth 27.1601} 0
case search.peak_low_past {judged peak -0.5001} 0
case search.peak_high_past {judged peak 0.5001} 0
case search.peak_inside {judged peak 0.4999} 1
case search.power_inside {judged lo_power 3.5999} 1
case search.power_past {judged lo_power 3.6001} 0
case search.area_inside {judged area 39999.9} 1
case search.area_past {judged area 40000.1} 0
case search.gap_inside {judged gap 1.001} 1
case search.gap_past {judged gap 0.999} 0
case search.nan_refused {judged bandwidth nan} 0
case search.no_row {
    set rows [lsearch -all -inline -not -index 1 [::rhisp::limits::rows $limits_path] bandwidth]
    set caught [catch {::rhisp::search::windows $rows [dict get $setup margins]} message]
    list $caught [string match "*no 'bandwidth' row*" $message]
} {1 1}

# delay model of the last stage
proc phases_at {sizing corner} {
    global devices anchor
    set phases [::rhisp::timing::phases $sizing $devices $corner $anchor]
    format "%.3f %.3f" [expr {1e12 * [dict get $phases gap_half]}] [expr {1e12 * [dict get $phases gap_threshold]}]
}
case timing.anchor_tt {phases_at $hand tt} {12.500 20.344}
case timing.anchor_ff_cold {phases_at $hand ff_cold} {9.300 11.509}
# a stronger PMOS turns the next switch on sooner, a stronger NMOS turns
# this one off sooner
case timing.pmos_closes_gap {
    lassign [phases_at [dict replace $hand drive2_wp 6.0] tt] half threshold
    expr {$threshold < 20.344 && $half < 12.5}
} 1
case timing.nmos_opens_gap {
    lassign [phases_at [dict replace $hand drive2_wn 6.0] tt] half threshold
    expr {$threshold > 20.344 && $half > 12.5}
} 1
case timing.wider_switch_slower_edges {
    set narrow [dict get [::rhisp::timing::phases $hand $devices tt $anchor] edge]
    set wide [dict get [::rhisp::timing::phases [dict replace $hand fingers 8] $devices tt $anchor] edge]
    expr {$wide > 1.2 * $narrow}
} 1
# hand calculation at tt: FO4 load from the devices' figures, tau from the
# FO4 edge, the switch gate and the driver's own drains as its load
case timing.hand_tau_fall {
    set tt [dict get $devices tt]
    set fo4 [expr {4 * (1.0 * [dict get $tt nfet_01v8 c_gate_w] + 2.0 * [dict get $tt pfet_01v8 c_gate_w]) \
        + 1.0 * [dict get $tt nfet_01v8 c_junction_w] + 2.0 * [dict get $tt pfet_01v8 c_junction_w]}]
    set r_n [expr {[dict get $tt inverter edge_fo4] / log(4.0) / $fo4}]
    set load [expr {30.0 * [dict get $tt nfet_01v8 c_gate_w] + 5.0 * [dict get $tt nfet_01v8 c_junction_w] \
        + 5.0 * [dict get $tt pfet_01v8 c_junction_w] + 4.95e-15}]
    set hand_tau [expr {$r_n * $load / 5.0}]
    lassign [::rhisp::timing::last_stage $hand $devices tt] rise fall
    list [near [expr {$fall / $hand_tau}] 1.0 0.01] [near [expr {$rise / $fall}] 2.0 0.01]
} {1 1}
case timing.scale_fits_anchor {
    set factor [::rhisp::timing::scale $hand $devices $anchor]
    expr {$factor > 0.5 && $factor < 0.8}
} 1
case timing.no_anchor_corner {
    set caught [catch {::rhisp::timing::phases $hand $devices tt [dict remove $anchor tt]} message]
    list $caught [string match "*no corner 'tt'*" $message]
} {1 1}
case timing.garbled_anchor {
    set caught [catch {::rhisp::timing::phases $hand $devices tt [dict replace $anchor tt {gap_half_ps x gap_threshold_ps 20}]} message]
    list $caught [string match "*gap_half_ps*" $message]
} {1 1}

# hand formula of the bandwidth, 1/(pi N (R_s + R_sw) C), against the model
# for the hand sizing's bank at tt
case search.bank_hand_formula {
    set circuit [lindex [::rhisp::search::circuit sky130 $hand $devices tt $anchor] 0]
    set model [::rhisp::model::prepare $circuit]
    set bandwidth [expr {1e6 * [dict get [::rhisp::model::quick_figures $model 40e6] bw_mhz]}]
    set r_sw [expr {1.0 / [::rhisp::model::interpolate [dict get $circuit conductance] [dict get $circuit vdd]]}]
    set bank [lindex [dict get $circuit banks] 0]
    set hand_bank [expr {1.0 / (acos(-1.0) * 4 * (500.0 + $r_sw) * $bandwidth)}]
    near [expr {$hand_bank / $bank}] 1.0 0.05
} 1

# area from the layout script, equal to Magic's box of the committed layout
case search.area_committed {format %.1f [::rhisp::search::area sky130 $hand]} 38960.6
case search.extent_empty {catch {::rhisp::layout::extent "drc off\n"}} 1

# rhisp size on small grids
set one [search_grid 6 6.0 20.0 10 4.0 4.0]
case search.size_one {
    set out [file join [scratch] size_one.tcl]
    lassign [rhisp size sky130 --search $one --out $out] status
    set sizing [::rhisp::sizing::read $out]
    list $status [dict get $sizing fingers] [dict get $sizing units_per_path] \
        [string match "# npath4 on sky130A: written by rhisp size sky130 from *" [lindex [split [slurp $out] \n] 0]]
} {0 6 10 1}
case search.size_bandwidth_window {
    set limits [file join [scratch] narrow.limits.toml]
    spit $limits [string map {"min = 14\nmax = 28\nunit = \"MHz\"\nabout" "min = 60\nmax = 70\nunit = \"MHz\"\nabout"} [slurp $limits_path]]
    set out [file join [scratch] size_window.tcl]
    file delete $out
    lassign [rhisp size sky130 --search $one --limits $limits --out $out] status lines output
    list $status [string match "*no candidate of the 1 holds every row (refused by bandwidth 1)*" $output] [file exists $out]
} {1 1 0}
case search.size_no_devices {
    set out [file join [scratch] size_devices.tcl]
    file delete $out
    lassign [rhisp size sky130 --search $one --devices [file join [scratch] no_devices.tcl] --out $out] status
    list $status [file exists $out]
} {1 0}
case search.size_garbled_devices {
    set garbled [file join [scratch] garbled_devices.tcl]
    spit $garbled [string map {"ron_w 962.04" "ron_w lots"} [slurp [file join $root views sky130 devices.tcl]]]
    set out [file join [scratch] size_garbled.tcl]
    file delete $out
    lassign [rhisp size sky130 --search $one --devices $garbled --out $out] status
    list $status [file exists $out]
} {1 0}
case search.size_nokit {lrange [rhisp size nokit] 0 1} {2 1}

# recheck: a candidate that fails at full resolution is passed over
proc recheck_judge {sizing refuse} {
    set result [dict create sizing $sizing refused "" rejection_db 11.0 area_um2 [expr {1000.0 * [dict get $sizing fingers]}]]
    if {[dict get $sizing fingers] in $refuse} {
        dict set result refused {bandwidth ss_hot 14.3}
    }
    return $result
}
case search.recheck_passes_over {
    set best [::rhisp::search::finalists [list [kept 11.3 38000 4] [kept 11.25 39000 6] [kept 11.0 30000 5]] 0.1 1 \
        recheck_judge {4}]
    lmap result $best {dict get $result sizing fingers}
} 6
case search.recheck_none {
    set caught [catch {::rhisp::search::finalists [list [kept 11.3 38000 4]] 0.1 1 recheck_judge {4}} message]
    list $caught [string match "*no candidate holds every row*" $message]
} {1 1}

# a specification that no candidate can meet names the rows that refused it
proc size_refused {map} {
    global one limits_path
    set limits [file join [scratch] refused_[incr ::search_count].limits.toml]
    spit $limits [string map $map [slurp $limits_path]]
    set out [file join [scratch] size_refused.tcl]
    file delete $out
    lassign [rhisp size sky130 --search $one --limits $limits --out $out] status lines output
    regexp {refused by (.*)\)} $output -> rows
    list $status $rows [file exists $out]
}
case search.size_lo_power {size_refused {"max = 4\nunit = \"mW\"\nabout" "max = 0.5\nunit = \"mW\"\nabout"}} {1 {lo_power 1} 0}
case search.size_area {size_refused {"max = 40000" "max = 20000"}} {1 {area 1} 0}
case search.order_equal_area_ab {sizes [::rhisp::search::order [list [kept 11.25 38000 6] [kept 11.3 38000 6]] 0.1]} {{11.3 38000} {11.25 38000}}
case search.order_equal_area_ba {sizes [::rhisp::search::order [list [kept 11.3 38000 6] [kept 11.25 38000 6]] 0.1]} {{11.3 38000} {11.25 38000}}

# a candidate whose phases leave no time at the full supply is refused by
# the model, not an error of the search
case search.model_refusal {
    set windows_all [::rhisp::search::windows [::rhisp::limits::rows $limits_path] [dict get $setup margins]]
    set open_windows [dict map {row window} $windows_all {list -1e12 1e12}]
    set result [::rhisp::search::judge sky130 [dict replace $hand fingers 60 finger_w 6.0 drive2_wn 0.42 drive2_wp 0.42] \
        $devices [::rhisp::limits::corners $limits_path] $open_windows $anchor]
    lindex [dict get $result refused] 0
} model

# a core that the bench drives: no last driver, no anchor, no LO rows
set core_search_path [file join $root views sg13g2 npath4.search.tcl]
set core_search_text [slurp $core_search_path]
set core_setup [::rhisp::search::read $core_search_path]
proc core_search_refused {map word} {
    global core_search_text
    set path [file join [scratch] core_search_[incr ::search_count].tcl]
    spit $path [string map $map $core_search_text]
    set caught [catch {::rhisp::search::read $path} message]
    list $caught [string match *$word* $message]
}
case search.core.count {llength [::rhisp::search::candidates $core_setup]} 252
case search.core.no_driver {
    lsort -unique [lmap sizing [::rhisp::search::candidates $core_setup] {dict exists $sizing drive2_wn}]
} 0
case search.core.candidate_reads {
    ::rhisp::sizing::check candidate [lindex [::rhisp::search::candidates $core_setup] 0]
    list ok
} ok
case search.core.anchor_refused {core_search_refused {{set keep 0.1} {set anchor {sizing {fingers 6}}
set keep 0.1}} {no anchor}} {1 1}
case search.core.driver_grid_refused {core_search_refused {{units_per_path {8 10 12}} {units_per_path {8 10 12}
    drive2_wn {4.0}}} drive2_wn} {1 1}
case search.core.gap_margin_refused {core_search_refused {{area_um2       4000.0} {area_um2       4000.0
    gap_ps 1.0}} gap_ps} {1 1}
case search.core.missing_margin {core_search_refused {{peak_pct       0.5} {}} peak_pct} {1 1}
case search.core.windows {
    lsort [dict keys [::rhisp::search::windows [::rhisp::limits::rows [file join $root signoff npath4_sg13g2.limits.toml]] \
        [dict get $core_setup margins] bench]]
} {area bandwidth loss peak}
case search.core.area_margin {
    lindex [dict get [::rhisp::search::windows [::rhisp::limits::rows [file join $root signoff npath4_sg13g2.limits.toml]] \
        [dict get $core_setup margins] bench] area] 1
} 36000.0
case search.core.emit {
    set sizing [lindex [::rhisp::search::candidates $core_setup] 0]
    set text [::rhisp::search::emit sg13g2 [dict create chosen [dict create sizing $sizing rejection_db 10.0 \
        rejection_corner tt area_um2 30000.0 binding loss]] [list a b]]
    set written [file join [scratch] core_sizing_emitted.tcl]
    spit $written $text
    list [regexp -line {^set lo +bench$} $text] [dict get [::rhisp::sizing::read $written] lo]
} {1 bench}

# a core judged whole: the model's figures at every corner start the
# candidate's figures, since no gap or power row comes before them
set core_limits_path [file join $root signoff npath4_sg13g2.limits.toml]
set core_devices [::rhisp::devices::read [file join $root views sg13g2 devices.tcl]]
set core_sizing [::rhisp::sizing::read [file join $root views sg13g2 npath4.sizing.tcl]]
proc core_judge {sizing} {
    global core_limits_path core_devices core_setup
    set windows [::rhisp::search::windows [::rhisp::limits::rows $core_limits_path] [dict get $core_setup margins] bench]
    ::rhisp::search::judge sg13g2 $sizing $core_devices [::rhisp::limits::corners $core_limits_path] $windows ""
}
case search.core.judge_chosen {
    set result [core_judge $core_sizing]
    list [dict get $result refused] [format %.0f [dict get $result area_um2]] [dict get $result rejection_corner] \
        [lsort [dict keys [dict get $result figures]]] [dict exists $result figures tt gap_ps]
} {{} 35338 ff_cold {ff_cold ss_hot tt} 0}
# banks of 5.55 pF: inside the bandwidth row at tt, past it at ff_cold
case search.core.judge_small_bank {
    lrange [dict get [core_judge [dict replace $core_sizing unit_w 17.5 unit_l 17.5 units_per_path 12]] refused] 0 1
} {bandwidth ff_cold}
case search.core.judge_smaller_bank {
    lrange [dict get [core_judge [dict replace $core_sizing unit_w 16.0 unit_l 16.0 units_per_path 8]] refused] 0 1
} {bandwidth tt}
case search.core.judge_large_bank {
    lindex [dict get [core_judge [dict replace $core_sizing units_per_path 12]] refused] 0
} area

# hand formula of the bandwidth, 1/(pi N (R_s + R_sw) C), against the model
# for the chosen core's bank at tt, with the bench's phases
case search.core.bank_hand_formula {
    set circuit [lindex [::rhisp::search::circuit sg13g2 $core_sizing $core_devices tt ""] 0]
    set model [::rhisp::model::prepare $circuit]
    set bandwidth [expr {1e6 * [dict get [::rhisp::model::quick_figures $model 40e6] bw_mhz]}]
    set r_sw [expr {1.0 / [::rhisp::model::interpolate [dict get $circuit conductance] [dict get $circuit vdd]]}]
    set bank [lindex [dict get $circuit banks] 0]
    set hand_bank [expr {1.0 / (acos(-1.0) * 4 * (500.0 + $r_sw) * $bandwidth)}]
    list [near [expr {$hand_bank / $bank}] 1.0 0.05] [near $bank [expr {10 * 603.2e-15 + 189.3e-15}] 0.01]
} {1 1}
