# Limits files: the locked files, the forms the reader takes and the ones it refuses

set cases [file join $root tests cases]

# error code, and whether the message holds each word, or "no error"
proc limits_failure {script args} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [lrange [dict get $options -errorcode] 0 1] {*}[lmap word $args {string match *$word* $message}]
}

# locked files
foreach kit {sky130 sg13g2} {
    set path [file join $root signoff npath4_$kit.limits.toml]
    case limits.$kit.tables {
        list [llength [::rhisp::limits::corners $path]] [llength [::rhisp::limits::rows $path]] \
            [::rhisp::limits::operating_point $path]
    } {3 17 {f_lo_hz 400e6 source_ohm 500 rejection_offset_hz 40e6 paths 4}}
}
case limits.sky130.out_of_reach {
    lmap row [::rhisp::limits::rows [file join $root signoff npath4_sky130.limits.toml]] {
        if {![dict exists $row out_of_reach]} continue
        list [dict get $row name] [llength [dict get $row out_of_reach]]
    }
} {{rejection 3} {rejection_mc 3}}

# forms taken
case limits.vars.read {
    ::rhisp::limits::vars [file join $cases limits_vars.toml]
} {f_lo_hz 400e6 source_ohm 500 rejection_offset_hz 40e6 paths 4}
case limits.out_of_reach.array {
    dict get [lindex [::rhisp::limits::rows [file join $cases limits_vars.toml]] 0] out_of_reach
} {runs/a.txt {runs/b c.txt} runs/d.txt}
case limits.f_lo.same {
    dict get [::rhisp::limits::operating_point [file join $cases limits_f_lo_same.toml]] f_lo_hz
} 4.0e8

# forms refused, each with its line
foreach {name script words} {
    unknown_table     corners                 {{line 17} bench}
    vars_unknown_key  vars                    {{line 22} window_ns}
    vars_missing      vars                    {{line 17} source_ohm}
    vars_garbled      vars                    {{line 17} {five hundred}}
    vars_array        vars                    {{line 17} {[vars]}}
    corner_table      corners                 {{line 5} {[[corner]]}}
    vars_twice        vars                    {{line 23} second}
    reach_string      rows                    {{line 11} {array of strings}}
    reach_garbled     rows                    {{line 15} array}
    reach_empty       rows                    {{line 15} array}
    top_key           corners                 {{line 4} f_lo}
    row_key           rows                    {{line 15} statistic}
    no_vars           operating_point         {{[vars]}}
    f_lo_past         operating_point         {f_lo_hz 400.0001e6}
    source_other      operating_point         {source_ohm 200}
    offset_other      operating_point         {rejection_offset_hz 20e6}
    paths_eight       operating_point         {paths 8}
    paths_part        vars                    {paths 4.5}
    source_negative   vars                    {source_ohm -500}
} {
    case limits.refused.$name [list limits_failure [list ::rhisp::limits::$script [file join $cases limits_$name.toml]] {*}$words] \
        [list {RHISP INPUT} {*}[lrepeat [llength $words] 1]]
}

# the reader refuses an other operating point before a command writes anything
case limits.size.refused {
    set out [file join [scratch] limits_size.tcl]
    lassign [rhisp size sky130 --limits [file join $cases limits_paths_eight.toml] --out $out] status lines output
    list $status [string match "*paths is 8*" $output] [file exists $out]
} {1 1 0}
