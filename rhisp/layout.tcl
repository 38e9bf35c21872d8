# Magic layout script of npath4: banks, switches and the LO generator

namespace eval ::rhisp::layout {
    # Lengths in nm, sky130 rules with a little margin
    variable rules {
        cap_gap          900
        plate_margin     1000
        margin_via_in    200
        margin_via_out   600
        strap_gap        2000
        cap_contact_x    2200
        cap_contact_y    100
        via4_min         1180
        via4_inset       200
        via4_end         1400
        stub_overhang    1800
        contact          170
        contact_to_gate  80
        diff_end         60
        li_end           80
        m1_side          45
        gate_endcap      130
        gate_bar_gap     110
        gate_bar         340
        gate_contact_gap 90
        gate_poly_side   50
        gate_li_side     80
        gate_m1_side     60
        gate_m1_drop     400
        gate_m1_cover    30
        via1             260
        sd_via_end       250
        sd_strap_end     150
        drain_split      250
        stack_inset      300
        pad_inset        200
        switch_gap       1000
        bar_margin       250
        implant          125
        tap_width        410
        tap_clearance    400
        tap_below        1100
        tap_to_plate     1000
        link_height      800
        link_pad         500
        pin              400
    }
}

# A kit's layout rules in nm.  On ihp-sg13g2 only the diffusion of a
# switch finger is given so far, for the characterisation's areas.
proc ::rhisp::layout::rules_of {kit} {
    variable rules
    switch -- $kit {
        sky130 {return $rules}
        sg13g2 {return {contact 160 contact_to_gate 110 diff_end 70}}
    }
    error "no layout rules for kit '$kit'" {} {RHISP INPUT}
}

# nm from a sizing value in um, which must lie on the 5 nm grid
proc ::rhisp::layout::nm {name value} {
    set length [expr {round($value * 1000.0)}]
    if {$length % 5} {
        error "$name = $value is off the 5 nm grid" {} {RHISP INPUT}
    }
    return $length
}

proc ::rhisp::layout::um {length} {
    return [format %.3f [expr {$length / 1000.0}]]
}

# Half a length, rounded down to the 5 nm grid
proc ::rhisp::layout::half {length} {
    return [expr {$length / 10 * 5}]
}

proc ::rhisp::layout::rect {layer x0 y0 x1 y1} {
    return "rect $layer [um $x0] [um $y0] [um $x1] [um $y1]"
}

# Extent of a layout script: the box around every rect, name and pin, in um
proc ::rhisp::layout::extent {script} {
    set x0 ""
    foreach line [split $script \n] {
        if {![regexp {^(rect|name|pin) } $line]} {
            continue
        }
        lassign [lrange $line end-3 end] a b c d
        if {$x0 eq ""} {
            lassign [list $a $b $c $d] x0 y0 x1 y1
        }
        set x0 [expr {min($x0, $a, $c)}]
        set y0 [expr {min($y0, $b, $d)}]
        set x1 [expr {max($x1, $a, $c)}]
        set y1 [expr {max($y1, $b, $d)}]
    }
    if {$x0 eq ""} {
        error "the layout script draws nothing" {} {RHISP INPUT}
    }
    return [list $x0 $y0 $x1 $y1]
}

