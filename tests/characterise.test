# Characterisation: corners, model header, result lines, devices file, and two small ngspice runs

set cases [file join $root tests cases]
set sizing [::rhisp::search::characterised [::rhisp::search::read [file join $root views sky130 npath4.search.tcl]]]
set signoff_corners [::rhisp::limits::corners [file join $root signoff npath4_sky130.limits.toml]]
set tt [lindex $signoff_corners 0]

# error code and whether the message holds WORD, or "no error"
proc characterise_failure {word script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [lrange [dict get $options -errorcode] 0 1] [string match *$word* $message]
}

proc characterise_near {value want tolerance} {
    expr {abs($value / $want - 1.0) <= $tolerance}
}

# Corners of a limits file

case characterise.limits.signoff {
    lmap corner $signoff_corners {dict get $corner name}
} {tt ss_hot ff_cold}
case characterise.limits.defaults {list [dict get $tt res] [dict get $tt cap]} {nom nom}
case characterise.limits.quoted {
    ::rhisp::limits::corners [file join $cases limits_quoted.toml]
} {{name tt process tt vdd 1.8 temp 27 res nom cap nom} {name ss_hot process ss vdd 1.62 temp 125 res high cap high}}

# a table or key that no step reads is refused, not skipped
case characterise.limits.mixed {
    characterise_failure "line 8: unknown" {::rhisp::limits::corners [file join $cases limits_mixed.toml]}
} {{RHISP INPUT} 1}
foreach {name word} {
    missing_vdd   vdd
    unknown_key   bjt
    vdd_word      high
    temp_garbled  2.7.0
    no_corner     corner
    twice         twice
} {
    case characterise.limits.$name {
        characterise_failure $word {::rhisp::limits::corners [file join $cases limits_$name.toml]}
    } {{RHISP INPUT} 1}
}
case characterise.limits.hbt {
    lmap corner [::rhisp::limits::corners [file join $root signoff npath4_sg13g2.limits.toml]] {
        list [dict get $corner name] [expr {[dict exists $corner hbt] ? [dict get $corner hbt] : "-"}]
    }
} {{tt -} {ss_hot wcs} {ff_cold bcs}}
case characterise.limits.no_file {
    characterise_failure nosuch {::rhisp::limits::corners [file join $cases nosuch.toml]}
} {{RHISP INPUT} 1}

# Model header against the kit's own .lib sections

proc characterise_lib_section {section} {
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list]
    set inside 0
    foreach line [split [slurp [file join $models sky130.lib.spice]] \n] {
        set line [string trim $line]
        if {$line eq ".lib $section"} {
            set inside 1
        } elseif {$line eq ".endl $section"} {
            break
        } elseif {$inside && $line ne "" && [string index $line 0] ne "*"} {
            regsub {^\.include } $line ".include $models/" line
            lappend lines $line
        }
    }
    return $lines
}

foreach {section process res cap} {
    tt tt nom  nom
    ss ss nom  nom
    ff ff nom  nom
    hh tt high high
    ll tt low  low
} {
    case characterise.header.$section {
        set corner [dict create name $section process $process vdd 1.8 temp 27 res $res cap $cap]
        set header [::rhisp::ngspice::header sky130 $corner]
        list [expr {[lrange $header 0 end-3] eq [characterise_lib_section $section]}] [lrange $header end-2 end]
    } {1 {{.option seed=1} {.temp 27} {.param vdd=1.8}}}
}
case characterise.header.unknown_res {
    characterise_failure wcs {::rhisp::ngspice::header sky130 [dict replace $tt res wcs]}
} {{RHISP INPUT} 1}
case characterise.header.no_process {
    characterise_failure {no model file} {::rhisp::ngspice::header sky130 [dict replace $tt process xx]}
} {{RHISP INPUT} 1}

case characterise.gate_points.1v8 {
    set points [::rhisp::characterise::gate_points 1.8]
    list [llength $points] [lrange $points 0 1] [lrange $points end-1 end]
} {37 {0 0.05} {1.75 1.8}}
case characterise.fixed {lmap value {1642.04 962.041 2e-15 -3.0} {::rhisp::characterise::fixed $value}} {1642.0 962.04 2e-15 -3.0}
case characterise.gate_points.1v62 {lrange [::rhisp::characterise::gate_points 1.62] end-1 end} {1.6 1.62}

# Result lines of each deck kind

proc characterise_figures {kind path {corner ""}} {
    global sizing tt
    if {$corner eq ""} {
        set corner $tt
    }
    ::rhisp::characterise::figures sky130 $kind tt/$kind $path $corner $sizing
}

