# Switch gate timing: the last driver stage as an RC into the switch gate
#
# The last stage's output is taken as an exponential with tau = R C_load, R
# per um from the characterised FO4 inverter, whose rising and falling edges
# are taken as equal.  A phase turns off on its driver's NMOS and the next one
# turns on on its PMOS, so at a level theta of the supply the gap between them
# grows by tau_r ln(1/(1-theta)) and shrinks by tau_f ln(1/theta).  The stages
# before the last one are held as they are in the anchor: the tool moves the
# anchor's measured gaps by the change of these two terms only, with the time
# constants scaled to fit the anchor.

namespace eval ::rhisp::timing {
    # extracted LO line from a driver to its switch gate, in F
    variable line 4.95e-15
}

proc ::rhisp::timing::fail {message} {
    error $message {} {RHISP INPUT}
}

proc ::rhisp::timing::figure {devices corner path} {
    if {![dict exists $devices $corner {*}$path]} {
        fail "corner $corner of the devices has no '[join $path .]'"
    }
    set value [dict get $devices $corner {*}$path]
    if {![::rhisp::numeric::number? $value] || !($value > 0.0)} {
        fail "corner $corner: [join $path .] must be a positive number, not '$value'"
    }
    return $value
}

# Time constants of the last stage at a corner, in s: {tau_rise tau_fall load}
proc ::rhisp::timing::last_stage {sizing devices corner} {
    variable line
    lassign [::rhisp::power::labels $sizing] nfet pfet
    foreach key {fingers finger_w drive2_wn drive2_wp switch_device} {
        if {![dict exists $sizing $key]} {
            fail "the sizing has no '$key'"
        }
    }
    set switch [dict get $sizing switch_device]
    set gate_n [figure $devices $corner [list $nfet c_gate_w]]
    set gate_p [figure $devices $corner [list $pfet c_gate_w]]
    set junction_n [figure $devices $corner [list $nfet c_junction_w]]
    set junction_p [figure $devices $corner [list $pfet c_junction_w]]
    set switch_gate [figure $devices $corner [list $switch c_gate_w]]
    set edge [figure $devices $corner {inverter edge_fo4}]
    set wn [figure $devices $corner {inverter wn}]
    set wp [figure $devices $corner {inverter wp}]
    set fanout [::rhisp::characterise::setting fanout]

    # FO4 stage: 20-80 % of an exponential is ln 4 time constants
    set fo4_load [expr {$fanout * ($wn * $gate_n + $wp * $gate_p) + $wn * $junction_n + $wp * $junction_p}]
    set tau [expr {$edge / log(4.0)}]
    set r_n [expr {$tau * $wn / $fo4_load}]
    set r_p [expr {$tau * $wp / $fo4_load}]

    set drive_n [dict get $sizing drive2_wn]
    set drive_p [dict get $sizing drive2_wp]
    set width [expr {[dict get $sizing fingers] * [dict get $sizing finger_w]}]
    set load [expr {$width * $switch_gate + $drive_n * $junction_n + $drive_p * $junction_p + $line}]
    return [list [expr {$r_p * $load / $drive_p}] [expr {$r_n * $load / $drive_n}] $load]
}

# Gap term of the last stage at level theta (0..1 of the supply)
proc ::rhisp::timing::term {taus theta} {
    lassign $taus rise fall
    return [expr {$rise * log(1.0 / (1.0 - $theta)) - $fall * log(1.0 / $theta)}]
}

# Scale of the time constants that fits the anchor, whose sizing fills in the
# keys that the sizing given leaves: the model's differences
# between the gap at the switch threshold and at half supply, against the
# measured ones, by least squares over the anchor's corners
proc ::rhisp::timing::scale {sizing devices anchor} {
    if {![dict exists $anchor sizing]} {
        fail "the anchor has no sizing"
    }
    set sum_product 0.0
    set sum_square 0.0
    set corners [lsearch -all -inline -not [dict keys $anchor] sizing]
    if {[llength $corners] == 0} {
        fail "the anchor has no corner"
    }
    foreach corner $corners {
        set measured [dict get $anchor $corner]
        foreach key {gap_half_ps gap_threshold_ps} {
            if {![dict exists $measured $key] || ![::rhisp::numeric::number? [dict get $measured $key]]} {
                fail "the anchor's corner $corner has no number '$key'"
            }
        }
        set vdd [figure $devices $corner vdd]
        set theta [expr {[::rhisp::phases::threshold $devices $corner] / $vdd}]
        set taus [last_stage [dict merge $sizing [dict get $anchor sizing]] $devices $corner]
        set model [expr {[term $taus $theta] - [term $taus 0.5]}]
        set difference [expr {1e-12 * ([dict get $measured gap_threshold_ps] - [dict get $measured gap_half_ps])}]
        set sum_product [expr {$sum_product + $model * $difference}]
        set sum_square [expr {$sum_square + $model * $model}]
    }
    if {!($sum_square > 0.0)} {
        fail "the anchor's corners leave the delay model's scale open"
    }
    set factor [expr {$sum_product / $sum_square}]
    if {$factor < 0.3 || $factor > 3.0} {
        fail [format "the delay model needs a scale of %.3g to fit the anchor, outside 0.3 to 3" $factor]
    }
    return $factor
}

# Phases of a sizing at a corner, moved from the anchor's measured gaps:
# dict of gap_half and gap_threshold (s) of the response bench, phase_gap
# (s) of the phase bench where the anchor has it, edge (s, the linear ramp
# with the same 20-80 % time as the mean of the two edges) and the scaled
# taus
proc ::rhisp::timing::phases {sizing devices corner anchor} {
    set factor [scale $sizing $devices $anchor]
    if {![dict exists $anchor $corner]} {
        fail "the anchor has no corner '$corner'"
    }
    set measured [dict get $anchor $corner]
    set reference [dict merge $sizing [dict get $anchor sizing]]
    set vdd [figure $devices $corner vdd]
    set theta [expr {[::rhisp::phases::threshold $devices $corner] / $vdd}]
    if {!($theta > 0.0 && $theta < 1.0)} {
        fail "corner $corner: the switch threshold is not inside the supply"
    }

    set taus [lmap value [last_stage $sizing $devices $corner] {expr {$factor * $value}}]
    set anchor_taus [lmap value [last_stage $reference $devices $corner] {expr {$factor * $value}}]
    set half [expr {1e-12 * [dict get $measured gap_half_ps] + [term $taus 0.5] - [term $anchor_taus 0.5]}]
    set threshold [expr {1e-12 * [dict get $measured gap_threshold_ps] + [term $taus $theta] - [term $anchor_taus $theta]}]
    lassign $taus rise fall
    set edge [expr {log(4.0) / 0.6 * ($rise + $fall) / 2.0}]
    set bench ""
    if {[dict exists $measured phase_gap_ps]} {
        set bench [expr {1e-12 * [dict get $measured phase_gap_ps] + [term $taus $theta] - [term $anchor_taus $theta]}]
    }
    return [dict create gap_half $half gap_threshold $threshold phase_gap $bench edge $edge theta $theta \
        tau_rise $rise tau_fall $fall scale $factor]
}
