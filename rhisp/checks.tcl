# Layout checks of our own: Magic's DRC with the kit's rules and the kit's KLayout LVS deck

namespace eval ::rhisp::checks {
    # The kits that have these checks.  style is the Magic DRC style that
    # holds every rule of the kit's tech file, deck the LVS runner under the
    # PDK, and devices the models that the deck reads as devices, with the
    # SPICE letter, terminal count and the sizes that must be given.
    variable kits {
        sg13g2 {
            style   drc(full)
            deck    libs.tech/klayout/tech/lvs/run_lvs.py
            devices {
                sg13_lv_nmos {M 4 {W L}}
                sg13_lv_pmos {M 4 {W L}}
                cap_cmim     {C 2 {W L}}
            }
        }
    }

    variable timeout 900

    variable match_line {INFO : Congratulations! Netlists match.}
    variable mismatch_line {ERROR : Netlists don't match}
}

proc ::rhisp::checks::fact {kit key} {
    variable kits
    ::rhisp::kits::get $kit
    if {![dict exists $kits $kit]} {
        error "kit $kit has no own layout checks (its sign-off runs them)" {} {RHISP USAGE}
    }
    return [dict get $kits $kit $key]
}

proc ::rhisp::checks::pdk_path {kit relative} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT must name the process kits" {} {RHISP INPUT}
    }
    set path [file join $::env(PDK_ROOT) [::rhisp::kits::get $kit pdk] $relative]
    if {![file isfile $path]} {
        error "the kit has no $path" {} {RHISP INPUT}
    }
    return $path
}

proc ::rhisp::checks::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed (not on PATH)" {} {RHISP INPUT}
    }
    return [lindex $path 0]
}

proc ::rhisp::checks::input {what path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what at $path" {} {RHISP INPUT}
    } elseif {[file size $path] == 0} {
        error "the $what $path is empty" {} {RHISP INPUT}
    }
    return [file normalize $path]
}

# A fresh run folder; the previous run's files are removed so that none of
# them can be read as this run's
proc ::rhisp::checks::folder {work} {
    set work [file normalize $work]
    file delete -force $work
    file mkdir $work
    return $work
}

# Run a command in folder with no input and its output in log, stopped
# after seconds; returns ok, "exit N", "crash SIGNAL" or timeout
proc ::rhisp::checks::execute {folder log seconds command} {
    if {![string is entier -strict $seconds] || $seconds < 1} {
        error "the time-out must be a whole number of seconds, not '$seconds'" {} {RHISP USAGE}
    }
    set timeout [tool timeout]
    set script {cd "$1" && log=$2 && shift 2 && exec "$@" </dev/null >"$log" 2>&1}
    if {[catch {exec sh -c $script sh $folder $log $timeout -k 10 $seconds {*}$command} message options]} {
        set code [dict get $options -errorcode]
        switch [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
                if {$status == 124} {
                    return timeout
                } elseif {$status == 137} {
                    return killed
                } elseif {$status > 128} {
                    return "crash signal [expr {$status - 128}]"
                }
                return "exit $status"
            }
            CHILDKILLED {
                return "crash [lindex $code 2]"
            }
            default {
                return "crash $message"
            }
        }
    }
    return ok
}

proc ::rhisp::checks::outcome {status} {
    set words {timeout "timed out" killed "was killed (signal 9, or past the time-out)"}
    if {[dict exists $words $status]} {
        return [dict get $words $status]
    }
    return $status
}

# Magic DRC

# The Magic script of one run.  Every outcome ends the report with an end
# line, so a report without one is the mark of a Magic that stopped early.
proc ::rhisp::checks::drc_script {gds top style report} {
    set lines [list "# Magic DRC of $top: written by rhisp drc"]
    lappend lines [list set gds $gds] [list set top $top] [list set style $style] [list set path $report]
    lappend lines {
set report [open $path w]
puts $report "magic drc report"
puts $report "gds $gds"
puts $report "top $top"

proc stop {report text} {
    puts $report "fault $text"
    puts $report "end"
    close $report
    quit -noprompt
}

# read and load
if {![file readable $gds]} {
    stop $report "cannot read $gds"
}
if {[catch {gds read $gds} message]} {
    stop $report "gds read: $message"
}
if {[cellname list exists $top] eq "0"} {
    stop $report "the GDS has no cell $top"
}
load $top
units microns
select top cell
select area
set contents [what -list]
select clear
if {[lindex $contents 0] eq "" && [lindex $contents 2] eq ""} {
    stop $report "the cell $top is empty"
}
select top cell

# check the whole cell
if {[catch {drc style $style} message] || [drc list style] ne $style} {
    stop $report "no DRC style $style"
}
drc check
drc catchup
set count [drc listall count total]
puts $report "style [drc list style]"
foreach {why boxes} [drc listall why] {
    foreach box $boxes {
        puts $report "error [join $box { }] $why"
    }
}
puts $report "count $count"
puts $report "end"
close $report
quit -noprompt
}
    return [join $lines \n]
}

