# SPICE netlist of the filter core

namespace eval ::rhisp::netlist {}

proc ::rhisp::netlist::emit {kit sizing source} {
    set facts [::rhisp::kits::get $kit]
    set paths [dict get $sizing paths]
    set rows [::rhisp::floorplan::grid $paths [dict get $sizing units_per_path]]
    set counts [::rhisp::floorplan::counts $rows]
    set lo [list]
    for {set path 0} {$path < $paths} {incr path} {
        lappend lo lo$path
    }

    set out [list]
    lappend out "* npath4 on [dict get $facts pdk]: written by rhisp netlist from $source, do not edit"
    lappend out ""
    lappend out "* switch: one instance a finger"
    lappend out ".subckt npath4_switch bank gate rf body"
    for {set finger 0} {$finger < [dict get $sizing fingers]} {incr finger} {
        lappend out [format "XM%d bank gate rf body %s L=%s W=%s" $finger [dict get $facts nfet] \
            [dict get $sizing switch_l] [dict get $sizing finger_w]]
    }
    lappend out ".ends npath4_switch"
    lappend out ""
    lappend out "* unit capacitor: top plate first"
    lappend out ".subckt npath4_unit top bottom"
    lappend out [format "XC1 top bottom %s W=%s L=%s" [dict get $facts mim] \
        [dict get $sizing unit_w] [dict get $sizing unit_l]]
    lappend out ".ends npath4_unit"
    lappend out ""
    lappend out ".subckt npath4 rf [join $lo] vss"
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
    lappend out ".ends npath4"
    return [join $out \n]\n
}
