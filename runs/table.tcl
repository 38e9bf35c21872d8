# Figures of a signoff run's response folders, for the tables under runs/
#
# source runs/table.tcl; needs the rhisp package loaded
#
# Each response folder holds post.log, where the bench's post script writes
# one line `name = value` a figure.

# The figures of one post log, in the order of names; a missing log, a
# missing or repeated line or a value that is not a number is an error
proc table_figures {path names} {
    if {![file isfile $path]} {
        error "$path: no post log (run the signoff configuration first)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [list]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (.*)$" $text]
        if {[llength $found] != 2} {
            error "$path: [expr {[llength $found] ? {more than one} : {no}}] line for $name"
        }
        set value [string trim [lindex $found 1]]
        if {![::rhisp::numeric::number? $value]} {
            error "$path: $name is '$value', not a number"
        }
        lappend values $value
    }
    return $values
}

# Least and greatest of each figure over the sample folders tt_sample_* of
# runs, which must number count
proc table_spread {runs names count} {
    set samples [lsort -dictionary [glob -nocomplain -directory $runs -type d tt_sample_*]]
    if {[llength $samples] != $count} {
        error "$runs holds [llength $samples] sample runs, not $count"
    }
    set least [list]
    set greatest [list]
    foreach folder $samples {
        set values [table_figures [file join $folder post.log] $names]
        if {![llength $least]} {
            set least $values
            set greatest $values
            continue
        }
        set least [lmap low $least value $values {expr {$value < $low ? $value : $low}}]
        set greatest [lmap high $greatest value $values {expr {$value > $high ? $value : $high}}]
    }
    return [list $least $greatest]
}

# Rows of the three corners and the spread of the samples, in layout
proc table_rows {runs names layout} {
    set lines [list]
    foreach corner {tt ss_hot ff_cold} {
        lappend lines [format $layout $corner {*}[table_figures [file join $runs $corner post.log] $names]]
    }
    lassign [table_spread $runs $names 30] least greatest
    lappend lines [format $layout "30 samples, least" {*}$least]
    lappend lines [format $layout "greatest" {*}$greatest]
    return $lines
}
