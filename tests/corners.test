# Corner wiring check: styles, the netlist it assembles, its own checks of the extraction, and its verdicts

set corner_cases [file join $root tests cases corners]

proc corners_failure {script args} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [lrange [dict get $options -errorcode] 0 1] {*}[lmap word $args {string match *$word* $message}]
}

# styles of the specification's corners
foreach kit {sky130 sg13g2} {
    case corners.style.$kit {
        lmap corner [::rhisp::limits::corners [file join $root signoff npath4_$kit.limits.toml]] {
            ::rhisp::corners::style $kit $corner
        }
    } {ngspice() ngspice(hrhc) ngspice(lrlc)}
}
case corners.style.mixed {::rhisp::corners::style sky130 {name x res high cap low}} ngspice(hrlc)
case corners.style.absent {::rhisp::corners::style sg13g2 {name x}} ngspice()
case corners.style.unknown {
    corners_failure {::rhisp::corners::style sky130 {name x res medium cap high}} medium
} {{RHISP INPUT} 1}
case corners.style.other_kit_word {
    corners_failure {::rhisp::corners::style sky130 {name x res wcs cap wcs}} wcs
} {{RHISP INPUT} 1}
case corners.style.half_nominal {
    corners_failure {::rhisp::corners::style sky130 {name x res nom cap high}} "both or neither"
} {{RHISP INPUT} 1}

# assembled netlist: ports in the bench's order, devices and resistors kept,
# the lumped capacitors spread over the pieces by their share
set assembled [::rhisp::corners::assemble [file join $corner_cases resistive.spice] \
    [file join $corner_cases lumped.spice] {rf clk vdd vss}]
proc corners_capacitor {text a b} {
    foreach line [split $text \n] {
        lassign $line name x y value
        if {[string match Cw* $name] && (($x eq $a && $y eq $b) || ($x eq $b && $y eq $a))} {
            lappend found $value
        }
    }
    expr {[info exists found] ? [tcl::mathop::+ {*}$found] : 0}
}
case corners.assemble.ports {lindex [split [dict get $assembled text] \n] 0} {.subckt npath4 rf clk vdd vss}
case corners.assemble.kept {
    set text [dict get $assembled text]
    list [regexp -all -line {^X} $text] [regexp -all -line {^R} $text] [dict get $assembled devices]
} {3 7 {sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__cap_mim_m3_1 2}}
case corners.assemble.resistors {dict get $assembled resistors} {rf 2 a_10_10 2 lo 1 vss 1}
case corners.assemble.net_totals {
    lmap net {a_10_10 rf lo vss} {format %.4g [expr {1e15 * [dict get $assembled capacitance $net]}]}
} {108 28.5 0.5 120}
case corners.assemble.conserved {
    set sum 0.0
    foreach line [split [dict get $assembled text] \n] {
        if {[string match Cw* $line]} {
            set sum [expr {$sum + [lindex $line 3]}]
        }
    }
    format %.4g [expr {1e15 * $sum}]
} 128.5
case corners.assemble.by_share {
    set text [dict get $assembled text]
    list [format %.4g [expr {1e15 * [corners_capacitor $text a_10_10.t1 vss]}]] \
        [format %.4g [expr {1e15 * [corners_capacitor $text a_10_10.n0 vss]}]] \
        [format %.4g [expr {1e15 * [corners_capacitor $text a_10_10.t0 vss]}]]
} {75 25 0}
foreach {name resistive lumped words} {
    no_rf         resistive_no_rf.spice       lumped.spice          {ports {not 'rf clk vdd vss'}}
    extra_port    resistive_extra_port.spice  lumped.spice          {ports lo}
    garbled       resistive_garbled.spice     lumped.spice          {R3 {name a b ohms}}
    inductor      resistive_inductor.spice    lumped.spice          {L1 {cannot be read}}
    no_subckt     resistive_no_subckt.spice   lumped.spice          {.subckt}
    ghost         resistive.spice             lumped_ghost.spice    {ghost}
    capacitance   resistive.spice             lumped_garbled.spice  {twenty}
    no_resistive  missing.spice               lumped.spice          {missing.spice}
    no_lumped     resistive.spice             missing.spice         {missing.spice}
} {
    case corners.assemble.$name [list corners_failure [list ::rhisp::corners::assemble [file join $corner_cases $resistive] \
        [file join $corner_cases $lumped] {rf clk vdd vss}] {*}$words] [list {RHISP INPUT} {*}[lrepeat [llength $words] 1]]
}

