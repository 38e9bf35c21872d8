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

# The figures of a tech file's extract section, in the nominal variants
# block, under the names that the kit's extraction gives its layers.  A list
# of types counts as its first.
proc tech_figures {path block names} {
    set text [slurp $path]
    regexp {\nextract\n.*?\nend\n} $text section
    set tech [dict create]
    set current ""
    foreach line [split $section \n] {
        set words [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
        lassign $words key a - c - e
        if {$key eq "variants"} {
            set current $a
        } elseif {$key eq "sidehalo"} {
            dict set tech halo $a
        }
        set a [lindex [split $a ,] 0]
        set c [lindex [split $c ,] 0]
        if {$current ne $block || ![dict exists $names $a]} {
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
    return $tech
}

# The kit's figures that differ from the tech file's; a contact's are its
# metal's and are not compared
proc tech_differences {kit tech} {
    set figures [dict get [::rhisp::kits::get $kit] extraction]
    set contacts [expr {[dict exists $figures contacts] ? [dict keys [dict get $figures contacts]] : {}}]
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
    return $differ
}

# The kit's figures are those of Magic's tech file, nominal variants
case wiring.kit_matches_tech {
    set names {allpolynonres poly allactivenonfet diff allactive diff allli li
        allm1 m1 allm2 m2 allm3 m3 allm4 m4 allm5 m5}
    tech_differences sky130 [tech_figures [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] \
        "(),(orig),(si)" $names]
} {}
set sg13g2_tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
case wiring.sg13g2_kit_matches_tech {
    set names {allpoly poly alldifflvnonfet diff allm1 m1 allm2 m2 allm3 m3 allm4 m4 allm5 m5 allm6 m6 allm7 m7}
    tech_differences sg13g2 [tech_figures $sg13g2_tech "()" $names]
} {}

# The section's own lines behind the top plate contact: its fringe onto
# Metal5 names mimcc/m6, the MIM's plane lies between Metal5 and TopMetal1,
# and the tech file includes the section
case wiring.sg13g2_contact_in_tech {
    set text [slurp $sg13g2_tech]
    list [regexp -line {^\s*defaultsideoverlap\s+allm6,mimcc/m6\s+metal6\s+allm5\s+metal5\s+65\.859\s*$} $text] \
        [regexp {planeorder metal5\s+8\s+planeorder cap1\s+9\s+planeorder metal6\s+10} [regsub -all {\s+} $text " "]] \
        [regexp -line {^include ihp-sg13g2-extract$} [slurp [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]]]
} {1 1 1}

# ihp-sg13g2: the hand sizing against its extraction in fF, from
# runs/wiring/compare_sg13g2.txt (signoff extract of the hand-sized core)
set sg13g2_sizing [::rhisp::sizing::read [file join $root runs sg13g2_core hand.sizing.tcl]]
set sg13g2_estimate [::rhisp::wiring::estimate sg13g2 $sg13g2_sizing]
foreach {net extracted} {rf 23.25 bank0 192.01 bank1 197.15 bank2 194.87 bank3 191.43} {
    case wiring.sg13g2_extracted.$net {
        set estimated [expr {$net eq "rf" ? [dict get $sg13g2_estimate rf] \
            : [lindex [dict get $sg13g2_estimate banks] [string range $net 4 end]]}]
        near [expr {$estimated * 1e15}] $extracted [expr {($net eq "rf" ? 0.01 : 0.002) * $extracted}]
    } 1
}
case wiring.sg13g2_more_units {
    set more [::rhisp::wiring::estimate sg13g2 [dict replace $sg13g2_sizing units_per_path 12]]
    expr {[dict get $more bank] > 1.1 * [dict get $sg13g2_estimate bank]}
} 1
case wiring.sg13g2_wider_switch {
    set wider [::rhisp::wiring::estimate sg13g2 [dict replace $sg13g2_sizing fingers 8]]
    expr {[dict get $wider rf] > 1.2 * [dict get $sg13g2_estimate rf]}
} 1

# How Magic charges a MIM, its top plate contact and a sidewall offset, each
# case's estimate held to Magic's figures in runs/wiring/magic_cases.txt
set magic_cases [dict create]
set current ""
foreach line [split [slurp [file join $root runs wiring magic_cases.txt]] \n] {
    if {[regexp {^(\w+): } $line -> current]} {
        continue
    }
    if {[regexp {^  (\S+) +magic +(\S+) } $line -> pair value]} {
        dict set magic_cases "$current $pair" $value
    }
}
lassign [run tclsh [file join $root runs wiring magic_cases.tcl] estimate] status output
case wiring.magic_cases_status {set status} 0
foreach line [split [string trim $output] \n] {
    lassign $line name pair value
    case wiring.magic_case.$name.$pair {
        expr {[dict exists $magic_cases "$name $pair"] && [near $value [dict get $magic_cases "$name $pair"] \
            [expr {max(2e-4, 1e-4 * $value)}]]}
    } 1
}

# The rest of a rect with holes in it covers it once, without the holes
case wiring.remainder {
    set pieces [::rhisp::wiring::remainder {0 0 100 60} {{10 10 30 50} {50 -10 70 20} {200 0 300 10}}]
    set area 0
    foreach piece $pieces {
        lassign $piece x0 y0 x1 y1
        incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    list $area [llength [::rhisp::wiring::covered $pieces {10 10 30 50}]]
} {4800 0}

# A contact must lie on its metal's plane, and a shield must be a layer
foreach {name path value} {
    contact_off_plane {contacts} {mimcc {metal m5 onto m5}}
    contact_no_onto   {contacts} {mimcc {metal m6}}
    unknown_shield    {shields}  {cap}
} {
    case wiring.sg13g2_kit_$name {
        set facts [::rhisp::kits::get sg13g2]
        dict set facts extraction {*}$path $value
        dict set ::rhisp::kits::table broken $facts
        set refused [catch {::rhisp::wiring::estimate broken $sg13g2_sizing} message options]
        dict unset ::rhisp::kits::table broken
        list $refused [lindex [dict get $options -errorcode] 1] [string match "kit broken: *" $message]
    } {1 INPUT 1}
}

# The prediction takes its wiring from the estimate
case wiring.prediction {
    set devices [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
    set circuit [::rhisp::prediction::circuit $wiring_sizing [dict get $devices tt]]
    expr {[dict get $circuit node_c] == [dict get $wiring_estimate rf]}
} 1
