# Magic layout script of npath4: banks, switches and the LO generator

namespace eval ::rhisp::layout {
    # Lengths in nm, from each kit's rules with a little margin.  On
    # ihp-sg13g2 the straps are TopMetal2 (2.0 um wide and apart), the bars
    # and the top plate contacts TopMetal1 (1.64 um), a MIM keeps 0.6 um of
    # Metal5 around it and TopVia1 1.17 um from its contact.  mim_via_span
    # and mim_via_pitch describe the top plate's via array (vias of 0.42 um,
    # 0.84 um apart and 0.36 um inside the contact), and island is the
    # height of a bank unit's contact.  implant keeps the substrate that
    # Magic grows around the diffusion, when it reads the GDS back, inside
    # the box.
    variable rules {
        sky130 {
            cap_gap          900
            plate_margin     1000
            margin_via_in    200
            margin_via_out   600
            strap_gap        2000
            track_gap        0
            strap_min        1580
            cap_contact_x    2200
            cap_contact_y    100
            stub_via_inset   200
            stub_via_end     1400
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
            bar_via_inset    0
            drain_via_min    0
            switch_gap       1000
            bar_margin       250
            bar_min          0
            implant          125
            tap_width        410
            tap_clearance    400
            tap_below        1100
            tap_to_plate     1000
            link_height      800
            link_pad         500
            pin              400
        }
        sg13g2 {
            cap_gap          1000
            plate_margin     2300
            margin_via_in    1200
            margin_via_out   1900
            strap_gap        2100
            track_gap        1000
            strap_min        2100
            cap_contact_x    800
            mim_via_span     1140
            mim_via_pitch    1260
            island           2400
            stub_via_inset   0
            stub_overhang    0
            contact          160
            contact_to_gate  120
            diff_end         80
            li_end           0
            m1_side          40
            gate_endcap      200
            gate_bar_gap     140
            gate_bar         320
            gate_contact_gap 80
            gate_poly_side   80
            gate_li_side     0
            gate_m1_side     60
            gate_m1_drop     400
            gate_m1_cover    0
            via1             220
            sd_via_end       250
            sd_strap_end     150
            drain_split      250
            stack_inset      300
            pad_inset        200
            bar_via_inset    200
            drain_via_min    640
            switch_gap       1500
            bar_margin       -150
            bar_min          2000
            implant          130
            tap_width        340
            tap_clearance    500
            tap_below        1200
            tap_to_plate     1000
            link_height      800
            link_pad         500
            pin              400
        }
    }

    # Magic layer of each role that a shape plays, "" where the kit has no
    # such layer.  A stack lists the vias and the pads between two metals.
    variable layers {
        sky130 {
            diffusion         ndiff
            poly              poly
            poly_contact      pc
            diffusion_contact ndc
            local             li
            local_contact     mcon
            metal1            m1
            via1              via1
            metal2            m2
            drain_stack       {via2 m3}
            drain_via         via3
            plate             m3
            plate_link        {via2}
            mim               mimcap
            mim_contact       mimcc
            ring              m4
            ring_via          via3
            strap             m4
            strap_via         ""
            stub              m5
            stub_via          via4
            bar_via           via4
            bar               m4
            tap               psd
            tap_contact       psc
        }
        sg13g2 {
            diffusion         ndiff
            poly              poly
            poly_contact      pc
            diffusion_contact ndc
            local             ""
            local_contact     ""
            metal1            m1
            via1              via1
            metal2            m2
            drain_stack       {via2 m3 via3 m4 via4 m5}
            drain_via         via5
            plate             m5
            plate_link        {via2 m3 via3 m4 via4}
            mim               mimcap
            mim_contact       mimcc
            ring              m6
            ring_via          via5
            strap             m7
            strap_via         via6
            stub              m7
            stub_via          ""
            bar_via           via6
            bar               m6
            tap               psd
            tap_contact       psc
        }
    }
}

