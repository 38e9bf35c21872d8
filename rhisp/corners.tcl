# Corner wiring check: the block extracted at each corner's wiring style, with wiring resistance, under the response bench
#
# The sign-off extracts once, with the kit's nominal rules and capacitance
# only.  Here Magic extracts the layout again in the style of each corner's
# passive levels, with a resistor network on every net, and the committed
# response bench runs on that netlist at the corner.  Magic's resistive
# netlist keeps only the coupling part of a net's capacitance, so the
# capacitors are taken from the lumped extraction of the same run and
# spread over each net's resistor pieces.

namespace eval ::rhisp::corners {
    # Rows that the check judges, by figure
    variable judged {
        response.loss_db          loss_db
        response.bw_mhz           bw_mhz
        response.peak_offset_pct  peak_offset_pct
        response.lo_power_mw      lo_power_mw
    }

    # Resistor pieces of a net that share each of its lumped capacitors
    variable pieces 4

    # A listed miss stays excused while it misses its row by no more than
    # this share of its listed figure beyond the listed miss
    variable slack 0.01

    variable timeout 900
}

proc ::rhisp::corners::fail {message {kind INPUT}} {
    error $message {} [list RHISP $kind]
}

# Magic extract style of a corner: its res and cap levels in the kit's
# words, both nominal (or absent) for the plain style
proc ::rhisp::corners::style {kit corner} {
    set words [::rhisp::kits::get $kit wiring]
    set name [dict get $corner name]
    foreach key {res cap} {
        set level [expr {[dict exists $corner $key] ? [dict get $corner $key] : "nom"}]
        if {![dict exists $words $level]} {
            fail "corner $name: $key '$level' has no wiring style (known: [join [dict keys $words] {, }])"
        }
        set $key [dict get $words $level]
    }
    if {$res eq "" && $cap eq ""} {
        return "ngspice()"
    }
    if {$res eq "" || $cap eq ""} {
        fail "corner $name: a nominal level beside another has no wiring style; the kit's styles set both or neither"
    }
    return "ngspice(${res}r${cap}c)"
}

# Magic script: the GDS read and flattened, extracted in style, a resistor
# network on every net, and two flat netlists, resistive and lumped
proc ::rhisp::corners::magic_script {gds top style} {
    return [string map [list <gds> $gds <top> $top <style> $style] {drc off
gds read <gds>
if {[cellname list exists <top>] eq 0} {
    puts stderr "no cell <top> in <gds>"
    quit -noprompt
}
load <top>
select top cell
flatten <top>_flat
load <top>_flat
cellname delete <top>
cellname rename <top>_flat <top>
load <top>
select top cell

# Magic keeps the style it had when it does not know the one asked for,
# so the check reads the style back from the .ext file
extract style <style>
extract path .
extract all
extresist all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o resistive.spice
ext2spice extresist off
ext2spice -o lumped.spice
quit -noprompt
}]
}

# Cards of a netlist: continuations joined, comments and blank lines out
proc ::rhisp::corners::cards {path} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cards [list]
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                fail "$path: a continuation line with nothing to continue"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } elseif {[string trim $line] ne "" && [string index $line 0] ne "*"} {
            lappend cards [regsub {\s*\$.*$} [string trim $line] {}]
        }
    }
    return $cards
}

