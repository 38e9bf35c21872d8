# Bank floorplan: which path each unit capacitor of the array serves

namespace eval ::rhisp::floorplan {}

# Four active rows of units_per_path columns inside a ring of dummies.  Row 1
# counts the paths 0 1 2 3 0 ..., row 2 starts two paths on, and rows 3 and 4
# are rows 2 and 1 turned end for end.  Every path is then point-symmetric
# about the array's centre, so all four share one centroid, and an even
# column count gives each path the same number of units.
proc ::rhisp::floorplan::grid {paths units_per_path} {
    if {$paths != 4} {
        error "the bank floorplan is drawn for 4 paths, not $paths" {} {RHISP INPUT}
    }
    if {$units_per_path % 2} {
        error "units_per_path must be even, not $units_per_path" {} {RHISP INPUT}
    }
    set columns $units_per_path
    set first [list]
    set second [list]
    for {set column 0} {$column < $columns} {incr column} {
        lappend first [expr {$column % 4}]
        lappend second [expr {($column + 2) % 4}]
    }
    set active [list $first $second [lreverse $second] [lreverse $first]]

    set ring [lrepeat [expr {$columns + 2}] dummy]
    set rows [list $ring]
    foreach row $active {
        lappend rows [list dummy {*}$row dummy]
    }
    lappend rows $ring
    return $rows
}

# Units of each path and the dummies, as a dict
proc ::rhisp::floorplan::counts {rows} {
    set counts [dict create]
    foreach row $rows {
        foreach unit $row {
            dict incr counts $unit
        }
    }
    return $counts
}
