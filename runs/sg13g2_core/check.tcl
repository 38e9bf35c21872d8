#!/usr/bin/env tclsh
# DRC and LVS of the ihp-sg13g2 core at chosen sizings or over the whole search grid; writes check.txt or grid.txt beside this script
#
# tclsh runs/sg13g2_core/check.tcl [grid] [--jobs N]
#
# Each sizing is the hand sizing with the grid's keys replaced, laid out and
# checked in its own folder under build/sg13g2_core: Magic draws the script,
# `rhisp drc` runs Magic's full DRC on the GDS read back, and `signoff run
# --only drc,lvs` judges it against `rhisp netlist`.  Needs magic, signoff, PDK_ROOT and
# PYTHON_EXE with the klayout module.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
cd $root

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

# The hand sizing with fingers, finger_w, square units and their count
proc variant {path fingers finger_w unit count} {
    set text [slurp runs/sg13g2_core/hand.sizing.tcl]
    set lines [split $text \n]
    lset lines 0 "# npath4 core on ihp-sg13g2: the hand sizing at $fingers x $finger_w um, $count units of $unit um, for runs/sg13g2_core/check.tcl"
    set text [join $lines \n]
    foreach {key value} [list fingers $fingers finger_w $finger_w unit_w $unit unit_l $unit units_per_path $count] {
        if {![regsub -line "^set $key +\\S+$" $text [format "set %-14s %s" $key $value] text]} {
            error "the hand sizing has no line for '$key'"
        }
    }
    spit $path $text
}

set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]

# Magic's box of the GDS read back, in um
set readback_script {
gds read build/sg13g2/npath4.gds
load npath4
select top cell
units microns
puts "box [lmap value [box values] {format %.3f $value}]"
quit -noprompt
}

# Magic's box of the cell as the script draws it, quit held off to read it
set drawn_script {
rename quit magic_quit
proc quit {args} {}
source npath4.tcl
select top cell
units microns
puts "box [lmap value [box values] {format %.3f $value}]"
magic_quit -noprompt
}

set klayout {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print("box %.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))
}

set config {include = "signoff/npath4_sg13g2.limits.toml"
name = "npath4_sg13g2_@NAME@"
[library]
cells = ["npath4"]
layout = "@FOLDER@/build/sg13g2/{cell}.gds"
schematic = "@FOLDER@/npath4.spice"
[[cell]]
name = "npath4"
ports = "rf lo0 lo1 lo2 lo3 vss"
parasitics = "c"
}

# One sizing, as a result line: name, the four grid values, then either the
# refusal or Magic's DRC count, the sign-off's drc and lvs, the script's
# extent, KLayout's box of the GDS, Magic's box as drawn and as read back
proc one {name fingers finger_w unit count} {
    global root magic drawn_script readback_script klayout config
    set folder [file join build sg13g2_core $name]
    file delete -force $folder
    file mkdir $folder
    set sizing [file join $folder $name.sizing.tcl]
    variant $sizing $fingers $finger_w $unit $count
    set head [list $name $fingers $finger_w $unit $count]
    if {[catch {exec tclsh bin/rhisp layout sg13g2 --sizing $sizing --out [file join $folder npath4.tcl]} message]} {
        regsub {^rhisp: } [lindex [split $message \n] 0] {} message
        return [list {*}$head refused $message]
    }
    exec tclsh bin/rhisp netlist sg13g2 --sizing $sizing --out [file join $folder npath4.spice]
    set extent [::rhisp::layout::extent [slurp [file join $folder npath4.tcl]]]

    cd $folder
    exec {*}$magic npath4.tcl </dev/null >magic.log 2>@1
    spit drawn.tcl $drawn_script
    regexp -line {^box (.*)$} [exec {*}$magic drawn.tcl </dev/null 2>@1] -> drawn_box
    spit readback.tcl $readback_script
    if {![regexp -line {^box (.*)$} [exec {*}$magic readback.tcl </dev/null 2>@1] -> magic_box]} {
        set magic_box {}
    }
    set drc [::rhisp::checks::drc sg13g2 build/sg13g2/npath4.gds npath4 drc]
    set errors [expr {[dict get $drc count] eq "" ? "unread" : [dict get $drc count]}]
    regexp -line {^box (.*)$} [exec $::env(PYTHON_EXE) -c $klayout build/sg13g2/npath4.gds] -> box
    cd $root

    set toml [file join $folder npath4_sg13g2.toml]
    spit $toml [string map [list @NAME@ $name @FOLDER@ $folder] $config]
    catch {exec signoff run $toml --only drc,lvs 2>@1} verdict
    spit [file join $folder signoff.log] $verdict
    set checks [list]
    foreach check {drc lvs} {
        lappend checks [expr {[regexp -line "^PASS +$check " $verdict] ? "pass" : "FAIL"}]
    }
    return [list {*}$head drawn $errors {*}$checks $extent $box $drawn_box $magic_box]
}

if {[lindex $argv 0] eq "one"} {
    puts [one {*}[lrange $argv 1 end]]
    exit 0
}

set mode check
set jobs 6
foreach {key value} [expr {[lindex $argv 0] eq "grid" ? [lrange $argv 1 end] : $argv}] {
    if {$key eq "--jobs"} {
        set jobs $value
    }
}
if {[lindex $argv 0] eq "grid"} {
    set mode grid
    set grid [dict get [::rhisp::sizing::commands views/sg13g2/npath4.search.tcl search] grid]
    set sizings [list]
    foreach fingers [dict get $grid fingers] {
        foreach finger_w [dict get $grid finger_w] {
            foreach unit [dict get $grid unit] {
                foreach count [dict get $grid units_per_path] {
                    lappend sizings [list g${fingers}_${finger_w}_${unit}_$count $fingers $finger_w $unit $count]
                }
            }
        }
    }
} else {
    # hand, the grid's smallest and largest, two between, and two just
    # inside the layout's limits on the straps and on the drain's via
    set sizings {
        {hand            6  5.0   20.0 10}
        {smallest        4  4.0   16.0 8}
        {largest         10 6.0   22.0 12}
        {narrow_switch   4  6.0   18.0 12}
        {wide_switch     10 4.0   20.0 8}
        {strap_limit     6  5.0   15.8 10}
        {drain_via_limit 6  3.475 20.0 10}
    }
}

# Run the sizings side by side, each in a tclsh of its own
set running [dict create]
set results [dict create]
set queue $sizings
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        set queue [lassign $queue sizing]
        set channel [open "|tclsh [info script] one $sizing 2>@1"]
        dict set running $channel [lindex $sizing 0]
    }
    foreach channel [dict keys $running] {
        if {[gets $channel line] >= 0} {
            dict set results [dict get $running $channel] $line
        } elseif {[eof $channel]} {
            close $channel
            dict unset running $channel
        }
    }
    after 100
}