# The net of an extracted node: NAME.tN and NAME.nN are pieces of NAME, and
# Magic marks an unlabelled net with a trailing #
proc ::rhisp::corners::net {node} {
    regsub {\.[nt][0-9]+$} $node {} node
    return [string trimright $node #]
}

proc ::rhisp::corners::farads {path text} {
    if {![regexp {^([0-9.eE+-]+)([fapnum]?)$} $text -> number suffix] || ![string is double -strict $number]} {
        fail "$path: '$text' is no capacitance"
    }
    set scale [dict get {"" 1.0 f 1e-15 a 1e-18 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $suffix]
    return [expr {$number * $scale}]
}

proc ::rhisp::corners::add {name key value} {
    upvar 1 $name table
    if {[dict exists $table $key]} {
        set value [expr {[dict get $table $key] + $value}]
    }
    dict set table $key $value
}

# Nodes and model of a device call
proc ::rhisp::corners::call {words} {
    lassign [::rhisp::checks::call_parts $words] nodes model
    return [list $nodes $model]
}

# The resistive netlist with the lumped netlist's capacitors -> dict of
# text, ports, devices (model and count), resistors (count by net) and
# capacitance (total in F by net, to every other net).  A capacitor of
# the lumped netlist between nets a and b is split into pieces equal parts,
# each between a piece of a and a piece of b drawn in proportion to the
# capacitance that extresist had left on each piece.  extracted maps a
# device model to the parameters that its cards get.
proc ::rhisp::corners::assemble {resistive lumped ports {extracted {}}} {
    variable pieces
    set header ""
    set body [list]
    set weight [dict create]
    set devices [dict create]
    set resistors [dict create]
    set substrate [lindex $ports end]
    foreach card [cards $resistive] {
        set words [regexp -all -inline {\S+} $card]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$header ne ""} {
                    fail "$resistive: a second .subckt"
                }
                set header $words
            }
            .ends - .end {}
            c* {
                if {[llength $words] != 4} {
                    fail "$resistive: capacitor card '$card' is not 'name a b value'"
                }
                lassign $words - a b value
                set value [farads $resistive $value]
                foreach {node other} [list $a $b $b $a] {
                    if {[net $other] eq $substrate && [net $node] ne $substrate} {
                        add weight $node $value
                    }
                }
            }
            r* {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    fail "$resistive: resistor card '$card' is not 'name a b ohms'"
                }
                lappend body $card
                foreach node [lrange $words 1 2] {
                    add weight $node 0.0
                }
                lassign [lmap node [lrange $words 1 2] {net $node}] a b
                if {$a eq $b} {
                    dict incr resistors $a
                }
            }
            x* {
                lassign [call $words] nodes model
                if {[llength $nodes] < 2} {
                    fail "$resistive: device card '$card' has too few nodes"
                }
                if {[dict exists $extracted $model]} {
                    append card " [dict get $extracted $model]"
                }
                lappend body $card
                dict incr devices $model
                foreach node $nodes {
                    add weight $node 0.0
                }
            }
            default {
                fail "$resistive: card '$card' cannot be read"
            }
        }
    }
    if {$header eq ""} {
        fail "$resistive has no .subckt line"
    }
    set found [lrange $header 2 end]
    if {[lsort $found] ne [lsort $ports]} {
        fail "$resistive: the extraction's ports are '[join $found]', not '[join $ports]'"
    }

    # each net's pieces, weighted by their capacitance to the substrate, with
    # a floor so that a piece with none can still be drawn
    set members [dict create]
    dict for {node value} $weight {
        dict lappend members [net $node] $node
    }
    set drawn [dict create]
    dict for {name nodes} $members {
        set nodes [lsort $nodes]
        set total 0.0
        foreach node $nodes {
            set total [expr {$total + [dict get $weight $node] + 1e-21}]
        }
        set picks [list]
        set sum 0.0
        foreach node $nodes {
            set sum [expr {$sum + [dict get $weight $node] + 1e-21}]
            while {[llength $picks] < round($pieces * $sum / $total)} {
                lappend picks $node
            }
        }
        while {[llength $picks] < $pieces} {
            lappend picks [lindex $nodes end]
        }
        dict set drawn $name [expr {$name eq $substrate ? [lrepeat $pieces $substrate] : $picks}]
    }

    set shares [dict create]
    set capacitance [dict create]
    foreach card [cards $lumped] {
        set words [regexp -all -inline {\S+} $card]
        if {![string match {[Cc]*} [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            fail "$lumped: capacitor card '$card' is not 'name a b value'"
        }
        lassign $words - a b value
        set value [farads $lumped $value]
        set a [net $a]
        set b [net $b]
        if {$a eq $b || $value == 0.0} {
            continue
        }
        foreach name [list $a $b] {
            if {![dict exists $drawn $name]} {
                fail "$lumped: net $name is not in the resistive netlist"
            }
            add capacitance $name $value
        }
        foreach x [dict get $drawn $a] y [dict get $drawn $b] {
            add shares [list $x $y] [expr {$value / $pieces}]
        }
    }

    set lines [list ".subckt [lindex $header 1] [join $ports]"]
    lappend lines {*}$body
    set index 0
    dict for {key value} $shares {
        lassign $key x y
        if {$x ne $y} {
            lappend lines [format "Cw%d %s %s %.6g" [incr index] $x $y $value]
        }
    }
    lappend lines ".ends"
    return [dict create text [join $lines \n]\n ports $ports devices $devices \
        resistors $resistors capacitance $capacitance]
}

# Kit devices of the schematic, by model, counted through its hierarchy
proc ::rhisp::corners::schematic_devices {path top} {
    set subcircuits [dict create]
    set current ""
    foreach card [cards $path] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set subcircuits $current {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match x* $first]} {
            dict lappend subcircuits $current [lindex [call $words] 1]
        }
    }
    if {![dict exists $subcircuits $top]} {
        fail "$path has no subcircuit $top"
    }
    return [count_devices $subcircuits $top 0]
}

