#!/usr/bin/env tclsh
# Response bench against a dense tone comb, against its own settings, and
# with the rejection tones apart, on the netlist of the last sign-off run
#
# usage: tclsh runs/response/truth.tcl [CORNER ...]
# Needs build/signoff/npath4_sky130/spec/response/ from `signoff run`.  The
# settings are varied at the first corner only, and the rejection tones are
# run apart at the mismatch sample with the least rejection.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root rhisp]
package require rhisp

set corners [expr {[llength $argv] ? $argv : {tt ss_hot ff_cold}}]
set signoff [file join $root build signoff npath4_sky130 spec response]
set work [expr {[info exists env(RESPONSE_WORK)] ? $env(RESPONSE_WORK) : [file join $root build response]}]
set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
set bench_settings $::rhisp::bench::settings

# Two combs on a 2 MHz grid over a 1 us window, each free of mismatch images
set combs {a {} b {}}
for {set step 1} {$step <= 20} {incr step} {
    set offset [expr {2 * $step}]
    set sign [expr {$step % 2 ? 1 : -1}]
    dict lappend combs a [expr {$sign * $offset}]
    dict lappend combs b [expr {-$sign * $offset}]
}
set comb_settings [dict merge $bench_settings {window 1e-6 amplitude 2e-3}]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The sign-off's deck up to its cells, a bench body, and the sign-off's
# lines after the control block.  signoff runs ngspice in its hs and a
# compatibility modes, so these runs do too.
proc deck {folder source bench} {
    set text [slurp [file join $source run.sp]]
    set header [string range $text 0 [expr {[string first ".include cells.spice" $text] + 19}]]
    set tail [string range $text [expr {[string last ".endc" $text] + 6}] end]
    set body [string range $bench [expr {[string first \n $bench] + 1}] [expr {[string last ".endc" $bench] + 5}]]
    file mkdir $folder
    file copy -force [file join $source cells.spice] $folder
    spit [file join $folder .spiceinit] [join [::rhisp::ngspice::init_lines sky130] \n]\n
    spit [file join $folder run.sp] "$header\n$body\n$tail"
}

