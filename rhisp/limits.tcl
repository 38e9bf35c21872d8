# Corners and rows of a sign-off limits file

namespace eval ::rhisp::limits {
    # key  kind  required
    variable corner_keys {
        name     word    1
        process  word    1
        vdd      number  1
        temp     number  1
        res      word    0
        cap      word    0
        hbt      word    0
    }

    # key  kind  required
    variable row_keys {
        name     word    1
        figure   word    1
        min      number  0
        max      number  0
        unit     string  0
        about    string  0
        samples  number  0
        stretch  boolean 0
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
    if {[regexp {^([^\s#]+)\s*(#.*)?$} $text -> value] && ([number? $value] || $value in {true false})} {
        return $value
    }
    fail $path "line $number: '$text' is neither a quoted string, a number nor true or false"
}

proc ::rhisp::limits::number? {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

# Entries of every [[table]] of a limits file, as {entry line} pairs, with
# only the keys given allowed
proc ::rhisp::limits::entries {path table names what} {
    if {![file isfile $path]} {
        fail $path "no such limits file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set entries [list]
    set entry ""
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([^]]*?)\s*\]\]\s*(#.*)?$} $line -> name] ||
            [regexp {^\[\s*([^]]*?)\s*\]\s*(#.*)?$} $line -> name]} {
            if {$inside} {
                lappend entries [list $entry $start]
            }
            set inside [expr {$name eq $table && [string match {\[\[*} $line]}]
            set entry [dict create]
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
            fail $path "line $number: unknown $what key '$key'"
        }
        if {[dict exists $entry $key]} {
            fail $path "line $number: '$key' is set twice in one $what"
        }
        dict set entry $key [value $path $number $rest]
    }
    if {$inside} {
        lappend entries [list $entry $start]
    }
    if {[llength $entries] == 0} {
        fail $path "no \[\[$table\]\] table"
    }
    return $entries
}

# Each entry checked against its keys: {key kind required}
proc ::rhisp::limits::checked {path entries keys what} {
    set result [list]
    set seen [list]
    foreach entry $entries {
        lassign $entry fields start
        set checked [dict create]
        foreach {key kind required} $keys {
            if {![dict exists $fields $key]} {
                if {$required} {
                    fail $path "the $what at line $start has no '$key'"
                }
                continue
            }
            set value [dict get $fields $key]
            set bad 0
            switch -- $kind {
                number {set bad [expr {![number? $value]}]}
                word {set bad [expr {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $value]}]}
                boolean {set bad [expr {$value ni {true false}}]}
            }
            if {$bad} {
                fail $path "the $what at line $start: '$key' must be a $kind, not '$value'"
            }
            dict set checked $key $value
        }
        set name [dict get $checked name]
        if {$name in $seen} {
            fail $path "$what '$name' is given twice"
        }
        lappend seen $name
        lappend result $checked
    }
    return $result
}

proc ::rhisp::limits::corners {path} {
    variable corner_keys
    set names [lmap {key kind required} $corner_keys {set key}]
    set corners [checked $path [entries $path corner $names corner] $corner_keys corner]
    return [lmap corner $corners {
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key nom
            }
        }
        set corner
    }]
}

# The [[spec]] rows, each a dict of its keys; a row with neither min nor max
# is refused
proc ::rhisp::limits::rows {path} {
    variable row_keys
    set names [lmap {key kind required} $row_keys {set key}]
    set rows [checked $path [entries $path spec $names row] $row_keys row]
    foreach row $rows {
        if {![dict exists $row min] && ![dict exists $row max]} {
            fail $path "row '[dict get $row name]' has neither min nor max"
        }
    }
    return $rows
}