# One switch with its diffusion's lower left corner at x y.  The gates are
# joined by a poly bar below the diffusion, sources and drains by met2
# straps across the fingers: sources in the lower half, drains in the upper.
# Returns the shapes, each as net (rf, bank, gate or none) and rect, and the
# via3 that joins the drain to its bar.
proc ::rhisp::layout::draw_switch {x y fingers gate_l finger_w bottom} {
    variable rules
    dict with rules {}
    set finger_pitch [expr {$gate_l + 2 * $contact_to_gate + $contact}]
    set diff_x [expr {$fingers * $finger_pitch + 2 * $diff_end + $contact}]
    set top [expr {$y + $finger_w}]
    set middle [expr {$y + [half $finger_w]}]
    set half_contact [half $contact]
    set out [list]

    # Fingers
    lappend out [list "" ndiff $x $y [expr {$x + $diff_x}] $top]
    set bar_y1 [expr {$y - $gate_bar_gap}]
    set bar_y0 [expr {$bar_y1 - $gate_bar}]
    set first_gate [expr {$x + $diff_end + $contact + $contact_to_gate}]
    foreach finger [::rhisp::numeric::range $fingers] {
        set gx [expr {$first_gate + $finger * $finger_pitch}]
        lappend out [list gate poly $gx $bar_y1 [expr {$gx + $gate_l}] [expr {$top + $gate_endcap}]]
    }

    # Gate bar
    set first_center [expr {$first_gate + [half $gate_l]}]
    set last_center [expr {$first_center + ($fingers - 1) * $finger_pitch}]
    set contact_y1 [expr {$bar_y1 - $gate_contact_gap}]
    set contact_y0 [expr {$contact_y1 - $contact}]
    set reach [expr {$half_contact + $gate_poly_side}]
    lappend out [list gate poly [expr {$first_center - $reach}] $bar_y0 [expr {$last_center + $reach}] $bar_y1]
    set reach [expr {$half_contact + $gate_li_side}]
    lappend out [list gate li [expr {$first_center - $reach}] $contact_y0 [expr {$last_center + $reach}] $contact_y1]
    set reach [expr {$half_contact + $gate_m1_side}]
    set gate_m1_y0 [expr {$bar_y0 - $gate_m1_drop}]
    lappend out [list gate m1 [expr {$first_center - $reach}] $gate_m1_y0 \
        [expr {$last_center + $reach}] [expr {$contact_y1 + $gate_m1_cover}]]
    foreach finger [::rhisp::numeric::range $fingers] {
        set cx [expr {$first_center + $finger * $finger_pitch - $half_contact}]
        lappend out [list gate pc $cx $contact_y0 [expr {$cx + $contact}] $contact_y1]
        lappend out [list gate mcon $cx $contact_y0 [expr {$cx + $contact}] $contact_y1]
    }

    # Gate down to its LO line
    set via_y0 [expr {$gate_m1_y0 + 50}]
    set via_y1 [expr {$via_y0 + $via1 + 30}]
    lappend out [list gate via1 [expr {$x + $stack_inset}] $via_y0 [expr {$x + $diff_x - $stack_inset}] $via_y1]
    lappend out [list gate m2 [expr {$x + $pad_inset}] $gate_m1_y0 [expr {$x + $diff_x - $pad_inset}] [expr {$via_y1 + 50}]]
    set pin_x [expr {$x + [half $diff_x] - $pin / 2}]
    lappend out [list gate m2 $pin_x $bottom [expr {$pin_x + $pin}] $gate_m1_y0]

    # Source and drain columns, sources on the odd ones
    set source_y1 [expr {$middle - $drain_split}]
    set drain_y0 [expr {$middle + $drain_split}]
    foreach column [::rhisp::numeric::range [expr {$fingers + 1}]] {
        set cx [expr {$x + $diff_end + $column * $finger_pitch}]
        set cy0 [expr {$y + $diff_end}]
        set cy1 [expr {$top - $diff_end}]
        set side [expr {$column % 2 ? "rf" : "bank"}]
        lappend out [list $side ndc $cx $cy0 [expr {$cx + $contact}] $cy1]
        lappend out [list $side li $cx [expr {$cy0 - $li_end}] [expr {$cx + $contact}] [expr {$cy1 + $li_end}]]
        lappend out [list $side mcon $cx $cy0 [expr {$cx + $contact}] $cy1]
        lappend out [list $side m1 [expr {$cx - $m1_side}] $y [expr {$cx + $contact + $m1_side}] $top]
        set vx [expr {$cx + $half_contact - $via1 / 2}]
        if {$column % 2} {
            lappend out [list rf via1 $vx [expr {$y + $sd_via_end}] [expr {$vx + $via1}] [expr {$source_y1 - 100}]]
        } else {
            lappend out [list bank via1 $vx [expr {$drain_y0 + 100}] [expr {$vx + $via1}] [expr {$top - $sd_via_end}]]
        }
    }
    lappend out [list rf m2 $x [expr {$y + $sd_strap_end}] [expr {$x + $diff_x}] $source_y1]
    lappend out [list bank m2 $x $drain_y0 [expr {$x + $diff_x}] [expr {$top - $sd_strap_end}]]

    # Drain stack, stopping at met3
    set stack [list [expr {$x + $stack_inset}] [expr {$drain_y0 + $sd_strap_end}] \
        [expr {$x + $diff_x - $stack_inset}] [expr {$top - $stack_inset}]]
    lappend out [list bank via2 {*}$stack]
    lappend out [list bank m3 [expr {$x + $pad_inset}] [expr {$drain_y0 + 50}] \
        [expr {$x + $diff_x - $pad_inset}] [expr {$top - $pad_inset}]]
    return [list $out [rect via3 {*}$stack]]
}

