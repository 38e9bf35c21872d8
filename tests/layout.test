# Layout script of npath4

set committed [file join $root layout sky130 npath4.tcl]
set fresh [file join [scratch] npath4.tcl]
rhisp layout sky130 --out $fresh

case layout.committed_is_current {expr {[slurp $committed] eq [slurp $fresh]}} 1
case layout.first_line {string match "# npath4 on sky130A: written by rhisp layout*" [lindex [split [slurp $fresh] \n] 0]} 1
case layout.no_machine_paths {regexp {(^|[\s"\{])/(work|opt|tmp|root|home)/} [slurp $fresh]} 0
case layout.writes_gds {regexp -line {^gds write build/sky130/npath4\.gds$} [slurp $fresh]} 1

# one port label each, in the order of the netlist
case layout.ports {
    set names [list]
    foreach {- name index} [regexp -all -inline -line {^pin (\S+) (\d+) } [slurp $fresh]] {
        lappend names $index:$name
    }
    set names
} {1:rf 2:clk 3:vdd 4:vss}

# the switch gates are named but are no ports
case layout.lo_labels {
    lmap {- name} [regexp -all -inline -line {^name (lo\d) m2 } [slurp $fresh]] {set name}
} {lo0 lo1 lo2 lo3}

# one unit capacitor a floorplan place
case layout.units {regexp -all -line {^rect mimcap } [slurp $fresh]} 72

# the fault patches still apply to the committed script and netlist
foreach fault {open_bank or_phases} {
    case layout.fault_patch_applies.$fault {
        lindex [run patch -p1 --dry-run -d $root -i [file join $root tests faults $fault.patch]] 0
    } 0
}

case layout.short_unit {
    lindex [rhisp layout sky130 --sizing [sizing_with unit_l 12.0] --out -] 0
} 1
case layout.narrow_finger {
    lindex [rhisp layout sky130 --sizing [sizing_with finger_w 1.0] --out -] 0
} 1
case layout.off_grid {
    lindex [rhisp layout sky130 --sizing [sizing_with unit_w 20.002] --out -] 0
} 1

# ihp-sg13g2: the core alone, from the search's sizing once it is written
# and from the hand sizing until then
set sg13g2_sizing [file join $root views sg13g2 npath4.sizing.tcl]
if {![file exists $sg13g2_sizing]} {
    set sg13g2_sizing [file join $root runs sg13g2_core hand.sizing.tcl]
}
set sg13g2_text [slurp $sg13g2_sizing]
set sg13g2_fresh [file join [scratch] npath4_sg13g2.tcl]
rhisp layout sg13g2 --sizing $sg13g2_sizing --out $sg13g2_fresh
set sg13g2_script [slurp $sg13g2_fresh]

# the sg13g2 sizing with settings replaced
proc sg13g2_with {args} {
    global sg13g2_text
    set text $sg13g2_text
    foreach {key value} $args {
        regsub -line "^set\\s+$key\\s.*$" $text "set $key $value" text
    }
    set path [file join [scratch] sg13g2_[join $args _].tcl]
    spit $path $text
    return $path
}

case layout.sg13g2.committed_is_current {
    expr {[slurp [file join $root layout sg13g2 npath4.tcl]] eq $sg13g2_script}
} 1
case layout.sg13g2.first_line {
    string match "# npath4 on ihp-sg13g2: written by rhisp layout from *" [lindex [split $sg13g2_script \n] 0]
} 1
case layout.sg13g2.no_machine_paths {regexp {(^|[\s"\{])/(work|opt|tmp|root|home)/} $sg13g2_script} 0
case layout.sg13g2.writes_gds {regexp -line {^gds write build/sg13g2/npath4\.gds$} $sg13g2_script} 1

# the ports of the netlist's npath4, in its order, each on metal
case layout.sg13g2.ports {
    lmap {- name index layer} [regexp -all -inline -line {^pin (\S+) (\d+) (\S+) } $sg13g2_script] {
        list $index $name $layer
    }
} {{1 rf m2} {2 lo0 m2} {3 lo1 m2} {4 lo2 m2} {5 lo3 m2} {6 vss m5}}

# each LO port sits at the block's lower edge, on its gate's line
case layout.sg13g2.lo_at_lower_edge {
    set edge [lindex [::rhisp::layout::extent $sg13g2_script] 1]
    lmap {- name y0} [regexp -all -inline -line {^pin (lo\d) \d+ m2 \S+ (\S+) } $sg13g2_script] {
        expr {$y0 == $edge}
    }
} {1 1 1 1}
case layout.sg13g2.no_generator {regexp -line {^(name|pin) (clk|vdd) } $sg13g2_script} 0

# a bank unit a floorplan place, a dummy contacted whole
case layout.sg13g2.units {
    list [regexp -all -line {^rect mimcap } $sg13g2_script] [regexp -all -line {^rect mimcc } $sg13g2_script] \
        [regexp -all -line {^rect via6 } $sg13g2_script]
} {40 72 56}

# the box of every shape: the plate's right and upper edges, and the
# switches' rf line and LO lines at the left and lower edges
case layout.sg13g2.extent {
    set plan [::rhisp::layout::plan sg13g2 [::rhisp::sizing::read $sg13g2_sizing]]
    set want [lmap value [list 0 0 [dict get $plan plate_x1] [dict get $plan plate_y1]] {expr {$value / 1000.0}}]
    expr {[::rhisp::layout::extent $sg13g2_script] == $want}
} 1

# Refusals, each just past its limit and just inside it: room for four
# straps a row, for the drain's via to its bar, for a bar over the
# switch and for a top plate contact, then a length off the 5 nm grid and a
# sizing that asks for the generator
proc sg13g2_refused {pattern args} {
    lassign [rhisp layout sg13g2 --sizing [sg13g2_with {*}$args] --out -] status - output
    list $status [string match "rhisp: *$pattern*" [lindex [split $output \n] 0]]
}
foreach {name pattern inside past} {
    strap     {room for 4 straps}     {unit_l 15.8}    {unit_l 15.75}
    drain_via {via from the drain}    {finger_w 3.475} {finger_w 3.47}
    bar       {too few for a collector bar} {fingers 4} {fingers 3}
    contact   {top plate contact}     {unit_w 4.0}     {unit_w 3.995}
} {
    case layout.sg13g2.refuse_$name.inside {lindex [sg13g2_refused $pattern {*}$inside] 0} 0
    case layout.sg13g2.refuse_$name.past {sg13g2_refused $pattern {*}$past} {1 1}
}
case layout.sg13g2.off_grid {sg13g2_refused {off the 5 nm grid} unit_w 20.002} {1 1}
case layout.sg13g2.generator {
    set refused [catch {::rhisp::layout::emit sg13g2 [dict remove [::rhisp::sizing::read $sg13g2_sizing] lo] test} message options]
    list $refused [lindex [dict get $options -errorcode] 1] [string match "*lo bench*" $message]
} {1 INPUT 1}

# Magic draws the script, and its own full rules find nothing on the GDS
# read back
case layout.sg13g2.magic_drc {
    set folder [file join [scratch] sg13g2_magic]
    file mkdir $folder
    file copy -force $sg13g2_fresh [file join $folder npath4.tcl]
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 [::rhisp::kits::get sg13g2 magicrc]]
    exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" npath4.tcl </dev/null >magic.log 2>&1} sh $folder $magicrc
    set result [::rhisp::checks::drc sg13g2 [file join $folder build sg13g2 npath4.gds] npath4 [file join $folder drc]]
    list [dict get $result status] [dict get $result count]
} {pass 0}

# each kit's open_bank patch is what its generator writes from the committed script
foreach kit {sky130 sg13g2} name {open_bank sg13g2_open_bank} {
    case layout.fault_patch_generated.$name {
        set written [file join [scratch] $name.patch]
        run tclsh [file join $root tests faults open_bank.tcl] $kit $written
        expr {[slurp $written] eq [slurp [file join $root tests faults $name.patch]]}
    } 1
}
case layout.fault_patch_generated.nokit {lindex [run tclsh [file join $root tests faults open_bank.tcl] nokit [file join [scratch] nokit.patch]] 0} 2
case layout.fault_patch_applies.sg13g2_open_bank {
    lindex [run patch -p1 --dry-run -d $root -i [file join $root tests faults sg13g2_open_bank.patch]] 0
} 0

# each kit's quarter_switch patch is what its generator writes from the committed views
foreach kit {sky130 sg13g2} name {quarter_switch sg13g2_quarter_switch} {
    case layout.fault_patch_generated.$name {
        set written [file join [scratch] $name.patch]
        run tclsh [file join $root tests faults quarter_switch.tcl] $kit $written
        expr {[slurp $written] eq [slurp [file join $root tests faults $name.patch]]}
    } 1
    case layout.fault_patch_applies.$name {
        lindex [run patch -p1 --dry-run -d $root -i [file join $root tests faults $name.patch]] 0
    } 0
}
case layout.quarter_switch_nokit {lindex [run tclsh [file join $root tests faults quarter_switch.tcl] nokit [file join [scratch] q.patch]] 0} 2