# Run Magic's DRC on the top cell of a GDS and judge its report
proc ::rhisp::checks::drc {kit gds top work {seconds ""}} {
    variable timeout
    if {$seconds eq ""} {
        set seconds $timeout
    }
    set style [fact $kit style]
    set gds [input GDS $gds]
    set magicrc [pdk_path $kit [::rhisp::kits::get $kit magicrc]]
    set magic [tool magic]
    set work [folder $work]
    set report [file join $work drc.report]
    set channel [open [file join $work drc.tcl] w]
    puts $channel [drc_script $gds $top $style $report]
    close $channel

    set status [execute $work magic.log $seconds [list $magic -dnull -noconsole -rcfile $magicrc drc.tcl]]
    set result [drc_read $report $top $style]
    if {$status ne "ok"} {
        dict set result status fail
        dict set result reasons [linsert [dict get $result reasons] 0 "magic [outcome $status], see [file join $work magic.log]"]
    }
    dict set result gds $gds
    return $result
}

# Judge a report of the Magic script: it passes only on a whole report that
# counts exactly zero errors and lists none
proc ::rhisp::checks::drc_read {path top style} {
    set result [dict create status fail reasons {} errors {} count "" top $top style $style report $path]
    if {![file isfile $path] || ![file readable $path]} {
        dict set result reasons [list "no report at $path (Magic did not write one)"]
        return $result
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic drc report"} {
        dict set result reasons [list "$path is not a report of the Magic DRC script"]
        return $result
    }
    set reasons [list]
    set seen [dict create]
    set errors [list]
    set ended 0
    set faulted 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$ended} {
            lappend reasons "line $number follows the end line"
            break
        }
        set key [lindex [split $line] 0]
        set value [string range $line [string length $key]+1 end]
        switch -- $key {
            gds - top - style - count {
                if {[dict exists $seen $key]} {
                    lappend reasons "line $number gives $key a second time"
                }
                dict set seen $key $value
            }
            error {
                if {![regexp {^(\S+) (\S+) (\S+) (\S+) (\S.*)$} $value -> x0 y0 x1 y1 rule]
                        || ![string is double -strict $x0] || ![string is double -strict $y0]
                        || ![string is double -strict $x1] || ![string is double -strict $y1]} {
                    lappend reasons "line $number cannot be read: $line"
                } else {
                    lappend errors [list $rule $x0 $y0 $x1 $y1]
                }
            }
            fault {
                lappend reasons $value
                set faulted 1
            }
            end {
                if {$value ne ""} {
                    lappend reasons "line $number cannot be read: $line"
                }
                set ended 1
            }
            default {
                lappend reasons "line $number cannot be read: $line"
            }
        }
    }
    if {!$ended} {
        lappend reasons "the report stops before its end line (Magic stopped early)"
    }
    if {[dict exists $seen top] && [dict get $seen top] ne $top} {
        lappend reasons "the report is of cell [dict get $seen top], not $top"
    }
    if {$ended && !$faulted} {
        foreach key {gds top style count} {
            if {![dict exists $seen $key]} {
                lappend reasons "the report gives no $key"
            }
        }
    }
    if {[dict exists $seen style] && [dict get $seen style] ne $style} {
        lappend reasons "the rules were those of [dict get $seen style], not $style"
    }
    if {[dict exists $seen count]} {
        set count [dict get $seen count]
        if {![string is entier -strict $count] || $count < 0} {
            lappend reasons "the error count '$count' is not a whole number"
        } else {
            dict set result count $count
            if {$count > 0} {
                lappend reasons "Magic counts $count errors"
            }
        }
    }
    if {[llength $errors]} {
        lappend reasons "Magic lists [llength $errors] error areas"
    }
    dict set result errors $errors
    dict set result reasons $reasons
    if {[llength $reasons] == 0} {
        dict set result status pass
    }
    return $result
}