# Coordinates of the core in nm, shared by the drawing and the wiring estimate
proc ::rhisp::layout::plan {sizing} {
    variable rules
    dict with rules {}
    foreach key {paths units_per_path fingers switch_l finger_w unit_w unit_l} {
        if {![dict exists $sizing $key]} {
            error "the sizing has no $key" {} {RHISP INPUT}
        }
    }
    set paths [dict get $sizing paths]
    set rows [::rhisp::floorplan::grid $paths [dict get $sizing units_per_path]]
    set row_count [llength $rows]
    set column_count [llength [lindex $rows 0]]
    set fingers [dict get $sizing fingers]
    set gate_l [nm switch_l [dict get $sizing switch_l]]
    set finger_w [nm finger_w [dict get $sizing finger_w]]
    set cap_w [nm unit_w [dict get $sizing unit_w]]
    set cap_l [nm unit_l [dict get $sizing unit_l]]

    # Each unit row carries one met4 strap a path.  A strap must hold a via4
    # and the met5 stub above it keeps the met5 spacing of 1.6 um.
    set track [expr {$cap_l / $paths / 5 * 5}]
    set strap_w [expr {$track - $strap_gap}]
    if {$strap_w < 2 * $via4_inset + $via4_min} {
        error "unit_l = [dict get $sizing unit_l] leaves no room for $paths straps" {} {RHISP INPUT}
    }
    if {$finger_w < 2 * ($sd_via_end + $drain_split + $via1)} {
        error "finger_w = [dict get $sizing finger_w] is too narrow for the source and drain straps" {} {RHISP INPUT}
    }

    # Switch row inside the guard ring, in the lower left corner
    set finger_pitch [expr {$gate_l + 2 * $contact_to_gate + $contact}]
    set diff_x [expr {$fingers * $finger_pitch + 2 * $diff_end + $contact}]
    set switch_pitch [expr {$diff_x + $switch_gap}]
    set ring_x0 $implant
    set ring_y0 $implant
    set switch_x [list]
    foreach path [::rhisp::numeric::range $paths] {
        lappend switch_x [expr {$ring_x0 + $tap_width + $tap_clearance + $path * $switch_pitch}]
    }
    set switch_y [expr {$ring_y0 + $tap_width + $tap_below}]
    set ring_x1 [expr {[lindex $switch_x end] + $diff_x + $tap_clearance + $tap_width}]
    set ring_y1 [expr {$switch_y + $finger_w + $tap_clearance + $tap_width}]
    set middle [expr {$switch_y + [half $finger_w]}]

    # Capacitor array to the right, row 0 on top
    set pitch_x [expr {$cap_w + $cap_gap}]
    set pitch_y [expr {$cap_l + $cap_gap}]
    set array_x0 [expr {$ring_x1 + $tap_to_plate + $plate_margin}]
    set array_y0 $plate_margin
    set array_x1 [expr {$array_x0 + $column_count * $pitch_x - $cap_gap}]
    set array_y1 [expr {$array_y0 + $row_count * $pitch_y - $cap_gap}]
    set column_x [list]
    foreach column [::rhisp::numeric::range $column_count] {
        lappend column_x [expr {$array_x0 + $column * $pitch_x}]
    }
    set row_y [list]
    foreach row [::rhisp::numeric::range $row_count] {
        lappend row_y [expr {$array_y0 + ($row_count - 1 - $row) * $pitch_y}]
    }
    set plate [list [expr {$array_x0 - $plate_margin}] [expr {$array_y0 - $plate_margin}] \
        [expr {$array_x1 + $plate_margin}] [expr {$array_y1 + $plate_margin}]]
    lassign $plate plate_x0 plate_y0 plate_x1 plate_y1

    # Dummy top plates as one met4 ring: top, bottom, left and right
    set dummies [list \
        [list $plate_x0 [lindex $row_y 0] $plate_x1 $plate_y1] \
        [list $plate_x0 $plate_y0 $plate_x1 [expr {[lindex $row_y end] + $cap_l}]] \
        [list $plate_x0 $plate_y0 [expr {$array_x0 + $cap_w}] $plate_y1] \
        [list [lindex $column_x end] $plate_y0 $plate_x1 $plate_y1]]

    # Lower edge of each track, row by row
    set track_y [list]
    foreach y $row_y {
        lappend track_y [lmap path [::rhisp::numeric::range $paths] {
            expr {$y + $path * $track + $strap_gap / 2}
        }]
    }

    # Straps, stubs and collector bars
    set bars [list]
    foreach x $switch_x {
        lappend bars [list [expr {$x - $bar_margin}] [expr {$x + $diff_x + $bar_margin}]]
    }
    set strap_x0 [lindex $column_x 1]
    set strap_x1 [expr {[lindex $column_x end-1] + $cap_w}]
    set stub_x1 [expr {$strap_x0 + $stub_overhang}]
    set bar_y0 [expr {$middle + $drain_split - 50}]
    set bar_y1 [expr {[lindex $row_y 1] + $paths * $track - $strap_gap / 2}]

    set rf_y0 [expr {$switch_y + $sd_strap_end}]
    set rf_y1 [expr {$middle - $drain_split}]
    set rf_x1 [expr {[lindex $switch_x end] + $diff_x}]

    set sides [list \
        [list $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $tap_width}]] \
        [list $ring_x0 [expr {$ring_y1 - $tap_width}] $ring_x1 $ring_y1] \
        [list $ring_x0 $ring_y0 [expr {$ring_x0 + $tap_width}] $ring_y1] \
        [list [expr {$ring_x1 - $tap_width}] $ring_y0 $ring_x1 $ring_y1]]
    set link_y0 [expr {$switch_y + $link_pad}]
    set link_y1 [expr {$link_y0 + $link_height}]
    set link_m1 [list [expr {$ring_x1 - 100}] $link_y0 [expr {$ring_x1 + $link_pad}] $link_y1]
    set link_m2 [list [expr {$ring_x1 + 50}] $link_y0 [expr {$array_x0 - 300}] $link_y1]

    set plan [dict create]
    foreach name {paths rows row_count column_count fingers gate_l finger_w cap_w cap_l track strap_w
            finger_pitch diff_x switch_pitch ring_x0 ring_y0 ring_x1 ring_y1 switch_x switch_y middle
            pitch_x pitch_y array_x0 array_y0 array_x1 array_y1 column_x row_y plate
            plate_x0 plate_y0 plate_x1 plate_y1 dummies track_y bars strap_x0 strap_x1 stub_x1
            bar_y0 bar_y1 rf_y0 rf_y1 rf_x1 sides link_y0 link_y1 link_m1 link_m2} {
        dict set plan $name [set $name]
    }
    return $plan
}

