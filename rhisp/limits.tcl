# Corners, rows and operating point of a sign-off limits file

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
        name          word    1
        figure        word    1
        min           number  0
        max           number  0
        unit          string  0
        about         string  0
        samples       number  0
        stretch       boolean 0
        out_of_reach  strings 0
    }

    # key  kind  required
    variable vars_keys {
        f_lo_hz              number  1
        source_ohm           number  1
        rejection_offset_hz  number  1
        paths                number  1
    }

    # Keys above every table, and the tables: name, form (array of tables
    # or one table) and the variable that holds its keys
    variable top_keys {kind kit}
    variable tables {
        corner  {array  corner_keys}
        spec    {array  row_keys}
        vars    {table  vars_keys}
    }
}

proc ::rhisp::limits::fail {path message} {
    error "$path: $message" {} {RHISP INPUT}
}

# The value of a 'key = value' line as {form value}: a basic string
# without escapes, a number, or true or false is a scalar, and a one-line
# array of such strings an array; a comment may follow
proc ::rhisp::limits::value {path number text} {
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} {
        return [list scalar $value]
    }
    if {[regexp {^([^\s#]+)\s*(#.*)?$} $text -> value] && ([number? $value] || $value in {true false})} {
        return [list scalar $value]
    }
    if {[string index $text 0] eq "\["} {
        set rest [string range $text 1 end]
        set items [list]
        while {[regexp {^\s*"([^"\\]*)"\s*(,?)(.*)$} $rest -> item comma rest]} {
            lappend items $item
            if {$comma eq ""} {
                break
            }
        }
        if {[llength $items] && [regexp {^\s*\]\s*(#.*)?$} $rest]} {
            return [list array $items]
        }
    }
    fail $path "line $number: '$text' is neither a quoted string, a number, true or false nor an array of strings"
}

proc ::rhisp::limits::number? {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

# Every table of a limits file, in order, as {table start fields} with the
# top keys under the table name "".  An unknown table or key, a table in
# the wrong form and a key set twice are refused with their line.
proc ::rhisp::limits::parse {path} {
    variable top_keys
    variable tables
    if {![file isfile $path]} {
        fail $path "no such limits file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set blocks [list]
    set table ""
    set start 0
    set fields [dict create]
    set names $top_keys
    set singles [list]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
                set form array
            } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
                set form table
            } else {
                fail $path "line $number: '$line' is no table header"
            }
            lappend blocks [list $table $start $fields]
            if {![dict exists $tables $name]} {
                fail $path "line $number: unknown table '$line'"
            }
            lassign [dict get $tables $name] want keys
            if {$form ne $want} {
                fail $path "line $number: '$name' must be written [expr {$want eq "array" ? "\[\[$name\]\]" : "\[$name\]"}]"
            }
            if {$want eq "table"} {
                if {$name in $singles} {
                    fail $path "line $number: a second \[$name\] table"
                }
                lappend singles $name
            }
            variable $keys
            set names [lmap {key kind required} [set $keys] {set key}]
            set table $name
            set start $number
            set fields [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            fail $path "line $number is not 'key = value'"
        }
        if {$key ni $names} {
            set where [expr {$table eq "" ? "top-level" : "\[$table\]"}]
            fail $path "line $number: unknown $where key '$key'"
        }
        if {[dict exists $fields $key]} {
            fail $path "line $number: '$key' is set twice"
        }
        dict set fields $key [value $path $number $rest]
    }
    lappend blocks [list $table $start $fields]
    return $blocks
}

# Fields of every [[table]] or [table] of that name, as {fields start} pairs
proc ::rhisp::limits::entries {path table} {
    set entries [list]
    foreach block [parse $path] {
        lassign $block name start fields
        if {$name eq $table} {
            lappend entries [list $fields $start]
        }
    }
    if {[llength $entries] == 0} {
        variable tables
        set form [expr {[lindex [dict get $tables $table] 0] eq "array" ? "\[\[$table\]\]" : "\[$table\]"}]
        fail $path "no $form table"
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
            lassign [dict get $fields $key] form value
            set bad [expr {($kind eq "strings") != ($form eq "array")}]
            switch -- $kind {
                number {set bad [expr {$bad || ![number? $value]}]}
                word {set bad [expr {$bad || ![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $value]}]}
                boolean {set bad [expr {$bad || $value ni {true false}}]}
            }
            if {$bad} {
                set want [dict get {number "a number" word "a word" boolean "true or false" string "a string" strings "an array of strings"} $kind]
                fail $path "the $what at line $start: '$key' must be $want, not '$value'"
            }
            dict set checked $key $value
        }
        if {[dict exists $checked name]} {
            set name [dict get $checked name]
            if {$name in $seen} {
                fail $path "$what '$name' is given twice"
            }
            lappend seen $name
        }
        lappend result $checked
    }
    return $result
}

proc ::rhisp::limits::corners {path} {
    variable corner_keys
    set corners [checked $path [entries $path corner] $corner_keys corner]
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
    set rows [checked $path [entries $path spec] $row_keys row]
    foreach row $rows {
        if {![dict exists $row min] && ![dict exists $row max]} {
            fail $path "row '[dict get $row name]' has neither min nor max"
        }
    }
    return $rows
}

# The filter's operating point from [vars]: f_lo_hz, source_ohm,
# rejection_offset_hz and paths, each a positive number and paths whole
proc ::rhisp::limits::vars {path} {
    variable vars_keys
    set vars [lindex [checked $path [entries $path vars] $vars_keys vars] 0]
    dict for {key value} $vars {
        if {!($value > 0)} {
            fail $path "\[vars\] $key must be positive, not '$value'"
        }
    }
    if {![string is entier -strict [dict get $vars paths]]} {
        fail $path "\[vars\] paths must be a whole number, not '[dict get $vars paths]'"
    }
    return $vars
}

# The operating point of the limits file, refused unless it is the one
# that the tool's benches and model hold: they do not read [vars] yet
proc ::rhisp::limits::operating_point {path} {
    set vars [vars $path]
    foreach {key setting} {f_lo_hz f_lo source_ohm source rejection_offset_hz rejection} {
        set held [::rhisp::bench::setting $setting]
        if {abs([dict get $vars $key] / $held - 1.0) > 1e-9} {
            fail $path "\[vars\] $key is [dict get $vars $key], but the tool's benches and model hold [format %g $held] only"
        }
    }
    if {[dict get $vars paths] != 4} {
        fail $path "\[vars\] paths is [dict get $vars paths], but the tool draws 4 paths only"
    }
    return $vars
}