# What a DRC result prints: the verdict, its reasons, and each rule with
# its count of areas and the first few places (um)
proc ::rhisp::checks::drc_text {result {places 3}} {
    set top [dict get $result top]
    set style [dict get $result style]
    if {[dict get $result status] eq "pass"} {
        return "drc $top: pass, no errors in $style\n"
    }
    set lines [list "drc $top: FAIL"]
    foreach reason [dict get $result reasons] {
        lappend lines "  $reason"
    }
    set rules [dict create]
    foreach error [dict get $result errors] {
        dict lappend rules [lindex $error 0] [lrange $error 1 end]
    }
    dict for {rule boxes} $rules {
        set shown [lmap box [lrange $boxes 0 $places-1] {join $box " "}]
        set more [expr {[llength $boxes] > $places ? "; [expr {[llength $boxes] - $places}] more" : ""}]
        lappend lines "  $rule: [llength $boxes] at [join $shown {; }]$more"
    }
    lappend lines "  report: [dict get $result report]"
    return [join $lines \n]\n
}

# LVS netlist

# The netlist as the deck reads it.  The deck takes a device only as an
# element line (M or C), so each subcircuit call of a kit device becomes
# one; every other line must be a comment, a subcircuit line or a call of
# a subcircuit of the same netlist.
proc ::rhisp::checks::deck_netlist {kit text top source} {
    set devices [fact $kit devices]
    set lines [list]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "$source line $number: a continuation line with nothing to continue" {} {RHISP INPUT}
            }
            lset lines end 1 "[lindex $lines end 1] [string trim [string range $line 1 end]]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set subcircuits [list]
    foreach entry $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} [lindex $entry 1] -> name]} {
            lappend subcircuits [string tolower $name]
        }
    }
    if {[string tolower $top] ni $subcircuits} {
        error "$source has no subcircuit $top" {} {RHISP INPUT}
    }

    # KLayout extracts no device whose terminals are all on one net, so
    # the layout of a dummy has none.  A subcircuit of kit devices whose
    # terminals are all pins holds only such devices when every pin is on
    # one net, and its call is left out to match.
    set shorted [list]
    set current ""
    foreach entry $lines {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            set pins [lrange $words 2 end]
            set leaf 1
        } elseif {$first eq ".ends" && $current ne ""} {
            if {$leaf} {
                lappend shorted $current
            }
            set current ""
        } elseif {$current ne "" && [llength $words] && ![string match {\**} $first]} {
            lassign [call_parts $words] nets model
            if {![string match x* $first] || ![dict exists $devices $model]} {
                set leaf 0
            }
            foreach net $nets {
                if {$net ni $pins} {
                    set leaf 0
                }
            }
        }
    }

    set out [list "* $top for the KLayout LVS deck: written by rhisp lvs from $source"]
    set inside ""
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[llength $words] == 0 || [string match {\**} $first]} {
            lappend out $line
            continue
        }
        switch -glob -- $first {
            .subckt {
                if {$inside ne ""} {
                    error "$source line $number: .subckt inside $inside" {} {RHISP INPUT}
                }
                set inside [lindex $words 1]
                lappend out $line
            }
            .ends {
                if {$inside eq ""} {
                    error "$source line $number: .ends outside a subcircuit" {} {RHISP INPUT}
                }
                set inside ""
                lappend out $line
            }
            .end {
                lappend out $line
            }
            x* {
                if {$inside eq ""} {
                    error "$source line $number: a call outside a subcircuit" {} {RHISP INPUT}
                }
                set call [deck_call $devices $subcircuits $words "$source line $number"]
                lassign [call_parts $words] nets model
                if {[string tolower $model] in $shorted && [llength [lsort -unique $nets]] == 1} {
                    set call "* left out, every pin on [lindex $nets 0]: [join $words { }]"
                }
                lappend out $call
            }
            default {
                error "$source line $number cannot be read: $line" {} {RHISP INPUT}
            }
        }
    }
    if {$inside ne ""} {
        error "$source: subcircuit $inside has no .ends" {} {RHISP INPUT}
    }
    return [join $out \n]\n
}

# nets, model and parameters of a call
proc ::rhisp::checks::call_parts {words} {
    set first [lsearch -glob [lrange $words 1 end] *=*]
    set positional [expr {$first < 0 ? [lrange $words 1 end] : [lrange $words 1 $first]}]
    set parameters [expr {$first < 0 ? {} : [lrange $words $first+1 end]}]
    return [list [lrange $positional 0 end-1] [lindex $positional end] $parameters]
}