case characterise.results.nfet {
    set nfet [characterise_figures nfet [file join $cases characterise_nfet.txt]]
    list [format %.5g [dict get $nfet ron_w]] [format %.5g [dict get $nfet c_junction_w]] \
        [format %.5g [dict get $nfet c_gate_w]] [llength [dict get $nfet conductance_w]]
} {962.04 6.3092e-16 1.1353e-15 74}
case characterise.results.pfet_on_end {
    set pfet [characterise_figures pfet [file join $cases characterise_pfet.txt]]
    characterise_near [dict get $pfet ron_w] [expr {1.0 / [lindex [dict get $pfet conductance_w] 1]}] 1e-12
} 1
case characterise.results.inverter {
    set inverter [characterise_figures inverter [file join $cases characterise_inverter.txt]]
    lmap key {delay_fo4 edge_fo4 energy_w} {format %.5g [dict get $inverter $key]}
} {6.9753e-11 6.8036e-11 5.7934e-14}
case characterise.results.mim {
    set mim [characterise_figures mim [file join $cases characterise_mim.txt]]
    lmap key {c_area c_perimeter c_fixed} {format %.4g [dict get $mim $key]}
} {2e-15 1.5e-16 4.5e-17}

foreach {name kind} {
    nfet_missing      nfet
    nfet_garbled      nfet
    nfet_nan          nfet
    nfet_extra        nfet
    pfet_missing      pfet
    pfet_garbled      pfet
    inverter_missing  inverter
    inverter_garbled  inverter
    mim_missing       mim
    mim_garbled       mim
} {
    case characterise.results.$name {
        characterise_failure tt/$kind: {characterise_figures $kind [file join $cases characterise_$name.txt]}
    } {{RHISP RUN} 1}
}
case characterise.results.no_file {
    characterise_failure tt/nfet: {characterise_figures nfet [file join $cases nosuch.txt]}
} {{RHISP RUN} 1}

# a results file with one line changed
proc characterise_results_with {name pattern script} {
    global cases
    set lines [list]
    foreach line [split [string trim [slurp [file join $cases characterise_$name.txt]]] \n] {
        if {[string match $pattern $line]} {
            set line [apply [list line $script] $line]
        }
        lappend lines $line
    }
    set path [file join [scratch] results_$name.txt]
    spit $path [join $lines \n]\n
    return $path
}

# the terminals' conductance at the on end, and the MIM fit at its check size,
# just inside and just past their 0.1 % limits
foreach {kind pattern index} {nfet {conductance 1.8 *} 3 pfet {conductance 0 *} 3 mim {capacitance 20 20 *} 3} {
    foreach {name scale want} {inside 1.0009 {no error} past 1.0011 {{RHISP RUN} 1}} {
        case characterise.results.$kind\_limit_$name {
            set path [characterise_results_with $kind $pattern "lreplace \$line $index $index \[expr {\[lindex \$line $index\] * $scale}\]"]
            characterise_failure tt/$kind: {characterise_figures $kind $path}
        } $want
    }
}
case characterise.results.negative_junction {
    characterise_failure junction {characterise_figures nfet [characterise_results_with nfet {junction *} {string map {" " " -"} $line}]}
} {{RHISP RUN} 1}

# Devices file

set devices_path [file join $root views sky130 devices.tcl]
set devices_text [slurp $devices_path]

