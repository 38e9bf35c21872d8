# SPICE netlist of npath4: the filter core, the LO generator and the block that joins them

namespace eval ::rhisp::netlist {}

proc ::rhisp::netlist::gates {sizing} {
    set lo [list]
    for {set path 0} {$path < [dict get $sizing paths]} {incr path} {
        lappend lo lo$path
    }
    return $lo
}

proc ::rhisp::netlist::emit {kit sizing source} {
    set facts [::rhisp::kits::get $kit]
    set lo [join [gates $sizing]]

    set out [list]
    lappend out "* npath4 on [dict get $facts pdk]: written by rhisp netlist from $source, do not edit"
    lappend out ""
    if {[::rhisp::sizing::drive $sizing] eq "bench"} {
        lappend out {*}[core $facts $sizing npath4]
        return [join $out \n]\n
    }
    lappend out {*}[core $facts $sizing]
    lappend out ""
    lappend out {*}[generator $facts $sizing]
    lappend out ""
    lappend out "* the block: the generator drives the core's switch gates"
    lappend out ".subckt npath4 rf clk vdd vss"
    lappend out "Xlo clk $lo vdd vss npath4_lo"
    lappend out "Xcore rf $lo vss npath4_core"
    lappend out ".ends npath4"
    return [join $out \n]\n
}

# Switch, unit capacitor and the core, npath4_core in the block or npath4
# where the bench drives the gates
proc ::rhisp::netlist::core {facts sizing {name npath4_core}} {
    set paths [dict get $sizing paths]
    set rows [::rhisp::floorplan::grid $paths [dict get $sizing units_per_path]]
    set counts [::rhisp::floorplan::counts $rows]
    set unit [dict get $facts unit]

    set out [list]
    lappend out "* switch: one instance a finger"
    lappend out ".subckt npath4_switch bank gate rf body"
    for {set finger 0} {$finger < [dict get $sizing fingers]} {incr finger} {
        lappend out [format "XM%d bank gate rf body %s L=%s%s W=%s%s" $finger [dict get $facts nfet] \
            [dict get $sizing switch_l] $unit [dict get $sizing finger_w] $unit]
    }
    lappend out ".ends npath4_switch"
    lappend out ""
    lappend out "* unit capacitor: top plate first"
    lappend out ".subckt npath4_unit top bottom"
    lappend out [format "XC1 top bottom %s W=%s%s L=%s%s" [dict get $facts mim] \
        [dict get $sizing unit_w] $unit [dict get $sizing unit_l] $unit]
    lappend out ".ends npath4_unit"
    lappend out ""
    lappend out ".subckt $name rf [join [gates $sizing]] vss"
    lappend out "* switches"
    for {set path 0} {$path < $paths} {incr path} {
        lappend out "Xswitch$path bank$path lo$path rf vss npath4_switch"
    }
    for {set path 0} {$path < $paths} {incr path} {
        lappend out "* bank $path"
        for {set unit 0} {$unit < [dict get $counts $path]} {incr unit} {
            lappend out "Xbank${path}_$unit bank$path vss npath4_unit"
        }
    }
    lappend out "* dummy ring, both plates on vss"
    for {set unit 0} {$unit < [dict get $counts dummy]} {incr unit} {
        lappend out "Xdummy$unit vss vss npath4_unit"
    }
    lappend out ".ends $name"
    return $out
}

# Devices of one size as fingers no wider than the sizing's finger width,
# each its own instance; name is the instance prefix, such as XN.  Fingers
# lie on the 5 nm grid, and where W does not split evenly the first ones
# are 5 nm wider.
proc ::rhisp::netlist::fingers {name model d g s b w l limit} {
    set total [expr {round($w * 1000.0)}]
    if {abs($w * 1000.0 - $total) > 1e-6 || $total % 5} {
        error "$name: W=$w is off the 5 nm grid" {} {RHISP INPUT}
    }
    set count [expr {int(ceil($w / $limit - 1e-9))}]
    set base [expr {$total / $count / 5 * 5}]
    set wider [expr {($total - $base * $count) / 5}]
    set lines [list]
    for {set index 0} {$index < $count} {incr index} {
        set finger [expr {$base + ($index < $wider ? 5 : 0)}]
        lappend lines [format "%s%d %s %s %s %s %s L=%s W=%.3f" $name $index $d $g $s $b $model $l \
            [expr {$finger / 1000.0}]]
    }
    return $lines
}

# An inverter subcircuit of the generator: in out vdd vss
proc ::rhisp::netlist::inverter {facts sizing name stage} {
    set l [dict get $sizing lo_l]
    set limit [dict get $sizing lo_finger_w]
    set out [list ".subckt $name in out vdd vss"]
    lappend out {*}[fingers XN [dict get $facts nfet] out in vss vss [dict get $sizing ${stage}_wn] $l $limit]
    lappend out {*}[fingers XP [dict get $facts pfet] out in vdd vdd [dict get $sizing ${stage}_wp] $l $limit]
    lappend out ".ends $name"
    return $out
}

