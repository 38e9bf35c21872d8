#!/usr/bin/env tclsh
# The search's gap model against the phase bench, on the schematic and on the extracted block; writes gaps.txt beside this script
#
# tclsh runs/sizing/gaps.tcl   (sizings and run folders under build/sizing/gaps)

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

# A copy of the hand sizing file with some keys set afresh
proc variant {path changes} {
    set text [slurp runs/sizing/hand.sizing.tcl]
    set lines [split $text \n]
    set what [expr {$changes eq {} ? {a copy of the hand sizing} : "the hand sizing with [join $changes { }]"}]
    lset lines 0 "# npath4 on sky130A: $what, for runs/sizing/gaps.tcl"
    set text [join $lines \n]
    foreach {key value} $changes {
        if {![regsub -line "^set $key +\\S+$" $text [format "set %-14s %s" $key $value] text]} {
            error "the hand sizing has no line for '$key'"
        }
    }
    spit $path $text
}

# The hand sizing first: every difference is taken from it.  6.0/4.0 on the
# last driver would need 3 NMOS and 2 PMOS fingers, which the layout cannot
# draw, so that candidate takes 4.0/4.0.  f5_w6_d66 is what rhisp size picks
# from the grid of views/sky130/npath4.search.tcl at this commit.
set candidates {
    hand        {}
    f4_w6_d55   {fingers 4 finger_w 6.0}
    f8_w6_d55   {fingers 8 finger_w 6.0}
    f8_w6_d66   {fingers 8 finger_w 6.0 drive2_wn 6.0 drive2_wp 6.0}
    f4_w4_d44   {fingers 4 finger_w 4.0 drive2_wn 4.0 drive2_wp 4.0}
    f6_w5_d66   {drive2_wn 6.0 drive2_wp 6.0}
    f6_w5_d44   {drive2_wn 4.0 drive2_wp 4.0}
    f5_w6_d66   {fingers 5 finger_w 6.0 drive2_wn 6.0 drive2_wp 6.0}
}

set work [file join build sizing gaps]
file delete -force $work
file mkdir $work
set devices [::rhisp::devices::read views/sky130/devices.tcl]
set anchor [dict get [::rhisp::search::read views/sky130/npath4.search.tcl] anchor]
set corners [lmap corner [::rhisp::limits::corners signoff/npath4_sky130.limits.toml] {dict get $corner name}]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Layout of a sizing, run by Magic in its own folder and extracted through a
# copy of the configuration that points at its GDS and schematic: the
# extracted netlist, or "" and the extraction's complaint
proc extract {folder sizing_path} {
    global magicrc
    exec bin/rhisp layout sky130 --sizing $sizing_path --out [file join $folder npath4.tcl]
    exec bin/rhisp netlist sky130 --sizing $sizing_path --out [file join $folder npath4.spice]
    exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" npath4.tcl </dev/null >magic.log 2>&1} sh $folder $magicrc
    set config [slurp signoff/npath4_sky130.toml]
    set config [string range $config 0 [string first "\n\[\[bench\]\]" $config]]
    foreach {key value} [list layout [file join $folder build sky130 {{cell}.gds}] schematic [file join $folder {{cell}.spice}]] {
        if {![regsub -line "^$key = .*\$" $config "$key = \"$value\"" config]} {
            error "the configuration has no $key"
        }
    }
    spit [file join $folder npath4.toml] $config
    set log [file join $folder extract.log]
    if {[catch {exec signoff extract [file join $folder npath4.toml] npath4 >$log 2>@1}]} {
        return [list "" [string trim [slurp $log]]]
    }
    set netlist [file join $folder npath4_extracted.spice]
    file copy -force build/extracted/npath4.spice $netlist
    return [list $netlist ""]
}

# One phase bench run: its table, and the least gaps at the threshold and at
# half the supply of each corner.  rhisp phases exits 1 when a gap is not
# positive, and still prints its table.
proc phases {command folder} {
    global devices corners
    puts stderr "\$ $command"
    catch {exec {*}$command 2>@1} table
    regsub {\nchild process exited abnormally$} $table {} table
    set gaps [dict create]
    foreach corner $corners {
        set data [::rhisp::phases::read [file join $folder $corner]]
        set figures [::rhisp::phases::figures $data [::rhisp::phases::threshold $devices $corner]]
        set half [::rhisp::phases::figures $data [expr {[dict get $figures supply_v] / 2.0}]]
        dict set gaps $corner [list [dict get $figures gap_ps] [dict get $half gap_ps]]
    }
    return [list $table $gaps]
}

