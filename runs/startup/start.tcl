#!/usr/bin/env tclsh
# Phase bench of the extracted npath4 at the three corners with the master's node x started at 0 V and at the supply, then the response bench at tt; writes start.txt beside this script
#
# tclsh runs/startup/start.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
cd $root

exec make --no-print-directory build/sky130/npath4.gds >@ stdout
exec signoff extract signoff/npath4_sky130.toml npath4 >@ stdout
set netlist build/extracted/npath4.spice
set devices [::rhisp::devices::read views/sky130/devices.tcl]

set out [list "# written by runs/startup/start.tcl: bin/rhisp phases sky130 on $netlist, --start-level 0 and vdd"]
lappend out ""

# the tool's own table for each start
foreach level {0 vdd} {
    set work [file join build startup $level]
    set table [exec tclsh bin/rhisp phases sky130 --samples 0 --netlist $netlist \
        --start-level $level --work $work --jobs 3]
    lappend out "start level $level" {*}[split [string trimright $table \n] \n] ""
}

# gates at t = 0 and the first rises through the switch threshold
lappend out [format "%-6s %-8s %-10s %-10s %-26s %s" start corner "high at 0" "first" "then" "first rise (ns)"]
foreach level {0 vdd} {
    foreach corner {tt ss_hot ff_cold} {
        set data [::rhisp::phases::read [file join build startup $level $corner]]
        set threshold [::rhisp::phases::threshold $devices $corner]
        set high [list]
        set rises [list]
        foreach values [dict get $data lo] gate [::rhisp::numeric::range [llength [dict get $data lo]]] {
            if {[lindex $values 0] >= $threshold} {
                lappend high lo$gate
            }
            foreach rise [lindex [::rhisp::phases::crossings [dict get $data time] $values $threshold] 0] {
                lappend rises [list $rise lo$gate]
            }
        }
        set rises [lsort -real -index 0 $rises]
        set order [lmap rise [lrange $rises 0 7] {lindex $rise 1}]
        lappend out [format "%-6s %-8s %-10s %-10s %-26s %.3f" $level $corner [join $high] \
            [lindex $order 0] [join [lrange $order 1 end]] [expr {1e9 * [lindex $rises 0 0]}]]
    }
}

# the response bench under the sign-off, which rewrites the node to the
# extracted spelling; rows still open make sim exit 1
catch {exec signoff sim signoff/npath4_sky130.toml response --corner tt --samples 0} text
regexp -line {^response tt: (.*)$} $text -> values
set deck [exec cat build/signoff/npath4_sky130.sim.response/spec/response/tt/run.sp]
lappend out "" "response bench at tt on the extracted block, [lindex [regexp -line -inline {^\.ic .*} $deck] 0]"
foreach key {loss_db bw_mhz rejection_db gap_ps threshold_gap_ps lo_power_mw} {
    regexp "(?:^|, )$key=(\[^,\]+)" $values -> value
    lappend out [format "%-18s %s" $key $value]
}

set channel [open [file join $here start.txt] w]
puts $channel [join $out \n]
close $channel