# the extraction's own checks
case corners.ext_style.read {::rhisp::corners::ext_style [file join $corner_cases ext_style.ext]} ngspice(hrhc)
case corners.ext_style.none {
    corners_failure {::rhisp::corners::ext_style [file join $corner_cases ext_no_style.ext]} "names no"
} {{RHISP INPUT} 1}
case corners.ext_style.missing {
    corners_failure {::rhisp::corners::ext_style [file join $corner_cases missing.ext]} "stopped early"
} {{RHISP INPUT} 1}
case corners.schematic.sky130 {
    ::rhisp::corners::schematic_devices [file join $root cells sky130 npath4.spice] npath4
} {sky130_fd_pr__nfet_01v8 64 sky130_fd_pr__pfet_01v8 40 sky130_fd_pr__cap_mim_m3_1 72}
case corners.schematic.sg13g2 {
    ::rhisp::corners::schematic_devices [file join $root cells sg13g2 npath4.spice] npath4
} {sg13_lv_nmos 16 cap_cmim 72}
case corners.devices.same {::rhisp::corners::same_devices {a 2 b 1} {b 1 a 2} x} ""
case corners.devices.one_short {
    corners_failure {::rhisp::corners::same_devices {a 2 b 1} {a 1 b 1} x} "holds 1 a, the schematic 2"
} {{RHISP INPUT} 1}
case corners.devices.one_more {
    corners_failure {::rhisp::corners::same_devices {a 2} {a 2 c 1} x} "holds 1 c, the schematic 0"
} {{RHISP INPUT} 1}
case corners.banks {
    ::rhisp::corners::banks [file join $corner_cases resistive.spice] sky130_fd_pr__cap_mim_m3_1 vss
} {a_10_10 1}

# bank wiring must rise with the style's capacitance level, either order given
proc corners_styles {args} {
    set extractions [dict create]
    foreach {style wiring} $args {
        dict set extractions $style [dict create bank_wiring [list $wiring]]
    }
    corners_failure [list ::rhisp::corners::ordered $extractions] "must carry more"
}
case corners.ordered.rising {corners_styles ngspice() 456e-15 ngspice(hrhc) 780e-15 ngspice(lrlc) 322e-15} {no error}
case corners.ordered.rising_other_order {corners_styles ngspice(lrlc) 322e-15 ngspice(hrhc) 780e-15 ngspice() 456e-15} {no error}
case corners.ordered.style_not_applied {corners_styles ngspice() 456e-15 ngspice(hrhc) 456e-15} {{RHISP INPUT} 1}
case corners.ordered.style_not_applied_other_order {corners_styles ngspice(hrhc) 456e-15 ngspice() 456e-15} {{RHISP INPUT} 1}
case corners.ordered.low_above_nominal {corners_styles ngspice(lrlc) 460e-15 ngspice() 456e-15} {{RHISP INPUT} 1}

# deck: the probes as the flat netlist names them, KLU, the corner's models
case corners.deck {
    set corner [lindex [::rhisp::limits::corners [file join $root signoff npath4_sky130.limits.toml]] 1]
    set text [::rhisp::corners::deck sky130 $corner [file join $root benches sky130 response.sp] extracted/ngspice_hrhc/npath4.spice]
    list [regexp -line {^\.ic v\(xdut\.xlo_xmaster_x\)=0$} $text] [regexp -line {^\.options klu$} $text] \
        [regexp -line {^\.temp 125$} $text] [regexp -line {^\.include /.*/extracted/ngspice_hrhc/npath4\.spice$} $text] \
        [regexp -all -line {^\* npath4 response } $text] [regexp {xdut\.xlo\.} $text]
} {1 1 1 1 1 0}
case corners.deck.no_bench {
    corners_failure {::rhisp::corners::deck sky130 {name tt process tt vdd 1.8 temp 27} [file join $corner_cases missing.sp] n.spice} missing.sp
} {{RHISP INPUT} 1}

