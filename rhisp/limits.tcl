# Corners of a sign-off limits file

namespace eval ::rhisp::limits {
    # key  kind  required
    variable corner_keys {
        name     word    1
        process  word    1
        vdd      number  1
        temp     number  1
        res      word    0
        cap      word    0
    }
}

proc ::rhisp::limits::fail {path message} {
    error "$path: $message" {} {RHISP INPUT}
}

# The value of a 'key = value' line: a basic string without escapes or a
# number, with an optional comment after it
proc ::rhisp::limits::value {path number text} {
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^([^\s#]+)\s*(#.*)?$} $text -> value] && [number? $value]} {
        return $value
    }
    fail $path "line $number: '$text' is neither a quoted string nor a number"
}

proc ::rhisp::limits::number? {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

proc ::rhisp::limits::corners {path} {
    variable corner_keys
    if {![file isfile $path]} {
        fail $path "no such limits file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set names [list]
    foreach {key kind required} $corner_keys {
        lappend names $key
    }

    # Tables and their keys, corners only
    set corners [list]
    set corner ""
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([^]]*?)\s*\]\]\s*(#.*)?$} $line -> table] ||
            [regexp {^\[\s*([^]]*?)\s*\]\s*(#.*)?$} $line -> table]} {
            if {$inside} {
                lappend corners [list $corner $start]
            }
            set inside [expr {$table eq "corner" && [string match {\[\[*} $line]}]
            set corner [dict create]
            set start $number
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            fail $path "line $number is not 'key = value'"
        }
        if {$key ni $names} {
            fail $path "line $number: unknown corner key '$key'"
        }
        if {[dict exists $corner $key]} {
            fail $path "line $number: '$key' is set twice in one corner"
        }
        dict set corner $key [value $path $number $rest]
    }
    if {$inside} {
        lappend corners [list $corner $start]
    }
    if {[llength $corners] == 0} {
        fail $path "no \[\[corner\]\] table"
    }

    # Checks, defaults, names
    set result [list]
    set seen [list]
    foreach entry $corners {
        lassign $entry corner start
        set checked [dict create]
        foreach {key kind required} $corner_keys {
            if {![dict exists $corner $key]} {
                if {$required} {
                    fail $path "the corner at line $start has no '$key'"
                }
                dict set checked $key nom
                continue
            }
            set value [dict get $corner $key]
            if {$kind eq "number" && ![number? $value]} {
                fail $path "the corner at line $start: '$key' must be a number, not '$value'"
            }
            if {$kind eq "word" && ![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $value]} {
                fail $path "the corner at line $start: '$key' must be a name, not '$value'"
            }
            dict set checked $key $value
        }
        set name [dict get $checked name]
        if {$name in $seen} {
            fail $path "corner '$name' is given twice"
        }
        lappend seen $name
        lappend result $checked
    }
    return $result
}
