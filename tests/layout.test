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
