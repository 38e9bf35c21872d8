#!/usr/bin/env tclsh
# The search's area of a layout script against Magic's box of the cell; writes area.txt beside this script
#
# tclsh runs/sizing/area.tcl   (each sizing is laid out in its own folder under build/sizing/area)
# Needs magic, PDK_ROOT, and PYTHON_EXE with the klayout module.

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

proc variant {path changes} {
    set text [slurp runs/sizing/hand.sizing.tcl]
    set lines [split $text \n]
    set what [expr {$changes eq {} ? {a copy of the hand sizing} : "the hand sizing with [join $changes { }]"}]
    lset lines 0 "# npath4 on sky130A: $what, for runs/sizing/area.tcl"
    set text [join $lines \n]
    foreach {key value} $changes {
        if {![regsub -line "^set $key +\\S+$" $text [format "set %-14s %s" $key $value] text]} {
            error "the hand sizing has no line for '$key'"
        }
    }
    spit $path $text
}

proc units {size count} {
    return [list unit_w $size unit_l $size units_per_path $count]
}

set sizings [list \
    hand          {} \
    smallest      [list fingers 4 finger_w 4.0 drive2_wn 4.0 drive2_wp 4.0 {*}[units 18.0 8]] \
    largest       [list fingers 8 finger_w 6.0 drive2_wn 6.0 drive2_wp 6.0 {*}[units 22.0 12]] \
    wide_switch   [list fingers 8 finger_w 6.0 {*}[units 18.0 12]] \
    narrow_switch [list fingers 4 finger_w 6.0 {*}[units 20.0 10]]]

set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set python $::env(PYTHON_EXE)

# Magic's box of the top cell, in um: as drawn by the script (quit held off
# so that the box can be read) and as read back from the GDS
set drawn {
rename quit magic_quit
proc quit {args} {}
source npath4.tcl
select top cell
snap internal
set scale [cif scale out]
puts "box [lmap value [box values] {format %.3f [expr {$value * $scale}]}]"
magic_quit -noprompt
}
set readback {
gds read build/sky130/npath4.gds
load npath4
select top cell
snap internal
set scale [cif scale out]
puts "box [lmap value [box values] {format %.3f [expr {$value * $scale}]}]"
quit -noprompt
}
set klayout {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print("box %.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))
}

proc box {text} {
    if {![regexp -line {^box (\S+) (\S+) (\S+) (\S+)$} $text -> x0 y0 x1 y1]} {
        error "no box in:\n$text"
    }
    return [list $x0 $y0 $x1 $y1]
}

proc area {box} {
    lassign $box x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

set out [list "# written by runs/sizing/area.tcl: ::rhisp::search::area against Magic's box of npath4, in um and um2"]
set rows [list]
foreach {name changes} $sizings {
    set folder [file normalize [file join build sizing area $name]]
    file delete -force $folder
    file mkdir $folder
    set sizing_path [file join $folder $name.sizing.tcl]
    variant $sizing_path $changes
    exec bin/rhisp layout sky130 --sizing $sizing_path --out [file join $folder npath4.tcl]

    set sizing [::rhisp::sizing::read $sizing_path]
    set searched [::rhisp::search::area sky130 $sizing]
    set script [::rhisp::layout::extent [slurp [file join $folder npath4.tcl]]]

    # the script writes its GDS relative to where Magic runs
    cd $folder
    exec {*}$magic npath4.tcl </dev/null >magic.log 2>@1
    spit drawn.tcl $drawn
    spit readback.tcl $readback
    set as_drawn [box [exec {*}$magic drawn.tcl </dev/null 2>@1]]
    set read_back [box [exec {*}$magic readback.tcl </dev/null 2>@1]]
    set gds [box [exec $python -c $klayout build/sky130/npath4.gds]]
    cd $root

    lappend out "" "$name: [expr {$changes eq {} ? {as in the hand sizing} : [join $changes { }]}]"
    foreach {label value} [list "script extent" $script "Magic as drawn" $as_drawn \
            "Magic, GDS read back" $read_back "KLayout, GDS" $gds] {
        lappend out [format "  %-22s %9.3f %9.3f %9.3f %9.3f   %10.3f" $label {*}$value [area $value]]
    }
    lappend out [format "  %-22s %51.3f" "::rhisp::search::area" $searched]
    lappend rows [list $name $changes $searched [area $as_drawn] [area $read_back] [area $gds]]
}

lappend out "" [format "%-13s %12s %12s %12s %12s %10s" sizing search drawn read_back klayout difference]
foreach row $rows {
    lassign $row name changes searched as_drawn read_back gds
    lappend out [format "%-13s %12.3f %12.3f %12.3f %12.3f %+10.3f" $name $searched $as_drawn $read_back $gds \
        [expr {$searched - $read_back}]]
}

spit [file join $here area.txt] [join $out \n]\n