proc ::rhisp::corners::count_devices {subcircuits name depth} {
    if {$depth > 20} {
        fail "subcircuit $name calls itself"
    }
    set counts [dict create]
    foreach model [dict get $subcircuits $name] {
        if {[dict exists $subcircuits $model]} {
            dict for {leaf count} [count_devices $subcircuits $model [expr {$depth + 1}]] {
                dict incr counts $leaf $count
            }
        } else {
            dict incr counts $model
        }
    }
    return $counts
}

# rf and every bank must carry resistors of their own, or the extraction
# did not take the resistance that the check is for
proc ::rhisp::corners::carries_resistance {resistors nets style} {
    foreach name $nets {
        if {![dict exists $resistors $name]} {
            fail "$style: net $name carries no wiring resistance"
        }
    }
}

# The extraction must hold the schematic's kit devices, dummies included
proc ::rhisp::corners::same_devices {want got style} {
    foreach model [lsort -unique [concat [dict keys $want] [dict keys $got]]] {
        set expected [expr {[dict exists $want $model] ? [dict get $want $model] : 0}]
        set found [expr {[dict exists $got $model] ? [dict get $got $model] : 0}]
        if {$expected != $found} {
            fail "$style: the extraction holds $found $model, the schematic $expected"
        }
    }
}

# Top plate nets of the MIM units that are not the substrate: the banks,
# with their unit counts
proc ::rhisp::corners::banks {resistive mim substrate} {
    set banks [dict create]
    foreach card [cards $resistive] {
        set words [regexp -all -inline {\S+} $card]
        if {![string match {[Xx]*} [lindex $words 0]]} {
            continue
        }
        lassign [call $words] nodes model
        if {$model eq $mim} {
            set top [net [lindex $nodes 0]]
            if {$top ne $substrate} {
                dict incr banks $top
            }
        }
    }
    return $banks
}

# Style that Magic wrote in the .ext file
proc ::rhisp::corners::ext_style {path} {
    if {![file isfile $path]} {
        fail "no extraction $path (Magic stopped early)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^style (\S+)$} $text -> style]} {
        fail "$path names no extract style"
    }
    return $style
}

# One extraction in style into folder -> the assembled netlist's dict, with
# the style and the banks' wiring capacitance (F, to every other net)
proc ::rhisp::corners::extract {kit gds top style folder ports schematic sizing seconds} {
    set magicrc [::rhisp::checks::pdk_path $kit [::rhisp::kits::get $kit magicrc]]
    set magic [::rhisp::checks::tool magic]
    set folder [::rhisp::checks::folder $folder]
    set channel [open [file join $folder extract.tcl] w]
    puts $channel [magic_script $gds $top $style]
    close $channel
    set status [::rhisp::checks::execute $folder magic.log $seconds \
        [list $magic -dnull -noconsole -rcfile $magicrc extract.tcl]]
    if {$status ne "ok"} {
        fail "Magic [::rhisp::checks::outcome $status] extracting in $style, see [file join $folder magic.log]" RUN
    }
    set written [ext_style [file join $folder $top.ext]]
    if {$written ne $style} {
        fail "Magic extracted in $written, not $style, see [file join $folder magic.log]"
    }
    foreach name {resistive lumped} {
        if {![file isfile [file join $folder $name.spice]]} {
            fail "Magic wrote no $name netlist in $style, see [file join $folder magic.log]" RUN
        }
    }

    set result [assemble [file join $folder resistive.spice] [file join $folder lumped.spice] $ports \
        [::rhisp::kits::get $kit extracted]]
    same_devices [schematic_devices $schematic $top] [dict get $result devices] $style

    set substrate [lindex $ports end]
    set mim [::rhisp::kits::get $kit mim]
    set banks [banks [file join $folder resistive.spice] $mim $substrate]
    set paths [dict get $sizing paths]
    set units [dict get $sizing units_per_path]
    if {[dict size $banks] != $paths} {
        fail "$style: [dict size $banks] nets hold MIM top plates, not the $paths banks"
    }
    dict for {bank count} $banks {
        if {$count != $units} {
            fail "$style: bank net $bank holds $count units, not $units"
        }
    }
    carries_resistance [dict get $result resistors] [list [lindex $ports 0] {*}[dict keys $banks]] $style
    set wiring [lmap bank [lsort [dict keys $banks]] {
        expr {[dict exists $result capacitance $bank] ? [dict get $result capacitance $bank] : 0.0}
    }]
    dict set result style $style
    dict set result banks [lsort [dict keys $banks]]
    dict set result bank_wiring $wiring
    dict set result resistor_count [tcl::mathop::+ 0 {*}[dict values [dict get $result resistors]]]

    set channel [open [file join $folder npath4.spice] w]
    puts -nonewline $channel "* $top extracted in $style with wiring resistance: written by rhisp corners\n[dict get $result text]"
    close $channel
    dict set result netlist [file join $folder npath4.spice]
    return $result
}