set out [list "# written by runs/sizing/gaps.tcl: ::rhisp::timing::phases against bin/rhisp phases, gaps in ps"]
lappend out ""
set same [expr {[::rhisp::sizing::read views/sky130/npath4.sizing.tcl] eq [::rhisp::sizing::read runs/sizing/hand.sizing.tcl]}]
lappend out "views/sky130/npath4.sizing.tcl [expr {$same ? {holds} : {does not hold}}] the hand sizing (runs/sizing/hand.sizing.tcl)"

# phase bench, schematic and extracted
set bench [dict create]
set model [dict create]
foreach {name changes} $candidates {
    set folder [file join $work $name]
    file mkdir $folder
    set path [file join $folder $name.sizing.tcl]
    variant $path $changes
    set sizing [::rhisp::sizing::read $path]
    lappend out "" "$name: [expr {$changes eq {} ? {as in the hand sizing} : [join $changes { }]}]"

    set command [list bin/rhisp phases sky130 --sizing $path --samples 0 --jobs 3 --work [file join $folder schematic]]
    lassign [phases $command [file join $folder schematic]] table gaps
    lappend out "\$ $command" $table
    dict set bench schematic $name $gaps

    lassign [extract $folder $path] netlist complaint
    if {$netlist eq ""} {
        lappend out "signoff extract fails, so the extracted block has no phase bench:" $complaint
    } else {
        set command [list bin/rhisp phases sky130 --sizing $path --netlist $netlist --samples 0 --jobs 3 \
            --work [file join $folder extracted]]
        lassign [phases $command [file join $folder extracted]] table gaps
        lappend out "\$ $command" $table
        dict set bench extracted $name $gaps
    }

    foreach corner $corners {
        set phases [::rhisp::timing::phases $sizing $devices $corner $anchor]
        dict set model $name $corner [list [expr {1e12 * [dict get $phases gap_threshold]}] \
            [expr {1e12 * [dict get $phases gap_half]}]]
    }
}

# Changes from the hand sizing, bench and model
proc move {table name corner index} {
    return [expr {[lindex [dict get $table $name $corner] $index] - [lindex [dict get $table hand $corner] $index]}]
}

proc cell {value {form %+.1f}} {
    if {$value eq ""} {
        return -
    }
    return [format $form $value]
}

foreach {level index} {"the switch threshold" 0 "half the supply" 1} {
    lappend out "" "least gap at $level, and its change from the hand sizing"
    lappend out [format "%-10s %-8s %9s %9s %9s %9s %9s %9s %9s" "" "" schematic "" extracted "" model \
        "model -" "model -"]
    lappend out [format "%-10s %-8s %9s %9s %9s %9s %9s %9s %9s" sizing corner gap change gap change change \
        schematic extracted]
    foreach {name changes} $candidates {
        foreach corner $corners {
            set schematic [move [dict get $bench schematic] $name $corner $index]
            set moved [move $model $name $corner $index]
            set gap ""
            set extracted ""
            set error ""
            if {[dict exists $bench extracted $name]} {
                set gap [lindex [dict get $bench extracted $name $corner] $index]
                set extracted [move [dict get $bench extracted] $name $corner $index]
                set error [expr {$moved - $extracted}]
            }
            lappend out [format "%-10s %-8s %9.1f %+9.1f %9s %9s %+9.1f %+9.1f %9s" $name $corner \
                [lindex [dict get $bench schematic $name $corner] $index] $schematic \
                [cell $gap %.1f] [cell $extracted] \
                $moved [expr {$moved - $schematic}] [cell $error]]
        }
    }
}

# The search's pick on the extracted block with mismatch at ff_cold, as CI
# runs the phase bench
set folder [file join $work f5_w6_d66]
set command [list bin/rhisp phases sky130 --sizing [file join $folder f5_w6_d66.sizing.tcl] \
    --netlist [file join $folder npath4_extracted.spice] --samples 30 --sample-corner ff_cold --jobs 3 \
    --work [file join $folder samples]]
puts stderr "\$ $command"
catch {exec {*}$command 2>@1} table
regsub {\nchild process exited abnormally$} $table {} table
lappend out "" "f5_w6_d66, extracted, 30 samples at ff_cold" "\$ $command" $table

spit [file join $here gaps.txt] [join $out \n]\n
