package ifneeded rhisp 0.1 [list apply {dir {
    foreach file {kits sizing floorplan netlist layout bench response cli} {
        source [file join $dir $file.tcl]
    }
    package provide rhisp 0.1
}} $dir]
