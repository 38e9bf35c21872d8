# Netlist of npath4: the core, the LO generator and the block

set committed [file join $root cells sky130 npath4.spice]
set fresh [file join [scratch] npath4.spice]
rhisp netlist sky130 --out $fresh

case netlist.committed_is_current {expr {[slurp $committed] eq [slurp $fresh]}} 1
case netlist.first_line {string match "* npath4 on sky130A: written by rhisp netlist*" [lindex [split [slurp $fresh] \n] 0]} 1

case netlist.no_m_on_own_subcircuits {
    set found 0
    foreach line [split [slurp $fresh] \n] {
        if {[regexp -nocase {^x\S*\s.*\mnpath4_\w+} $line] && [regexp -nocase {\mm\s*=} $line]} {
            set found 1
        }
    }
    set found
} 0

case netlist.instances {
    set text [slurp $fresh]
    list [regexp -all -line {^Xswitch\d+ bank\d lo\d rf vss npath4_switch$} $text] \
        [regexp -all -line {^Xbank\d_\d+ bank\d vss npath4_unit$} $text] \
        [regexp -all -line {^Xdummy\d+ vss vss npath4_unit$} $text] \
        [regexp -all -line {^XM\d+ bank gate rf body sky130_fd_pr__nfet_01v8 } $text]
} {4 40 32 6}

case netlist.core_ports {regexp -all -line {^\.subckt npath4_core rf lo0 lo1 lo2 lo3 vss$} [slurp $fresh]} 1

# the block: the generator and the core on the nets lo0 to lo3
case netlist.top_cell {
    regexp {\n(\.subckt npath4 .*?\.ends npath4)\n} [slurp $fresh] -> top
    set top
} [join {
    ".subckt npath4 rf clk vdd vss"
    "Xlo clk lo0 lo1 lo2 lo3 vdd vss npath4_lo"
    "Xcore rf lo0 lo1 lo2 lo3 vss npath4_core"
    ".ends npath4"
} \n]

# every subcircuit once, and every instance of one of them defined here or in the kit
case netlist.subcircuits {
    set text [slurp $fresh]
    set defined [lmap {- name} [regexp -all -inline -line {^\.subckt (\S+)} $text] {set name}]
    set used [lsort -unique [lmap line [lsearch -all -inline -regexp [split $text \n] {^X}] {lindex $line end}]]
    set unknown [lmap name $used {
        if {$name in $defined || [regexp {^L=|^W=} $name]} continue
        set name
    }]
    list [llength $defined] [llength [lsort -unique $defined]] $unknown
} {15 15 {}}
case netlist.no_cell_option {lrange [rhisp netlist sky130 --cell npath4_lo --out -] 0 1} {2 1}

# the bank nets each hold exactly units_per_path units
case netlist.bank_sizes {
    set counts [dict create]
    foreach {- bank} [regexp -all -inline -line {^Xbank\d_\d+ (bank\d) vss} [slurp $fresh]] {
        dict incr counts $bank
    }
    lsort -unique [dict values $counts]
} 10

# the core alone on ihp-sg13g2, lengths in metres
set core_netlist [::rhisp::netlist::emit sg13g2 [::rhisp::sizing::read [file join $root runs sg13g2_core hand.sizing.tcl]] hand]
case netlist.core_alone.ports {regexp -all -line {^\.subckt npath4 rf lo0 lo1 lo2 lo3 vss$} $core_netlist} 1
case netlist.core_alone.no_generator {regexp {npath4_lo|npath4_core|Xlo } $core_netlist} 0
case netlist.core_alone.units {
    list [regexp -all -line {^XM\d bank gate rf body sg13_lv_nmos L=0.13u W=5.0u$} $core_netlist] \
        [regexp -all -line {^XC1 top bottom cap_cmim W=20.0u L=20.0u$} $core_netlist]
} {6 1}
case netlist.core_alone.banks {regexp -all -line {^Xbank\d_\d+ bank\d vss npath4_unit$} $core_netlist} 40
