package ifneeded rhisp 0.1 [list apply {dir {
    foreach file {kits numeric ngspice sizing limits floorplan netlist layout wiring rows bench response stepping characterise model prediction phases generator power timing search checks corners cli} {
        source [file join $dir $file.tcl]
    }
    package provide rhisp 0.1
}} $dir]
