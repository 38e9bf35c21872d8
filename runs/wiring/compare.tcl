#!/usr/bin/env tclsh
# The wiring estimate against Magic's extraction at three sizings of a kit; writes compare.txt (sky130) or compare_KIT.txt beside this script
#
# tclsh runs/wiring/compare.tcl [KIT]   (each sizing is built under build/wiring/KIT/NAME)
#
# sky130: the hand sizing, the chosen sizing and wide.sizing.tcl; sg13g2:
# runs/sg13g2_core/hand.sizing.tcl, sg13g2_narrow.sizing.tcl and
# sg13g2_wide.sizing.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
cd $root

set kit [expr {[llength $argv] ? [lindex $argv 0] : "sky130"}]
set points [dict get {
    sky130 {hand runs/sizing/hand.sizing.tcl chosen views/sky130/npath4.sizing.tcl wide runs/wiring/wide.sizing.tcl}
    sg13g2 {hand runs/sg13g2_core/hand.sizing.tcl narrow runs/wiring/sg13g2_narrow.sizing.tcl
        wide runs/wiring/sg13g2_wide.sizing.tcl}
} $kit]
set views [::rhisp::kits::get $kit views]
set model [::rhisp::kits::get $kit nfet]

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc add {name key value} {
    upvar 1 $name sums
    if {![dict exists $sums $key]} {
        dict set sums $key 0.0
    }
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

# Wiring of rf and the banks in an extracted netlist, in fF, split by what
# it couples to.  Bank k is the switch drain whose gate is lok.
proc extracted {path model} {
    set text [slurp $path]
    set names [dict create rf rf vss vss]
    foreach {- drain gate source} [regexp -all -inline -line "^X\\S+ (\\S+) (lo\\d) (\\S+) \\S+ $model " $text] {
        set bank [expr {$drain eq "rf" ? $source : $drain}]
        dict set names $bank bank[string range $gate 2 end]
        dict set names $gate $gate
    }
    set sums [dict create]
    foreach {- one two value} [regexp -all -inline -line {^C\S+ (\S+) (\S+) (\S+)$} $text] {
        set one [expr {[dict exists $names $one] ? [dict get $names $one] : "other"}]
        set two [expr {[dict exists $names $two] ? [dict get $names $two] : "other"}]
        add sums "$one $two" [expr {$value * 1e15}]
        if {$one ne $two} {
            add sums "$two $one" [expr {$value * 1e15}]
        }
    }
    return $sums
}

# The same from the estimate's pieces
proc estimated {estimate} {
    set sums [dict create]
    foreach item [dict get $estimate pieces] {
        lassign $item - - net other - - - - value
        add sums "$net $other" [expr {$value * 1e15}]
        add sums "$other $net" [expr {$value * 1e15}]
    }
    return $sums
}

proc total {sums net} {
    set sum 0.0
    dict for {pair value} $sums {
        if {[lindex $pair 0] eq $net} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

proc part {sums net others} {
    set sum 0.0
    foreach other $others {
        if {[dict exists $sums "$net $other"]} {
            set sum [expr {$sum + [dict get $sums "$net $other"]}]
        }
    }
    return $sum
}

# Each sizing: its own script, run by Magic in its folder, where the
# script's build/KIT/npath4.gds lands, and a copy of the configuration
# that points at that GDS and at the sizing's netlist
set work [file join build wiring $kit]
set magicrc [file join $env(PDK_ROOT) [::rhisp::kits::get $kit pdk] [::rhisp::kits::get $kit magicrc]]
set netlists [dict create]
foreach {name variant} $points {
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    exec bin/rhisp layout $kit --sizing $variant --out [file join $folder npath4.tcl]
    exec bin/rhisp netlist $kit --sizing $variant --out [file join $folder npath4.spice]
    exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" npath4.tcl </dev/null >magic.log 2>&1} sh \
        $folder $magicrc
    set config [slurp signoff/npath4_$kit.toml]
    set config [string range $config 0 [string first "\n\[\[bench\]\]" $config]]
    foreach {key value} [list layout [file join $folder build $views {{cell}.gds}] schematic [file join $folder {{cell}.spice}]] {
        if {![regsub -line "^$key = .*\$" $config "$key = \"$value\"" config]} {
            error "the configuration has no $key"
        }
    }
    spit [file join $folder npath4_$name.toml] $config
    exec signoff extract [file join $folder npath4_$name.toml] npath4 >@stdout
    file copy -force build/extracted/npath4.spice [file join $folder npath4_extracted.spice]
    dict set netlists $name [file join $folder npath4_extracted.spice]
}

set called [expr {$kit eq "sky130" ? "runs/wiring/compare.tcl" : "runs/wiring/compare.tcl $kit"}]
set lines [list "# written by $called: rhisp/wiring.tcl against signoff extract, wiring in fF, couplings counted on both nets" ""]
foreach {name sizing_path} $points {
    set netlist [dict get $netlists $name]
    set sizing [::rhisp::sizing::read $sizing_path]
    set estimate [::rhisp::wiring::estimate $kit $sizing]
    set sides [list [estimated $estimate] [extracted $netlist $model]]
    lappend lines "$name: $sizing_path (fingers [dict get $sizing fingers], units [dict get $sizing unit_w] x [dict get $sizing unit_l] um, [dict get $sizing units_per_path] a path)"
    lappend lines [format "%-6s %9s %9s %7s   %-23s %-23s %-23s %-23s" net estimate extracted diff \
        "vss est/ext" "banks est/ext" "rf est/ext" "lo est/ext"]
    foreach net {rf bank0 bank1 bank2 bank3} {
        set estimated [total [lindex $sides 0] $net]
        set measured [total [lindex $sides 1] $net]
        set columns [list]
        foreach others {vss {bank0 bank1 bank2 bank3} rf {lo0 lo1 lo2 lo3}} {
            lappend columns [format "%9.2f / %-9.2f" [part [lindex $sides 0] $net $others] [part [lindex $sides 1] $net $others]]
        }
        lappend lines [format "%-6s %9.2f %9.2f %6.2f%%   %-23s %-23s %-23s %-23s" $net $estimated $measured \
            [expr {100.0 * ($estimated - $measured) / $measured}] {*}$columns]
    }
    lappend lines ""
}
lappend lines "the estimate's pieces at the hand sizing:"
lappend lines {*}[split [string trimright [::rhisp::wiring::table [::rhisp::wiring::estimate $kit \
    [::rhisp::sizing::read [dict get $points hand]]]]] \n]
spit [file join $here [expr {$kit eq "sky130" ? "compare.txt" : "compare_$kit.txt"}]] [join $lines \n]\n
puts [join [lrange $lines 0 17] \n]
