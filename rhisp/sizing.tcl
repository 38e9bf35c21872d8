# Sizing file reader
#
# A sizing file is a list of Tcl 'set' commands.  It is evaluated in a safe
# interpreter, so it can hold comments and arithmetic but cannot reach the
# file system.

namespace eval ::rhisp::sizing {
    # key  kind  low  high
    variable fields {
        kit            word    {}    {}
        paths          int     4     4
        switch_device  word    {}    {}
        switch_l       real    0.15  2.0
        finger_w       real    0.42  100.0
        fingers        int     1     64
        unit_w         real    2.0   30.0
        unit_l         real    2.0   30.0
        units_per_path even    2     200
        rf_dc          real    0.0   1.98
    }
}

proc ::rhisp::sizing::fail {path message} {
    error "$path: $message" {} {RHISP INPUT}
}

proc ::rhisp::sizing::read {path} {
    variable fields
    if {![file isfile $path]} {
        fail $path "no such sizing file"
    }
    set interp [interp create -safe]
    try {
        $interp eval [::read [set channel [open $path]]][close $channel]
    } on error message {
        interp delete $interp
        fail $path "cannot be read: $message"
    }

    set sizing [dict create]
    foreach {key kind low high} $fields {
        if {![$interp eval [list info exists $key]]} {
            interp delete $interp
            fail $path "'$key' is not set"
        }
        dict set sizing $key [$interp eval [list set $key]]
    }
    set extra [list]
    foreach name [$interp eval {info vars}] {
        if {![dict exists $fields $name] && $name ni {tcl_version tcl_patchLevel tcl_platform tcl_interactive env auto_path errorInfo errorCode}} {
            lappend extra $name
        }
    }
    interp delete $interp
    if {[llength $extra]} {
        fail $path "unknown setting '[lindex [lsort $extra] 0]'"
    }

    foreach {key kind low high} $fields {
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
