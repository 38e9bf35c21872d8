# Layout checks of our own on ihp-sg13g2: Magic's DRC and the kit's KLayout LVS

set checks_cases [file join $root tests cases]
set checks_magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc checks_folder {name} {
    set folder [file join [scratch] checks $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run a layout script from folder, as the Makefile runs one from the root,
# and return the GDS that it writes there
proc checks_draw {folder script gds} {
    global checks_magicrc
    lassign [run sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" </dev/null} sh \
        $folder $checks_magicrc $script] status output
    if {$status != 0 || ![file isfile [file join $folder $gds]]} {
        error "magic did not draw $script: $output"
    }
    return [file join $folder $gds]
}

# The pair layout drawn from a copy with each {from to} line replaced or a patch applied
proc checks_pair {name {changes {}} {patch ""}} {
    global checks_cases
    set folder [checks_folder $name]
    file mkdir [file join $folder tests cases]
    set text [slurp [file join $checks_cases pair.tcl]]
    foreach {from to} $changes {
        set text [string map [list $from $to] $text]
    }
    spit [file join $folder tests cases pair.tcl] $text
    if {$patch ne ""} {
        lassign [run patch -p1 -d $folder -i $patch] status output
        if {$status != 0} {
            error "$patch does not apply: $output"
        }
    }
    return [checks_draw $folder tests/cases/pair.tcl pair.gds]
}

# exit code of a check and whether its output holds text
proc checks_run {text args} {
    lassign [rhisp {*}$args] status lines output
    return [list $status [expr {[string first $text $output] >= 0}]]
}

# a command run with variables of the environment set, or unset when empty
proc checks_with {settings script} {
    set saved [dict create]
    foreach {name value} $settings {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $script
    } finally {
        dict for {name value} $saved {
            if {[llength $value]} {
                set ::env($name) [lindex $value 0]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

# a stand-in for a tool: a shell script named name in its own folder
proc checks_fake {name body} {
    set folder [checks_folder fake_$name]
    set path [file join $folder $name]
    spit $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    return $folder
}

set pair_gds [checks_pair clean]
set pair_netlist [file join $checks_cases pair.spice]

# Magic DRC on the pair layout
case checks.drc.pair_clean {
    lassign [rhisp drc sg13g2 --gds $pair_gds --top pair --work [checks_folder drc_clean]] status lines output
    list $status $output
} {0 {drc pair: pass, no errors in drc(full)}}

case checks.drc.pair_spacing {
    set gds [checks_pair spacing {} [file join $root tests faults pair_spacing.patch]]
    checks_run "Metal1 spacing < 0.18 (M1.b)" drc sg13g2 --gds $gds --top pair --work [checks_folder drc_spacing]
} {1 1}

# the same strip 0.18 um from the pad, exactly the rule
case checks.drc.pair_spacing_at_rule {
    set gds [checks_pair at_rule {"rect metal1 -0.680 -1.800 4.900 -1.400" "rect metal1 -0.680 -1.800 4.900 -0.180"}]
    lindex [rhisp drc sg13g2 --gds $gds --top pair --work [checks_folder drc_at_rule]] 0
} 0

case checks.drc.no_gds {
    checks_run "no GDS at" drc sg13g2 --gds [file join [scratch] checks no_such.gds] --top pair
} {1 1}
case checks.drc.no_top_cell {
    checks_run "the GDS has no cell npath4" drc sg13g2 --gds $pair_gds --work [checks_folder drc_no_top]
} {1 1}
case checks.drc.empty_top_cell {
    set gds [file join [checks_folder empty] empty.gds]
    run $::env(PYTHON_EXE) -c "import klayout.db as db; layout = db.Layout(); layout.create_cell('pair'); layout.write('$gds')"
    checks_run "the cell pair is empty" drc sg13g2 --gds $gds --top pair --work [checks_folder drc_empty]
} {1 1}
case checks.drc.garbled_gds {
    set gds [file join [checks_folder garbled] garbled.gds]
    spit $gds [string repeat "not a stream file\n" 64]
    checks_run "the GDS has no cell pair" drc sg13g2 --gds $gds --top pair --work [checks_folder drc_garbled]
} {1 1}
case checks.drc.magic_crash {
    set fake [checks_fake magic {kill -SEGV $$}]
    checks_with [list PATH $fake:$::env(PATH)] {
        checks_run "magic crash" drc sg13g2 --gds $pair_gds --top pair --work [checks_folder drc_crash]
    }
} {1 1}
case checks.drc.magic_exit {
    set fake [checks_fake magic {exit 3}]
    checks_with [list PATH $fake:$::env(PATH)] {
        checks_run "no report at" drc sg13g2 --gds $pair_gds --top pair --work [checks_folder drc_exit]
    }
} {1 1}
case checks.drc.magic_hangs {
    set fake [checks_fake magic {exec sleep 120}]
    checks_with [list PATH $fake:$::env(PATH)] {
        checks_run "magic timed out" drc sg13g2 --gds $pair_gds --top pair --work [checks_folder drc_hangs] --timeout 1
    }
} {1 1}
case checks.drc.no_magic {
    set folder [checks_folder no_magic]
    foreach tool {sh tclsh timeout} {
        file link -symbolic [file join $folder $tool] [lindex [auto_execok $tool] 0]
    }
    checks_with [list PATH $folder] {
        checks_run "magic is not installed" drc sg13g2 --gds $pair_gds --top pair --work [checks_folder drc_no_magic]
    }
} {1 1}
case checks.drc.no_pdk {
    checks_with {PDK_ROOT ""} {
        checks_run "PDK_ROOT" drc sg13g2 --gds $pair_gds --top pair --work [checks_folder drc_no_pdk]
    }
} {1 1}
case checks.drc.timeout_word {checks_run "whole number" drc sg13g2 --gds $pair_gds --timeout soon} {2 1}
case checks.drc.other_kit {checks_run "no own layout checks" drc sky130} {2 1}
case checks.drc.nokit {checks_run nokit drc nokit} {2 1}

# the reader of the Magic script's report
proc drc_verdict {name {words ""}} {
    global checks_cases
    set result [::rhisp::checks::drc_read [file join $checks_cases $name.report] npath4 drc(full)]
    set reasons [join [dict get $result reasons] "\n"]
    return [list [dict get $result status] [expr {$words eq "" ? $reasons eq "" : [string first $words $reasons] >= 0}]]
}

case checks.drc_read.clean {drc_verdict drc_clean} {pass 1}
case checks.drc_read.one_error {drc_verdict drc_one "Magic counts 1 errors"} {fail 1}
case checks.drc_read.errors {drc_verdict drc_errors "Magic lists 3 error areas"} {fail 1}
case checks.drc_read.no_end {drc_verdict drc_no_end "stops before its end line"} {fail 1}
case checks.drc_read.garbled {drc_verdict drc_garbled "line 5 cannot be read"} {fail 1}
case checks.drc_read.count_word {drc_verdict drc_count_word "'none' is not a whole number"} {fail 1}
case checks.drc_read.count_negative {drc_verdict drc_count_negative "'-1' is not a whole number"} {fail 1}
case checks.drc_read.no_count {drc_verdict drc_no_count "gives no count"} {fail 1}
case checks.drc_read.zero_listed {drc_verdict drc_zero_listed "lists 1 error areas"} {fail 1}
case checks.drc_read.counted_unlisted {drc_verdict drc_counted_unlisted "counts 3 errors"} {fail 1}
case checks.drc_read.fast_style {drc_verdict drc_fast_style "drc(fast), not drc(full)"} {fail 1}
case checks.drc_read.other_top {drc_verdict drc_other_top "cell npath4_unit, not npath4"} {fail 1}
case checks.drc_read.fault {drc_verdict drc_fault "the GDS has no cell npath4"} {fail 1}
case checks.drc_read.twice {drc_verdict drc_twice "count a second time"} {fail 1}
case checks.drc_read.after_end {drc_verdict drc_after_end "follows the end line"} {fail 1}
case checks.drc_read.not_a_report {drc_verdict drc_not_a_report "not a report"} {fail 1}
case checks.drc_read.missing {drc_verdict drc_no_such "no report at"} {fail 1}
case checks.drc_read.empty {
    set path [file join [checks_folder empty_report] drc.report]
    spit $path ""
    dict get [::rhisp::checks::drc_read $path npath4 drc(full)] status
} fail

# the rules and places that a failed check prints
case checks.drc_text.rules {
    set result [::rhisp::checks::drc_read [file join $checks_cases drc_errors.report] npath4 drc(full)]
    lrange [split [::rhisp::checks::drc_text $result 1] \n] 3 4
} {{  Metal1 spacing < 0.18 (M1.b): 2 at 1.92 -0.18 2.1 -0.175; 1 more} {  Metal1 minimum area < 0.09 (M1.d): 1 at 0.25 0 0.35 0.1}}

# the netlist as the deck reads it
set pair_deck {* pair for the KLayout LVS deck: written by rhisp lvs from pair.spice
* pair on ihp-sg13g2: one switch finger and one unit capacitor for the layout checks

.subckt pair rf lo bank vss
MM0 bank lo rf vss sg13_lv_nmos L=0.13u W=2.0u
CC1 bank vss cap_cmim W=5.0u L=5.0u
.ends pair
}
case checks.deck_netlist.pair {
    expr {[::rhisp::checks::deck_netlist sg13g2 [slurp $pair_netlist] pair pair.spice] eq $pair_deck}
} 1
case checks.deck_netlist.continued {
    set text [string map {"W=2.0u" "\n+ W=2.0u"} [slurp $pair_netlist]]
    expr {[::rhisp::checks::deck_netlist sg13g2 $text pair pair.spice] eq $pair_deck}
} 1

# the block: its switch fingers and capacitors become devices, and its
# calls of npath4_switch and npath4_unit stay calls
case checks.deck_netlist.block {
    lassign [rhisp netlist sg13g2 --sizing [file join $root runs sg13g2_core hand.sizing.tcl] --out -] status lines text
    set deck [::rhisp::checks::deck_netlist sg13g2 $text npath4 npath4.spice]
    list [regexp -all -line {^MM\d+ bank gate rf body sg13_lv_nmos } $deck] \
        [regexp -all -line {^CC1 top bottom cap_cmim W=20.0u L=20.0u$} $deck] \
        [regexp -all -line {^X\S+ .* npath4_(switch|unit)$} $deck] \
        [regexp -all -line {^\* left out, every pin on vss: Xdummy\d+ vss vss npath4_unit$} $deck]
} {6 1 44 32}

# a subcircuit with a net of its own is kept even with every pin on one net
case checks.deck_netlist.kept_on_one_net {
    set text [string map {".subckt pair" ".subckt chain a b\nXC1 a mid cap_cmim W=5.0u L=5.0u\nXC2 mid b cap_cmim W=5.0u L=5.0u\n.ends chain\n.subckt pair" ".ends pair" "Xchain vss vss chain\n.ends pair"} [slurp $pair_netlist]]
    regexp -all -line {^Xchain vss vss chain$} [::rhisp::checks::deck_netlist sg13g2 $text pair pair.spice]
} 1

proc deck_refused {words changes} {
    global pair_netlist
    set text [slurp $pair_netlist]
    foreach {from to} $changes {
        set text [string map [list $from $to] $text]
    }
    if {[catch {::rhisp::checks::deck_netlist sg13g2 $text pair pair.spice} message]} {
        return [string match *$words* $message]
    }
    return "not refused"
}
case checks.deck_netlist.unknown_model {deck_refused "calls sg13_lv_nfet" {sg13_lv_nmos sg13_lv_nfet}} 1
case checks.deck_netlist.three_terminals {deck_refused "has 3 terminals" {"rf vss sg13" "rf sg13"}} 1
case checks.deck_netlist.no_width {deck_refused "gives no W" {" W=2.0u" ""}} 1
case checks.deck_netlist.width_word {deck_refused "W=wide" {W=2.0u W=wide}} 1
case checks.deck_netlist.garbled_parameter {deck_refused "cannot be read (L==0.13u)" {L=0.13u L==0.13u}} 1
case checks.deck_netlist.no_top {deck_refused "no subcircuit pair" {".subckt pair" ".subckt pairs" ".ends pair" ".ends pairs"}} 1
case checks.deck_netlist.statement {deck_refused "cannot be read: .param" {".ends pair" ".param w=1\n.ends pair"}} 1
case checks.deck_netlist.element {deck_refused "cannot be read: R1" {".ends pair" "R1 rf vss 50\n.ends pair"}} 1
case checks.deck_netlist.no_ends {deck_refused "has no .ends" {".ends pair" ""}} 1
case checks.deck_netlist.outside {deck_refused "outside a subcircuit" {".ends pair\n" "" "XC1" ".ends pair\nXC1"}} 1
case checks.deck_netlist.leading_continuation {deck_refused "nothing to continue" {"* pair on" "+ pair on"}} 1
case checks.deck_netlist.sky130 {
    catch {::rhisp::checks::deck_netlist sky130 [slurp $pair_netlist] pair pair.spice} message
    string match "*no own layout checks*" $message
} 1

# KLayout LVS on the pair layout
case checks.lvs.pair_clean {
    lassign [rhisp lvs sg13g2 --gds $pair_gds --netlist $pair_netlist --top pair --work [checks_folder lvs_clean]] status lines output
    list $status $output
} {0 {lvs pair: pass, the netlists match with ports and device sizes compared}}
case checks.lvs.no_unit {
    checks_run "devices: 1 in the layout alone, 0 in the netlist alone" lvs sg13g2 --gds $pair_gds \
        --netlist [file join $checks_cases pair_no_unit.spice] --top pair --work [checks_folder lvs_no_unit]
} {1 1}
case checks.lvs.wide {
    checks_run "the netlists do not match" lvs sg13g2 --gds $pair_gds \
        --netlist [file join $checks_cases pair_wide.spice] --top pair --work [checks_folder lvs_wide]
} {1 1}
case checks.lvs.narrow {
    checks_run "the netlists do not match" lvs sg13g2 --gds $pair_gds \
        --netlist [file join $checks_cases pair_narrow.spice] --top pair --work [checks_folder lvs_narrow]
} {1 1}
case checks.lvs.unit_wide {
    checks_run "devices: 0 in the layout alone, 0 in the netlist alone, 1 unequal" lvs sg13g2 --gds $pair_gds \
        --netlist [file join $checks_cases pair_unit_wide.spice] --top pair --work [checks_folder lvs_unit_wide]
} {1 1}
case checks.lvs.no_gds {
    checks_run "no GDS at" lvs sg13g2 --gds [file join [scratch] checks no_such.gds] --netlist $pair_netlist --top pair
} {1 1}
case checks.lvs.no_netlist {
    checks_run "no netlist at" lvs sg13g2 --gds $pair_gds --netlist [file join [scratch] checks no_such.spice] --top pair
} {1 1}
case checks.lvs.deck_exit {
    set fake [checks_fake python {exit 3}]
    checks_with [list PYTHON_EXE [file join $fake python]] {
        checks_run "the deck exit 3" lvs sg13g2 --gds $pair_gds --netlist $pair_netlist --top pair --work [checks_folder lvs_exit]
    }
} {1 1}
case checks.lvs.deck_crash {
    set fake [checks_fake python {kill -SEGV $$}]
    checks_with [list PYTHON_EXE [file join $fake python]] {
        checks_run "the deck crash" lvs sg13g2 --gds $pair_gds --netlist $pair_netlist --top pair --work [checks_folder lvs_crash]
    }
} {1 1}
case checks.lvs.deck_hangs {
    set fake [checks_fake python {exec sleep 120}]
    checks_with [list PYTHON_EXE [file join $fake python]] {
        checks_run "the deck timed out" lvs sg13g2 --gds $pair_gds --netlist $pair_netlist --top pair --work [checks_folder lvs_hangs] --timeout 1
    }
} {1 1}
case checks.lvs.no_python {
    checks_with {PYTHON_EXE ""} {
        checks_run "PYTHON_EXE" lvs sg13g2 --gds $pair_gds --netlist $pair_netlist --top pair --work [checks_folder lvs_no_python]
    }
} {1 1}
case checks.lvs.other_kit {checks_run "no own layout checks" lvs sky130} {2 1}

# the reader of the deck's log and database
proc lvs_verdict {log database {words ""}} {
    global checks_cases
    set result [::rhisp::checks::lvs_read [file join $checks_cases $log.log] [file join $checks_cases $database.lvsdb] npath4]
    set reasons [join [dict get $result reasons] "\n"]
    return [list [dict get $result status] [expr {$words eq "" ? $reasons eq "" : [string first $words $reasons] >= 0}]]
}

case checks.lvs_read.match {lvs_verdict lvs_match lvs_match} {pass 1}
case checks.lvs_read.mismatch {lvs_verdict lvs_mismatch lvs_mismatch "the netlists do not match"} {fail 1}
case checks.lvs_read.stopped {lvs_verdict lvs_stopped lvs_match "no match statement"} {fail 1}
case checks.lvs_read.flat {lvs_verdict lvs_flat lvs_match "no deep-mode run"} {fail 1}
case checks.lvs_read.loose_ports {lvs_verdict lvs_loose_ports lvs_match "no comparison with the top cell's ports"} {fail 1}
case checks.lvs_read.both {lvs_verdict lvs_both lvs_match "the netlists do not match"} {fail 1}
case checks.lvs_read.twice {lvs_verdict lvs_twice lvs_match "2 match statements"} {fail 1}
case checks.lvs_read.error {lvs_verdict lvs_error lvs_match "Subcircuit npath4_unit not found"} {fail 1}
case checks.lvs_read.database_mismatch {lvs_verdict lvs_match lvs_mismatch "status X"} {fail 1}
case checks.lvs_read.other_top {lvs_verdict lvs_match lvs_other_top "compares no circuit npath4"} {fail 1}
case checks.lvs_read.no_compare {lvs_verdict lvs_match lvs_no_compare "no comparison of circuits"} {fail 1}
case checks.lvs_read.garbled_database {lvs_verdict lvs_match lvs_garbled "not a KLayout LVS database"} {fail 1}
case checks.lvs_read.no_log {lvs_verdict lvs_no_such lvs_match "no log at"} {fail 1}
case checks.lvs_read.no_database {lvs_verdict lvs_match lvs_no_such "no report at"} {fail 1}
case checks.lvs_read.empty_log {
    set path [file join [checks_folder empty_log] npath4.log]
    spit $path ""
    dict get [::rhisp::checks::lvs_read $path [file join $checks_cases lvs_match.lvsdb] npath4] status
} fail

case checks.lvs_text.counts {
    set result [::rhisp::checks::lvs_read [file join $checks_cases lvs_mismatch.log] [file join $checks_cases lvs_mismatch.lvsdb] npath4]
    lrange [split [::rhisp::checks::lvs_text $result] \n] 3 5
} {{  npath4 devices: 1 in the layout alone, 0 in the netlist alone, 0 unequal} {  npath4 nets: 0 in the layout alone, 0 in the netlist alone, 1 unequal} {  error: Net bank0 is not matching any net from reference netlist}}

# The block: the committed layout script drawn by the Makefile's GDS rule in
# a copy of the project, patched or not, against the netlist of the sizing
# that the script names
set block_sizing [lindex [regexp -inline -line {^# npath4 on ihp-sg13g2: written by rhisp layout from (\S+),} \
    [slurp [file join $root layout sg13g2 npath4.tcl]]] 1]
set block_netlist [file join [checks_folder block_netlist] npath4.spice]
rhisp netlist sg13g2 --sizing [file join $root $block_sizing] --out $block_netlist

proc checks_block {name {patch ""}} {
    global root
    set folder [checks_folder block_$name]
    file mkdir [file join $folder layout sg13g2]
    file copy [file join $root Makefile] $folder
    file copy [file join $root layout sg13g2 npath4.tcl] [file join $folder layout sg13g2]
    if {$patch ne ""} {
        lassign [run patch -p1 -d $folder -i [file join $root tests faults $patch]] status output
        if {$status != 0} {
            error "$patch does not apply: $output"
        }
    }
    lassign [run make -s -C $folder build/sg13g2/npath4.gds] status output
    if {$status != 0} {
        error "the GDS rule failed: $output"
    }
    return [file join $folder build sg13g2 npath4.gds]
}

set block_gds [checks_block clean]
case checks.block.drc_clean {
    lindex [rhisp drc sg13g2 --gds $block_gds --work [checks_folder block_drc_clean]] 0
} 0
case checks.block.lvs_clean {
    lindex [rhisp lvs sg13g2 --gds $block_gds --netlist $block_netlist --work [checks_folder block_lvs_clean]] 0
} 0
case checks.block.spacing {
    set gds [checks_block spacing sg13g2_spacing.patch]
    checks_run "Metal1 spacing < 0.18 (M1.b)" drc sg13g2 --gds $gds --work [checks_folder block_drc_spacing]
} {1 1}
case checks.block.missing_unit {
    set gds [checks_block missing_unit sg13g2_missing_unit.patch]
    checks_run "devices: 0 in the layout alone, 0 in the netlist alone, 1 unequal" lvs sg13g2 --gds $gds \
        --netlist $block_netlist --work [checks_folder block_lvs_missing_unit]
} {1 1}

# each committed patch is what its generator writes from the committed script
foreach fault {sg13g2_spacing sg13g2_missing_unit} {
    case checks.block.$fault.current {
        set folder [checks_folder generate_$fault]
        file mkdir [file join $folder tests faults] [file join $folder layout sg13g2]
        file copy [file join $root tests faults $fault.tcl] [file join $root tests faults diff.tcl] [file join $folder tests faults]
        file copy [file join $root layout sg13g2 npath4.tcl] [file join $folder layout sg13g2]
        lassign [run tclsh [file join $folder tests faults $fault.tcl]] status output
        list $status [expr {[slurp [file join $folder tests faults $fault.patch]] eq [slurp [file join $root tests faults $fault.patch]]}]
    } {0 1}
    case checks.block.$fault.first_line {
        string match "Deliberate test bug: *" [lindex [split [slurp [file join $root tests faults $fault.patch]] \n] 0]
    } 1
}
