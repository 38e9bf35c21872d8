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
case characterise.limits.mixed {
    ::rhisp::limits::corners [file join $cases limits_mixed.toml]
} {{name tt process tt vdd 1.8 temp 27 res nom cap nom} {name ss_hot process ss vdd 1.62 temp 125 res high cap high}}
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
    ::rhisp::characterise::figures $kind tt/$kind $path $corner $sizing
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
        [file join $root signoff npath4_sky130.limits.toml] signoff/npath4_sky130.limits.toml 4 \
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
} {set ngbehavior=hsa}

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
::rhisp::ngspice::simulate [dict values $folders] 4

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