# The extractions of the styles in order must carry more bank wiring the
# higher their capacitance level: a style that Magic did not apply leaves
# two equal
proc ::rhisp::corners::ordered {extractions} {
    set rank {ngspice(lrlc) 0 ngspice(hrlc) 0 ngspice() 1 ngspice(lrhc) 2 ngspice(hrhc) 2}
    set seen [list]
    dict for {style result} $extractions {
        if {![dict exists $rank $style]} {
            fail "no capacitance level known for style $style"
        }
        lappend seen [list [dict get $rank $style] [tcl::mathop::+ 0.0 {*}[dict get $result bank_wiring]] $style]
    }
    foreach first $seen {
        foreach second $seen {
            lassign $first rank_a wiring_a style_a
            lassign $second rank_b wiring_b style_b
            if {$rank_a < $rank_b && !($wiring_a < $wiring_b)} {
                fail [format "the banks carry %.1f fF of wiring in %s and %.1f fF in %s, where the second must carry more" \
                    [expr {1e15 * $wiring_a}] $style_a [expr {1e15 * $wiring_b}] $style_b]
            }
        }
    }
}

# The response deck of a corner on an extracted netlist: the committed
# bench's body, with its probes named as the flat netlist names them
proc ::rhisp::corners::deck {kit corner bench netlist} {
    if {![file isfile $bench]} {
        fail "no bench $bench"
    }
    set channel [open $bench]
    set lines [split [string trimright [::rhisp::bench::flat [read $channel]] \n] \n]
    close $channel
    set deck [list "* npath4 response at [dict get $corner name] on [file tail [file dirname $netlist]]: written by rhisp corners"]
    lappend deck {*}[::rhisp::ngspice::header $kit $corner]
    lappend deck "* a resistive run factors a large, filled matrix, which KLU does several times faster" ".options klu"
    lappend deck ".include [file normalize $netlist]"
    lappend deck {*}[lrange $lines 1 end]
    return [join $deck \n]\n
}

# Rows of the limits file that the check judges: {row figure min max}
proc ::rhisp::corners::rows {limits} {
    variable judged
    set result [list]
    foreach row [::rhisp::limits::rows $limits] {
        set figure [dict get $row figure]
        if {![dict exists $judged $figure] || [dict exists $row samples] || [dict exists $row stretch]} {
            continue
        }
        lappend result [list [dict get $row name] [dict get $judged $figure] \
            [expr {[dict exists $row min] ? [dict get $row min] : ""}] \
            [expr {[dict exists $row max] ? [dict get $row max] : ""}]]
    }
    if {[llength $result] == 0} {
        fail "$limits has none of the rows that the corner check judges"
    }
    return $result
}

# How far a value lies outside min..max, 0 inside, "" for nan
proc ::rhisp::corners::miss {value min max} {
    if {$value eq "nan" || ![string is double -strict $value]} {
        return ""
    }
    set outside 0.0
    if {$min ne "" && $value < $min} {
        set outside [expr {$min - $value}]
    }
    if {$max ne "" && $value > $max} {
        set outside [expr {$value - $max}]
    }
    return $outside
}

