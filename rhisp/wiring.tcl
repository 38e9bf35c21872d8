# Wiring capacitance of rf and the banks, from the core's floorplan
#
# The core is drawn as rectangles with their nets, from the same plan as the
# layout script, and each rectangle's area and edges are charged with the
# kit's extraction figures the way Magic charges them: overlap onto the first
# conductor below, substrate where there is none, sidewall to the nearest
# shape beside an edge, and fringe onto other layers within the halo.

namespace eval ::rhisp::wiring {
    variable keys {layers halo fringe_multiplier area perimeter sidewall overlap sideoverlap}
}

proc ::rhisp::wiring::fail {message} {
    error $message {} {RHISP INPUT}
}

# The kit's extraction figures, every one that the estimate can ask for
proc ::rhisp::wiring::figures {kit} {
    variable keys
    set facts [::rhisp::kits::get $kit]
    if {![dict exists $facts extraction]} {
        fail "kit $kit has no extraction figures"
    }
    set figures [dict get $facts extraction]
    foreach key $keys {
        if {![dict exists $figures $key]} {
            fail "kit $kit: no extraction figure $key"
        }
    }
    set planes [planes $figures]
    set shields [shields $figures]
    foreach layer $shields {
        if {![dict exists $planes $layer]} {
            fail "kit $kit: the shield $layer is no layer of the extraction"
        }
    }
    set contacts [contacts $figures]
    dict for {contact facts} $contacts {
        foreach key {metal onto} {
            if {![dict exists $facts $key] || ![dict exists $planes [dict get $facts $key]]} {
                fail "kit $kit: the contact $contact has no layer as its $key"
            }
        }
        if {![dict exists $planes $contact] || [dict get $planes $contact] != [dict get $planes [dict get $facts metal]]} {
            fail "kit $kit: the contact $contact is not on the plane of its metal"
        }
    }
    set wanted [list halo fringe_multiplier]
    dict for {layer plane} $planes {
        if {$plane == 0 || $layer in $shields || [dict exists $contacts $layer]} {
            continue
        }
        lappend wanted [list area $layer] [list perimeter $layer] [list sidewall $layer]
        dict for {other other_plane} $planes {
            if {$other in $shields || [dict exists $contacts $other]} {
                continue
            }
            if {$other_plane != $plane} {
                lappend wanted [list sideoverlap $layer $other]
            }
            if {$other_plane < $plane} {
                lappend wanted [list overlap $layer $other]
            }
        }
    }
    foreach path $wanted {
        if {![dict exists $figures {*}$path]} {
            fail "kit $kit: no extraction figure [join $path { }]"
        }
        set values [dict get $figures {*}$path]
        set count [expr {[lindex $path 0] eq "sidewall" ? 2 : 1}]
        if {[llength $values] != $count} {
            fail "kit $kit: extraction figure [join $path { }] is '$values'"
        }
        foreach value $values index [::rhisp::numeric::range $count] {
            if {![string is double -strict $value] || ($value < 0 && $index == 0)} {
                fail "kit $kit: extraction figure [join $path { }] is '$values'"
            }
        }
    }

    # A contact takes its metal's figures, as the upper layer and the lower
    dict for {contact facts} $contacts {
        set metal [dict get $facts metal]
        foreach key {area perimeter sidewall} {
            dict set figures $key $contact [dict get $figures $key $metal]
        }
        foreach key {overlap sideoverlap} {
            dict set figures $key $contact [dict get $figures $key $metal]
            dict for {layer row} [dict get $figures $key] {
                if {[dict exists $row $metal]} {
                    dict set figures $key $layer $contact [dict get $row $metal]
                }
            }
        }
    }
    return $figures
}

# Plane of each layer, counted from the bottom.  The layers of plane 0, the
# gates and the diffusion, only receive: Magic gives a gate no fringe inside
# the diffusion, and the diffusion none at all.
proc ::rhisp::wiring::planes {figures} {
    set planes [dict create]
    foreach layers [dict get $figures layers] plane [::rhisp::numeric::range [llength [dict get $figures layers]]] {
        foreach layer $layers {
            dict set planes $layer $plane
        }
    }
    return $planes
}

