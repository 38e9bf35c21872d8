# Transistor rows of the LO generator: cells drawn from columns, and the tracks between them

namespace eval ::rhisp::rows {
    # Lengths in nm, sky130 rules with a little margin.  A column is a
    # diffusion contact or a gate; contact and gate centres lie 340 apart, so
    # that li in neighbouring columns keeps its spacing in the gap.
    variable rules {
        half_pitch    340
        contact       170
        diff_end      60
        contact_end   60
        gate_l        150
        endcap        130
        li_end        80
        rail          480
        tap_space     270
        tap_inset     155
        level_edge    330
        level_pitch   440
        pad_x         135
        pad_y         165
        li_pad        170
        track_half    145
        track_end     175
        via_half      130
        stub_end      160
        island_space  270
        well_inset    400
        well_over     180
        pin_space     400
    }
}

proc ::rhisp::rows::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc ::rhisp::rows::fail {message} {
    error $message {} {RHISP INPUT}
}

# Heights of a row whose bands hold devices up to wn and wp wide, with a given
# number of track levels in the gap between them.  Local y runs from the
# bottom of the vss rail, with the n band below the gap.
proc ::rhisp::rows::profile {wn wp levels} {
    variable rules
    dict with rules {}
    set gap [expr {2 * $level_edge + ($levels - 1) * $level_pitch}]
    set n_top [expr {$rail + $tap_space + $wn}]
    set p_bottom [expr {$n_top + $gap}]
    set height [expr {$p_bottom + $wp + $tap_space + $rail}]
    return [dict create wn $wn wp $wp levels $levels gap $gap n_top $n_top p_bottom $p_bottom height $height]
}

proc ::rhisp::rows::level_y {profile level} {
    if {$level < 0 || $level >= [dict get $profile levels]} {
        fail "track level $level is outside the row's [dict get $profile levels] levels"
    }
    return [expr {[dict get $profile n_top] + [rule level_edge] + $level * [rule level_pitch]}]
}

# Centres of an island's columns from its left diffusion edge, and its width
proc ::rhisp::rows::island_columns {island} {
    set columns [dict get $island columns]
    if {[llength $columns] < 3 || [llength $columns] % 2 == 0} {
        fail "an island needs contact, gate, contact ... columns, not [llength $columns]"
    }
    set first [expr {[rule diff_end] + [rule contact] / 2}]
    set centres [list]
    foreach column $columns index [::rhisp::numeric::range [llength $columns]] {
        set kind [lindex $column 0]
        if {$kind ne [expr {$index % 2 ? "g" : "c"}]} {
            fail "column $index of an island is '$kind' where contacts and gates must alternate"
        }
        lappend centres [expr {$first + $index * [rule half_pitch]}]
    }
    set width [expr {[lindex $centres end] + $first}]
    return [list $centres $width]
}