# 1/|H|^2 on the dense comb, by cubic interpolation through the four
# nearest tones
proc dense {points x} {
    set nearest [lsort -real -index 1 [lmap point $points {list $point [expr {abs([lindex $point 0] - $x)}]}]]
    set four [lsort -real -index 0 [lmap item [lrange $nearest 0 3] {lindex $item 0}]]
    set sum 0.0
    foreach point $four {
        lassign $point xi yi
        set term $yi
        foreach other $four {
            set xj [lindex $other 0]
            if {$xj != $xi} {
                set term [expr {$term * ($x - $xj) / ($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Least-squares cubic in 1/|H|^2 over the bench's inner tones, relative
# residuals, as first planned
proc cubic_fit {gains} {
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set vector [lrepeat 4 0.0]
    foreach {offset gain} $gains {
        if {abs($offset) >= 40} continue
        set x [expr {$offset / 10.0}]
        set value [expr {pow(10.0, -$gain / 10.0)}]
        set weight [expr {1.0 / ($value * $value)}]
        set powers [list 1.0 $x [expr {$x * $x}] [expr {$x * $x * $x}]]
        foreach row {0 1 2 3} {
            lset vector $row [expr {[lindex $vector $row] + $weight * [lindex $powers $row] * $value}]
            foreach column {0 1 2 3} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $weight * [lindex $powers $row] * [lindex $powers $column]}]
            }
        }
    }
    return [::rhisp::numeric::solve $matrix $vector]
}

# Loss at f_LO, -3 dB width and peak offset of a curve of 1/|H|^2 against
# the offset in MHz, by a 1 kHz scan over low..high
proc curve_figures {curve low high} {
    set step 0.001
    set values [list]
    for {set x $low} {$x <= $high} {set x [expr {$x + $step}]} {
        lappend values $x [apply $curve $x]
    }
    set best_x 0
    set best inf
    foreach {x value} $values {
        if {$value < $best} {
            set best $value
            set best_x $x
        }
    }
    set target [expr {$best * pow(10.0, 0.3)}]
    set lower nan
    set upper nan
    foreach {x value} $values {
        if {$x < $best_x && $value >= $target} {set lower $x}
        if {$x > $best_x && $value >= $target && $upper eq "nan"} {set upper $x}
    }
    set width [expr {$lower eq "nan" || $upper eq "nan" ? "nan" : $upper - $lower}]
    return [list [expr {10.0 * log10([apply $curve 0.0])}] $width [expr {100.0 * $best_x / 400.0}]]
}

puts "# written by runs/response/truth.tcl: loss (dB), -3 dB width (MHz) and peak offset (%) of npath4 from the 10-tone bench's fit, a cubic fit of the same tones, and a dense 2 MHz comb"
puts [format "%-8s %-14s %8s %8s %9s %s" corner method loss_db bw_mhz peak_pct "run_s"]
foreach corner $corners {
    set source [file join $signoff $corner]
    if {![file isfile [file join $source run.sp]]} {
        puts stderr "truth.tcl: no sign-off run at $source"
        exit 1
    }
    set folder [file join $work truth_$corner]
    file delete -force $folder

    # The bench as signed off, timed alone on one thread
    set ::rhisp::bench::settings $bench_settings
    deck [file join $folder bench] $source [::rhisp::bench::emit sky130 $sizing truth.tcl]
    set start [clock milliseconds]
    exec sh -c "cd '$folder/bench' && ngspice -b run.sp >run.log 2>&1"
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set bench [::rhisp::response::read [file join $folder bench response.dat]]

    # The two combs side by side
    set ::rhisp::bench::settings $comb_settings
    set commands [list]
    dict for {name offsets} $combs {
        deck [file join $folder $name] $source [::rhisp::bench::emit sky130 $sizing truth.tcl $offsets]
        lappend commands "(cd '$folder/$name' && ngspice -b run.sp >run.log 2>&1)"
    }
    exec sh -c "[join $commands { & }] & wait"
    set points [list]
    dict for {name offsets} $combs {
        foreach {offset gain} [dict get [::rhisp::response::read [file join $folder $name response.dat] $offsets] gains] {
            lappend points [list $offset [expr {pow(10.0, -$gain / 10.0)}]]
        }
    }
    set ::rhisp::bench::settings $bench_settings

    set figures [::rhisp::response::figures $bench]
    puts [format "%-8s %-14s %8.4f %8.3f %9.4f %.1f" $corner "bench fit" [dict get $figures loss_db] \
        [dict get $figures bw_mhz] [dict get $figures peak_offset_pct] $seconds]
    lassign [cubic_fit [dict get $bench gains]] a b c d
    set cubic [list x "set u \[expr {\$x / 10.0}\]; expr {$a + \$u * ($b + \$u * ($c + \$u * $d))}"]
    puts [format "%-8s %-14s %8.4f %8.3f %9.4f" $corner "cubic" {*}[curve_figures $cubic -32 28]]
    puts [format "%-8s %-14s %8.4f %8.3f %9.4f" $corner "dense comb" {*}[curve_figures [list x "dense [list $points] \$x"] -30 30]]
}

# The bench with one setting changed at a time: the largest change of any
# tone's gain against the bench as it stands
puts ""
puts [format "%-8s %-22s %12s %7s" corner change max_change_db run_s]
set corner [lindex $corners 0]
set source [file join $signoff $corner]
set reference [dict get [::rhisp::response::read [file join $work truth_$corner bench response.dat]] gains]
foreach {name change} {
    "step 2.5 ps"       {step 2.5e-12}
    "step 10 ps"        {step 10e-12}
    "step 20 ps"        {step 20e-12}
    "settle 300 ns"     {settle 300e-9}
    "amplitude 2.5 mV"  {amplitude 2.5e-3}
} {
    set ::rhisp::bench::settings [dict merge $bench_settings $change]
    set folder [file join $work truth_$corner [string map {" " _ . p} $name]]
    file delete -force $folder
    deck $folder $source [::rhisp::bench::emit sky130 $sizing truth.tcl]
    set start [clock milliseconds]
    exec sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1"
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set largest 0.0
    foreach {offset gain} [dict get [::rhisp::response::read [file join $folder response.dat]] gains] {reference_offset reference_gain} $reference {
        set largest [expr {max($largest, abs($gain - $reference_gain))}]
    }
    puts [format "%-8s %-22s %12.4f %7.1f" $corner $name $largest $seconds]
}
set ::rhisp::bench::settings $bench_settings

# The two rejection tones in one run and apart, at the sample with the least
# rejection
set worst ""
foreach folder [glob -nocomplain -directory $signoff tt_sample_*] {
    set figures [::rhisp::response::figures [::rhisp::response::read [file join $folder response.dat]]]
    if {$worst eq "" || [dict get $figures rejection_db] < [lindex $worst 1]} {
        set worst [list $folder [dict get $figures rejection_db] $figures]
    }
}
if {$worst eq ""} {
    puts stderr "truth.tcl: no mismatch samples under $signoff"
    exit 1
}
lassign $worst source - together
set all $::rhisp::bench::offsets
puts ""
puts [format "%-14s %-6s %10s %10s %10s" sample side together apart difference]
foreach side {plus minus} left_out {-40 40} {
    set offsets [lsearch -all -inline -not -exact $all $left_out]
    set folder [file join $work separate_$side]
    file delete -force $folder
    deck $folder $source [::rhisp::bench::emit sky130 $sizing truth.tcl $offsets]
    exec sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1"
    set key [expr {$side eq "plus" ? "rejection_p40_db" : "rejection_m40_db"}]
    set apart [dict get [::rhisp::response::figures [::rhisp::response::read [file join $folder response.dat] $offsets]] $key]
    set one [dict get $together $key]
    puts [format "%-14s %-6s %10.4f %10.4f %10.4f" [file tail $source] $side $one $apart [expr {$apart - $one}]]
}