proc ::rhisp::layout::emit {kit sizing source} {
    variable rules
    dict with rules {}
    set facts [::rhisp::kits::get $kit]
    set plan [plan $sizing]
    dict with plan {}

    set out [list]
    lappend out "# npath4 on [dict get $facts pdk]: written by rhisp layout from $source, do not edit"
    lappend out ""
    lappend out "drc off"
    lappend out "cellname create npath4"
    lappend out "load npath4"
    lappend out ""
    lappend out "proc rect {layer x0 y0 x1 y1} \{"
    lappend out "    box values \${x0}um \${y0}um \${x1}um \${y1}um"
    lappend out "    paint \$layer"
    lappend out "\}"
    lappend out ""
    lappend out "proc name {name layer x0 y0 x1 y1} \{"
    lappend out "    box values \${x0}um \${y0}um \${x1}um \${y1}um"
    lappend out "    label \$name c \$layer"
    lappend out "\}"
    lappend out ""
    lappend out "proc pin {name index layer x0 y0 x1 y1} \{"
    lappend out "    box values \${x0}um \${y0}um \${x1}um \${y1}um"
    lappend out "    label \$name c \$layer"
    lappend out "    port make \$index"
    lappend out "\}"

    lappend out ""
    lappend out "# bottom plate"
    lappend out [rect m3 {*}$plate]

    # The dummies' top plates form one met4 ring, tied to the plate by via3
    # in the margin.  The left margin is kept clear for the guard ring's via2.
    lappend out ""
    lappend out "# dummy top plates"
    foreach dummy $dummies {
        lappend out [rect m4 {*}$dummy]
    }
    lappend out [rect via3 [expr {$array_x0 - $margin_via_out}] [expr {$array_y1 + $margin_via_in}] \
        [expr {$array_x1 + $margin_via_out}] [expr {$array_y1 + $margin_via_out}]]
    lappend out [rect via3 [expr {$array_x0 - $margin_via_out}] [expr {$array_y0 - $margin_via_out}] \
        [expr {$array_x1 + $margin_via_out}] [expr {$array_y0 - $margin_via_in}]]
    lappend out [rect via3 [expr {$array_x1 + $margin_via_in}] [expr {$array_y0 - $margin_via_in}] \
        [expr {$array_x1 + $margin_via_out}] [expr {$array_y1 + $margin_via_in}]]

    # Units: a dummy is contacted under every track, a bank unit under its
    # own strap only
    set contact_x0 $cap_contact_x
    set contact_x1 [expr {$cap_w - $cap_contact_x}]
    foreach row [::rhisp::numeric::range $row_count] {
        set y [lindex $row_y $row]
        lappend out ""
        lappend out "# unit row $row"
        foreach unit [lindex $rows $row] x $column_x {
            lappend out [rect mimcap $x $y [expr {$x + $cap_w}] [expr {$y + $cap_l}]]
            set tracks [expr {$unit eq "dummy" ? [::rhisp::numeric::range $paths] : $unit}]
            foreach path $tracks {
                set strap_y0 [lindex $track_y $row $path]
                lappend out [rect mimcc [expr {$x + $contact_x0}] [expr {$strap_y0 + $cap_contact_y}] \
                    [expr {$x + $contact_x1}] [expr {$strap_y0 + $strap_w - $cap_contact_y}]]
            }
        }
    }

    # Straps, each lifted to a met5 stub at its left end and dropped onto
    # its path's met4 bar
    foreach row [::rhisp::numeric::range $row_count] {
        if {$row == 0 || $row == $row_count - 1} {
            continue
        }
        lappend out ""
        lappend out "# straps of unit row $row"
        foreach path [::rhisp::numeric::range $paths] bar $bars {
            lassign $bar bar_x0 bar_x1
            set y0 [lindex $track_y $row $path]
            set y1 [expr {$y0 + $strap_w}]
            lappend out [rect m4 $strap_x0 $y0 $strap_x1 $y1]
            lappend out [rect via4 [expr {$strap_x0 + $via4_inset}] [expr {$y0 + $via4_inset}] \
                [expr {$strap_x0 + $via4_end}] [expr {$y1 - $via4_inset}]]
            lappend out [rect m5 $bar_x0 $y0 $stub_x1 $y1]
            lappend out [rect via4 [expr {$bar_x0 + $via4_inset}] [expr {$y0 + $via4_inset}] \
                [expr {$bar_x1 - $via4_inset}] [expr {$y1 - $via4_inset}]]
        }
    }

    lappend out ""
    lappend out "# collector bars"
    foreach bar $bars {
        lassign $bar bar_x0 bar_x1
        lappend out [rect m4 $bar_x0 $bar_y0 $bar_x1 $bar_y1]
    }

    set stacks [list]
    foreach path [::rhisp::numeric::range $paths] x $switch_x {
        lassign [draw_switch $x $switch_y $fingers $gate_l $finger_w 0] drawing stack
        lappend out ""
        lappend out "# switch $path"
        foreach shape $drawing {
            lappend out [rect {*}[lrange $shape 1 end]]
        }
        lappend stacks $stack
    }

    # One via3 a path, so that a bank can be cut from its switch in one line
    lappend out ""
    lappend out "# drains to the collector bars"
    lappend out {*}$stacks

    lappend out ""
    lappend out "# rf"
    lappend out [rect m2 0 $rf_y0 $rf_x1 $rf_y1]

    lappend out ""
    lappend out "# guard ring"
    set inset [expr {($tap_width - $contact) / 2}]
    foreach layer {psd li m1 psc mcon} {
        set shrink [expr {$layer in {psc mcon} ? $inset : 0}]
        foreach side $sides {
            lassign $side left bottom right top
            lappend out [rect $layer [expr {$left + $shrink}] [expr {$bottom + $shrink}] \
                [expr {$right - $shrink}] [expr {$top - $shrink}]]
        }
    }

    lappend out ""
    lappend out "# guard ring to the bottom plate"
    lappend out [rect m1 {*}$link_m1]
    lappend out [rect via1 [expr {$ring_x1 + 120}] [expr {$link_y0 + 100}] \
        [expr {$ring_x1 + 120 + $via1}] [expr {$link_y1 - 100}]]
    lappend out [rect m2 {*}$link_m2]
    lappend out [rect via2 [expr {$array_x0 - 700}] [expr {$link_y0 + 100}] \
        [expr {$array_x0 - 400}] [expr {$link_y1 - 100}]]

    # LO generator below the switches
    set gates [list]
    foreach x $switch_x {
        lappend gates [expr {$x + [half $diff_x]}]
    }
    set generator [::rhisp::rows::generator $sizing $gates [list $ring_y0 [expr {$ring_y0 + $tap_width}]]]
    foreach {comment rects} [dict get $generator groups] {
        lappend out ""
        lappend out "# $comment"
        foreach item $rects {
            lappend out [rect {*}$item]
        }
    }

    lappend out ""
    lappend out "# LO lines"
    foreach item [dict get $generator labels] {
        lassign $item name layer x0 y0 x1 y1
        lappend out "name $name $layer [um $x0] [um $y0] [um $x1] [um $y1]"
    }

    lappend out ""
    lappend out "# ports"
    lappend out "pin rf 1 m2 [um 0] [um $rf_y0] [um $pin] [um $rf_y1]"
    foreach {name index} {clk 2 vdd 3} {
        lassign [dict get $generator ports $name] layer x0 y0 x1 y1
        lappend out "pin $name $index $layer [um $x0] [um $y0] [um $x1] [um $y1]"
    }
    lappend out "pin vss 4 m3 [um $plate_x0] [um $plate_y0] [um $array_x0] [um $array_y0]"

    lappend out ""
    lappend out "select top cell"
    lappend out "file mkdir build/[dict get $facts views]"
    lappend out "gds write build/[dict get $facts views]/npath4.gds"
    lappend out "quit -noprompt"
    return [join $out \n]\n
}