# A kit's layout rules in nm
proc ::rhisp::layout::rules_of {kit} {
    variable rules
    if {![dict exists $rules $kit]} {
        error "no layout rules for kit '$kit'" {} {RHISP INPUT}
    }
    return [dict get $rules $kit]
}

# The kit's Magic layer, or stack of layers, for a role
proc ::rhisp::layout::layer {kit role} {
    variable layers
    if {![dict exists $layers $kit $role]} {
        error "no layout layer for the role $role on kit '$kit'" {} {RHISP INPUT}
    }
    return [dict get $layers $kit $role]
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
# Returns the shapes, each as net (rf, bank, gate or none), the kit's layer
# and rect, and the via that joins the drain to its bar.
proc ::rhisp::layout::draw_switch {kit x y fingers gate_l finger_w bottom} {
    set rules [rules_of $kit]
    dict with rules {}
    set finger_pitch [expr {$gate_l + 2 * $contact_to_gate + $contact}]
    set diff_x [expr {$fingers * $finger_pitch + 2 * $diff_end + $contact}]
    set top [expr {$y + $finger_w}]
    set middle [expr {$y + [half $finger_w]}]
    set half_contact [half $contact]
    set out [list]

    # Fingers
    lappend out [list "" diffusion $x $y [expr {$x + $diff_x}] $top]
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
    lappend out [list gate local [expr {$first_center - $reach}] $contact_y0 [expr {$last_center + $reach}] $contact_y1]
    set reach [expr {$half_contact + $gate_m1_side}]
    set gate_m1_y0 [expr {$bar_y0 - $gate_m1_drop}]
    lappend out [list gate metal1 [expr {$first_center - $reach}] $gate_m1_y0 \
        [expr {$last_center + $reach}] [expr {$contact_y1 + $gate_m1_cover}]]
    foreach finger [::rhisp::numeric::range $fingers] {
        set cx [expr {$first_center + $finger * $finger_pitch - $half_contact}]
        lappend out [list gate poly_contact $cx $contact_y0 [expr {$cx + $contact}] $contact_y1]
        lappend out [list gate local_contact $cx $contact_y0 [expr {$cx + $contact}] $contact_y1]
    }

    # Gate down to its LO line
    set via_y0 [expr {$gate_m1_y0 + 50}]
    set via_y1 [expr {$via_y0 + $via1 + 30}]
    lappend out [list gate via1 [expr {$x + $stack_inset}] $via_y0 [expr {$x + $diff_x - $stack_inset}] $via_y1]
    lappend out [list gate metal2 [expr {$x + $pad_inset}] $gate_m1_y0 [expr {$x + $diff_x - $pad_inset}] [expr {$via_y1 + 50}]]
    set pin_x [expr {$x + [half $diff_x] - $pin / 2}]
    lappend out [list gate metal2 $pin_x $bottom [expr {$pin_x + $pin}] $gate_m1_y0]

    # Source and drain columns, sources on the odd ones
    set source_y1 [expr {$middle - $drain_split}]
    set drain_y0 [expr {$middle + $drain_split}]
    foreach column [::rhisp::numeric::range [expr {$fingers + 1}]] {
        set cx [expr {$x + $diff_end + $column * $finger_pitch}]
        set cy0 [expr {$y + $diff_end}]
        set cy1 [expr {$top - $diff_end}]
        set side [expr {$column % 2 ? "rf" : "bank"}]
        lappend out [list $side diffusion_contact $cx $cy0 [expr {$cx + $contact}] $cy1]
        lappend out [list $side local $cx [expr {$cy0 - $li_end}] [expr {$cx + $contact}] [expr {$cy1 + $li_end}]]
        lappend out [list $side local_contact $cx $cy0 [expr {$cx + $contact}] $cy1]
        lappend out [list $side metal1 [expr {$cx - $m1_side}] $y [expr {$cx + $contact + $m1_side}] $top]
        set vx [expr {$cx + $half_contact - $via1 / 2}]
        if {$column % 2} {
            lappend out [list rf via1 $vx [expr {$y + $sd_via_end}] [expr {$vx + $via1}] [expr {$source_y1 - 100}]]
        } else {
            lappend out [list bank via1 $vx [expr {$drain_y0 + 100}] [expr {$vx + $via1}] [expr {$top - $sd_via_end}]]
        }
    }
    lappend out [list rf metal2 $x [expr {$y + $sd_strap_end}] [expr {$x + $diff_x}] $source_y1]
    lappend out [list bank metal2 $x $drain_y0 [expr {$x + $diff_x}] [expr {$top - $sd_strap_end}]]

    # Roles to the kit's layers, leaving out those that it has not
    set shapes [list]
    foreach shape $out {
        set name [layer $kit [lindex $shape 1]]
        if {$name ne ""} {
            lappend shapes [lreplace $shape 1 1 $name]
        }
    }

    # Drain stack, stopping one via short of the bar
    set stack [list [expr {$x + $stack_inset}] [expr {$drain_y0 + $sd_strap_end}] \
        [expr {$x + $diff_x - $stack_inset}] [expr {$top - $stack_inset}]]
    set pad [list [expr {$x + $pad_inset}] [expr {$drain_y0 + 50}] \
        [expr {$x + $diff_x - $pad_inset}] [expr {$top - $pad_inset}]]
    foreach layer [layer $kit drain_stack] {
        lappend shapes [list bank $layer {*}[expr {[string match via* $layer] ? $stack : $pad}]]
    }
    lassign $stack x0 y0 x1 y1
    set via [list [expr {$x0 + $bar_via_inset}] [expr {$y0 + $bar_via_inset}] \
        [expr {$x1 - $bar_via_inset}] [expr {$y1 - $bar_via_inset}]]
    return [list $shapes [rect [layer $kit drain_via] {*}$via]]
}

# The largest whole array of top plate vias that fits in a length: a
# contact that is no such array leaves top metal over the bare plate when
# Magic reads the GDS back.  Kits with no such grid take the length as it is.
proc ::rhisp::layout::snap {rules length} {
    if {![dict exists $rules mim_via_pitch]} {
        return $length
    }
    set span [dict get $rules mim_via_span]
    set pitch [dict get $rules mim_via_pitch]
    return [expr {$span + ($length - $span) / $pitch * $pitch}]
}

# Coordinates of the core in nm, shared by the drawing and the wiring estimate
proc ::rhisp::layout::plan {kit sizing} {
    set rules [rules_of $kit]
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

    # Each unit row carries one strap a path, spread over the row's pitch
    # less track_gap.  A strap must hold its via to the stub or the bar.
    set track [expr {($cap_l + $track_gap) / $paths / 5 * 5}]
    set strap_w [expr {$track - $strap_gap}]
    if {$strap_w < $strap_min} {
        error "unit_l = [dict get $sizing unit_l] leaves no room for $paths straps" {} {RHISP INPUT}
    }
    if {$finger_w < 2 * ($sd_via_end + $drain_split + $via1)} {
        error "finger_w = [dict get $sizing finger_w] is too narrow for the source and drain straps" {} {RHISP INPUT}
    }

    # A top plate contact under its strap, from the track's lower edge: a
    # whole via array centred on the strap, or the strap less an inset
    if {[dict exists $rules island]} {
        set contact_y [expr {[half $strap_w] - $island / 2}]
        set contact_l $island
    } else {
        set contact_y $cap_contact_y
        set contact_l [expr {$strap_w - 2 * $cap_contact_y}]
    }

    # Switch row inside the guard ring, in the lower left corner
    set finger_pitch [expr {$gate_l + 2 * $contact_to_gate + $contact}]
    set diff_x [expr {$fingers * $finger_pitch + 2 * $diff_end + $contact}]
    set drain_via [expr {$finger_w - [half $finger_w] - $drain_split - $sd_strap_end - $stack_inset - 2 * $bar_via_inset}]
    if {$drain_via < $drain_via_min} {
        error "finger_w = [dict get $sizing finger_w] is too narrow for the via from the drain to its collector bar" {} {RHISP INPUT}
    }
    if {$diff_x + 2 * $bar_margin < $bar_min} {
        error "$fingers fingers are too few for a collector bar over the switch" {} {RHISP INPUT}
    }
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

    # A dummy's contact, inset where the kit's via grid makes it smaller
    # than the unit, and the top plate contact of a bank unit under its strap
    set dummy_w [snap $rules $cap_w]
    set dummy_l [snap $rules $cap_l]
    set dummy_x [half [expr {$cap_w - $dummy_w}]]
    set dummy_y [half [expr {$cap_l - $dummy_l}]]
    if {[dict exists $rules island]} {
        set contact_w [snap $rules [expr {$cap_w - 2 * $cap_contact_x}]]
        if {$contact_w < $island} {
            error "unit_w = [dict get $sizing unit_w] leaves no room for a top plate contact" {} {RHISP INPUT}
        }
        set contact_x [half [expr {$cap_w - $contact_w}]]
    } else {
        set contact_w [expr {$cap_w - 2 * $cap_contact_x}]
        set contact_x $cap_contact_x
    }

    # Dummy top plates as one ring whose inner edges are the dummies' own:
    # top, bottom, left and right
    set dummies [list \
        [list $plate_x0 [expr {[lindex $row_y 0] + $dummy_y}] $plate_x1 $plate_y1] \
        [list $plate_x0 $plate_y0 $plate_x1 [expr {[lindex $row_y end] + $cap_l - $dummy_y}]] \
        [list $plate_x0 $plate_y0 [expr {$array_x0 + $cap_w - $dummy_x}] $plate_y1] \
        [list [expr {[lindex $column_x end] + $dummy_x}] $plate_y0 $plate_x1 $plate_y1]]

    # Lower edge of each track, row by row
    set track_y [list]
    foreach y $row_y {
        lappend track_y [lmap path [::rhisp::numeric::range $paths] {
            expr {$y - $track_gap / 2 + $path * $track + $strap_gap / 2}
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
    set bar_y1 [expr {[lindex $track_y 1 end] + $strap_w}]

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
    set plate_via [list [expr {$array_x0 - 700}] [expr {$link_y0 + 100}] [expr {$array_x0 - 400}] [expr {$link_y1 - 100}]]
    set grow [expr {$stack_inset - $pad_inset}]
    lassign $plate_via x0 y0 x1 y1
    set plate_pad [list [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]]

    set plan [dict create]
    foreach name {paths rows row_count column_count fingers gate_l finger_w cap_w cap_l track strap_w
            finger_pitch diff_x switch_pitch ring_x0 ring_y0 ring_x1 ring_y1 switch_x switch_y middle
            pitch_x pitch_y array_x0 array_y0 array_x1 array_y1 column_x row_y plate
            plate_x0 plate_y0 plate_x1 plate_y1 dummy_w dummy_l dummy_x dummy_y contact_w contact_x contact_y contact_l dummies track_y
            bars strap_x0 strap_x1 stub_x1 bar_y0 bar_y1 rf_y0 rf_y1 rf_x1 sides link_y0 link_y1 link_m1 link_m2
            plate_via plate_pad} {
        dict set plan $name [set $name]
    }
    return $plan
}

proc ::rhisp::layout::emit {kit sizing source} {
    set rules [rules_of $kit]
    dict with rules {}
    set facts [::rhisp::kits::get $kit]
    set drive [::rhisp::sizing::drive $sizing]
    if {$drive eq "generator" && $kit ne "sky130"} {
        error "the LO generator is drawn on sky130 only, so the sizing must drive the core from the bench (lo bench)" {} {RHISP INPUT}
    }
    set plan [plan $kit $sizing]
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
    lappend out [rect [layer $kit plate] {*}$plate]

    # The dummies' top plates form one ring, tied to the plate in the margin.
    # The left margin is kept clear for the guard ring's tie.
    set ring_via [layer $kit ring_via]
    lappend out ""
    lappend out "# dummy top plates"
    foreach dummy $dummies {
        lappend out [rect [layer $kit ring] {*}$dummy]
    }
    lappend out [rect $ring_via [expr {$array_x0 - $margin_via_out}] [expr {$array_y1 + $margin_via_in}] \
        [expr {$array_x1 + $margin_via_out}] [expr {$array_y1 + $margin_via_out}]]
    lappend out [rect $ring_via [expr {$array_x0 - $margin_via_out}] [expr {$array_y0 - $margin_via_out}] \
        [expr {$array_x1 + $margin_via_out}] [expr {$array_y0 - $margin_via_in}]]
    lappend out [rect $ring_via [expr {$array_x1 + $margin_via_in}] [expr {$array_y0 - $margin_via_in}] \
        [expr {$array_x1 + $margin_via_out}] [expr {$array_y1 + $margin_via_in}]]

    # Units.  Where the straps lie on the top plates' own metal, a dummy is
    # contacted under every track and a bank unit under its own strap only.
    # Where they lie above it, a dummy's top plate is contacted whole, under
    # the ring, and a bank unit's contact under its own strap takes a via up.
    set mim [layer $kit mim]
    set mim_contact [layer $kit mim_contact]
    set strap_via [layer $kit strap_via]
    foreach row [::rhisp::numeric::range $row_count] {
        set y [lindex $row_y $row]
        lappend out ""
        lappend out "# unit row $row"
        foreach unit [lindex $rows $row] x $column_x {
            if {$strap_via eq ""} {
                lappend out [rect $mim $x $y [expr {$x + $cap_w}] [expr {$y + $cap_l}]]
                set tracks [expr {$unit eq "dummy" ? [::rhisp::numeric::range $paths] : $unit}]
                foreach path $tracks {
                    set strap_y0 [lindex $track_y $row $path]
                    lappend out [rect $mim_contact [expr {$x + $contact_x}] [expr {$strap_y0 + $contact_y}] \
                        [expr {$x + $contact_x + $contact_w}] [expr {$strap_y0 + $contact_y + $contact_l}]]
                }
            } elseif {$unit eq "dummy"} {
                lappend out [rect $mim_contact [expr {$x + $dummy_x}] [expr {$y + $dummy_y}] \
                    [expr {$x + $dummy_x + $dummy_w}] [expr {$y + $dummy_y + $dummy_l}]]
            } else {
                set strap_y0 [lindex $track_y $row $unit]
                set strap_y1 [expr {$strap_y0 + $strap_w}]
                set contact_y0 [expr {$strap_y0 + $contact_y}]
                set contact_y1 [expr {$contact_y0 + $contact_l}]
                set contact_x0 [expr {$x + $contact_x}]
                set contact_x1 [expr {$contact_x0 + $contact_w}]
                lappend out [rect $mim $x $y [expr {$x + $cap_w}] [expr {$y + $cap_l}]]
                lappend out [rect $mim_contact $contact_x0 $contact_y0 $contact_x1 $contact_y1]
                lappend out [rect $strap_via $contact_x0 [expr {max($strap_y0, $contact_y0)}] \
                    $contact_x1 [expr {min($strap_y1, $contact_y1)}]]
            }
        }
    }

    # Straps, each crossing the dummy ring to its path's bar: lifted to a
    # stub at its left end where the ring is on the straps' own metal
    set strap [layer $kit strap]
    set stub [layer $kit stub]
    set bar_via [layer $kit bar_via]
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
            if {$stub eq $strap} {
                lappend out [rect $strap $bar_x0 $y0 $strap_x1 $y1]
            } else {
                lappend out [rect $strap $strap_x0 $y0 $strap_x1 $y1]
                lappend out [rect [layer $kit stub_via] [expr {$strap_x0 + $stub_via_inset}] [expr {$y0 + $stub_via_inset}] \
                    [expr {$strap_x0 + $stub_via_end}] [expr {$y1 - $stub_via_inset}]]
                lappend out [rect $stub $bar_x0 $y0 $stub_x1 $y1]
            }
            lappend out [rect $bar_via [expr {$bar_x0 + $stub_via_inset}] [expr {$y0 + $stub_via_inset}] \
                [expr {$bar_x1 - $stub_via_inset}] [expr {$y1 - $stub_via_inset}]]
        }
    }

    lappend out ""
    lappend out "# collector bars"
    foreach bar $bars {
        lassign $bar bar_x0 bar_x1
        lappend out [rect [layer $kit bar] $bar_x0 $bar_y0 $bar_x1 $bar_y1]
    }

    set stacks [list]
    foreach path [::rhisp::numeric::range $paths] x $switch_x {
        lassign [draw_switch $kit $x $switch_y $fingers $gate_l $finger_w 0] drawing stack
        lappend out ""
        lappend out "# switch $path"
        foreach shape $drawing {
            lappend out [rect {*}[lrange $shape 1 end]]
        }
        lappend stacks $stack
    }

    # One via a path, so that a bank can be cut from its switch in one line
    lappend out ""
    lappend out "# drains to the collector bars"
    lappend out {*}$stacks

    lappend out ""
    lappend out "# rf"
    lappend out [rect [layer $kit metal2] 0 $rf_y0 $rf_x1 $rf_y1]

    lappend out ""
    lappend out "# guard ring"
    set inset [expr {($tap_width - $contact) / 2}]
    foreach role {tap local metal1 tap_contact local_contact} {
        set layer [layer $kit $role]
        if {$layer eq ""} {
            continue
        }
        set shrink [expr {$role in {tap_contact local_contact} ? $inset : 0}]
        foreach side $sides {
            lassign $side left bottom right top
            lappend out [rect $layer [expr {$left + $shrink}] [expr {$bottom + $shrink}] \
                [expr {$right - $shrink}] [expr {$top - $shrink}]]
        }
    }

    lappend out ""
    lappend out "# guard ring to the bottom plate"
    lappend out [rect [layer $kit metal1] {*}$link_m1]
    lappend out [rect [layer $kit via1] [expr {$ring_x1 + 120}] [expr {$link_y0 + 100}] \
        [expr {$ring_x1 + 120 + $via1}] [expr {$link_y1 - 100}]]
    lappend out [rect [layer $kit metal2] {*}$link_m2]
    foreach layer [layer $kit plate_link] {
        lappend out [rect $layer {*}[expr {[string match via* $layer] ? $plate_via : $plate_pad}]]
    }

    if {$drive eq "generator"} {
        lappend out {*}[lo_generator $sizing $plan]
    } else {
        lappend out ""
        lappend out "# ports"
        lappend out "pin rf 1 [layer $kit metal2] [um 0] [um $rf_y0] [um $pin] [um $rf_y1]"
        foreach path [::rhisp::numeric::range $paths] x $switch_x {
            set pin_x [expr {$x + [half $diff_x] - $pin / 2}]
            lappend out "pin lo$path [expr {$path + 2}] [layer $kit metal2] [um $pin_x] [um 0] [um [expr {$pin_x + $pin}]] [um $pin]"
        }
        lappend out "pin vss [expr {$paths + 2}] [layer $kit plate] [um $plate_x0] [um $plate_y0] [um $array_x0] [um $array_y0]"
    }

    lappend out ""
    lappend out "select top cell"
    lappend out "file mkdir build/[dict get $facts views]"
    lappend out "gds write build/[dict get $facts views]/npath4.gds"
    lappend out "quit -noprompt"
    return [join $out \n]\n
}

# The LO generator below the switches with its lines and the block's ports,
# as script lines
proc ::rhisp::layout::lo_generator {sizing plan} {
    dict with plan {}
    set gates [list]
    foreach x $switch_x {
        lappend gates [expr {$x + [half $diff_x]}]
    }
    set tap_width [dict get [rules_of sky130] tap_width]
    set pin [dict get [rules_of sky130] pin]
    set generator [::rhisp::rows::generator $sizing $gates [list $ring_y0 [expr {$ring_y0 + $tap_width}]]]
    set out [list]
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
    return $out
}
