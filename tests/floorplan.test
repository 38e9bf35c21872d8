# Bank floorplan: counts, common centroid and the dummy ring

# centre of each path's units, in unit pitches from the array's centre
proc centroids {rows} {
    set sums [dict create]
    set height [llength $rows]
    set width [llength [lindex $rows 0]]
    for {set row 0} {$row < $height} {incr row} {
        for {set column 0} {$column < $width} {incr column} {
            set unit [lindex $rows $row $column]
            dict lappend sums $unit [expr {$row - ($height - 1) / 2.0}] [expr {$column - ($width - 1) / 2.0}]
        }
    }
    set result [dict create]
    foreach unit [lsort [dict keys $sums]] {
        set y 0.0
        set x 0.0
        foreach {dy dx} [dict get $sums $unit] {
            set y [expr {$y + $dy}]
            set x [expr {$x + $dx}]
        }
        set count [expr {[llength [dict get $sums $unit]] / 2}]
        dict set result $unit [list [expr {$y / $count}] [expr {$x / $count}]]
    }
    return $result
}

foreach units {2 4 6 8 10 12} {
    set rows [::rhisp::floorplan::grid 4 $units]
    set counts [::rhisp::floorplan::counts $rows]
    case floorplan.counts.$units {
        list [dict get $counts 0] [dict get $counts 1] [dict get $counts 2] [dict get $counts 3] [dict get $counts dummy]
    } [list $units $units $units $units [expr {2 * ($units + 2) + 8}]]
    case floorplan.centroid.$units {
        set far 0
        dict for {unit centre} [centroids $rows] {
            foreach coordinate $centre {
                if {abs($coordinate) > 1e-9} {set far 1}
            }
        }
        set far
    } 0
}

case floorplan.ring {
    set rows [::rhisp::floorplan::grid 4 10]
    set edge [concat [lindex $rows 0] [lindex $rows end]]
    foreach row $rows {
        lappend edge [lindex $row 0] [lindex $row end]
    }
    lsort -unique $edge
} dummy

case floorplan.each_row_all_paths {
    set seen [list]
    foreach row [lrange [::rhisp::floorplan::grid 4 10] 1 end-1] {
        lappend seen [lsort -unique [lrange $row 1 end-1]]
    }
    lsort -unique $seen
} {{0 1 2 3}}

# a centroid check that could not fail would prove nothing
case floorplan.centroid_catches_shift {
    set rows [::rhisp::floorplan::grid 4 10]
    lset rows 1 1 3
    lset rows 1 4 0
    expr {[lindex [dict get [centroids $rows] 0] 1] != 0}
} 1

case floorplan.odd_units {catch {::rhisp::floorplan::grid 4 9}} 1
case floorplan.eight_paths {catch {::rhisp::floorplan::grid 8 10}} 1
