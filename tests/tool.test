# bin/rhisp: command line, kit names and sizing files

# exit code and line count of a failing run, and whether the line names WORD
proc refused {word args} {
    lassign [rhisp {*}$args] status lines output
    return [list $status $lines [string match *$word* $output]]
}

case tool.help {lindex [rhisp --help] 0} 0
case tool.nokit {refused nokit netlist nokit} {2 1 1}
case tool.nokit_layout {refused nokit layout nokit} {2 1 1}
case tool.no_command {refused frobnicate frobnicate sky130} {2 1 1}
case tool.no_kit_given {refused kit netlist} {2 1 1}
case tool.missing_sizing {refused no_such netlist sky130 --sizing [file join [scratch] no_such.tcl] --out -} {1 1 1}
case tool.option_without_value {refused --out netlist sky130 --out} {2 1 1}
case tool.start_level {refused start-level phases sky130 --start-level high} {2 1 1}

set out [file join [scratch] out.spice]
foreach {name key value word} {
    garbled_number  finger_w       5..0        finger_w
    odd_units       units_per_path 11          even
    fractional      fingers        2.5         fingers
    not_a_number    unit_w         twenty      unit_w
    nan             unit_l         nan         unit_l
    bad_name        switch_device  {"a b"}     switch_device
    unbalanced      unit_w         \{20        {cannot be read}
    missing_setting rf_dc          {}          rf_dc
    other_kit       kit            nokit       nokit
    other_switch    switch_device  pfet_01v8   pfet_01v8
} {
    case tool.$name {refused $word netlist sky130 --sizing [sizing_with $key $value] --out $out} {1 1 1}
}
case tool.nothing_written {file exists $out} 0

set extra [file join [scratch] sizing_extra.tcl]
spit $extra "$sizing_text\nset finger_wdith 4\n"
foreach {name line word} {
    command    {while 1 {}}            {is not}
    substitute {set fingers [expr 6]}  {is not}
    twice      {set fingers 6}         twice
} {
    set path [file join [scratch] sizing_$name.tcl]
    spit $path "$sizing_text\n$line\n"
    case tool.sizing_$name {refused $word netlist sky130 --sizing $path --out -} {1 1 1}
}

case tool.unknown_setting {refused finger_wdith netlist sky130 --sizing $extra --out -} {1 1 1}

# a setting just past each bound of the reader fails, and the bound itself passes
foreach {key kind low high} $::rhisp::sizing::fields {
    if {$low eq ""} continue
    set step [expr {$kind eq "real" ? 0.001 : $kind eq "even" ? 2 : 1}]
    set below [expr {$low - $step}]
    set above [expr {$high + $step}]
    if {$kind eq "real"} {
        set below [format %.6g $below]
        set above [format %.6g $above]
    }
    case sizing.$key.below {refused lies netlist sky130 --sizing [sizing_with $key $below] --out -} {1 1 1}
    case sizing.$key.above {refused lies netlist sky130 --sizing [sizing_with $key $above] --out -} {1 1 1}
    if {$key ne "paths"} {
        case sizing.$key.at_low {
            lindex [rhisp netlist sky130 --sizing [sizing_with $key $low] --out -] 0
        } 0
    }
}

# a core that the bench drives: no generator keys, and none allowed
set core_text [slurp [file join $root runs sg13g2_core hand.sizing.tcl]]
proc core_sizing {name text} {
    set path [file join [scratch] core_$name.tcl]
    spit $path $text
    return $path
}
case tool.core.reads {lindex [rhisp netlist sg13g2 --sizing [core_sizing plain $core_text] --out -] 0} 0
case tool.core.generator_key {
    refused drive2_wn netlist sg13g2 --sizing [core_sizing extra "$core_text\nset drive2_wn 4.0\n"] --out -
} {1 1 1}
case tool.core.unknown_drive {
    refused clock netlist sg13g2 --sizing [core_sizing drive [string map {{lo             bench} {lo             clock}} $core_text]] --out -
} {1 1 1}
case tool.core.missing_key {
    refused units_per_path netlist sg13g2 --sizing [core_sizing missing [regsub -line {^set units_per_path.*$} $core_text ""]] --out -
} {1 1 1}
case tool.core.generator_needs_keys {
    refused lo_l netlist sky130 --sizing [core_sizing generator [string map {{lo             bench} {lo             generator}} $core_text]] --out -
} {1 1 1}
case tool.core.wrong_kit {refused ihp-sg13g2 netlist sky130 --sizing [core_sizing plain $core_text] --out -} {1 1 1}
