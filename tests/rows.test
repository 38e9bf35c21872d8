# Transistor rows of the LO generator

set row [::rhisp::rows::profile 840 1680 4]

# an inverter cell with its output and input routed, and one pin each way
proc inverter_cell {args} {
    set spec [dict create \
        islands [list [dict create wn 840 wp 1680 columns {{c vss vdd} {g a a} {c y y}}]] \
        levels {a 0 y 2} \
        pins {{a {0 1} 0 n} {y {0 2} 2 p}}]
    foreach {key value} $args {
        dict set spec $key $value
    }
    return $spec
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

case rows.profile_heights {
    list [dict get $row gap] [dict get $row n_top] [dict get $row p_bottom] [dict get $row height]
} {1980 1590 3570 6000}
case rows.level_centres {
    list [::rhisp::rows::level_y $row 0] [::rhisp::rows::level_y $row 3]
} {1920 3240}
case rows.level_outside {error_of {::rhisp::rows::level_y $row 4}} \
    "track level 4 is outside the row's 4 levels"

# pc at least 0.235 um from either band, so the edge levels keep 330 nm to the diffusion
case rows.level_edges_clear_diffusion {
    list [expr {[::rhisp::rows::level_y $row 0] - 85 - [dict get $row n_top]}] \
        [expr {[dict get $row p_bottom] - [::rhisp::rows::level_y $row 3] - 85}]
} {245 245}

case rows.inverter {
    lassign [::rhisp::rows::cell $row [inverter_cell]] rects pins width
    list [llength $pins] $width [lsearch -all -inline -index 0 $pins a]
} {2 970 {{a 485 1920 n}}}
case rows.inverter_devices {
    lassign [::rhisp::rows::cell $row [inverter_cell]] rects
    list [llength [lsearch -all -index 0 $rects ndiff]] [llength [lsearch -all -index 0 $rects pdiff]] \
        [llength [lsearch -all -index 0 $rects poly]]
} {1 1 2}

# a device taller than the band
case rows.band_too_narrow {
    error_of {::rhisp::rows::cell $row [inverter_cell islands \
        [list [dict create wn 845 wp 1680 columns {{c vss vdd} {g a a} {c y y}}]]]}
} "a device of 845 / 1680 nm does not fit the row's 840 / 1680 nm bands"
case rows.band_exactly_full {
    error_of {::rhisp::rows::cell $row [inverter_cell islands \
        [list [dict create wn 840 wp 1680 columns {{c vss vdd} {g a a} {c y y}}]]]}
} ok

case rows.even_columns {
    error_of {::rhisp::rows::cell $row [inverter_cell islands \
        [list [dict create wn 840 wp 1680 columns {{c vss vdd} {g a a}}]]]}
} "an island needs contact, gate, contact ... columns, not 2"
case rows.columns_alternate {
    error_of {::rhisp::rows::cell $row [inverter_cell islands \
        [list [dict create wn 840 wp 1680 columns {{c vss vdd} {c a a} {c y y}}]]]}
} "column 1 of an island is 'c' where contacts and gates must alternate"
case rows.rail_swapped {
    error_of {::rhisp::rows::cell $row [inverter_cell islands \
        [list [dict create wn 840 wp 1680 columns {{c vdd vss} {g a a} {c y y}}]]]}
} "a contact column ties the n band to vdd or the p band to vss"

case rows.gate_without_track {
    error_of {::rhisp::rows::cell $row [inverter_cell levels {y 2}]}
} "gate net a has no track"
case rows.pin_off_level {
    error_of {::rhisp::rows::cell $row [inverter_cell pins {{a {0 1} 1 n}}]}
} "pin a sits on level 1, not on its net's track"
case rows.pin_side {
    error_of {::rhisp::rows::cell $row [inverter_cell pins {{a {0 1} 0 up}}]}
} "pin a leaves by 'up', not n, p, both, vss or vdd"

# split gates: the two polys end on pads two levels apart, not one
proc split_cell {n_level p_level} {
    dict create \
        islands [list [dict create wn 840 wp 840 columns {{c d d} {g ck ckb} {c x x}}]] \
        levels [list ck $n_level ckb $p_level d 1 x 3] pins {}
}
case rows.split_gate_two_levels {error_of {::rhisp::rows::cell $row [split_cell 0 2]}} ok
case rows.split_gate_one_level {
    error_of {::rhisp::rows::cell $row [split_cell 1 2]}
} "split gates ck and ckb need tracks two levels apart"
case rows.split_gate_crossed {
    error_of {::rhisp::rows::cell $row [split_cell 3 0]}
} "split gates ck and ckb need tracks two levels apart"

# one contact column with different nets in the two bands
proc stub_cell {n_level p_level} {
    dict create \
        islands [list [dict create wn 840 wp 840 columns {{c a b} {g g g} {c vss vdd}}]] \
        levels [list a $n_level b $p_level g 1] pins {}
}
case rows.stubs_two_levels {error_of {::rhisp::rows::cell $row [stub_cell 0 2]}} ok
case rows.stubs_one_level {
    error_of {::rhisp::rows::cell $row [stub_cell 1 2]}
} "the n and p stubs of a and b meet in one column: their tracks must lie two levels apart"
case rows.stubs_crossed {
    error_of {::rhisp::rows::cell $row [stub_cell 2 0]}
} "the n and p stubs of a and b meet in one column: their tracks must lie two levels apart"
case rows.stub_without_track {
    error_of {::rhisp::rows::cell $row [dict create \
        islands [list [dict create wn 840 wp 840 columns {{c a vdd} {g g g} {c vss vdd}}]] \
        levels {g 1} pins {}]}
} "net a leaves an n contact but has no track"

# two nets on one level: 140 nm between their runs holds, 135 nm does not
proc level_cell {offset} {
    dict create \
        islands [list [dict create wn 840 wp 840 columns {{c a a} {g g g} {c b b}}]] \
        levels {a 1 b 1 g 0} \
        pins [list [list a [list 0 0 $offset] 1 n]]
}
case rows.tracks_140_apart {error_of {::rhisp::rows::cell $row [level_cell 190]}} ok
case rows.tracks_135_apart {
    error_of {::rhisp::rows::cell $row [level_cell 195]}
} "tracks of a and b run into each other on level 1"

# two pins whose m2 runs side by side: 400 nm apart holds, 395 nm does not
proc pin_cell {offset} {
    dict create \
        islands [list [dict create wn 840 wp 840 columns {{c a a} {g g g} {c b b}}]] \
        levels {a 1 b 2 g 0} \
        pins [list {a {0 0} 1 n} [list b [list 0 0 $offset] 2 n]]
}
case rows.pins_400_apart {error_of {::rhisp::rows::cell $row [pin_cell 400]}} ok
case rows.pins_395_apart {
    error_of {::rhisp::rows::cell $row [pin_cell 395]}
} "the m2 of pins a and b lie 395 nm apart, under 400"

# a tie pin ends on its rail with a via1 there
case rows.tie_to_rail {
    lassign [::rhisp::rows::cell $row [dict create \
        islands [list [dict create wn 840 wp 840 columns {{c d d} {g on off} {c x x}}]] \
        levels {on 0 off 2 d 1 x 3} \
        pins {{on {0 0} 0 vdd} {off {0 2} 2 vss}}]] rects pins
    set vias [lmap rect [lsearch -all -inline -index 0 $rects via1] {expr {([lindex $rect 2] + [lindex $rect 4]) / 2}}]
    list [llength $pins] [lsort -integer $vias]
} {0 {240 1920 2800 5760}}

case rows.place_mirror_flip {
    ::rhisp::rows::place {{m1 10 20 30 50}} 100 1000 1 1
} {{m1 70 950 90 980}}

# the generator of the committed sizing
set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
set gates {2520 6690 10860 15030}
set generator [::rhisp::rows::generator $sizing $gates {125 535}]

# every driver group is the first moved along x by the switch pitch, so the
# four LO lines have the same length and layers
case rows.drivers_alike {
    set groups [dict get $generator groups]
    set first [lsort [dict get $groups "driver 0"]]
    set same 0
    foreach path {1 2 3} {
        set shift [expr {[lindex $gates $path] - [lindex $gates 0]}]
        if {[lsort [::rhisp::rows::place [dict get $groups "driver $path"] [expr {-$shift}] 0]] eq $first} {
            incr same
        }
    }
    set same
} 3
case rows.and_gates_alike {
    set groups [dict get $generator groups]
    set first [lsort [dict get $groups "and gate 0"]]
    set same 0
    foreach path {1 2 3} {
        set shift [expr {[lindex $gates $path] - [lindex $gates 0]}]
        if {[lsort [::rhisp::rows::place [dict get $groups "and gate $path"] [expr {-$shift}] 0]] eq $first} {
            incr same
        }
    }
    set same
} 3

# the LO line of each driver reaches the switch's gate strap, which starts at y = 0
case rows.lo_lines_reach_switches {
    set reached 0
    foreach gate $gates path {0 1 2 3} {
        foreach rect [dict get [dict get $generator groups] "driver $path"] {
            lassign $rect layer x0 y0 x1 y1
            if {$layer eq "m2" && $x0 == $gate - 130 && $x1 == $gate + 130 && $y1 >= 200} {
                incr reached
            }
        }
    }
    set reached
} 4

# the four divider outputs run equally long tracks in channel 2
case rows.divider_tracks_alike {
    set lengths [list]
    foreach rect [dict get [dict get $generator groups] channels] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer eq "m1"} {
            lappend lengths [expr {$x1 - $x0}]
        }
    }
    list [llength $lengths] [llength [lsort -unique [lrange $lengths 0 3]]]
} {9 1}

