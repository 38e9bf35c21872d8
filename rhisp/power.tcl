# Hand estimate of the LO generator's supply power

namespace eval ::rhisp::power {
    variable widths {
        lo_l clock_wn clock_wp delay_wn delay_wp match_wn match_wp pass_wn pass_wp keep_wn keep_wp latch_wn latch_wp
        nand_wn nand_wp and_wn and_wp drive1_wn drive1_wp drive2_wn drive2_wp
        fingers finger_w
    }
}

proc ::rhisp::power::fail {message} {
    error $message {} {RHISP INPUT}
}

proc ::rhisp::power::positive {where value} {
    if {![::rhisp::numeric::number? $value] || !($value > 0.0)} {
        fail "$where must be a positive number, not '$value'"
    }
    return [expr {double($value)}]
}

# Labels of the kit's nfet and pfet, from the PDK that the sizing names
proc ::rhisp::power::labels {sizing} {
    if {![dict exists $sizing kit]} {
        fail "the sizing has no 'kit'"
    }
    foreach kit [::rhisp::kits::names] {
        if {[::rhisp::kits::get $kit pdk] eq [dict get $sizing kit]} {
            set labels [::rhisp::kits::get $kit labels]
            return [list [dict get $labels nfet] [dict get $labels pfet]]
        }
    }
    fail "kit '[dict get $sizing kit]' of the sizing is not known"
}

# Sizing, devices, corner name and f_LO in Hz -> dict of the total in W and
# the rows {group frequency capacitance power}, with capacitance the sum over
# the group's nodes in F.  Every node that vdd charges swings rail to rail
# once a cycle, so each row is C V^2 f.
proc ::rhisp::power::estimate {sizing devices corner f_lo} {
    variable widths
    lassign [labels $sizing] nfet pfet
    foreach key $widths {
        if {![dict exists $sizing $key]} {
            fail "the sizing has no '$key'"
        }
        set $key [positive "sizing $key" [dict get $sizing $key]]
    }
    if {![dict exists $devices $corner]} {
        fail "the devices hold no corner '$corner'"
    }
    set figures [dict get $devices $corner]
    foreach {name path} [list vdd vdd nfet_gate "$nfet c_gate_w" pfet_gate "$pfet c_gate_w" \
            nfet_junction "$nfet c_junction_w" pfet_junction "$pfet c_junction_w"] {
        if {![dict exists $figures {*}$path]} {
            fail "corner $corner of the devices has no '[join $path .]'"
        }
        set $name [positive "corner $corner [join $path .]" [dict get $figures {*}$path]]
    }
    set f_lo [positive f_lo $f_lo]

    # The figures hold per um of W at the length they were taken at only
    foreach label [list $nfet $pfet] {
        if {![dict exists $figures $label l]} {
            fail "corner $corner of the devices has no '$label.l'"
        }
        if {abs([dict get $figures $label l] - $lo_l) > 1e-9} {
            fail "lo_l = $lo_l, but the devices give $label at l = [dict get $figures $label l]"
        }
    }

    # gate and drain of a complementary pair
    set gate [dict create]
    set drain [dict create]
    foreach stage {clock delay match pass keep latch nand and drive1 drive2} {
        dict set gate $stage [expr {[set ${stage}_wn] * $nfet_gate + [set ${stage}_wp] * $pfet_gate}]
        dict set drain $stage [expr {[set ${stage}_wn] * $nfet_junction + [set ${stage}_wp] * $pfet_junction}]
    }

    # We leave out the crowbar current of every edge and the fight of a pass
    # gate against the keeper it overwrites, so the estimate is a floor.

    # Clock splitter.  ckd is the delay inverter's output on the way to ck.
    # The pass gate's side, ckm, is charged from clk, not from vdd.  ckb and
    # ck each take the gates of one side of all four transmission gates (ck
    # the master's NMOS and the slave's PMOS).
    set pass_gates [expr {2.0 * ($pass_wn * $nfet_gate + $pass_wp * $pfet_gate)}]
    set rows [list]
    lappend rows [list ckd [expr {2.0 * $f_lo}] [expr {[dict get $drain delay] + [dict get $gate clock]}]]
    lappend rows [list ckb [expr {2.0 * $f_lo}] [expr {[dict get $drain clock] + $pass_gates}]]
    lappend rows [list ck [expr {2.0 * $f_lo}] [expr {[dict get $drain clock] + $pass_gates}]]

    # Latches.  A storage node has a pass gate's diffusion, a keeper's drain
    # and the gates of the other keeper and of an output inverter.  An output
    # (q qb i ib) drives the other latch's pass gate and two NAND inputs.
    lappend rows [list latch_storage $f_lo [expr {4.0 * ([dict get $drain pass] + [dict get $drain keep] \
        + [dict get $gate keep] + [dict get $gate latch])}]]
    lappend rows [list latch_output $f_lo [expr {4.0 * ([dict get $drain latch] + [dict get $drain pass] \
        + 2.0 * [dict get $gate nand])}]]

    # Phases.  Only the upper NMOS of the NAND's stack has its drain on the
    # output.  The stack node between them swings to vdd less a threshold and
    # is left out.
    lappend rows [list nand $f_lo [expr {4.0 * ($nand_wn * $nfet_junction + 2.0 * $nand_wp * $pfet_junction + [dict get $gate and])}]]
    lappend rows [list and $f_lo [expr {4.0 * ([dict get $drain and] + [dict get $gate drive1])}]]
    lappend rows [list drive1 $f_lo [expr {4.0 * ([dict get $drain drive1] + [dict get $gate drive2])}]]
    lappend rows [list drive2 $f_lo [expr {4.0 * [dict get $drain drive2]}]]
    lappend rows [list switch_gate $f_lo [expr {4.0 * $fingers * $finger_w * $nfet_gate}]]

    set total 0.0
    set rows [lmap row $rows {
        lassign $row group frequency capacitance
        set power [expr {$capacitance * $vdd * $vdd * $frequency}]
        set total [expr {$total + $power}]
        list $group $frequency $capacitance $power
    }]
    return [dict create total $total rows $rows]
}
