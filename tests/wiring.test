# Wiring estimate of rf and the banks from the floorplan

set wiring_sizing [::rhisp::sizing::read [file join $root runs sizing hand.sizing.tcl]]
set wiring_estimate [::rhisp::wiring::estimate sky130 $wiring_sizing]

proc wiring_piece {estimate piece kind net other layer onto} {
    foreach item [dict get $estimate pieces] {
        if {[lrange $item 0 5] eq [list $piece $kind $net $other $layer $onto]} {
            return [lindex $item end]
        }
    }
    return 0.0
}

# Extracted wiring in fF of the hand-sized layout, from runs/wiring/compare.txt
# (signoff extract signoff/npath4_sky130.toml npath4, couplings counted on
# both nets).  Held to 2 %, well inside the 20 % that the plan allows.
foreach {net extracted} {rf 30.69 bank0 454.50 bank1 464.85 bank2 462.73 bank3 452.66} {
    case wiring.extracted.$net {
        set estimated [expr {$net eq "rf" ? [dict get $wiring_estimate rf] \
            : [lindex [dict get $wiring_estimate banks] [string range $net 4 end]]}]
        near [expr {$estimated * 1e15}] $extracted [expr {0.02 * $extracted}]
    } 1
}
case wiring.bank_is_mean {
    set banks [dict get $wiring_estimate banks]
    near [dict get $wiring_estimate bank] [expr {[::tcl::mathop::+ {*}$banks] / 4}] 1e-21
} 1

# By hand: path 0's four straps of 3 um on 10 units of 20 um at a 20.9 um
# pitch, over the plate at 84.03 aF/um2, and their sidewall to path 1's
# straps 2 um away at 94 aF/um over 2 um plus 0.57 um
case wiring.hand_strap_area {
    set hand [expr {4 * (10 * 20.9 - 0.9) * (20.0 / 4 - 2.0) * 84.03e-18}]
    near [wiring_piece $wiring_estimate straps area bank0 vss m4 m3] $hand [expr {0.01 * $hand}]
} 1
case wiring.hand_strap_sidewall {
    set hand [expr {4 * (10 * 20.9 - 0.9) * 94.0 / (2.0 + 0.57) * 1e-18}]
    near [wiring_piece $wiring_estimate straps side bank0 bank1 m4 m4] $hand [expr {0.01 * $hand}]
} 1

# Fringe shares: all of it past the halo, none in no width
case wiring.share_whole {near [::rhisp::wiring::share 0.17 0.0 1e9] 1.0 1e-6} 1
case wiring.share_none {::rhisp::wiring::share 0.17 2.0 2.0} 0.0

case wiring.more_units {
    set more [::rhisp::wiring::estimate sky130 [dict replace $wiring_sizing units_per_path 12]]
    expr {[dict get $more bank] > 1.15 * [dict get $wiring_estimate bank]}
} 1
case wiring.wider_switch {
    set wider [::rhisp::wiring::estimate sky130 [dict replace $wiring_sizing fingers 8]]
    expr {[dict get $wider rf] > 1.2 * [dict get $wiring_estimate rf]}
} 1

case wiring.missing_sizing_key {
    set refused [catch {::rhisp::wiring::estimate sky130 [dict remove $wiring_sizing unit_l]} message options]
    list $refused [lindex [dict get $options -errorcode] 1] [string match *unit_l* $message]
} {1 INPUT 1}

# A kit whose extraction lacks a figure, or holds a word for one
foreach {name path value} {
    missing_sideoverlap {sideoverlap m4} {m3 70.52}
    missing_halo        {}               {}
    garbled_area        {area}           {li 36.99 m1 25.78 m2 17.5 m3 12.37 m4 8.42x m5 6.32}
} {
    case wiring.kit_$name {
        set facts [::rhisp::kits::get sky130]
        if {$path eq ""} {
            dict unset facts extraction halo
        } else {
            dict set facts extraction {*}$path $value
        }
        dict set ::rhisp::kits::table broken $facts
        set refused [catch {::rhisp::wiring::estimate broken $wiring_sizing} message options]
        dict unset ::rhisp::kits::table broken
        list $refused [lindex [dict get $options -errorcode] 1] [string match "kit broken: *" $message]
    } {1 INPUT 1}
}

# The kit's figures are those of Magic's tech file, nominal variants
case wiring.kit_matches_tech {
    set names {allpolynonres poly allactivenonfet diff allactive diff allli li
        allm1 m1 allm2 m2 allm3 m3 allm4 m4 allm5 m5}
    set text [slurp [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    regexp {\nextract\n.*?\nend\n} $text section
    set tech [dict create]
    set block ""
    foreach line [split $section \n] {
        set words [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
        lassign $words key a - c - e
        if {$key eq "variants"} {
            set block $a
        } elseif {$key eq "sidehalo"} {
            dict set tech halo $a
        }
        if {$block ne "(),(orig),(si)" || ![dict exists $names $a]} {
            continue
        }
        set layer [dict get $names $a]
        switch -- $key {
            defaultareacap   {dict set tech area $layer $c}
            defaultperimeter {dict set tech perimeter $layer $c}
            defaultsidewall  {dict set tech sidewall $layer [lrange $words 3 4]}
            defaultoverlap - defaultsideoverlap {
                if {[dict exists $names $c]} {
                    dict set tech [string range $key 7 end] $layer [dict get $names $c] $e
                }
            }
        }
    }
    set figures [::rhisp::wiring::figures sky130]
    set differ [list]
    if {[dict get $figures halo] != [dict get $tech halo]} {
        lappend differ halo
    }
    foreach key {area perimeter sidewall} {
        dict for {layer value} [dict get $figures $key] {
            foreach mine $value theirs [dict get $tech $key $layer] {
                if {$mine != $theirs} {
                    lappend differ "$key $layer"
                }
            }
        }
    }
    foreach key {overlap sideoverlap} {
        dict for {layer row} [dict get $figures $key] {
            dict for {other value} $row {
                if {![dict exists $tech $key $layer $other] || $value != [dict get $tech $key $layer $other]} {
                    lappend differ "$key $layer $other"
                }
            }
        }
    }
    set differ
} {}

# The prediction takes its wiring from the estimate
case wiring.prediction {
    set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
    set circuit [::rhisp::prediction::circuit $wiring_sizing [dict get $devices tt]]
    expr {[dict get $circuit node_c] == [dict get $wiring_estimate rf]}
} 1