# One cell: islands side by side, each a run of alternating contact and gate
# columns with one width in the n band and one in the p band.  A column names
# its net in each band: vss or vdd ties it to the rail, and - leaves a
# contact column without a contact.  levels gives each routed net its track
# in the gap, and pins lists {net column level side}, where column is
# {island index} or {island index offset} and side is n, p or both, the way
# the pin's m2 leaves the cell, or vss or vdd for a tie that ends on that
# rail.  joined names gate nets drawn with one contact and a poly bar, and
# strapped names contact nets strapped in metal from band to band.  Returns
# the rectangles, the pins as {net x y side} and the cell's width.
proc ::rhisp::rows::cell {profile spec} {
    variable rules
    dict with rules {}
    set rects [list]
    set n_top [dict get $profile n_top]
    set p_bottom [dict get $profile p_bottom]
    set height [dict get $profile height]
    set levels [dict get $spec levels]
    set joined [expr {[dict exists $spec joined] ? [dict get $spec joined] : {}}]
    set strapped [expr {[dict exists $spec strapped] ? [dict get $spec strapped] : {}}]
    set x 0
    set places [list]
    set terminals [dict create]

    foreach island [dict get $spec islands] {
        lassign [island_columns $island] centres width
        set wn [dict get $island wn]
        set wp [dict get $island wp]
        if {$wn > [dict get $profile wn] || $wp > [dict get $profile wp]} {
            fail "a device of $wn / $wp nm does not fit the row's [dict get $profile wn] / [dict get $profile wp] nm bands"
        }
        set n_y0 [expr {$n_top - $wn}]
        set p_y1 [expr {$p_bottom + $wp}]
        lappend rects [list ndiff $x $n_y0 [expr {$x + $width}] $n_top]
        lappend rects [list pdiff $x $p_bottom [expr {$x + $width}] $p_y1]
        set here [list]
        set first_gate [dict create]
        foreach column [dict get $island columns] centre $centres {
            lassign $column kind n_net p_net
            set cx [expr {$x + $centre}]
            lappend here $cx

            # A joined gate has one contact; its other fingers hang on a
            # poly bar at the net's level, so that no track crosses them
            if {$kind eq "g" && $n_net eq $p_net && $n_net in $joined && [dict exists $first_gate $n_net]} {
                set y [level_y $profile [dict get $levels $n_net]]
                lappend rects [list poly [expr {$cx - $gate_l / 2}] [expr {$n_y0 - $endcap}] \
                    [expr {$cx + $gate_l / 2}] [expr {$p_y1 + $endcap}]]
                lappend rects [list poly [expr {[dict get $first_gate $n_net] - $pad_x}] [expr {$y - $pad_y}] \
                    [expr {$cx + $pad_x}] [expr {$y + $pad_y}]]
                continue
            }
            if {$kind eq "c"} {
                lappend rects {*}[contact_column $profile $cx $n_y0 $p_y1 $n_net $p_net $levels]
                if {$n_net eq $p_net && $n_net in $strapped} {
                    lappend rects {*}[strap $profile $cx $n_y0 $p_y1]
                }
            } else {
                lappend rects {*}[gate_column $profile $cx $n_y0 $p_y1 $n_net $p_net $levels]
                dict set first_gate $n_net $cx
            }
            foreach net [list $n_net $p_net] {
                if {$net ni {vss vdd -}} {
                    dict lappend terminals $net $cx
                }
            }
        }
        lappend places $here
        set x [expr {$x + $width + $island_space}]
    }
    set width [expr {$x - $island_space}]

    # Pins: a via1 on the net's track and a stub of m2 to the cell's edge
    set pins [list]
    set stubs [list]
    foreach pin [dict get $spec pins] {
        lassign $pin net where level side
        lassign $where island index offset
        if {$offset eq ""} {
            set offset 0
        }
        set px [expr {[lindex $places $island $index] + $offset}]
        set py [level_y $profile $level]
        if {![dict exists $levels $net] || [dict get $levels $net] != $level} {
            fail "pin $net sits on level $level, not on its net's track"
        }
        dict lappend terminals $net $px
        lappend rects [list via1 [expr {$px - $via_half}] [expr {$py - $via_half}] \
            [expr {$px + $via_half}] [expr {$py + $via_half}]]
        set y0 [expr {$side in {n both} ? 0 : $py - $stub_end}]
        set y1 [expr {$side in {p both} ? $height : $py + $stub_end}]
        if {$side ni {n p both vss vdd}} {
            fail "pin $net leaves by '$side', not n, p, both, vss or vdd"
        }

        # A tie ends on its rail instead of at the cell's edge
        if {$side in {vss vdd}} {
            set rail_y [expr {$side eq "vss" ? $rail / 2 : $height - $rail / 2}]
            lappend rects [list via1 [expr {$px - $via_half}] [expr {$rail_y - $via_half}] \
                [expr {$px + $via_half}] [expr {$rail_y + $via_half}]]
            set y0 [expr {min($py, $rail_y) - $stub_end}]
            set y1 [expr {max($py, $rail_y) + $stub_end}]
        }
        lappend rects [list m2 [expr {$px - $via_half}] $y0 [expr {$px + $via_half}] $y1]
        foreach other $stubs {
            lassign $other other_net other_x other_y0 other_y1
            if {abs($other_x - $px) < $pin_space && $other_y0 < $y1 && $y0 < $other_y1} {
                fail "the m2 of pins $other_net and $net lie [expr {abs($other_x - $px)}] nm apart, under $pin_space"
            }
        }
        lappend stubs [list $net $px $y0 $y1]
        if {$side ni {vss vdd}} {
            lappend pins [list $net $px $py $side]
        }
    }

    # Tracks, one m1 run a net from its first terminal to its last
    set runs [dict create]
    set tracks [dict create]
    dict for {net level} $levels {
        if {![dict exists $terminals $net]} {
            fail "net $net has a track but no terminal"
        }
        set xs [lsort -integer [dict get $terminals $net]]
        set y [level_y $profile $level]
        set x0 [expr {[lindex $xs 0] - $track_end}]
        set x1 [expr {[lindex $xs end] + $track_end}]
        lappend rects [list m1 $x0 [expr {$y - $track_half}] $x1 [expr {$y + $track_half}]]
        dict lappend runs $level [list $x0 $x1 $net]
        dict set tracks $net [list $x0 $x1 $y]
    }
    dict for {level spans} $runs {
        set spans [lsort -integer -index 0 $spans]
        for {set index 1} {$index < [llength $spans]} {incr index} {
            lassign [lindex $spans [expr {$index - 1}]] - left_x1 left_net
            lassign [lindex $spans $index] right_x0 - right_net
            if {$right_x0 - $left_x1 < 140} {
                fail "tracks of $left_net and $right_net run into each other on level $level"
            }
        }
    }
    return [list $rects $pins $width $tracks]
}