proc ::rhisp::checks::deck_call {devices subcircuits words where} {
    set name [lindex $words 0]
    lassign [call_parts $words] nets model parameters
    if {[llength $nets] == 0} {
        error "$where: $name calls no model" {} {RHISP INPUT}
    }
    set sizes [dict create]
    foreach parameter $parameters {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([^=\s]+)$} $parameter -> key value]} {
            error "$where: $name has a parameter that cannot be read ($parameter)" {} {RHISP INPUT}
        }
        dict set sizes [string toupper $key] $value
    }
    if {[dict exists $devices $model]} {
        lassign [dict get $devices $model] letter terminals required
        if {[llength $nets] != $terminals} {
            error "$where: $name has [llength $nets] terminals, $model has $terminals" {} {RHISP INPUT}
        }
        foreach key $required {
            if {![dict exists $sizes $key]} {
                error "$where: $name gives no $key" {} {RHISP INPUT}
            }
            if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?[a-zA-Z]*$} [dict get $sizes $key]]} {
                error "$where: $name has $key=[dict get $sizes $key], not a size" {} {RHISP INPUT}
            }
        }
        return [join [concat [list $letter[string range $name 1 end]] $nets [list $model] $parameters] " "]
    }
    if {[string tolower $model] in $subcircuits} {
        if {[llength $parameters]} {
            error "$where: $name passes parameters to subcircuit $model" {} {RHISP INPUT}
        }
        return [join $words " "]
    }
    error "$where: $name calls $model, neither a subcircuit of the netlist nor a device of the deck" {} {RHISP INPUT}
}

# KLayout LVS

# Run the kit's LVS deck in deep mode on the top cell of a GDS against a
# netlist and judge its log and report
proc ::rhisp::checks::lvs {kit gds netlist top work {seconds ""} {source ""}} {
    variable timeout
    if {$seconds eq ""} {
        set seconds $timeout
    }
    set gds [input GDS $gds]
    set netlist [input netlist $netlist]
    if {$source eq ""} {
        set source [file tail $netlist]
    }
    set deck [pdk_path $kit [fact $kit deck]]
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE must name the Python with the klayout module" {} {RHISP INPUT}
    }
    set python [tool $::env(PYTHON_EXE)]
    tool klayout

    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set converted [deck_netlist $kit $text $top $source]
    set work [folder $work]
    set deck_netlist [file join $work $top.cdl]
    set channel [open $deck_netlist w]
    puts -nonewline $channel $converted
    close $channel

    set runs [file join $work run]
    set command [list $python $deck --layout=$gds --netlist=$deck_netlist --topcell=$top --run_mode=deep --run_dir=$runs]
    set status [execute $work lvs.log $seconds $command]

    # the deck names its log and report after the layout file up to its first dot
    set base [lindex [split [file tail $gds] .] 0]
    set result [lvs_read [file join $runs $base.log] [file join $runs $base.lvsdb] $top]
    if {$status ne "ok"} {
        dict set result status fail
        dict set result reasons [linsert [dict get $result reasons] 0 "the deck [outcome $status], see [file join $work lvs.log]"]
    }
    dict set result gds $gds
    dict set result netlist $netlist
    return $result
}