# rows judged and their verdicts
set corner_rows [::rhisp::corners::rows [file join $root signoff npath4_sky130.limits.toml]]
case corners.rows {set corner_rows} {{loss loss_db {} 3} {bandwidth bw_mhz 14 28} {lo_power lo_power_mw {} 4} {peak peak_offset_pct -1 1}}
proc corners_verdict {row value {listed {}}} {
    global corner_rows
    set entry [lsearch -inline -index 0 $corner_rows $row]
    lrange [::rhisp::corners::judge $value [lindex $entry 2] [lindex $entry 3] $listed] 0 0
}
foreach {name row value state} {
    bandwidth_just_under  bandwidth 13.99  fail
    bandwidth_just_over   bandwidth 14.01  pass
    bandwidth_top_inside  bandwidth 27.99  pass
    bandwidth_top_past    bandwidth 28.01  fail
    loss_inside           loss      2.99   pass
    loss_past             loss      3.01   fail
    power_past            lo_power  4.01   fail
    peak_past_low         peak      -1.01  fail
    bandwidth_nan         bandwidth nan    fail
    power_absent          lo_power  ""     fail
} {
    case corners.judge.$name [list corners_verdict $row $value] $state
}

# a listed miss holds while it misses by no more than listed, within 1 % of its figure
foreach {name value state} {
    same           13.73  listed
    better         13.90  listed
    within_slack   13.63  listed
    past_slack     13.58  stale
    now_holds      14.05  stale
    refused_fit    nan    stale
} {
    case corners.listed.$name [list corners_verdict bandwidth $value {13.73 "measured 13.73 MHz"}] $state
}
case corners.listed.not_built {corners_verdict lo_power "" {none "not built"}} listed
case corners.listed.not_built_measured {corners_verdict lo_power 0.7 {none "not built"}} stale

# two corners, one just under the bandwidth row and one just over, in both
# orders: the one under fails wherever it stands
proc corners_two {first second} {
    global corner_rows
    set results [list]
    foreach {corner bandwidth} [list {*}$first {*}$second] {
        set figures [dict create loss_db 1.5 bw_mhz $bandwidth peak_offset_pct 0.0 lo_power_mw 0.7]
        lappend results [dict create corner $corner style ngspice() figures $figures resistors 1 bank_wiring {1e-13} \
            verdicts [::rhisp::corners::verdicts $corner $figures $corner_rows {}]]
    }
    lassign [::rhisp::corners::table [dict create kit sky130 results $results seconds 1 rows $corner_rows]] text bad
    list $bad [regexp -all -inline -line {^FAIL .*$} $text]
}
case corners.two.under_first {corners_two {ss_hot 13.99} {ff_cold 14.01}} {1 {{FAIL  ss_hot bandwidth = 13.99}}}
case corners.two.under_second {corners_two {ff_cold 14.01} {ss_hot 13.99}} {1 {{FAIL  ss_hot bandwidth = 13.99}}}

# the pending file's items
proc corners_pending {text} {
    set path [file join [scratch] corners_pending]
    spit $path $text
    ::rhisp::corners::listed $path sky130
}
case corners.pending.read {
    corners_pending "project:corner_wiring  tool: something\nproject:corner_wiring:sky130:ss_hot:bandwidth  measured 13.73 MHz, under the row\nproject:corner_wiring:sg13g2:*:lo_power  not built yet\n"
} {ss_hot:bandwidth {13.73 {measured 13.73 MHz, under the row}}}
case corners.pending.no_figure {
    corners_failure {corners_pending "project:corner_wiring:sky130:ss_hot:bandwidth  under the row\n"} "line 1" measured
} {{RHISP INPUT} 1 1}
case corners.pending.garbled_figure {
    corners_failure {corners_pending "project:corner_wiring:sky130:ss_hot:bandwidth  measured 13.7x MHz\n"} 13.7x
} {{RHISP INPUT} 1}
case corners.pending.twice {
    corners_failure {corners_pending "project:corner_wiring:sky130:ss_hot:bandwidth  measured 13.7\nproject:corner_wiring:sky130:ss_hot:bandwidth  measured 13.8\n"} twice
} {{RHISP INPUT} 1}
case corners.pending.missing {
    corners_failure {::rhisp::corners::listed [file join $corner_cases missing] sky130} "no pending"
} {{RHISP INPUT} 1}
case corners.pending.unknown_corner {
    corners_failure {::rhisp::corners::validate {hot:bandwidth {13.7 x}} {{name tt} {name ss_hot}} $corner_rows p} "'hot'"
} {{RHISP INPUT} 1}
case corners.pending.star_and_corner {
    corners_failure {::rhisp::corners::validate {*:lo_power {none x} tt:lo_power {0.9 x}} {{name tt}} $corner_rows p} "both under *"
} {{RHISP INPUT} 1}
case corners.pending.corner_and_star {
    corners_failure {::rhisp::corners::validate {tt:lo_power {0.9 x} *:lo_power {none x}} {{name tt}} $corner_rows p} "both under *"
} {{RHISP INPUT} 1}
case corners.pending.unjudged_row {
    corners_failure {::rhisp::corners::validate {tt:rejection {9 x}} {{name tt}} $corner_rows p} "'rejection'"
} {{RHISP INPUT} 1}