# Layers that only shield, such as a MIM between two metals
proc ::rhisp::wiring::shields {figures} {
    return [expr {[dict exists $figures shields] ? [dict get $figures shields] : {}}]
}

# Contacts that Magic charges apart from their metal: a MIM's top plate
# contact, whose edges fringe onto the plate's metal (onto) through the MIM
# and keep their whole fringe to the substrate, and under which a shape
# above loses its area's substrate figure once more
proc ::rhisp::wiring::contacts {figures} {
    return [expr {[dict exists $figures contacts] ? [dict get $figures contacts] : {}}]
}

# Share of an edge's fringe that lands between near and far (um) from it.
# Magic spreads a fringe as an arctangent whose scale is the multiplier.
proc ::rhisp::wiring::share {multiplier near far} {
    return [expr {2.0 / acos(-1) * (atan($multiplier * $far) - atan($multiplier * $near))}]
}

proc ::rhisp::wiring::overlap {figures planes layer other} {
    if {[dict get $planes $layer] > [dict get $planes $other]} {
        return [dict get $figures overlap $layer $other]
    }
    return [dict get $figures overlap $other $layer]
}

# Cells of the grid that the rects cut inside clip and that a rect covers
proc ::rhisp::wiring::covered {rects clip} {
    lassign $clip cx0 cy0 cx1 cy1
    set inside [list]
    set xs [list $cx0 $cx1]
    set ys [list $cy0 $cy1]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set x0 [expr {max($x0, $cx0)}]
        set y0 [expr {max($y0, $cy0)}]
        set x1 [expr {min($x1, $cx1)}]
        set y1 [expr {min($y1, $cy1)}]
        if {$x0 < $x1 && $y0 < $y1} {
            lappend inside [list $x0 $y0 $x1 $y1]
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    if {[llength $inside] == 0} {
        return {}
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set cells [list]
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
            foreach rect $inside {
                lassign $rect rx0 ry0 rx1 ry1
                if {$rx0 <= $x0 && $x1 <= $rx1 && $ry0 <= $y0 && $y1 <= $ry1} {
                    lappend cells [list $x0 $y0 $x1 $y1]
                    break
                }
            }
        }
    }
    return $cells
}

proc ::rhisp::wiring::area_of {cells} {
    set sum 0.0
    foreach cell $cells {
        lassign $cell x0 y0 x1 y1
        set sum [expr {$sum + ($x1 - $x0) * ($y1 - $y0)}]
    }
    return $sum
}

# A rect seen from one edge of another: along the edge, then away from it
proc ::rhisp::wiring::local {side edge rect} {
    lassign $edge ex0 ey0 ex1 ey1
    lassign $rect x0 y0 x1 y1
    switch -- $side {
        top    {list $x0 [expr {$y0 - $ey1}] $x1 [expr {$y1 - $ey1}]}
        bottom {list $x0 [expr {$ey0 - $y1}] $x1 [expr {$ey0 - $y0}]}
        right  {list $y0 [expr {$x0 - $ex1}] $y1 [expr {$x1 - $ex1}]}
        left   {list $y0 [expr {$ex0 - $x1}] $y1 [expr {$ex0 - $x0}]}
    }
}