# A contact column: contacts where a band has a net, li to the rail for vss
# and vdd, and li into the gap, with an mcon on the net's track
proc ::rhisp::rows::contact_column {profile cx n_y0 p_y1 n_net p_net levels} {
    variable rules
    dict with rules {}
    set n_top [dict get $profile n_top]
    set p_bottom [dict get $profile p_bottom]
    set height [dict get $profile height]
    set x0 [expr {$cx - $contact / 2}]
    set x1 [expr {$cx + $contact / 2}]
    set rects [list]
    set n_c [list [expr {$n_y0 + $contact_end}] [expr {$n_top - $contact_end}]]
    set p_c [list [expr {$p_bottom + $contact_end}] [expr {$p_y1 - $contact_end}]]
    foreach {band net layer c} [list n $n_net ndc $n_c p $p_net pdc $p_c] {
        if {$net ne "-"} {
            lappend rects [list $layer $x0 [lindex $c 0] $x1 [lindex $c 1]]
        }
    }
    if {$n_net eq "vdd" || $p_net eq "vss"} {
        fail "a contact column ties the n band to vdd or the p band to vss"
    }

    # n band
    set n_li [list [expr {[lindex $n_c 0] - $li_end}] [expr {[lindex $n_c 1] + $li_end}]]
    if {$n_net eq "vss"} {
        lset n_li 0 [expr {[rule rail] / 2}]
    }
    set p_li [list [expr {[lindex $p_c 0] - $li_end}] [expr {[lindex $p_c 1] + $li_end}]]
    if {$p_net eq "vdd"} {
        lset p_li 1 [expr {$height - [rule rail] / 2}]
    }
    set signal_n [expr {$n_net ni {vss vdd -}}]
    set signal_p [expr {$p_net ni {vss vdd -}}]
    if {$signal_n && $signal_p && $n_net eq $p_net} {
        lappend rects [list li $x0 [lindex $n_li 0] $x1 [lindex $p_li 1]]
        if {[dict exists $levels $n_net]} {
            lappend rects {*}[mcon_at $cx [level_y $profile [dict get $levels $n_net]]]
        }
        return $rects
    }
    if {$signal_n} {
        if {![dict exists $levels $n_net]} {
            fail "net $n_net leaves an n contact but has no track"
        }
        set y [level_y $profile [dict get $levels $n_net]]
        lset n_li 1 [expr {$y + $li_pad}]
        lappend rects {*}[mcon_at $cx $y]
    }
    if {$signal_p} {
        if {![dict exists $levels $p_net]} {
            fail "net $p_net leaves a p contact but has no track"
        }
        set y [level_y $profile [dict get $levels $p_net]]
        lset p_li 0 [expr {$y - $li_pad}]
        lappend rects {*}[mcon_at $cx $y]
    }
    if {$signal_n && $signal_p && [lindex $p_li 0] - [lindex $n_li 1] < 170} {
        fail "the n and p stubs of $n_net and $p_net meet in one column: their tracks must lie two levels apart"
    }
    if {$n_net ne "-"} {
        lappend rects [list li $x0 [lindex $n_li 0] $x1 [lindex $n_li 1]]
    }
    if {$p_net ne "-"} {
        lappend rects [list li $x0 [lindex $p_li 0] $x1 [lindex $p_li 1]]
    }
    return $rects
}