# Listed items of the pending file for a kit: dict of CORNER:ROW to
# {figure reason}, where figure is a number or "none" for a figure that the
# block cannot give yet.  A reason starts "measured VALUE UNIT" or "not
# built".
proc ::rhisp::corners::listed {pending kit} {
    set items [dict create]
    if {![file isfile $pending]} {
        fail "no pending file $pending"
    }
    set channel [open $pending]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^project:corner_wiring:([^:\s]+):([^:\s]+):([^:\s]+)\s+(.*)$} $line -> which corner row reason]} {
            continue
        }
        if {$which ne $kit} {
            continue
        }
        if {[regexp {^measured\s+(\S+)} $reason -> figure]} {
            if {![string is double -strict $figure]} {
                fail "$pending line $number: '$figure' is no measured figure"
            }
        } elseif {[string match "not built*" $reason]} {
            set figure none
        } else {
            fail "$pending line $number: a corner wiring item's reason starts 'measured VALUE' or 'not built'"
        }
        if {[dict exists $items $corner:$row]} {
            fail "$pending line $number: $corner:$row is listed twice"
        }
        dict set items $corner:$row [list $figure $reason]
    }
    return $items
}

# Judge one figure -> {state note}: pass, fail, listed (a listed miss that
# holds) or stale (a listed item that no longer tells the truth)
proc ::rhisp::corners::judge {value min max listed} {
    variable slack
    set outside [miss $value $min $max]
    if {$listed eq ""} {
        if {$outside eq ""} {
            return [list fail "no figure"]
        }
        return [list [expr {$outside > 0 ? "fail" : "pass"}] ""]
    }
    lassign $listed figure
    if {$figure eq "none"} {
        if {$value eq "" } {
            return [list listed "not built"]
        }
        return [list stale "listed as not built, but measured $value"]
    }
    if {$outside eq ""} {
        return [list stale "listed at $figure, but no figure"]
    }
    if {$outside == 0} {
        return [list stale "listed at $figure, but holds its row: take it off the list"]
    }
    set allowed [expr {[miss $figure $min $max] + $slack * abs($figure)}]
    if {$outside > $allowed} {
        return [list stale "listed at $figure, but misses by more"]
    }
    return [list listed "listed at $figure"]
}

# Whole check of a kit -> dict of results and lines of the table
proc ::rhisp::corners::run {kit options} {
    set limits [dict get $options --limits]
    set corners [::rhisp::limits::corners $limits]
    set rows [rows $limits]
    set listed [listed [dict get $options --pending] $kit]
    set sizing [::rhisp::sizing::read [dict get $options --sizing]]
    set core [expr {[::rhisp::sizing::drive $sizing] eq "bench"}]
    set ports [expr {$core ? [list rf {*}[lmap path [::rhisp::numeric::range [dict get $sizing paths]] {string cat lo $path}] vss] : {rf clk vdd vss}}]
    set gds [::rhisp::checks::input GDS [dict get $options --gds]]
    set schematic [::rhisp::checks::input schematic [dict get $options --netlist]]
    set bench [dict get $options --bench]
    set work [file normalize [dict get $options --work]]
    set seconds [dict get $options --timeout]
    validate $listed $corners $rows [dict get $options --pending]

    # extractions, one a style
    set extractions [dict create]
    foreach corner $corners {
        set style [style $kit $corner]
        if {![dict exists $extractions $style]} {
            set folder [file join $work [string map {( _ ) ""} $style]]
            dict set extractions $style [extract $kit $gds npath4 $style $folder $ports $schematic $sizing $seconds]
        }
    }
    ordered $extractions

    # response runs, one a corner
    set folders [list]
    foreach corner $corners {
        set name [dict get $corner name]
        set netlist [dict get $extractions [style $kit $corner] netlist]
        set folder [file join $work run $name]
        ::rhisp::ngspice::prepare $folder [deck $kit $corner $bench $netlist] $kit
        lappend folders $folder
    }
    set started [clock milliseconds]
    ::rhisp::ngspice::simulate $folders [dict get $options --jobs]
    set seconds_run [expr {([clock milliseconds] - $started) / 1000.0}]

    set results [list]
    foreach corner $corners folder $folders {
        set name [dict get $corner name]
        set figures [::rhisp::response::measure [file join $folder response.dat] [dict get $options --sizing] \
            $name [dict get $options --devices]]
        set style [style $kit $corner]
        lappend results [dict create corner $name style $style figures $figures \
            verdicts [verdicts $name $figures $rows $listed] \
            resistors [dict get $extractions $style resistor_count] \
            bank_wiring [dict get $extractions $style bank_wiring]]
    }
    return [dict create kit $kit results $results seconds $seconds_run rows $rows]
}