case rows.ports {
    list [lindex [dict get $generator ports clk] 0] [lindex [dict get $generator ports vdd] 0] \
        [expr {[lindex [dict get $generator ports clk] 2] == [dict get $generator bottom]}]
} {m2 m1 1}

case rows.unequal_fingers {
    error_of {::rhisp::rows::generator [dict replace $sizing drive2_wn 5.0 drive2_wp 6.0] $gates {125 535}}
} "drive2 has 2 nmos and 3 pmos fingers, and the layout draws equal counts"
case rows.single_finger {
    error_of {::rhisp::rows::generator [dict replace $sizing nand_wp 2.6] $gates {125 535}}
} "nand_wp is drawn as one finger, not 2"

# extent picks the least left and greatest right edge in either order
case rows.extent_both_orders {
    list [::rhisp::rows::extent {{m1 5 0 9 1} {li 0 0 3 1}}] [::rhisp::rows::extent {{li 0 0 3 1} {m1 5 0 9 1}}]
} {{0 9} {0 9}}

# a switch row of 4 fingers of 6 um is too narrow for row A, whose first
# driver would reach left of the rails; 5 fingers are drawn
proc rows_fingers {fingers} {
    global sizing_text
    set text [regsub -line {^set fingers .*$} $sizing_text "set fingers $fingers"]
    set text [regsub -line {^set finger_w .*$} $text "set finger_w 6.0"]
    set text [regsub -line {^set drive2_wn .*$} $text "set drive2_wn 5.0"]
    set text [regsub -line {^set drive2_wp .*$} $text "set drive2_wp 5.0"]
    set path [file join [scratch] rows_fingers_$fingers.tcl]
    spit $path $text
    set message ""
    catch {::rhisp::layout::emit sky130 [::rhisp::sizing::read $path] test} message
    string match "*left of the generator's rails*" $message
}
case rows.narrow_switch_row {rows_fingers 4} 1
case rows.switch_row_wide_enough {rows_fingers 5} 0

# drivers one switch pitch apart keep the diffusion spacing: 3 fingers of
# the 6.0/6.0 last driver under switches of 5 fingers of 6.0 um are refused,
# 2 fingers of 5.0/5.0 under the same switches are drawn
proc rows_drivers {drive} {
    global sizing_text
    set text [regsub -line {^set fingers .*$} $sizing_text "set fingers 5"]
    set text [regsub -line {^set finger_w .*$} $text "set finger_w 6.0"]
    set text [regsub -line {^set drive2_wn .*$} $text "set drive2_wn $drive"]
    set text [regsub -line {^set drive2_wp .*$} $text "set drive2_wp $drive"]
    set path [file join [scratch] rows_drivers_$drive.tcl]
    spit $path $text
    set message ""
    catch {::rhisp::layout::emit sky130 [::rhisp::sizing::read $path] test} message
    string match "*diffusions come * nm apart at the switch pitch*" $message
}
case rows.drivers_collide {rows_drivers 6.0} 1
case rows.drivers_apart {rows_drivers 5.0} 0