# A contact column strapped in metal for a net whose current must not run
# through li: m1 and via1 along each contact inside its band, and m2 from
# band to band, so that the gap's tracks stay free
proc ::rhisp::rows::strap {profile cx n_y0 p_y1} {
    variable rules
    dict with rules {}
    set x0 [expr {$cx - $contact / 2}]
    set x1 [expr {$cx + $contact / 2}]
    set n_c [list [expr {$n_y0 + $contact_end}] [expr {[dict get $profile n_top] - $contact_end}]]
    set p_c [list [expr {[dict get $profile p_bottom] + $contact_end}] [expr {$p_y1 - $contact_end}]]
    set rects [list]
    foreach c [list $n_c $p_c] {
        lassign $c y0 y1
        lappend rects [list mcon $x0 $y0 $x1 $y1]
        lappend rects [list m1 [expr {$cx - $via_half}] [expr {$y0 - $contact_end}] \
            [expr {$cx + $via_half}] [expr {$y1 + $contact_end}]]
        lappend rects [list via1 [expr {$cx - $via_half}] [expr {$y0 - $contact_end + 30}] \
            [expr {$cx + $via_half}] [expr {$y1 + $contact_end - 30}]]
    }
    lappend rects [list m2 [expr {$cx - $via_half}] [expr {[lindex $n_c 0] - $contact_end}] \
        [expr {$cx + $via_half}] [expr {[lindex $p_c 1] + $contact_end}]]
    return $rects
}

proc ::rhisp::rows::mcon_at {cx y} {
    set half [expr {[rule contact] / 2}]
    return [list [list mcon [expr {$cx - $half}] [expr {$y - $half}] [expr {$cx + $half}] [expr {$y + $half}]]]
}

# A gate column: one poly across the gap where both bands share the gate,
# with its contact on the net's track, or two polys that end on their own
# contacts where the bands take different gates
proc ::rhisp::rows::gate_column {profile cx n_y0 p_y1 n_net p_net levels} {
    variable rules
    dict with rules {}
    set x0 [expr {$cx - $gate_l / 2}]
    set x1 [expr {$cx + $gate_l / 2}]
    set bottom [expr {$n_y0 - $endcap}]
    set top [expr {$p_y1 + $endcap}]
    foreach net [list $n_net $p_net] {
        if {![dict exists $levels $net]} {
            fail "gate net $net has no track"
        }
    }
    set n_y [level_y $profile [dict get $levels $n_net]]
    set p_y [level_y $profile [dict get $levels $p_net]]
    if {$n_net eq $p_net} {
        return [list [list poly $x0 $bottom $x1 $top] {*}[gate_contact $cx $n_y]]
    }
    if {$p_y - $n_y < 2 * $level_pitch} {
        fail "split gates $n_net and $p_net need tracks two levels apart"
    }
    return [list [list poly $x0 $bottom $x1 [expr {$n_y + $pad_y}]] {*}[gate_contact $cx $n_y] \
        [list poly $x0 [expr {$p_y - $pad_y}] $x1 $top] {*}[gate_contact $cx $p_y]]
}

proc ::rhisp::rows::gate_contact {cx y} {
    variable rules
    dict with rules {}
    set half [expr {$contact / 2}]
    return [list \
        [list poly [expr {$cx - $pad_x}] [expr {$y - $pad_y}] [expr {$cx + $pad_x}] [expr {$y + $pad_y}]] \
        [list pc [expr {$cx - $half}] [expr {$y - $half}] [expr {$cx + $half}] [expr {$y + $half}]] \
        [list li [expr {$cx - $half}] [expr {$y - $li_pad}] [expr {$cx + $half}] [expr {$y + $li_pad}]] \
        {*}[mcon_at $cx $y]]
}

# Rails and taps of a row from x0 to x1, the vss rail, the vdd rail or both,
# and its well, in local coordinates
proc ::rhisp::rows::rails {profile x0 x1 sides} {
    variable rules
    dict with rules {}
    set height [dict get $profile height]
    set rects [list]
    foreach {side tap contact y0} [list vss psd psc 0 vdd nsd nsc [expr {$height - $rail}]] {
        if {$side ni $sides} {
            continue
        }
        set y1 [expr {$y0 + $rail}]
        lappend rects [list $tap [expr {$x0 + $well_over}] $y0 [expr {$x1 - $well_over}] $y1]
        lappend rects [list li $x0 $y0 $x1 $y1]
        lappend rects [list m1 $x0 $y0 $x1 $y1]
        foreach layer [list $contact mcon] {
            lappend rects [list $layer [expr {$x0 + $well_over + $tap_inset}] [expr {$y0 + $tap_inset}] \
                [expr {$x1 - $well_over - $tap_inset}] [expr {$y1 - $tap_inset}]]
        }
    }
    lappend rects [list nwell $x0 [expr {[dict get $profile p_bottom] - $well_inset}] $x1 [expr {$height + $well_over}]]
    return $rects
}