# Subcircuits of the LO generator npath4_lo
proc ::rhisp::netlist::generator {facts sizing} {
    set paths [dict get $sizing paths]
    set nfet [dict get $facts nfet]
    set pfet [dict get $facts pfet]
    set l [dict get $sizing lo_l]
    set limit [dict get $sizing lo_finger_w]

    set out [list]
    lappend out "* LO generator inverters, one subcircuit a size"
    foreach {name stage} {npath4_lo_delay delay npath4_lo_clock clock npath4_lo_keep keep npath4_lo_buffer latch
            npath4_lo_and and npath4_lo_drive1 drive1 npath4_lo_drive2 drive2} {
        lappend out {*}[inverter $facts $sizing $name $stage]
        lappend out ""
    }

    lappend out "* latch, transparent while ck is high: pass gates into the storage pair,"
    lappend out "* weak keepers across it, and an output inverter on each side (q follows d)"
    lappend out ".subckt npath4_lo_latch d db ck ckb q qb vdd vss"
    foreach {node input} {x d y db} {
        lappend out {*}[fingers XN$node $nfet $node ck $input vss [dict get $sizing pass_wn] $l $limit]
        lappend out {*}[fingers XP$node $pfet $node ckb $input vdd [dict get $sizing pass_wp] $l $limit]
    }
    lappend out "Xkeepx y x vdd vss npath4_lo_keep"
    lappend out "Xkeepy x y vdd vss npath4_lo_keep"
    lappend out "Xq y q vdd vss npath4_lo_buffer"
    lappend out "Xqb x qb vdd vss npath4_lo_buffer"
    lappend out ".ends npath4_lo_latch"
    lappend out ""

    lappend out "* NAND: the input that starts the phase sits at the top of the stack"
    lappend out ".subckt npath4_lo_nand start stop out vdd vss"
    lappend out {*}[fingers XNstop $nfet mid stop vss vss [dict get $sizing nand_wn] $l $limit]
    lappend out {*}[fingers XNstart $nfet out start mid vss [dict get $sizing nand_wn] $l $limit]
    lappend out {*}[fingers XPstop $pfet out stop vdd vdd [dict get $sizing nand_wp] $l $limit]
    lappend out {*}[fingers XPstart $pfet out start vdd vdd [dict get $sizing nand_wp] $l $limit]
    lappend out ".ends npath4_lo_nand"
    lappend out ""

    lappend out "* one phase: AND of its two divider outputs, then the switch driver"
    lappend out ".subckt npath4_lo_phase start stop gate vdd vss"
    lappend out "Xnand start stop nand vdd vss npath4_lo_nand"
    lappend out "Xand nand and vdd vss npath4_lo_and"
    lappend out "Xdrive1 and drive vdd vss npath4_lo_drive1"
    lappend out "Xdrive2 drive gate vdd vss npath4_lo_drive2"
    lappend out ".ends npath4_lo_phase"
    lappend out ""

    # Phase k is the AND of divider output k, whose rise starts it, and output
    # k - 1, whose fall ends it, in the order i, q, ib, qb.  The master's i
    # leads the slave's q by one clk period, a quarter of the LO period.
    set outputs {i q ib qb}
    lappend out ".subckt npath4_lo clk [join [gates $sizing]] vdd vss"
    lappend out "* clock splitter: an always-on pass gate stands in for the first inverter"
    lappend out "* on the way to ckb, so that ck and ckb switch together"
    lappend out "Xdelay clk ckd vdd vss npath4_lo_delay"
    lappend out "Xck ckd ck vdd vss npath4_lo_clock"
    lappend out {*}[fingers XNmatch $nfet ckm vdd clk vss [dict get $sizing match_wn] $l $limit]
    lappend out {*}[fingers XPmatch $pfet ckm vss clk vdd [dict get $sizing match_wp] $l $limit]
    lappend out "Xckb ckm ckb vdd vss npath4_lo_clock"
    lappend out "* divide-by-two: master open on ck high, slave on ck low"
    lappend out "Xmaster qb q ck ckb i ib vdd vss npath4_lo_latch"
    lappend out "Xslave i ib ckb ck q qb vdd vss npath4_lo_latch"
    lappend out "* 25 % phases"
    for {set path 0} {$path < $paths} {incr path} {
        lappend out [format "Xphase%d %s %s lo%d vdd vss npath4_lo_phase" $path \
            [lindex $outputs $path] [lindex $outputs [expr {($path + $paths - 1) % $paths}]] $path]
    }
    lappend out ".ends npath4_lo"
    return $out
}