# The devices file with one value of a corner replaced, or the pair dropped when
# VALUE is empty.  DEVICE is "" for the corner's own line; KEY may be a gate voltage.
proc characterise_devices_with {corner device key value {text ""}} {
    global devices_text
    if {$text eq ""} {
        set text $devices_text
    }
    lassign $device device block
    set out [list]
    set inside 0
    set within [expr {$device eq ""}]
    set found [expr {$block eq ""}]
    set done 0
    foreach line [split $text \n] {
        if {$done} {
        } elseif {[regexp "^set $corner \\\{" $line]} {
            set inside 1
        } elseif {$inside && !$within && [regexp "^\\s+$device \\\{" $line]} {
            set within 1
        } elseif {$inside && $within && !$found} {
            set found [regexp "^\\s+$block \\\{" $line]
        } elseif {$inside && $within && ![regexp {^\s*#} $line] && [string is list $line] && [llength $line] % 2 == 0} {
            foreach index [lsearch -all -exact $line $key] {
                if {$index % 2 == 0} {
                    regexp {^\s*} $line indent
                    if {$value eq ""} {
                        set line [lreplace $line $index $index+1]
                    } else {
                        set line [lreplace $line $index+1 $index+1 $value]
                    }
                    set line $indent[join $line]
                    set done 1
                    break
                }
            }
            if {$done && [string trim $line] eq ""} {
                continue
            }
        }
        lappend out $line
    }
    if {!$done} {
        error "no $key in $corner $device"
    }
    set path [file join [scratch] devices_[incr ::devices_count].tcl]
    spit $path [join $out \n]
    return $path
}

proc characterise_devices {path} {
    ::rhisp::devices::read $path
}

case characterise.devices.committed {
    set devices [characterise_devices $devices_path]
    list [dict keys $devices] [dict keys [dict get $devices tt]]
} {{tt ss_hot ff_cold} {process vdd temp res cap nfet_01v8 pfet_01v8 inverter mim_m3_1}}
case characterise.devices.first_line {
    lindex [split $devices_text \n] 0
} "# written by rhisp characterise sky130 from the kit's models with ngspice, do not edit"

set tt_nfet [dict get [characterise_devices $devices_path] tt nfet_01v8 conductance_w]
set tt_pfet [dict get [characterise_devices $devices_path] tt pfet_01v8 conductance_w]
set at [dict create {*}$tt_nfet]
set pfet_at [dict create {*}$tt_pfet]

foreach {name word script} {
    missing_figure   c_gate_w       {characterise_devices_with tt nfet_01v8 c_gate_w ""}
    garbled_number   6.3O92e-16     {characterise_devices_with tt nfet_01v8 c_junction_w 6.3O92e-16}
    nan              nan            {characterise_devices_with ss_hot inverter delay_fo4 nan}
    nfet_falls       falls          {characterise_devices_with tt nfet_01v8 1.000 [expr {[dict get $at 0.950] / 2}]}
    pfet_rises       rises          {characterise_devices_with tt pfet_01v8 1.000 [expr {[dict get $pfet_at 0.950] * 2}]}
    zero_conductance positive       {characterise_devices_with tt nfet_01v8 0.000 0}
    tied_short       capacitance_w  {characterise_devices_with tt "nfet_01v8 capacitance_w" 0.500 ""}
    tied_garbled     {not '1.2e-15x'} {characterise_devices_with tt "nfet_01v8 capacitance_w" 0.500 1.2e-15x}
    ron_off          ron_w          {characterise_devices_with tt nfet_01v8 ron_w 970}
    short_sweep      supply         {characterise_devices_with tt nfet_01v8 1.800 ""}
    unknown_entry    frequency      {characterise_devices_with tt mim_m3_1 c_fixed "[dict get [characterise_devices $devices_path] tt mim_m3_1 c_fixed] frequency 1"}
    nokit            nokit          {characterise_devices_with tt "" process tt [string map {"set kit sky130A" "set kit nokit"} $devices_text]}
} {
    case characterise.devices.$name {
        set path [eval $script]
        characterise_failure $word {characterise_devices $path}
    } {{RHISP INPUT} 1}
}

# a level stretch at the off end, where the models clamp, is not a fall
case characterise.devices.flat_off_end {
    dict size [characterise_devices [characterise_devices_with tt nfet_01v8 0.050 [dict get $at 0.000]]]
} 3

case characterise.devices.missing_corner {
    set text [string range $devices_text 0 [string first "\nset ff_cold \{" $devices_text]]
    spit [file join [scratch] devices_no_ff_cold.tcl] $text
    characterise_failure ff_cold {characterise_devices [file join [scratch] devices_no_ff_cold.tcl]}
} {{RHISP INPUT} 1}
case characterise.devices.unlisted_corner {
    spit [file join [scratch] devices_unlisted.tcl] [string map {"set corners {tt ss_hot ff_cold}" "set corners {tt ss_hot}"} $devices_text]
    characterise_failure ff_cold {characterise_devices [file join [scratch] devices_unlisted.tcl]}
} {{RHISP INPUT} 1}
case characterise.devices.not_data {
    spit [file join [scratch] devices_exec.tcl] [string map {"set rf_dc 0.3" "set rf_dc \[exec true\]"} $devices_text]
    characterise_failure {not 'set} {characterise_devices [file join [scratch] devices_exec.tcl]}
} {{RHISP INPUT} 1}
case characterise.devices.no_file {
    characterise_failure {no such} {characterise_devices [file join [scratch] nosuch.tcl]}
} {{RHISP INPUT} 1}

# every range, just past each end, and at the end where no other check is tied to the value
foreach {key range} $::rhisp::devices::ranges {
    lassign $range low high
    set device [expr {$key in {vdd temp} ? "" :
        $key in {l w ron_w c_gate_w c_junction_w conductance} ? "nfet_01v8" :
        $key eq "capacitance" ? "nfet_01v8 capacitance_w" :
        $key in {wn wp delay_fo4 edge_fo4 energy_w} ? "inverter" : "mim_m3_1"}]
    set entry [string map {conductance 1.800 capacitance 1.800} $key]
    foreach {side limit} [list low $low high $high] {
        set step [expr {$limit == 0 ? 1e-30 : abs($limit) * 1e-3}]
        set past [format %.6g [expr {$side eq "low" ? $limit - $step : $limit + $step}]]
        case characterise.devices.range.$key.$side\_past {
            characterise_failure "lies outside" {characterise_devices [characterise_devices_with tt $device $entry $past]}
        } {{RHISP INPUT} 1}
        if {$key ni {vdd ron_w conductance}} {
            case characterise.devices.range.$key.$side {
                dict size [characterise_devices [characterise_devices_with tt $device $entry $limit]]
            } 3
        }
    }
}

# the committed file is what the models give on this machine, byte for byte
case characterise.committed {
    set characterised [::rhisp::search::characterised [::rhisp::search::read [file join $root views sky130 npath4.search.tcl]]]
    set fresh [::rhisp::characterise::emit sky130 $characterised views/sky130/npath4.search.tcl \
        [file join $root signoff npath4_sky130.limits.toml] signoff/npath4_sky130.limits.toml 3 \
        [file join [scratch] characterise_full]]
    expr {$fresh eq $devices_text}
} 1

# Command line

case characterise.nokit {
    lassign [rhisp characterise nokit] status lines output
    list $status $lines [string match *nokit* $output]
} {2 1 1}
case characterise.jobs_zero {
    lassign [rhisp characterise sky130 --jobs 0 --out [file join [scratch] devices_jobs.tcl]] status lines output
    list $status $lines [string match *--jobs* $output]
} {2 1 1}
case characterise.no_limits {
    lassign [rhisp characterise sky130 --limits [file join [scratch] nosuch.toml] --out -] status lines output
    list $status $lines [string match *nosuch.toml* $output]
} {1 1 1}
case characterise.help {string match "*characterise KIT*--jobs N*" [lindex [rhisp --help] 2]} 1

# Runs side by side, every exit checked

set characterise_work [file join [scratch] characterise]
case characterise.run.side_by_side {
    set folders [list]
    foreach index {0 1 2} {
        set folder [file join $characterise_work jobs deck$index]
        ::rhisp::ngspice::prepare $folder "* deck $index\nr1 a 0 $index.5k\nv1 a 0 1\n.control\nset num_threads=1\nop\nlet current = i(v1)\necho \"current \$&current\" >> results.txt\n.endc\n.end\n"
        lappend folders $folder
    }
    ::rhisp::ngspice::simulate $folders 2
    lmap folder $folders {
        format %.6g [::rhisp::characterise::read_results deck [file join $folder results.txt] {{current ?}}]
    }
} {-0.002 -0.000666667 -0.0004}
case characterise.run.failed {
    set good [file join $characterise_work good nfet]
    set broken [file join $characterise_work broken nfet]
    ::rhisp::ngspice::prepare $good "* good\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    ::rhisp::ngspice::prepare $broken "* broken\nx1 a b no_such_cell\n.control\nop\n.endc\n.end\n"
    characterise_failure broken/nfet {::rhisp::ngspice::simulate [list $good $broken] 2}
} {{RHISP RUN} 1}
case characterise.run.spiceinit {
    string trim [slurp [file join $characterise_work good nfet .spiceinit]]
} "set ngbehavior=hsa\nset ng_nomodcheck"

# The init lines against the kit's own file: every line of it that is no
# comment, in its order, with the paths written out, and ng_nomodcheck as
# the sign-off sets it
proc characterise_kit_init {kit} {
    set pdk [::rhisp::kits::get $kit pdk]
    set name [expr {$kit eq "sky130" ? "spinit" : ".spiceinit"}]
    set lines [list]
    foreach line [split [slurp [file join $::env(PDK_ROOT) $pdk libs.tech ngspice $name]] \n] {
        if {[regexp {^\s*(\*|$)} $line]} continue
        lappend lines [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $pdk] [string trim $line]]
    }
    return $lines
}
foreach kit {sky130 sg13g2} {
    case characterise.init.$kit.kit_lines {
        set lines [::rhisp::ngspice::init_lines $kit]
        list [expr {[lrange $lines 0 end-[expr {$kit eq "sg13g2"}]] eq [characterise_kit_init $kit]}] \
            [lsearch -all $lines {set ng_nomodcheck}] [llength $lines]
    } [expr {$kit eq "sky130" ? {1 1 2} : {1 6 7}}]
}
case characterise.init.no_pdk_root {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
    set result [characterise_failure PDK_ROOT {::rhisp::ngspice::init_lines sky130}]
    set ::env(PDK_ROOT) $saved
    set result
} {{RHISP INPUT} 1}

# Real runs at tt: the nfet deck against the AC impedance of the same finger,
# and the MIM fit against plain AC runs of single units

set plain ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n.temp 27\n"
set finger "sky130_fd_pr__nfet_01v8 l=0.15 w=5.0 [::rhisp::characterise::diffusion 5.0 shared]"
set impedance "* nfet finger conductance by AC impedance\n$plain"
foreach gate {1.2 1.8} {
    append impedance "vgate$gate g$gate 0 $gate\nvdrain$gate d$gate 0 dc 0.3 ac 1\nvsource$gate s$gate 0 0.3\n"
    append impedance "x$gate d$gate g$gate s$gate 0 $finger\n"
}
append impedance ".control\nset num_threads=1\nac lin 1 1k 1k\n"
foreach gate {1.2 1.8} {
    append impedance "let g = real(i(vsource$gate)) / 5.0\necho \"conductance $gate \$&g\" >> results.txt\n"
}
append impedance ".endc\n.end\n"

set units "* MIM units by plain AC\n$plain"
foreach {w l} {20 20 25 15} {
    append units "v$w\_$l t$w\_$l 0 dc 0 ac 1\nx$w\_$l t$w\_$l 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
}
append units ".control\nset num_threads=1\nac lin 1 400meg 400meg\n"
foreach {w l} {20 20 25 15} {
    append units "let c = -imag(i(v$w\_$l)) / (2 * pi * 400e6)\necho \"capacitance $w $l \$&c\" >> results.txt\n"
}
append units ".endc\n.end\n"

set folders [dict create \
    nfet [file join $characterise_work tt nfet_01v8] mim [file join $characterise_work tt mim_m3_1] \
    impedance [file join $characterise_work tt impedance] units [file join $characterise_work tt units]]
::rhisp::ngspice::prepare [dict get $folders nfet] [::rhisp::characterise::deck nfet sky130 $tt $sizing]
::rhisp::ngspice::prepare [dict get $folders mim] [::rhisp::characterise::deck mim sky130 $tt $sizing]
::rhisp::ngspice::prepare [dict get $folders impedance] $impedance
::rhisp::ngspice::prepare [dict get $folders units] $units
::rhisp::ngspice::simulate [dict values $folders] 3

case characterise.real.nfet_ac {
    set nfet [characterise_figures nfet [file join [dict get $folders nfet] results.txt]]
    set curve [dict create {*}[dict get $nfet conductance_w]]
    lassign [::rhisp::characterise::read_results impedance [file join [dict get $folders impedance] results.txt] \
        {{conductance 1.2 ?} {conductance 1.8 ?}}] mid on
    list [characterise_near [dict get $curve 1.2] $mid 0.01] [characterise_near [dict get $curve 1.8] $on 0.01] \
        [characterise_near [dict get $nfet ron_w] [expr {1.0 / $on}] 0.01]
} {1 1 1}
case characterise.real.mim_units {
    set mim [characterise_figures mim [file join [dict get $folders mim] results.txt]]
    set plain_units [::rhisp::characterise::read_results units [file join [dict get $folders units] results.txt] \
        {{capacitance 20 20 ?} {capacitance 25 15 ?}}]
    lmap {w l} {20 20 25 15} value $plain_units {
        characterise_near [expr {[dict get $mim c_area] * $w * $l + [dict get $mim c_perimeter] * 2 * ($w + $l) + [dict get $mim c_fixed]}] $value 0.001
    }
} {1 1}

# ihp-sg13g2

set sg13g2_limits [file join $root signoff npath4_sg13g2.limits.toml]
set sg13g2_corners [::rhisp::limits::corners $sg13g2_limits]
set sg13g2_tt [lindex $sg13g2_corners 0]
set sg13g2_sizing [::rhisp::search::characterised [::rhisp::search::read [file join $root views sg13g2 npath4.search.tcl]]]
set sg13g2_models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set sg13g2_devices_path [file join $root views sg13g2 devices.tcl]
set sg13g2_devices_text [slurp $sg13g2_devices_path]

# Model header against the lines that the sign-off writes

foreach {name mos level} {tt tt typ ss_hot ss wcs ff_cold ff bcs} {
    case characterise.sg13g2.header.$name {
        set corner [lindex $sg13g2_corners [lsearch [lmap corner $sg13g2_corners {dict get $corner name}] $name]]
        set want [list]
        foreach line [list \
            ".lib <m>/cornerMOSlv.lib mos_$mos" ".lib <m>/cornerMOShv.lib mos_$mos" \
            ".lib <m>/cornerRES.lib res_$level" ".lib <m>/cornerCAP.lib cap_$level" \
            ".lib <m>/cornerHBT.lib hbt_$level" ".lib <m>/cornerDIO.lib dio_$mos" \
            ".include <m>/sg13g2_bondpad.lib" ".option seed=1" \
            ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"] {
            lappend want [string map [list <m> $sg13g2_models] $line]
        }
        expr {[::rhisp::ngspice::header sg13g2 $corner] eq $want}
    } 1
}
case characterise.sg13g2.header.sample {
    set want [list]
    foreach line {
        {.lib <m>/cornerMOSlv.lib mos_tt_mismatch} {.lib <m>/cornerMOShv.lib mos_tt_mismatch}
        {.lib <m>/cornerRES.lib res_typ_mismatch} {.lib <m>/cornerCAP.lib cap_typ_mismatch}
        {.lib <m>/cornerHBT.lib hbt_typ_mismatch} {.lib <m>/cornerDIO.lib dio_tt}
        {.include <m>/sg13g2_bondpad.lib} {.option seed=7} {.temp 27} {.param vdd=1.2}
    } {
        lappend want [string map [list <m> $sg13g2_models] $line]
    }
    expr {[::rhisp::ngspice::header sg13g2 $sg13g2_tt 7] eq $want}
} 1

# every section that a header names is a section of its file
case characterise.sg13g2.header.sections {
    set missing [list]
    foreach header [list {*}[lmap corner $sg13g2_corners {::rhisp::ngspice::header sg13g2 $corner}] \
        [::rhisp::ngspice::header sg13g2 [lindex $sg13g2_corners 1] 3]] {
        foreach line $header {
            if {[regexp {^\.lib (\S+) (\S+)$} $line -> path section]
                && ![regexp -nocase -line "^\\.lib\\s+$section\\s*$" [slurp $path]]} {
                lappend missing $section
            }
        }
    }
    set missing
} {}
case characterise.sg13g2.header.unknown_hbt {
    characterise_failure hbt {::rhisp::ngspice::header sg13g2 [dict replace $sg13g2_tt hbt high]}
} {{RHISP INPUT} 1}
case characterise.sg13g2.header.nokit {
    characterise_failure nokit {::rhisp::ngspice::header nokit $sg13g2_tt}
} {{RHISP USAGE} 1}

# Decks in the kit's units.  A shared diffusion is contact plus two
# contact-to-gate spaces long, 0.16 + 2 x 0.11 = 0.38 um, half of it to each
# finger; an end one adds the 0.07 um diffusion end to one space, 0.34 um.

proc characterise_deck_lines {kind kit corner sizing pattern} {
    lsearch -all -inline -glob [split [::rhisp::characterise::deck $kind $kit $corner $sizing] \n] $pattern
}

case characterise.sg13g2.units.finger {
    characterise_deck_lines nfet sg13g2 $sg13g2_tt $sg13g2_sizing {xfinger *}
} {{xfinger drain gate source body sg13_lv_nmos l=0.13u w=5.0u ad=1p as=1p pd=5.4u ps=5.4u}}
case characterise.sg13g2.units.inverter {
    characterise_deck_lines inverter sg13g2 $sg13g2_tt $sg13g2_sizing {x[np] *}
} {{xn out in vss vss sg13_lv_nmos l=0.13u w=1.0u ad=0.36p as=0.36p pd=2.72u ps=2.72u} {xp out in vdd vdd sg13_lv_pmos l=0.13u w=2.0u ad=0.72p as=0.72p pd=4.72u ps=4.72u}}
case characterise.sg13g2.units.mim {
    characterise_deck_lines mim sg13g2 $sg13g2_tt $sg13g2_sizing {xmim*}
} {{xmim0 top0 0 cap_cmim w=2u l=2u} {xmim1 top1 0 cap_cmim w=10u l=10u} {xmim2 top2 0 cap_cmim w=10u l=2u} {xmim3 top3 0 cap_cmim w=20u l=20u}}

# every size word of every deck: metres on ihp-sg13g2, bare um on sky130A
proc characterise_size_words {kit corner sizing} {
    set words [dict create bare 0 metres 0 other 0]
    foreach kind {nfet pfet inverter mim} {
        foreach line [characterise_deck_lines $kind $kit $corner $sizing x*] {
            foreach word $line {
                if {![regexp {^(l|w|ad|as|pd|ps)=(.*)$} $word -> key value]} {
                    continue
                }
                set suffix [expr {$key in {ad as} ? "p" : "u"}]
                if {[::rhisp::numeric::number? $value]} {
                    dict incr words bare
                } elseif {[string index $value end] eq $suffix && [::rhisp::numeric::number? [string range $value 0 end-1]]} {
                    dict incr words metres
                } else {
                    dict incr words other
                }
            }
        }
    }
    return $words
}
case characterise.sg13g2.units.every_word {
    characterise_size_words sg13g2 $sg13g2_tt $sg13g2_sizing
} {bare 0 metres 80 other 0}
case characterise.sky130.units.every_word {
    characterise_size_words sky130 $tt $sizing
} {bare 80 metres 0 other 0}
case characterise.sg13g2.units.spiceinit {
    set folder [file join [scratch] characterise_sg13g2_spiceinit]
    ::rhisp::ngspice::prepare $folder [::rhisp::characterise::deck mim sg13g2 $sg13g2_tt $sg13g2_sizing] sg13g2
    set lines [lsearch -all -inline -glob [split [string trim [slurp [file join $folder .spiceinit]]] \n] osdi*]
    list [llength $lines] [lmap line $lines {file isfile [string trim [lindex $line 1] ']}] [lsearch -all -inline -glob $lines *psp103.osdi*]
} [list 4 {1 1 1 1} [list "osdi  '[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]'"]]
case characterise.sg13g2.deck_title {
    lindex [split [::rhisp::characterise::deck nfet sg13g2 [lindex $sg13g2_corners 1] $sg13g2_sizing] \n] 0
} {* sg13_lv_nmos at ss_hot (ss, 1.08 V, 125 C, res wcs, cap wcs, hbt wcs): written by rhisp characterise sg13g2, do not edit}
# the sizes of the MIM fit against SG13G2 Layout Rules, section 6.11 MIM:
# width at least 1.14 um (MIM.a), area from 1.30 to 5625 um2 (MIM.f, MIM.g)
case characterise.sg13g2.mim_sizes_allowed {
    lmap {w l} [::rhisp::characterise::mim_sizes sg13g2] {
        expr {min($w, $l) >= 1.14 && $w * $l >= 1.30 && $w * $l <= 5625.0}
    }
} {1 1 1 1}
foreach {name script} {
    deck      {::rhisp::characterise::deck nfet nokit $sg13g2_tt $sg13g2_sizing}
    units     {::rhisp::characterise::units nokit}
    inverter  {::rhisp::characterise::inverter_size nokit wn}
    mim_sizes {::rhisp::characterise::mim_sizes nokit}
    diffusion {::rhisp::characterise::diffusion 5.0 shared nokit}
} {
    case characterise.sg13g2.nokit.$name {characterise_failure nokit $script} \
        [expr {$name in {deck units} ? {{RHISP USAGE} 1} : {{RHISP INPUT} 1}}]
}

# a results file of the 1.8 V sweep is not the 1.2 V one
case characterise.sg13g2.results.wrong_sweep {
    characterise_failure {conductance 1.2} {
        ::rhisp::characterise::figures sg13g2 nfet tt/sg13_lv_nmos [file join $cases characterise_nfet.txt] $sg13g2_tt $sg13g2_sizing
    }
} {{RHISP RUN} 1}

# The sizing that characterisation draws from the search file

case characterise.sg13g2.search {
    lmap key {kit switch_device switch_l rf_dc finger_w} {dict get $sg13g2_sizing $key}
} {ihp-sg13g2 sg13_lv_nmos 0.13 0.2 5.0}

# The devices file

case characterise.sg13g2.devices.committed {
    set devices [characterise_devices $sg13g2_devices_path]
    list [dict keys $devices] [dict keys [dict get $devices tt]] [dict get $devices ss_hot hbt]
} {{tt ss_hot ff_cold} {process vdd temp res cap sg13_lv_nmos sg13_lv_pmos inverter cap_cmim} wcs}
case characterise.sg13g2.devices.first_line {
    lindex [split $sg13g2_devices_text \n] 0
} "# written by rhisp characterise sg13g2 from the kit's models with ngspice, do not edit"
case characterise.sg13g2.devices.garbled_hbt {
    characterise_failure w+cs {characterise_devices [characterise_devices_with ss_hot "" hbt w+cs $sg13g2_devices_text]}
} {{RHISP INPUT} 1}
case characterise.sg13g2.devices.unknown_level {
    characterise_failure dio {characterise_devices [characterise_devices_with ss_hot "" hbt "wcs dio ss" $sg13g2_devices_text]}
} {{RHISP INPUT} 1}

# the switch threshold, 1 % of the on conductance, at every corner
case characterise.sg13g2.threshold {
    set devices [characterise_devices $sg13g2_devices_path]
    lmap corner {tt ss_hot ff_cold} {format %.2f [::rhisp::phases::threshold $devices $corner]}
} {0.61 0.58 0.61}

# The SG13G2 Process Specification (Rev. 1.2), section 2.12 MIM Capacitor,
# gives a specific area capacitance CMIMA of 1.35, 1.5 and 1.65 fF/um2 (min,
# target, max) and a perimeter capacitance CMIMP of 40 aF/um.  The fit's area
# term must read the target at tt and the ends at the capacitance corners,
# and its perimeter term the CMIMP, each within 2 %.
foreach {corner area} {tt 1.5e-15 ss_hot 1.65e-15 ff_cold 1.35e-15} {
    case characterise.sg13g2.mim_density.$corner {
        set mim [dict get [characterise_devices $sg13g2_devices_path] $corner cap_cmim]
        list [characterise_near [dict get $mim c_area] $area 0.02] [characterise_near [dict get $mim c_perimeter] 40e-18 0.02]
    } {1 1}
}

# the committed file is what the models give on this machine, byte for byte
case characterise.sg13g2.committed {
    set fresh [::rhisp::characterise::emit sg13g2 $sg13g2_sizing views/sg13g2/npath4.search.tcl \
        $sg13g2_limits signoff/npath4_sg13g2.limits.toml 3 [file join [scratch] characterise_sg13g2]]
    expr {$fresh eq $sg13g2_devices_text}
} 1

# Hand readings of the tt finger in a plain deck of its own: R = 1 mV / I at
# the supply and at 0.6 V near the threshold, C_gate as the AC gate
# capacitance from 0 V to the supply integrated over the supply, and
# C_junction as the charge of a 10 mV step at the source of an off finger
set hand_folder [file join [scratch] characterise_sg13g2_hand]
set hand_finger "sg13_lv_nmos l=0.13u w=5u ad=1p as=1p pd=5.4u ps=5.4u"
set hand_levels {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
::rhisp::ngspice::prepare $hand_folder "* hand readings of an sg13_lv_nmos finger at tt
.lib [file join $sg13g2_models cornerMOSlv.lib] mos_tt
.temp 27
vd_mid d_mid 0 0.201
vs_mid s_mid 0 0.2
vg_mid g_mid 0 0.6
xmid d_mid g_mid s_mid 0 $hand_finger
vd_on d_on 0 0.201
vs_on s_on 0 0.2
vg_on g_on 0 1.2
xon d_on g_on s_on 0 $hand_finger
vside side 0 0.2
vgate gate 0 dc 0 ac 1
xgate side gate side 0 $hand_finger
vstep step 0 pwl(0 0.195 1n 0.195 2n 0.205 4n 0.205)
vd_off d_off 0 0.2
xoff d_off 0 step 0 $hand_finger
.control
set num_threads=1
op
let r_mid = 1m / i(vs_mid)
let r_on = 1m / i(vs_on)
echo \"resistance 0.6 \$&r_mid\" >> results.txt
echo \"resistance 1.2 \$&r_on\" >> results.txt
foreach level $hand_levels
  alter vgate dc = \$level
  ac lin 1 10meg 10meg
  let c = -imag(i(vgate)) / (2 * pi * 10e6)
  echo \"gate \$level \$&c\" >> results.txt
end
tran 1p 4n
meas tran charge integ i(vstep) from=0 to=4n
let c = -charge / 10m
echo \"junction \$&c\" >> results.txt
.endc
.end
" sg13g2
::rhisp::ngspice::simulate [list $hand_folder] 1
set hand [::rhisp::characterise::read_results hand [file join $hand_folder results.txt] \
    [list {resistance 0.6 ?} {resistance 1.2 ?} {*}[lmap level $hand_levels {list gate $level ?}] {junction ?}]]
set hand_tt [dict get [characterise_devices $sg13g2_devices_path] tt sg13_lv_nmos]

case characterise.sg13g2.hand.ron_w {
    characterise_near [dict get $hand_tt ron_w] [expr {[lindex $hand 1] * 5.0}] 0.01
} 1
case characterise.sg13g2.hand.conductance_mid {
    characterise_near [dict get [dict create {*}[dict get $hand_tt conductance_w]] 0.600] [expr {1.0 / ([lindex $hand 0] * 5.0)}] 0.01
} 1
case characterise.sg13g2.hand.c_gate_w {
    set gates [lrange $hand 2 end-1]
    set integral [expr {0.1 * ([::tcl::mathop::+ {*}$gates] - ([lindex $gates 0] + [lindex $gates end]) / 2.0)}]
    characterise_near [dict get $hand_tt c_gate_w] [expr {$integral / 1.2 / 5.0}] 0.02
} 1
case characterise.sg13g2.hand.c_junction_w {
    characterise_near [dict get $hand_tt c_junction_w] [expr {[lindex $hand end] / 5.0}] 0.01
} 1