# The core as rects {piece net layer x0 y0 x1 y1} in nm, on the layers that
# carry wiring capacitance.  Contacts and vias lie inside the metal they
# join and are left out, but for the top plate contacts of a MIM whose
# straps lie above its top metal: those are that metal.
proc ::rhisp::wiring::shapes {kit sizing layers} {
    set plan [::rhisp::layout::plan $kit $sizing]
    dict with plan {}
    set on [dict create]
    foreach role {plate ring strap stub bar local metal1 metal2 diffusion diffusion_contact mim_contact
            strap_via plate_link} {
        dict set on $role [::rhisp::layout::layer $kit $role]
    }
    set contact [dict get $on mim_contact]
    set shapes [list]

    # Where the straps lie above the top plates' metal, a bank unit's
    # contact and a dummy's whole contact are that metal, of the contact's
    # own kind where the extraction tells it apart
    set above [expr {[dict get $on strap_via] ne ""}]
    set kind [expr {$contact in $layers ? $contact : [dict get $on ring]}]
    set units [list]
    foreach row [::rhisp::numeric::range $row_count] y $row_y {
        foreach unit [lindex $rows $row] x $column_x {
            if {$unit eq "dummy"} {
                lappend units [list dummy vss [expr {$x + $dummy_x}] [expr {$y + $dummy_y}] \
                    [expr {$x + $dummy_x + $dummy_w}] [expr {$y + $dummy_y + $dummy_l}]]
            } else {
                set y0 [expr {[lindex $track_y $row $unit] + $contact_y}]
                lappend units [list $unit bank$unit $x $y [expr {$x + $cap_w}] [expr {$y + $cap_l}] \
                    [list [expr {$x + $contact_x}] $y0 [expr {$x + $contact_x + $contact_w}] [expr {$y0 + $contact_l}]]]
            }
        }
    }
    set holes [expr {$above ? [lmap unit [lsearch -all -inline -index 0 $units dummy] {lrange $unit 2 5}] : {}}]

    # Plate and dummy ring, whose columns stop at its rows, less the
    # dummies' contacts
    set ring [dict get $on ring]
    lappend shapes [list plate vss [dict get $on plate] {*}$plate]
    lassign $dummies top bottom left right
    set ring_rects [list $top $bottom]
    foreach column [list $left $right] {
        lappend ring_rects [list [lindex $column 0] [lindex $bottom 3] [lindex $column 2] [lindex $top 1]]
    }
    foreach rect $ring_rects {
        foreach piece [remainder $rect $holes] {
            lappend shapes [list dummies vss $ring {*}$piece]
        }
    }

    # The MIMs where the extraction knows them as a shield, and the contacts
    foreach unit $units {
        lassign $unit path net
        if {"mim" in $layers} {
            lappend shapes [list mim $net mim {*}[lrange $unit 2 5]]
        }
        if {$above} {
            set rect [expr {$path eq "dummy" ? [lrange $unit 2 5] : [lindex $unit 6]}]
            lappend shapes [list [expr {$path eq "dummy" ? "dummies" : "contacts"}] $net $kind {*}$rect]
        }
    }

    # Straps, stubs and collector bars; a strap on the stub's own metal runs
    # on to its bar
    foreach row [lrange [::rhisp::numeric::range $row_count] 1 end-1] {
        foreach path [::rhisp::numeric::range $paths] bar $bars {
            set y0 [lindex $track_y $row $path]
            set y1 [expr {$y0 + $strap_w}]
            set strap [dict get $on strap]
            if {[dict get $on stub] eq $strap} {
                lappend shapes [list straps bank$path $strap [lindex $bar 0] $y0 $strap_x1 $y1]
            } else {
                lappend shapes [list straps bank$path $strap $strap_x0 $y0 $strap_x1 $y1]
                lappend shapes [list stubs bank$path [dict get $on stub] [lindex $bar 0] $y0 $stub_x1 $y1]
            }
        }
    }
    foreach path [::rhisp::numeric::range $paths] bar $bars {
        lappend shapes [list bars bank$path [dict get $on bar] [lindex $bar 0] $bar_y0 [lindex $bar 1] $bar_y1]
    }

    # Switches, whose source straps lie inside the rf line
    foreach path [::rhisp::numeric::range $paths] x $switch_x {
        set nets [dict create rf rf bank bank$path gate lo$path]
        set drawing [lindex [::rhisp::layout::draw_switch $kit $x $switch_y $fingers $gate_l $finger_w 0] 0]
        foreach shape $drawing {
            lassign $shape role layer
            if {$layer ni $layers || ($role eq "rf" && $layer eq [dict get $on metal2])} {
                continue
            }
            set piece [dict get {rf source bank drain gate gate} $role]
            lappend shapes [list $piece [dict get $nets $role] {*}[lrange $shape 1 end]]
        }
        lappend shapes {*}[diffusion $drawing $nets [dict get $on diffusion] [dict get $on diffusion_contact]]
    }
    lappend shapes [list rf_line rf [dict get $on metal2] 0 $rf_y0 $rf_x1 $rf_y1]

    # Guard ring, its sides cut apart at the corners, and its tie to the plate
    lassign $sides ring_bottom ring_top ring_left ring_right
    foreach role {local metal1} {
        set layer [dict get $on $role]
        if {$layer eq ""} {
            continue
        }
        lappend shapes [list guard_ring vss $layer {*}$ring_bottom] [list guard_ring vss $layer {*}$ring_top]
        foreach side [list $ring_left $ring_right] {
            lappend shapes [list guard_ring vss $layer [lindex $side 0] [lindex $ring_bottom 3] \
                [lindex $side 2] [lindex $ring_top 1]]
        }
    }
    lappend shapes [list guard_ring vss [dict get $on metal1] $ring_x1 {*}[lrange $link_m1 1 end]]
    lappend shapes [list guard_ring vss [dict get $on metal2] {*}$link_m2]
    foreach layer [dict get $on plate_link] {
        if {![string match via* $layer]} {
            lappend shapes [list guard_ring vss $layer {*}$plate_pad]
        }
    }
    return $shapes
}

