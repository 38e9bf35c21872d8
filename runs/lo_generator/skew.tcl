#!/usr/bin/env tclsh
# Where the dead time comes from and how long it is: sizing variants of npath4_lo through the
# phase bench at every corner and the response bench at ss_hot and ff_cold; writes skew.txt beside this script

set here [file dirname [file normalize [info script]]]
source [file join $here response.tcl]

set work [file join [file dirname $work] skew]
file delete -force $work
file mkdir $work
set sizing_text [slurp [file join $root views sky130 npath4.sizing.tcl]]

# name and settings changed from the committed sizing
set variants {
    chosen     {}
    balanced   {drive2_wp 10.0}
    wp_5.0     {drive2_wp 5.0}
    wp_3.0     {drive2_wp 3.0}
    early      {and_wp 0.42 drive2_wp 10.0}
}

# sizing file and generator netlist of each variant
set generators [list]
foreach {name changes} $variants {
    set lines [list]
    foreach line [split $sizing_text \n] {
        if {[regexp {^set\s+(\S+)\s} $line -> key] && [dict exists $changes $key]} {
            set line "set $key [dict get $changes $key]"
        }
        lappend lines $line
    }
    set sizing [file join $work $name.sizing.tcl]
    set channel [open $sizing w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set netlist [file join $work $name.spice]
    exec tclsh [file join $root bin rhisp] netlist $kit --cell npath4_lo --sizing $sizing --out $netlist
    lappend generators $name $netlist
}

# gaps at the switch threshold from the phase bench, at every corner; the
# command exits 1 on an overlap, which some variants have on purpose
set gaps [dict create]
foreach {name changes} $variants {
    catch {exec tclsh [file join $root bin rhisp] phases $kit --samples 0 --jobs 3 \
        --sizing [file join $work $name.sizing.tcl] --work [file join $work phases $name] 2>@1} output
    foreach line [split $output \n] {
        if {[regexp {^(tt|ss_hot|ff_cold)\s+\S+\s+\S+\s+(\S+)} $line -> corner gap]} {
            dict set gaps $name $corner $gap
        }
    }
    if {[dict size [dict get $gaps $name]] != 3} {
        error "phase bench of $name printed no gap for some corner:\n$output"
    }
}

# response at the extreme corners
set corners [lmap corner [::rhisp::limits::corners [file join $root signoff npath4_sky130.limits.toml]] {
    if {[dict get $corner name] eq "tt"} continue
    set corner
}]
set runs [simulate_variants $corners $generators [file join $work response] runs/lo_generator/skew.tcl]

set lines [list "# written by runs/lo_generator/skew.tcl: npath4_lo sizing variants, phase bench and response bench on the extracted core"]
lappend lines "# gap = the least gap at the switch threshold from the phase bench (ps); response gaps are at half supply"
lappend lines ""
lappend lines [format "%-8s %-34s %8s %8s %8s" variant changes tt ss_hot ff_cold]
foreach {name changes} $variants {
    lappend lines [format "%-8s %-34s %8s %8s %8s" $name [expr {$changes eq "" ? "committed sizing" : $changes}] \
        {*}[lmap corner {tt ss_hot ff_cold} {dict get $gaps $name $corner}]]
}
lappend lines ""
lappend lines {*}[table $runs]
set channel [open [file join $here skew.txt] w]
puts $channel [join $lines \n]
close $channel