# Judge the deck's log and report: a pass needs a complete log of a deep,
# strict-port comparison with exactly one match statement, no mismatch
# statement and no error, and a report of KLayout's LVS database
proc ::rhisp::checks::lvs_read {log report top} {
    variable match_line
    variable mismatch_line
    set result [dict create status fail reasons {} messages {} top $top log $log report $report]
    set reasons [list]

    if {![file isfile $log] || ![file readable $log] || [file size $log] == 0} {
        dict set result reasons [list "no log at $log (the deck did not run)"]
        return $result
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set lines [split $text \n]

    set matches [llength [lsearch -all -glob $lines "*$match_line"]]
    set mismatches [llength [lsearch -all -glob $lines "*$mismatch_line"]]
    if {![regexp -line {deep\s+mode is enabled\.$} $text]} {
        lappend reasons "the log shows no deep-mode run"
    }
    if {[lsearch -glob $lines "*Starting SG13G2 LVS Comparison in strict port mode.*"] < 0} {
        lappend reasons "the log shows no comparison with the top cell's ports"
    }
    if {$mismatches} {
        lappend reasons "the netlists do not match"
    }
    if {$matches == 0 && $mismatches == 0} {
        lappend reasons "the log has no match statement"
    } elseif {$matches > 1} {
        lappend reasons "the log has $matches match statements"
    }
    foreach line $lines {
        if {[string first ERROR $line] >= 0 && ![string match "*$mismatch_line" $line]} {
            lappend reasons "the log has an error: [string trim $line]"
        }
    }
    if {[lsearch -glob $lines "*LVS Total Run time*"] < 0} {
        lappend reasons "the log stops before the deck's end"
    }

    if {![file isfile $report] || ![file readable $report]} {
        lappend reasons "no report at $report"
    } else {
        set channel [open $report]
        set database [read $channel]
        close $channel
        if {![string match "#%lvsdb-klayout*" $database]} {
            lappend reasons "$report is not a KLayout LVS database"
        } else {
            set messages [list]
            foreach {- severity message} [regexp -all -inline {M\(([EW]) B\('([^']*)'\)\)} $database] {
                lappend messages [list $severity $message]
            }
            dict set result messages $messages
            set circuits [lvs_circuits $database]
            dict set result circuits $circuits
            if {[llength $circuits] == 0} {
                lappend reasons "the database holds no comparison of circuits"
            }
            set found 0
            foreach circuit $circuits {
                lassign $circuit layout netlist status
                if {[string equal -nocase $layout $top] && [string equal -nocase $netlist $top]} {
                    set found 1
                }
                if {$status ne "1"} {
                    lappend reasons "the database gives circuit $layout status $status, not a match"
                }
            }
            if {[llength $circuits] && !$found} {
                lappend reasons "the database compares no circuit $top"
            }
        }
    }
    dict set result reasons $reasons
    if {[llength $reasons] == 0} {
        dict set result status pass
    }
    return $result
}

# The comparison section of an LVS database: for each circuit its layout
# and netlist names, its status and the count of devices and nets that are
# in the layout alone, in the netlist alone, or in both but unequal.  Only
# status 1 is a match.  Note that KLayout marks a device whose terminals
# pair up but whose sizes differ with W, a match with a warning.
proc ::rhisp::checks::lvs_circuits {database} {
    set start [string first "\nZ(\n" $database]
    if {$start < 0} {
        return {}
    }
    set circuits [list]
    set current ""
    foreach line [split [string range $database $start+1 end] \n] {
        if {[regexp {^ X\((\S+) (\S+) (\S+)$} $line -> layout netlist status]} {
            if {$current ne ""} {
                lappend circuits $current
            }
            set current [list $layout $netlist $status [dict create D {0 0 0} N {0 0 0}]]
        } elseif {$current ne "" && [regexp {^\s+([DN])\((\S+) (\S+) (\S+)\)$} $line -> kind left right status]} {
            set counts [lindex $current 3]
            set index [expr {$right eq "()" ? 0 : $left eq "()" ? 1 : $status ne "1" ? 2 : -1}]
            if {$index >= 0} {
                set list [dict get $counts $kind]
                lset list $index [expr {[lindex $list $index] + 1}]
                dict set counts $kind $list
                lset current 3 $counts
            }
        }
    }
    if {$current ne ""} {
        lappend circuits $current
    }
    return $circuits
}

proc ::rhisp::checks::lvs_text {result {shown 10}} {
    set top [dict get $result top]
    if {[dict get $result status] eq "pass"} {
        return "lvs $top: pass, the netlists match with ports and device sizes compared\n"
    }
    set lines [list "lvs $top: FAIL"]
    foreach reason [dict get $result reasons] {
        lappend lines "  $reason"
    }
    if {[dict exists $result circuits]} {
        foreach circuit [dict get $result circuits] {
            lassign $circuit layout netlist status counts
            if {$status eq "1"} continue
            foreach {kind noun} {D devices N nets} {
                lassign [dict get $counts $kind] alone_layout alone_netlist unequal
                lappend lines "  $layout $noun: $alone_layout in the layout alone, $alone_netlist in the netlist alone, $unequal unequal"
            }
        }
    }
    set messages [dict get $result messages]
    foreach message [lrange $messages 0 $shown-1] {
        lassign $message severity text
        lappend lines "  [expr {$severity eq "E" ? "error" : "warning"}]: $text"
    }
    if {[llength $messages] > $shown} {
        lappend lines "  [expr {[llength $messages] - $shown}] more messages"
    }
    lappend lines "  log: [dict get $result log]" "  database: [dict get $result report]"
    return [join $lines \n]\n
}