# A rect less the holes in it, as rects that cover the rest once: the
# cells between the holes' edges, joined along x
proc ::rhisp::wiring::remainder {rect holes} {
    lassign $rect x0 y0 x1 y1
    set inside [list]
    set xs [list $x0 $x1]
    set ys [list $y0 $y1]
    foreach hole $holes {
        lassign $hole hx0 hy0 hx1 hy1
        if {$hx1 <= $x0 || $hx0 >= $x1 || $hy1 <= $y0 || $hy0 >= $y1} {
            continue
        }
        lappend inside $hole
        lappend xs [expr {max($hx0, $x0)}] [expr {min($hx1, $x1)}]
        lappend ys [expr {max($hy0, $y0)}] [expr {min($hy1, $y1)}]
    }
    if {[llength $inside] == 0} {
        return [list $rect]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set rects [list]
    foreach cy0 [lrange $ys 0 end-1] cy1 [lrange $ys 1 end] {
        set start ""
        foreach cx0 [lrange $xs 0 end-1] cx1 [lrange $xs 1 end] {
            set free 1
            foreach hole $inside {
                lassign $hole hx0 hy0 hx1 hy1
                if {$hx0 <= $cx0 && $cx1 <= $hx1 && $hy0 <= $cy0 && $cy1 <= $hy1} {
                    set free 0
                    break
                }
            }
            if {$free && $start eq ""} {
                set start $cx0
            } elseif {!$free && $start ne ""} {
                lappend rects [list $start $cy0 $cx0 $cy1]
                set start ""
            }
        }
        if {$start ne ""} {
            lappend rects [list $start $cy0 $x1 $cy1]
        }
    }
    return $rects
}

# A switch's diffusion cut at its gates, each stretch on the net of the
# contact column that it carries
proc ::rhisp::wiring::diffusion {drawing nets diffusion contact} {
    set area [lsearch -inline -index 1 $drawing $diffusion]
    lassign [lrange $area 2 end] x0 y0 x1 y1
    set cuts [list $x0]
    foreach shape [lsort -integer -index 2 [lsearch -all -inline -index 1 $drawing poly]] {
        lassign [lrange $shape 2 end] gx0 gy0 gx1 gy1
        if {$gy0 <= $y0 && $gy1 >= $y1} {
            lappend cuts $gx0 $gx1
        }
    }
    lappend cuts $x1
    set shapes [list]
    foreach {left right} $cuts {
        foreach shape [lsearch -all -inline -index 1 $drawing $contact] {
            lassign $shape role - cx0 - cx1
            if {$role ne "gate" && $cx0 >= $left && $cx1 <= $right} {
                set piece [dict get {rf source bank drain} $role]
                lappend shapes [list $piece [dict get $nets $role] diff $left $y0 $right $y1]
            }
        }
    }
    return $shapes
}

# Capacitance of every shape's area and edges, as rows
# {piece kind net other layer onto area length aF}, area in um2 and length in um
proc ::rhisp::wiring::extract {figures shapes} {
    set planes [planes $figures]
    set shields [shields $figures]
    set levels [lmap shape $shapes {dict get $planes [lindex $shape 2]}]
    set rows [list]
    foreach level $levels shape $shapes index [::rhisp::numeric::range [llength $shapes]] {
        if {$level == 0 || [lindex $shape 2] in $shields} {
            continue
        }
        lappend rows {*}[area_rows $figures $planes $shapes $levels $index]
        foreach side {top bottom left right} {
            lappend rows {*}[edge_rows $figures $planes $shapes $levels $index $side]
        }
    }
    return $rows
}

# Overlap onto the nearest conductor below, substrate where there is none
proc ::rhisp::wiring::area_rows {figures planes shapes levels index} {
    lassign [lindex $shapes $index] piece net layer
    set rect [lrange [lindex $shapes $index] 3 end]
    lassign $rect ax0 ay0 ax1 ay1
    set level [lindex $levels $index]
    set uncharged [shields $figures]
    set contacts [contacts $figures]
    set rows [list]
    set shields [list]
    for {set below [expr {$level - 1}]} {$below >= 0} {incr below -1} {
        set found [list]
        foreach other $shapes other_level $levels {
            lassign $other - other_net other_layer x0 y0 x1 y1
            if {$other_level != $below || $x1 <= $ax0 || $x0 >= $ax1 || $y1 <= $ay0 || $y0 >= $ay1} {
                continue
            }
            set clip [list [expr {max($x0, $ax0)}] [expr {max($y0, $ay0)}] [expr {min($x1, $ax1)}] [expr {min($y1, $ay1)}]]
            lassign $clip x0 y0 x1 y1
            if {$x0 >= $x1 || $y0 >= $y1} {
                continue
            }
            set free [expr {(($x1 - $x0) * ($y1 - $y0) - [area_of [covered $shields $clip]]) / 1e6}]
            if {$free > 0 && $other_net ne $net && $other_layer ni $uncharged} {
                lappend rows [list $piece area $net $other_net $layer $other_layer $free 0.0 \
                    [expr {[overlap $figures $planes $layer $other_layer] * $free}]]
            }
            if {$free > 0 && [dict exists $contacts $other_layer]} {
                lappend rows [list $piece area $net vss $layer substrate [expr {-$free}] 0.0 \
                    [expr {-[dict get $figures area $layer] * $free}]]
            }
            lappend found $clip
        }
        lappend shields {*}$found
    }
    set free [expr {(($ax1 - $ax0) * ($ay1 - $ay0) - [area_of [covered $shields $rect]]) / 1e6}]
    if {$free > 0} {
        lappend rows [list $piece area $net vss $layer substrate $free 0.0 \
            [expr {[dict get $figures area $layer] * $free}]]
    }
    return $rows
}

# One edge: sidewall to the nearest shape beside it on its own layer, fringe
# onto other layers up to that shape or the halo, and the rest of its fringe
# to the substrate.  A sidewall is charged half from each of its two edges.
proc ::rhisp::wiring::edge_rows {figures planes shapes levels index side} {
    set halo [expr {round([dict get $figures halo] * 1000)}]
    set multiplier [dict get $figures fringe_multiplier]
    set uncharged [shields $figures]
    lassign [lindex $shapes $index] piece net layer
    set contacts [contacts $figures]
    set through [expr {[dict exists $contacts $layer] ? [dict get $contacts $layer onto] : ""}]
    set edge [lrange [lindex $shapes $index] 3 end]
    set level [lindex $levels $index]
    lassign [dict get $figures sidewall $layer] sidewall offset
    if {[dict exists $figures offset_step]} {
        set step [expr {round([dict get $figures offset_step] * 1000)}]
        set offset [expr {int(int(0.5 + $offset * 1000.0) / double($step)) * $step / 1000.0}]
    }
    set perimeter [dict get $figures perimeter $layer]
    set to_substrate [expr {$multiplier * [dict get $figures area $layer]}]
    lassign $edge ex0 ey0 ex1 ey1
    lassign [expr {$side in {top bottom} ? [list $ex0 $ex1] : [list $ey0 $ey1]}] start end

    # Shapes within the halo, seen from the edge
    set reach [dict get [dict create \
        top [list $ex0 $ey1 $ex1 [expr {$ey1 + $halo}]] bottom [list $ex0 [expr {$ey0 - $halo}] $ex1 $ey0] \
        right [list $ex1 $ey0 [expr {$ex1 + $halo}] $ey1] left [list [expr {$ex0 - $halo}] $ey0 $ex0 $ey1]] $side]
    lassign $reach rx0 ry0 rx1 ry1
    set beside [list]
    set around [list]
    foreach other $shapes other_level $levels other_index [::rhisp::numeric::range [llength $shapes]] {
        lassign $other - - - x0 y0 x1 y1
        if {$other_index == $index || $x1 <= $rx0 || $x0 >= $rx1 || $y1 <= $ry0 || $y0 >= $ry1} {
            continue
        }
        lassign [local $side $edge [list $x0 $y0 $x1 $y1]] u0 v0 u1 v1
        if {$u1 <= $start || $u0 >= $end || $v1 <= 0 || $v0 >= $halo} {
            continue
        }
        if {$other_level == $level} {
            if {$v0 >= 0} {
                lappend beside [list [lindex $other 1] $u0 $v0 $u1 $v1]
            }
        } else {
            lappend around [list [lindex $other 1] [lindex $other 2] $other_level $u0 $v0 $u1 $v1]
        }
    }

    # Stretches of the edge, each with one nearest shape beside it
    set cuts [list $start $end]
    foreach item $beside {
        lassign $item - u0 - u1
        foreach u [list $u0 $u1] {
            if {$u > $start && $u < $end} {
                lappend cuts $u
            }
        }
    }
    set cuts [lsort -integer -unique $cuts]
    set rows [list]
    foreach a [lrange $cuts 0 end-1] b [lrange $cuts 1 end] {
        set length [expr {($b - $a) / 1000.0}]
        set gap ""
        foreach item $beside {
            lassign $item other_net u0 v0 u1
            if {$u0 <= $a && $u1 >= $b && ($gap eq "" || $v0 < $gap)} {
                set gap $v0
                set neighbour $other_net
            }
        }
        set depth [expr {$gap eq "" ? $halo : $gap}]
        if {$gap ne "" && $neighbour ne $net} {
            lappend rows [list $piece side $net $neighbour $layer $layer 0.0 [expr {$length / 2}] \
                [expr {0.5 * $sidewall * $length / ($gap / 1000.0 + $offset)}]]
        }

        # Fringe onto other layers, less what the shapes between the two
        # layers shield
        set removed 0.0
        foreach item $around {
            lassign $item other_net other_layer other_level u0 v0 u1 v1
            if {$u1 <= $a || $u0 >= $b || $v1 <= 0 || $v0 >= $depth} {
                continue
            }
            set clip [list [expr {max($a, $u0)}] [expr {max(0, $v0)}] [expr {min($b, $u1)}] [expr {min($depth, $v1)}]]
            lassign $clip c0 near c1 far
            set charged [expr {$other_layer ni $uncharged}]
            set scale [expr {$charged ? $multiplier * [overlap $figures $planes $layer $other_layer] : 0.0}]
            set coupled [expr {[share $scale [expr {$near / 1000.0}] [expr {$far / 1000.0}]] * ($c1 - $c0) / 1000.0}]
            set shielded [expr {[share $to_substrate [expr {$near / 1000.0}] [expr {$far / 1000.0}]] * ($c1 - $c0) / 1000.0}]
            set low [expr {min($level, $other_level)}]
            set high [expr {max($level, $other_level)}]
            set shields [list]
            foreach shield $around {
                set shield_level [lindex $shield 2]
                if {$shield_level > $low && $shield_level < $high} {
                    lappend shields [lrange $shield 3 end]
                }
            }
            set unshielded [expr {$other_layer eq $through}]
            foreach cell [covered $shields $clip] {
                lassign $cell w0 wn w1 wf
                if {!$unshielded} {
                    set coupled [expr {$coupled - [share $scale [expr {$wn / 1000.0}] [expr {$wf / 1000.0}]] * ($w1 - $w0) / 1000.0}]
                }
                set shielded [expr {$shielded - [share $to_substrate [expr {$wn / 1000.0}] [expr {$wf / 1000.0}]] * ($w1 - $w0) / 1000.0}]
            }
            if {$charged && $other_net ne $net && $coupled > 0} {
                lappend rows [list $piece fringe $net $other_net $layer $other_layer 0.0 [expr {($c1 - $c0) / 1000.0}] \
                    [expr {[dict get $figures sideoverlap $layer $other_layer] * $coupled}]]
            }
            if {$charged && $other_level < $level} {
                set removed [expr {$removed + $perimeter * $shielded}]
            }
        }

        set kept [expr {$gap eq "" ? 1.0 : [share $to_substrate 0.0 [expr {$gap / 1000.0}]]}]
        set substrate [expr {$perimeter * $length * $kept - $removed}]
        if {abs($substrate) > 1e-9} {
            lappend rows [list $piece fringe $net vss $layer substrate 0.0 $length $substrate]
        }
    }
    return $rows
}

# Rows that touch the reported nets, summed by piece, with the reported net
# first; capacitance in F
proc ::rhisp::wiring::pieces {rows nets} {
    set sums [dict create]
    foreach row $rows {
        lassign $row piece kind net other layer onto area length value
        set first [lsearch -exact $nets $net]
        set second [lsearch -exact $nets $other]
        if {$first < 0 && $second < 0} {
            continue
        }
        if {$first < 0 || ($second >= 0 && $second < $first)} {
            lassign [list $other $net] net other
        }
        set key [list $piece $kind $net $other $layer $onto]
        if {![dict exists $sums $key]} {
            dict set sums $key {0.0 0.0 0.0}
        }
        lassign [dict get $sums $key] sum_area sum_length sum_value
        dict set sums $key [list [expr {$sum_area + $area}] [expr {$sum_length + $length}] [expr {$sum_value + $value}]]
    }
    set pieces [list]
    foreach net $nets {
        foreach key [lsort -dictionary [dict keys $sums]] {
            if {[lindex $key 2] ne $net} {
                continue
            }
            lassign [dict get $sums $key] area length value
            lappend pieces [list {*}$key $area $length [expr {$value * 1e-18}]]
        }
    }
    return $pieces
}

# Wiring of rf and of each path's bank, in F: rf, bank (the mean of the
# paths), banks (path by path), and the pieces {piece kind net other layer
# onto area length capacitance}.  A coupling counts on both of its nets.
proc ::rhisp::wiring::estimate {kit sizing} {
    set figures [figures $kit]
    set shapes [shapes $kit $sizing [dict keys [planes $figures]]]
    set nets [list rf]
    foreach path [::rhisp::numeric::range [dict get $sizing paths]] {
        lappend nets bank$path
    }
    set pieces [pieces [extract $figures $shapes] $nets]

    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    foreach item $pieces {
        lassign $item - - net other - - - - value
        dict set totals $net [expr {[dict get $totals $net] + $value}]
        if {[dict exists $totals $other]} {
            dict set totals $other [expr {[dict get $totals $other] + $value}]
        }
    }
    set banks [lmap net [lrange $nets 1 end] {dict get $totals $net}]
    set bank [expr {[::tcl::mathop::+ {*}$banks] / [llength $banks]}]
    return [dict create rf [dict get $totals rf] bank $bank banks $banks pieces $pieces]
}

# The estimate as a table for the terminal, capacitance in fF.  Pieces
# smaller than smallest (F) are summed into one line a net.
proc ::rhisp::wiring::table {estimate {smallest 0.1e-15}} {
    set format "%-10s %-6s %-5s %-5s %-5s %-9s %9s %9s %8s"
    set lines [list [format $format piece kind net to layer onto area_um2 length_um fF]]
    set rest [dict create]
    foreach item [dict get $estimate pieces] {
        lassign $item piece kind net other layer onto area length value
        if {abs($value) < $smallest} {
            dict set rest $net [expr {([dict exists $rest $net] ? [dict get $rest $net] : 0.0) + $value}]
            continue
        }
        lappend lines [format $format $piece $kind $net $other $layer $onto [format %.2f $area] \
            [format %.2f $length] [format %.3f [expr {$value * 1e15}]]]
    }
    dict for {net value} $rest {
        lappend lines [format $format smaller "" $net "" "" "" "" "" [format %.3f [expr {$value * 1e15}]]]
    }
    lappend lines ""
    lappend lines [format "rf     %8.2f fF" [expr {[dict get $estimate rf] * 1e15}]]
    foreach value [dict get $estimate banks] path [::rhisp::numeric::range [llength [dict get $estimate banks]]] {
        lappend lines [format "bank%-2d %8.2f fF" $path [expr {$value * 1e15}]]
    }
    return [join $lines \n]\n
}