set format "%-16s %7s %8s %5s %5s  %-7s %9s %4s %4s %9s %9s %10s %6s"
set out [list "# written by runs/sg13g2_core/check.tcl[expr {$mode eq "grid" ? " grid" : ""}]: DRC and LVS of npath4 on ihp-sg13g2, box in um and um2"]
lappend out [format $format sizing fingers finger_w unit units result magic_drc drc lvs width height area extent]
set failed 0
foreach sizing $sizings {
    set line [dict get $results [lindex $sizing 0]]
    lassign $line name fingers finger_w unit count result
    if {$result eq "refused"} {
        lappend out [format "%-16s %7s %8s %5s %5s  refused: %s" $name $fingers $finger_w $unit $count [lrange $line 6 end]]
        continue
    }
    if {$result ne "drawn"} {
        lappend out "$name: $line"
        incr failed
        continue
    }
    lassign [lrange $line 6 end] errors drc lvs extent box drawn_box magic_box
    lassign $box x0 y0 x1 y1
    set same same
    foreach mine $extent theirs $box drawn $drawn_box magic $magic_box {
        if {$drawn eq "" || $magic eq "" || abs($mine - $theirs) > 1e-6 || abs($mine - $drawn) > 1e-6 || abs($mine - $magic) > 1e-6} {
            set same DIFFER
        }
    }
    if {$errors ne "0" || $drc ne "pass" || $lvs ne "pass" || $same ne "same"} {
        incr failed
    }
    lappend out [format $format $name $fingers $finger_w $unit $count drawn $errors $drc $lvs \
        [format %.3f [expr {$x1 - $x0}]] [format %.3f [expr {$y1 - $y0}]] \
        [format %.1f [expr {($x1 - $x0) * ($y1 - $y0)}]] $same]
}
lappend out "" "[llength $sizings] sizings, $failed not clean"
spit [file join $here [expr {$mode eq "grid" ? "grid.txt" : "check.txt"}]] [join $out \n]\n
puts [join $out \n]
exit [expr {$failed > 0}]