# a garbled tone table fails the run, as the check measures it
case corners.garbled_tones {
    corners_failure {::rhisp::response::measure [file join $corner_cases garbled_response.dat] \
        [file join $root views sky130 npath4.sizing.tcl] ss_hot [file join $root views sky130 devices.tcl]} 0.0O49998
} {{RHISP INPUT} 1}

# the command refuses a missing layout before it runs anything
case corners.no_gds {
    lassign [rhisp corners sky130 --gds [file join [scratch] none.gds] --work [file join [scratch] corners_none]] status lines output
    list $status [string match "*no GDS*" $output]
} {1 1}

# guards of the extraction itself
case corners.resistance.carried {::rhisp::corners::carries_resistance {rf 2 a_1 3} {rf a_1} x} ""
case corners.resistance.bank_without {
    corners_failure {::rhisp::corners::carries_resistance {rf 2 a_1 3} {rf a_1 a_2} x} "a_2 carries no"
} {{RHISP INPUT} 1}

# Magic on the ihp-sg13g2 core: a style it knows, and a misspelt one that it
# would quietly replace by the style it had
set corner_gds_work [file join [scratch] corners_gds]
file mkdir [file join $corner_gds_work build sg13g2]
set corner_gds_status [lindex [run sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" "$3" </dev/null >magic.log 2>&1} sh \
    $corner_gds_work [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
    [file join $root layout sg13g2 npath4.tcl]] 0]
set corner_gds [file join $corner_gds_work build sg13g2 npath4.gds]
case corners.magic.layout {list $corner_gds_status [file isfile $corner_gds]} {0 1}
proc corners_extract {style} {
    global root corner_gds corner_gds_work
    set sizing [::rhisp::sizing::read [file join $root views sg13g2 npath4.sizing.tcl]]
    ::rhisp::corners::extract sg13g2 $corner_gds npath4 $style [file join $corner_gds_work [string map {( _ ) ""} $style]] \
        {rf lo0 lo1 lo2 lo3 vss} [file join $root cells sg13g2 npath4.spice] $sizing 300
}
case corners.magic.lrlc {
    set result [corners_extract ngspice(lrlc)]
    list [dict get $result style] [llength [dict get $result banks]] [expr {[dict get $result resistor_count] > 100}] \
        [file isfile [dict get $result netlist]]
} {ngspice(lrlc) 4 1 1}
case corners.magic.misspelt_style {
    corners_failure {corners_extract ngspice(hrch)} "not ngspice(hrch)"
} {{RHISP INPUT} 1}

# the ss_hot header takes the high passives with the slow devices, not the
# nominal passives of the kit's ss section
case corners.header.ss_hot {
    set corner [lindex [::rhisp::limits::corners [file join $root signoff npath4_sky130.limits.toml]] 1]
    set header [::rhisp::ngspice::header sky130 $corner]
    list [llength [lsearch -all -glob $header *parameters_fet_ss.spice]] [llength [lsearch -all -glob $header *parameters_cap_high.spice]] \
        [llength [lsearch -all -glob $header *res_high__cap_high.spice]] [llength [lsearch -all -glob $header *_nom*]]
} {1 1 1 0}

# devices of an extracted netlist get the parameters that the kit asks for
case corners.assemble.extracted {
    set text [dict get [::rhisp::corners::assemble [file join $corner_cases resistive.spice] \
        [file join $corner_cases lumped.spice] {rf clk vdd vss} {sky130_fd_pr__nfet_01v8 pre_layout=0}] text]
    list [regexp -all -line {nfet_01v8 .* pre_layout=0$} $text] [regexp -all -line {cap_mim_m3_1 .* pre_layout=0$} $text]
} {1 0}
case corners.magic.pre_layout {
    set text [slurp [file join $corner_gds_work ngspice_lrlc npath4.spice]]
    list [regexp -all -line {sg13_lv_nmos .* pre_layout=0$} $text] [regexp -all -line {sg13_lv_nmos} $text]
} {16 16}
case corners.ordered.unknown_style {
    corners_failure {::rhisp::corners::ordered {ngspice(si) {bank_wiring 4e-13}}} "ngspice(si)"
} {{RHISP INPUT} 1}
