# Sizing file reader
#
# A sizing file is a list of Tcl 'set NAME VALUE' commands.  It is read as
# data and never evaluated, so it can hold comments but no substitutions.

namespace eval ::rhisp::sizing {
    # Where the switch gates are driven from: the block's own generator, or
    # the bench for the core alone, which then has no generator keys
    variable drives {generator bench}

    # key  kind  low  high
    variable fields {
        kit            word    {}    {}
        paths          int     4     4
        switch_device  word    {}    {}
        switch_l       real    0.13  2.0
        finger_w       real    0.42  100.0
        fingers        int     1     64
        unit_w         real    2.0   30.0
        unit_l         real    2.0   30.0
        units_per_path even    2     200
        rf_dc          real    0.0   1.98
        lo_l           real    0.15  1.0
        lo_finger_w    real    0.42  5.0
        clock_wn       real    0.42  20.0
        clock_wp       real    0.42  20.0
        delay_wn       real    0.42  20.0
        delay_wp       real    0.42  20.0
        match_wn       real    0.42  20.0
        match_wp       real    0.42  20.0
        pass_wn        real    0.42  20.0
        pass_wp        real    0.42  20.0
        keep_wn        real    0.42  20.0
        keep_wp        real    0.42  20.0
        latch_wn       real    0.42  20.0
        latch_wp       real    0.42  20.0
        nand_wn        real    0.42  20.0
        nand_wp        real    0.42  20.0
        and_wn         real    0.42  20.0
        and_wp         real    0.42  20.0
        drive1_wn      real    0.42  20.0
        drive1_wp      real    0.42  20.0
        drive2_wn      real    0.42  40.0
        drive2_wp      real    0.42  40.0
    }
}

proc ::rhisp::sizing::fail {path message} {
    error "$path: $message" {} {RHISP INPUT}
}

# The 'set NAME VALUE' commands of a data file, as name and value pairs in
# file order.  Comments may stand between the commands and inside values.
proc ::rhisp::sizing::commands {path what} {
    if {![file isfile $path]} {
        fail $path "no such $what file"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set pairs [list]
    set command ""
    set number 0
    foreach line [split $text \n] {
        incr number
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        set words [string trim $command]
        set command ""
        if {$words eq "" || [string index $words 0] eq "#"} {
            continue
        }
        if {[regexp {[][$\\;]} $words] || ![string is list $words] || [llength $words] != 3 || [lindex $words 0] ne "set"} {
            fail $path "line $number is not 'set NAME VALUE'"
        }
        lassign $words - key value
        if {[dict exists $pairs $key]} {
            fail $path "'$key' is set twice"
        }
        lappend pairs $key $value
    }
    if {$command ne ""} {
        fail $path "cannot be read: the last command is not closed"
    }
    return $pairs
}

proc ::rhisp::sizing::read {path} {
    return [check $path [commands $path sizing]]
}

# The sizing's drive: lo, generator where it is not set
proc ::rhisp::sizing::drive {sizing} {
    return [expr {[dict exists $sizing lo] ? [dict get $sizing lo] : "generator"}]
}

# Keys of the generator, from lo_l on
proc ::rhisp::sizing::generator_keys {} {
    variable fields
    set keys [lmap {key kind low high} $fields {set key}]
    return [lrange $keys [lsearch $keys lo_l] end]
}

# A sizing dict that must hold every key of its drive, each of its kind
# and inside its range; path names it in the errors
proc ::rhisp::sizing::check {path sizing} {
    variable fields
    variable drives
    set drive [drive $sizing]
    if {$drive ni $drives} {
        fail $path "'lo' must be one of [join $drives {, }], not '$drive'"
    }
    set names [list]
    foreach {key kind low high} $fields {
        lappend names $key
    }
    if {$drive eq "bench"} {
        set names [lrange $names 0 [expr {[lsearch $names lo_l] - 1}]]
    }
    dict for {key value} $sizing {
        if {$key ni $names && $key ne "lo"} {
            fail $path "unknown setting '$key'"
        }
    }
    foreach key $names {
        if {![dict exists $sizing $key]} {
            fail $path "'$key' is not set"
        }
    }

    foreach {key kind low high} $fields {
        if {$key ni $names} {
            continue
        }
        set value [dict get $sizing $key]
        switch -- $kind {
            word {
                if {![regexp {^[A-Za-z][A-Za-z0-9_-]*$} $value]} {
                    fail $path "'$key' must be a name, not '$value'"
                }
            }
            int - even {
                if {![string is entier -strict $value]} {
                    fail $path "'$key' must be a whole number, not '$value'"
                }
                if {$kind eq "even" && $value % 2} {
                    fail $path "'$key' must be even for a common-centroid bank, not $value"
                }
            }
            real {
                if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
                    fail $path "'$key' must be a number, not '$value'"
                }
            }
        }
        if {$low ne "" && ($value < $low || $value > $high)} {
            fail $path "'$key' = $value lies outside $low to $high"
        }
    }
    return $sizing
}
