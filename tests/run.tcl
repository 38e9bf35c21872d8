# Test runner: every tests/*.test file, one summary line at the end
#
# A case named in tests/misses is a known miss: it is still run and printed,
# but does not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root rhisp]
package require rhisp

set passed 0
set failed [list]
set missed [list]
set misses [dict create]
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.*\S)} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

# case NAME SCRIPT EXPECTED: passes when SCRIPT returns EXPECTED
proc case {name script expected} {
    global passed failed missed misses
    if {[catch {uplevel 1 $script} result options]} {
        set result "error: $result"
    }
    if {$result eq $expected} {
        if {[dict exists $misses $name]} {
            puts "PASS  $name (listed as a miss: take it off tests/misses)"
            lappend failed $name
        } else {
            incr passed
        }
        return
    }
    if {[dict exists $misses $name]} {
        puts "MISS  $name: [dict get $misses $name]"
        lappend missed $name
        return
    }
    puts "FAIL  $name\n      expected: $expected\n      got:      $result"
    lappend failed $name
}

# run a command, returning its exit code (or crash) and its output
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set status crash
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# run the tool, returning its exit code, the count of its output lines and the output
proc rhisp {args} {
    global root
    lassign [run tclsh [file join $root bin rhisp] {*}$args] status output
    return [list $status [llength [split [string trim $output] \n]] $output]
}

proc near {value want tolerance} {
    expr {abs($value - $want) <= $tolerance}
}

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] rhisp-test-[pid]]
    file mkdir $folder
    return $folder
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set sizing_text [slurp [file join $root views sky130 npath4.sizing.tcl]]

# sizing file with one setting replaced, or dropped when VALUE is empty
proc sizing_with {key value} {
    global sizing_text
    set lines [list]
    foreach line [split $sizing_text \n] {
        if {[regexp "^set\\s+$key\\s" $line]} {
            if {$value eq ""} continue
            set line "set $key $value"
        }
        lappend lines $line
    }
    set path [file join [scratch] sizing_$key.tcl]
    spit $path [join $lines \n]
    return $path
}

# A gate record as the response bench writes it (gates.wave), over the run's
# last LO periods on the bench's step.  The gates swing 0 to 1.8 V with 40 ps
# edges, and each is high for the quarters given in high.  Gap k, in ps at
# 0.9 V, runs from gate k - 1's fall to gate k's rise, and the gates named
# in dead stay low.
proc gate_record {path {gaps {40 40 40 40}} {high 1} {dead {}}} {
    set period [expr {1.0 / [::rhisp::bench::setting f_lo]}]
    set step [::rhisp::bench::setting step]
    set stop [expr {[::rhisp::bench::setting settle] + [::rhisp::bench::setting window]}]
    set count [expr {round([::rhisp::bench::setting gate_periods] * $period / $step)}]
    set start [expr {$stop - $count * $step}]
    set edge 40e-12
    set pulses [list]
    foreach gate {0 1 2 3} {
        set list [list]
        if {$gate ni $dead} {
            set rise_gap [expr {1e-12 * [lindex $gaps $gate]}]
            set fall_gap [expr {1e-12 * [lindex $gaps [expr {($gate + $high) % 4}]]}]
            for {set index -2} {$index <= [::rhisp::bench::setting gate_periods] + 1} {incr index} {
                set base [expr {$start + $index * $period}]
                lappend list [expr {$base + $gate * $period / 4 + $rise_gap / 2}] \
                    [expr {$base + ($gate + $high) * $period / 4 - $fall_gap / 2}]
            }
        }
        lappend pulses $list
    }
    set lines [list " [format %-16s time][join [lmap gate {0 1 2 3} {format %-16s lo$gate}] {}]"]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$start + $index * $step}]
        set row [list [format %.8e $time]]
        foreach list $pulses {
            set value 0.0
            foreach {rise fall} $list {
                set up [expr {min(1.0, max(0.0, ($time - $rise) / $edge + 0.5))}]
                set down [expr {min(1.0, max(0.0, ($fall - $time) / $edge + 0.5))}]
                set value [expr {max($value, 1.8 * min($up, $down))}]
            }
            lappend row [format %.8e $value]
        }
        lappend lines " [join $row {  }] "
    }
    spit $path [join $lines \n]\n
    return $path
}

# tclsh tests/run.tcl [NAME ...] runs tests/NAME.test alone
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name.test}]
}
foreach file $files {
    source $file
}
file delete -force [scratch]

foreach name [dict keys $misses] {
    if {[llength $argv] == 0 && $name ni $missed && $name ni $failed} {
        puts "NOTE  $name is listed in tests/misses but no case has that name"
        lappend failed $name
    }
}
if {[llength $missed]} {
    puts "[llength $missed] listed misses: [join $missed {, }]"
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