# Rectangles moved by dx, dy after an optional mirror of x about 0 and flip of y about 0
proc ::rhisp::rows::place {rects dx dy {mirror 0} {flip 0}} {
    set out [list]
    foreach rect $rects {
        lassign $rect layer x0 y0 x1 y1
        if {$mirror} {
            lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
        }
        if {$flip} {
            lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
        }
        lappend out [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $out
}

# Finger width in nm and count of a generator device.  Where the netlist's
# fingers differ by 5 nm, the layout draws them all at the mean on the 5 nm
# grid, which LVS takes as the same total width.
proc ::rhisp::rows::fingers {sizing key} {
    set w [dict get $sizing $key]
    set count [expr {int(ceil($w / [dict get $sizing lo_finger_w] - 1e-9))}]
    return [list [expr {round($w * 1000.0 / $count / 5.0) * 5}] $count]
}

# One island of an inverter with equal finger counts in both bands.  The
# columns start on the output when first is out, else on the rails.
proc ::rhisp::rows::inverter {sizing stage in out first} {
    lassign [fingers $sizing ${stage}_wn] wn n_count
    lassign [fingers $sizing ${stage}_wp] wp p_count
    if {$n_count != $p_count} {
        fail "$stage has $n_count nmos and $p_count pmos fingers, and the layout draws equal counts"
    }
    set rail [expr {$first ne "out"}]
    set columns [list]
    for {set finger 0} {$finger <= $n_count} {incr finger} {
        if {$finger} {
            lappend columns [list g $in $in]
        }
        lappend columns [expr {($finger + $rail) % 2 ? {c vss vdd} : [list c $out $out]}]
    }
    return [dict create wn $wn wp $wp columns $columns]
}

# A single-finger device pair of the generator
proc ::rhisp::rows::single {sizing stage columns} {
    foreach band {wn wp} {
        lassign [fingers $sizing ${stage}_$band] width count
        if {$count != 1} {
            fail "${stage}_$band is drawn as one finger, not $count"
        }
        dict set island $band $width
    }
    dict set island columns $columns
    return $island
}

# Cells of the generator, in local coordinates with the n band below
proc ::rhisp::rows::specs {sizing} {
    set specs [dict create]

    # Last two stages of a phase: the first driver, then the skewed one
    set last [inverter $sizing drive2 drive lo rail]
    set lo_column 2
    dict set specs driver [dict create \
        islands [list [inverter $sizing drive1 and drive out] $last] \
        levels {lo 0 drive 1 and 2} joined {drive} strapped {lo} \
        pins [list {and {0 2} 2 p} [list lo [list 1 $lo_column] 0 n]]]

    # AND gate: NAND2 with the starting input next to the output, then its inverter
    dict set specs and [dict create \
        islands [list \
            [single $sizing nand {{c nand nand} {g start start} {c - vdd} {g stop stop} {c vss nand}}] \
            [single $sizing and {{c vss vdd} {g nand nand} {c and and}}]] \
        levels {start 0 stop 1 nand 2 and 3} \
        pins {{start {0 0} 0 n} {stop {0 2} 1 n} {and {1 2} 3 p}}]

    # Latch: pass gates at both ends, keepers and output inverters between.
    # Each pass gate's two clock inputs leave by their own pins, up for the
    # pmos and down for the nmos, so that no clock track crosses the cell.
    dict set specs latch [dict create \
        islands [list \
            [single $sizing pass {{c db db} {g cka ckba} {c y y}}] \
            [single $sizing keep {{c y y} {g x x} {c vss vdd}}] \
            [single $sizing latch {{c vss vdd} {g y y} {c q q}}] \
            [single $sizing latch {{c qb qb} {g x x} {c vss vdd}}] \
            [single $sizing keep {{c vss vdd} {g y y} {c x x}}] \
            [single $sizing pass {{c x x} {g ckf ckbf} {c d d}}]] \
        levels {cka 0 ckf 0 q 0 qb 0 x 1 db 1 d 1 y 2 ckba 3 ckbf 3} \
        pins {{db {0 0 -560} 1 n} {cka {0 1} 0 n} {ckba {0 1} 3 p} {q {2 2} 0 n} {qb {3 0} 0 n}
              {ckf {5 1} 0 n} {ckbf {5 1} 3 p} {d {5 2 560} 1 n}}]

    # Clock splitter: ck through two inverters, ckb through an always-on
    # pass gate and one inverter, so that both edges leave together
    dict set specs clock [dict create \
        islands [list \
            [single $sizing delay {{c ckd ckd} {g clk clk} {c vss vdd}}] \
            [single $sizing clock {{c vss vdd} {g ckd ckd} {c ck ck}}] \
            [single $sizing match {{c clk clk} {g on off} {c ckm ckm}}] \
            [single $sizing clock {{c vss vdd} {g ckm ckm} {c ckb ckb}}]] \
        levels {on 0 clk 1 ckm 1 ckd 2 ckb 2 ck 3 off 3} \
        pins {{clk {0 1} 1 n} {ck {1 2} 3 both} {on {2 0} 0 vdd} {off {2 2} 3 vss} {ckb {3 2} 2 both}}]
    return $specs
}

# Horizontal extent of some rectangles
proc ::rhisp::rows::extent {rects} {
    set x0 ""
    set x1 ""
    foreach rect $rects {
        lassign $rect - left - right
        if {$x0 eq "" || $left < $x0} {
            set x0 $left
        }
        if {$x1 eq "" || $right > $x1} {
            set x1 $right
        }
    }
    return [list $x0 $x1]
}

# The generator below the switches.  Row A holds the two driver stages of
# each phase straight under its switch, n band up against the guard ring
# (which is its vss rail), so that the four LO lines are one m2 run each of
# the same length.  Row B shares the vdd rail with row A and holds the AND
# gates under their drivers, then the two latches and the clock buffer.
# Channel 1 above the latches and channel 2 below row B join the cells.
# gates gives the x of each switch's gate line and ring the bottom and top
# of the guard ring's lower side; the plate must lie over y = 0 beyond the
# latches.  Returns a dict of groups (comment and rectangles), labels
# (name layer and box), the clk and vdd port boxes, and the lowest y drawn.
proc ::rhisp::rows::generator {sizing gates ring} {
    variable rules
    dict with rules {}
    set specs [specs $sizing]
    set paths [llength $gates]
    set groups [list]

    # Row profiles
    set widest [dict create]
    foreach {row stages} {a {drive1 drive2} b {nand and pass keep latch clock delay match}} {
        foreach band {wn wp} {
            set most 0
            foreach stage $stages {
                set most [expr {max($most, [lindex [fingers $sizing ${stage}_$band] 0])}]
            }
            dict set widest $row $band $most
        }
    }
    set profile_a [profile [dict get $widest a wn] [dict get $widest a wp] 3]
    set profile_b [profile [dict get $widest b wn] [dict get $widest b wp] 4]
    set height_a [dict get $profile_a height]
    set height_b [dict get $profile_b height]
    foreach name {driver and} profile [list $profile_a $profile_b] {
        set cells($name) [cell $profile [dict get $specs $name]]
    }
    foreach name {latch clock} {
        set cells($name) [cell $profile_b [dict get $specs $name]]
    }

    # Row A, flipped: local y 0 (its vss rail) lies on the guard ring
    lassign $ring ring_bottom top_a
    set bottom_b [expr {$top_a - $height_a - $height_b + $rail}]
    set pins [list]
    set drawn_a [list]
    set and_x [list]
    lassign $cells(driver) rects cell_pins
    set lo_x [lindex [lsearch -index 0 -inline $cell_pins lo] 1]

    # neighbouring drivers sit one switch pitch apart, and their diffusions
    # must keep the diffusion spacing
    lassign [extent [lsearch -all -inline -regexp -index 0 $rects {^(n|p)(diff|dc)$}]] diff_left diff_right
    foreach gate [lrange $gates 0 end-1] next [lrange $gates 1 end] {
        set space [expr {$next - $gate - ($diff_right - $diff_left)}]
        if {$space < [dict get $::rhisp::rows::rules tap_space]} {
            fail "the drivers' diffusions come $space nm apart at the switch pitch, less than [dict get $::rhisp::rows::rules tap_space] nm"
        }
    }
    set driver_and_x [lindex [lsearch -index 0 -inline $cell_pins and] 1]
    foreach gate $gates path [::rhisp::numeric::range $paths] {
        set dx [expr {$gate - $lo_x}]
        lappend groups "driver $path" [place $rects $dx $top_a 0 1]
        lappend drawn_a {*}[place $rects $dx $top_a 0 1]
        lappend and_x [expr {$dx + $driver_and_x}]
    }

    # Row B: AND gates mirrored under their drivers, then latches and clock
    set names {i q ib qb}
    set drawn_b [list]
    lassign $cells(and) rects cell_pins
    set local_and [lindex [lsearch -index 0 -inline $cell_pins and] 1]
    foreach x $and_x path [::rhisp::numeric::range $paths] {
        set dx [expr {$x + $local_and}]
        set placed [place $rects $dx $bottom_b 1 0]
        lappend groups "and gate $path" $placed
        lappend drawn_b {*}$placed
        set wiring [dict create start [lindex $names $path] \
            stop [lindex $names [expr {($path + $paths - 1) % $paths}]] and and$path]
        foreach pin $cell_pins {
            lassign $pin net px py side
            lappend pins [list [dict get $wiring $net] [expr {$dx - $px}] $side b]
        }
    }
    lassign [extent $drawn_a] left_a right_a
    lassign [extent $drawn_b] - right_b

    # The rails and wells start at x = 0, so a driver left of it would have
    # its PMOS outside the well, which the extraction reads as a tap
    if {$left_a < 0} {
        fail "the first driver reaches [expr {-$left_a}] nm left of the generator's rails; the switch row is too narrow for row A"
    }
    set x [expr {max($right_a, $right_b) + 1000}]
    foreach {name cell wiring} {
        master latch {d qb db q cka ck ckf ck ckba ckb ckbf ckb q i qb ib}
        slave latch {d i db ib cka ckb ckf ckb ckba ck ckbf ck q q qb qb}
        clock clock {clk clk ck ck ckb ckb}
    } {
        lassign $cells($cell) rects cell_pins - tracks
        lassign [extent $rects] left right
        set dx [expr {$x - $left}]
        set placed [place $rects $dx $bottom_b]
        if {$name eq "master"} {
            lassign [dict get $tracks x] track_x0 - track_y
            set start_name [string map {. _} [::rhisp::bench::setting start_node]]
            set start_label [list $start_name m1 [expr {$dx + $track_x0}] [expr {$bottom_b + $track_y - $track_half}] \
                [expr {$dx + $track_x0 + 2 * $via_half}] [expr {$bottom_b + $track_y + $track_half}]]
        }
        lappend groups "$name [expr {$cell eq "latch" ? "latch" : "splitter"}]" $placed
        lappend drawn_b {*}$placed
        foreach pin $cell_pins {
            lassign $pin net px py side
            lappend pins [list [dict get $wiring $net] [expr {$dx + $px}] $side b]
        }
        set x [expr {$dx + $right + 1000}]
    }
    lassign [extent $drawn_b] - right_b
    set right_b [expr {$right_b + 1200}]
    set right_a [expr {$right_a + $well_inset}]

    # Rails: row B draws both, row A only its well, since the guard ring is
    # its vss rail and row B's vdd rail is its own
    set rails_b [place [rails $profile_b 0 $right_b {vss vdd}] 0 $bottom_b]
    set rails_a [lsearch -all -inline -index 0 [place [rails $profile_a 0 $right_a {}] 0 $top_a 0 1] nwell]
    lappend groups "rails and wells" [concat $rails_a $rails_b]

    # Channel 2 below row B, channel 1 above the latches, one track a net.
    # The four divider outputs run the same length between the vss rail and
    # a vss shield, each beside quadrature neighbours only, so that they load
    # their latches alike and the four phases stay alike.
    set below [list]
    set above [list]
    foreach pin $pins {
        lassign $pin net px side
        if {$net eq "clk" || [string match and* $net]} {
            continue
        }
        if {$side in {n both}} {
            dict lappend below $net $px
        }
        if {$side in {p both}} {
            dict lappend above $net $px
        }
    }
    foreach net {i q ib qb ck ckb} {
        if {![dict exists $below $net]} {
            fail "net $net has no pin below row B"
        }
    }
    set dividers [concat {*}[lmap net {i q ib qb} {dict get $below $net}]]
    set clocks [concat [dict get $below ck] [dict get $below ckb]]
    set shield_x 350
    set rects [list]
    set level 0
    foreach {net xs} [list i $dividers q $dividers ib $dividers qb $dividers vss [list $shield_x] \
            ck $clocks ckb $clocks] {
        set y [expr {$bottom_b - 140 - $track_half - $level * $level_pitch}]
        if {$net eq "vss"} {
            set shield_y $y
            lappend rects [list m1 [expr {$shield_x - $track_end}] [expr {$y - $track_half}] \
                [expr {[tcl::mathfunc::max {*}$dividers] + $track_end}] [expr {$y + $track_half}]]
            lappend rects [list via1 [expr {$shield_x - $via_half}] [expr {$y - $via_half}] \
                [expr {$shield_x + $via_half}] [expr {$y + $via_half}]]
        } else {
            lappend rects {*}[channel [dict get $below $net] $y $bottom_b $xs]
        }
        incr level
    }
    set bottom [expr {$y - $track_half - 300}]
    set level 0
    set top_b [expr {$bottom_b + $height_b}]
    set clocks [concat [dict get $above ck] [dict get $above ckb]]
    foreach net {ck ckb} {
        set y [expr {$top_b + 140 + $track_half + $level * $level_pitch}]
        if {[tcl::mathfunc::min {*}$clocks] - $track_end - 140 < $right_a} {
            fail "channel 1 runs into row A"
        }
        lappend rects {*}[channel [dict get $above $net] $y $top_b $clocks]
        incr level
    }
    lappend groups "channels" $rects

    # Rows A and B meet across the shared vdd rail, so the and lines are
    # already whole.  clk runs down to the block's lower edge.
    set clk_x [lindex [lsearch -index 0 -inline $pins clk] 1]
    lappend groups "clk" [list [list m2 [expr {$clk_x - $via_half}] $bottom [expr {$clk_x + $via_half}] $bottom_b]]

    # vss: row B's rail and the shield to the guard ring on the left, and the
    # rail to the plate on the right
    set rects [list]
    set strap [list [expr {$shield_x - $via_half}] [expr {$shield_x + $via_half}]]
    set rail_b [expr {$bottom_b + $rail / 2}]
    set rail_a [expr {($ring_bottom + $top_a) / 2}]
    foreach y [list $rail_b $rail_a] {
        lappend rects [list via1 [lindex $strap 0] [expr {$y - $via_half}] [lindex $strap 1] [expr {$y + $via_half}]]
    }
    lappend rects [list m2 [expr {$shield_x - $via_half}] [expr {$shield_y - $stub_end}] \
        [expr {$shield_x + $via_half}] [expr {$rail_a + $stub_end}]]
    set x1 [expr {$right_b - 400}]
    set x0 [expr {$x1 - 2 * $via_half}]
    lappend rects [list via1 $x0 [expr {$rail_b - $via_half}] $x1 [expr {$rail_b + $via_half}]]
    lappend rects [list m2 [expr {$x0 - 40}] [expr {$rail_b - $stub_end}] [expr {$x1 + 40}] 700]
    lappend rects [list via2 [expr {$x0 - 20}] 200 [expr {$x1 + 20}] 500]
    lappend groups "vss" $rects

    # Labels and ports.  The benches probe the LO lines and set the start
    # state on the master's node x, so both keep a name in the extracted
    # netlist, where x takes the flat spelling of xlo.xmaster.x.
    set labels [list]
    foreach gate $gates path [::rhisp::numeric::range $paths] {
        lappend labels [list lo$path m2 [expr {$gate - $via_half}] 0 [expr {$gate + $via_half}] 200]
    }
    lappend labels $start_label
    set ports [dict create \
        clk [list m2 [expr {$clk_x - $via_half}] $bottom [expr {$clk_x + $via_half}] [expr {$bottom + 400}]] \
        vdd [list m1 0 [expr {$top_b - $rail}] 400 $top_b]]
    return [dict create groups $groups labels $labels ports $ports bottom $bottom]
}

# One channel track through the pins of a net, as long as the span of the
# x in span, with an m2 run from the row's edge at edge to the track and a
# via1 at each pin
proc ::rhisp::rows::channel {xs y edge span} {
    variable rules
    dict with rules {}
    set xs [lsort -integer $xs]
    set span [lsort -integer [concat $span $xs]]
    set rects [list [list m1 [expr {[lindex $span 0] - $track_end}] [expr {$y - $track_half}] \
        [expr {[lindex $span end] + $track_end}] [expr {$y + $track_half}]]]
    foreach x $xs {
        lappend rects [list via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]]
        if {$y < $edge} {
            lappend rects [list m2 [expr {$x - $via_half}] [expr {$y - $stub_end}] [expr {$x + $via_half}] $edge]
        } else {
            lappend rects [list m2 [expr {$x - $via_half}] $edge [expr {$x + $via_half}] [expr {$y + $stub_end}]]
        }
    }
    return $rects
}
