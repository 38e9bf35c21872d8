#!/usr/bin/env tclsh
# On-resistance of the ihp-sg13g2 switch (6 x 5 um sg13_lv_nmos) against rf's DC level, at the three corners

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root rhisp]
package require rhisp

set kit sg13g2
set fingers 6
set finger_w 5.0
set switch_l 0.13
set levels {0 0.1 0.2 0.3 0.4}
set probe 1e-3
set work [file normalize [expr {[info exists env(RON_WORK)] ? $env(RON_WORK) : [file join $root build sg13g2_core ron]}]]

try {
    set corners [::rhisp::limits::corners [file join $root signoff npath4_sg13g2.limits.toml]]

    # one deck a corner, the switch drawn as the netlist draws it
    set folders [list]
    foreach corner $corners {
        set name [dict get $corner name]
        set deck [list "* npath4 switch on-resistance at $name: written by runs/sg13g2_core/ron.tcl"]
        lappend deck {*}[::rhisp::ngspice::header $kit $corner]
        lappend deck "vgate gate 0 [dict get $corner vdd]"
        lappend deck "vdc rf 0 0"
        lappend deck "vprobe bank rf [format %g $probe]"
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend deck "xswitch$finger bank gate rf 0 [::rhisp::kits::get $kit nfet] l=${switch_l}u w=${finger_w}u"
        }
        lappend deck ".control" "set num_threads=1"
        lappend deck "foreach level $levels" "  alter vdc dc = \$level" "  op"
        lappend deck "  let ron = [format %g $probe] / (-i(vprobe))"
        lappend deck "  echo \"ron \$level \$&ron\" >> results.txt" "end" ".endc" ".end"
        set folder [file join $work $name]
        ::rhisp::ngspice::prepare $folder [join $deck \n]\n $kit
        lappend folders $folder
    }
    ::rhisp::ngspice::simulate $folders 3

    set columns [list]
    foreach corner $corners folder $folders {
        set expected [lmap level $levels {list ron $level ?}]
        set values [::rhisp::characterise::read_results [dict get $corner name] [file join $folder results.txt] $expected]
        foreach value $values level $levels {
            ::rhisp::characterise::positive [dict get $corner name] "R_on at $level V" $value
        }
        lappend columns $values
    }
} trap {RHISP} message {
    puts stderr "ron.tcl: $message"
    exit 1
}

puts "# written by runs/sg13g2_core/ron.tcl: R_on in ohm of $fingers x $finger_w um sg13_lv_nmos, L = $switch_l um, gate at the corner's supply"
puts [format %-6s dc_v][join [lmap corner $corners {format %10s [dict get $corner name]}] ""]
foreach level $levels index [::rhisp::numeric::range [llength $levels]] {
    puts [format %-6.1f $level][join [lmap column $columns {format %10.1f [lindex $column $index]}] ""]
}