# Every listed item must name a corner (or *) and a row that the check
# judges, and a row listed under * is listed for no corner of its own
proc ::rhisp::corners::validate {listed corners rows pending} {
    foreach key [dict keys $listed] {
        lassign [split $key :] corner row
        if {$corner ne "*" && [dict exists $listed *:$row]} {
            fail "$pending: row '$row' is listed both under * and for $corner"
        }
        if {$corner ne "*" && $corner ni [lmap entry $corners {dict get $entry name}]} {
            fail "$pending: listed corner '$corner' is not a corner of the limits"
        }
        if {$row ni [lmap entry $rows {lindex $entry 0}]} {
            fail "$pending: listed row '$row' is not judged by the corner check"
        }
    }
}

# Verdicts of one corner's figures on every row: {row value state note}
proc ::rhisp::corners::verdicts {corner figures rows listed} {
    set verdicts [list]
    foreach entry $rows {
        lassign $entry row figure min max
        set value [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : ""}]
        set item ""
        foreach key [list $corner:$row *:$row] {
            if {[dict exists $listed $key]} {
                set item [dict get $listed $key]
            }
        }
        lappend verdicts [list $row $value {*}[judge $value $min $max $item]]
    }
    return $verdicts
}

proc ::rhisp::corners::value {figures name {format %.3f}} {
    if {![dict exists $figures $name]} {
        return -
    }
    set value [dict get $figures $name]
    if {$value eq "nan"} {
        return nan
    }
    return [format $format $value]
}

# The table of a run, and its verdict lines
proc ::rhisp::corners::table {run} {
    set lines [list "corner wiring check of npath4 on [::rhisp::kits::get [dict get $run kit] pdk]: each corner's extract style with wiring resistance"]
    lappend lines [format "%-8s %-14s %9s %10s %8s %8s %8s %8s %9s %8s %8s" \
        corner style resistors bank_fF loss_dB bw_MHz peak_% rej_dB power_mW gap_ps fit_dB]
    foreach result [dict get $run results] {
        set figures [dict get $result figures]
        set wiring [lmap value [dict get $result bank_wiring] {format %.0f [expr {1e15 * $value}]}]
        lappend lines [format "%-8s %-14s %9d %10s %8s %8s %8s %8s %9s %8s %8s" \
            [dict get $result corner] [dict get $result style] [dict get $result resistors] \
            [format "%.0f-%.0f" [tcl::mathfunc::min {*}$wiring] [tcl::mathfunc::max {*}$wiring]] \
            [value $figures loss_db] [value $figures bw_mhz] [value $figures peak_offset_pct] \
            [value $figures rejection_db] [value $figures lo_power_mw] \
            [value $figures threshold_gap_ps %.1f] [value $figures fit_error_db %.4f]]
    }
    lappend lines "" [format "response runs: %.0f s" [dict get $run seconds]]
    set bad 0
    foreach result [dict get $run results] {
        foreach verdict [dict get $result verdicts] {
            lassign $verdict row value state note
            set shown [expr {$value eq "" ? "-" : $value eq "nan" ? "nan" : [format %.4g $value]}]
            if {$state eq "pass"} {
                continue
            }
            if {$state in {fail stale}} {
                incr bad
            }
            set word [dict get {fail FAIL stale FAIL listed MISS} $state]
            lappend lines [string trimright "$word  [dict get $result corner] $row = $shown  $note"]
        }
    }
    set judged [expr {[llength [dict get $run results]] * [llength [dict get $run rows]]}]
    lappend lines [expr {$bad ? "corner wiring: FAIL, $bad of $judged items" : "corner wiring: pass, $judged items (listed misses above)"}]
    return [list [join $lines \n]\n $bad]
}
