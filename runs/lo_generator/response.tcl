#!/usr/bin/env tclsh
# Response bench on the extracted npath4 core, with ideal phases and with npath4_lo; writes response.txt beside this script

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp

set kit sky130
set extracted [file join $root build signoff npath4_sky130 netlists npath4.spice]
set generator [file join $root cells sky130 npath4_lo.spice]
set bench_path [file join $root benches sky130 response.sp]
set work [expr {[info exists env(LO_GENERATOR_WORK)] ? $env(LO_GENERATOR_WORK) : [file join $root build lo_generator]}]
set work [file join $work response]

if {![file isfile $extracted]} {
    puts stderr "no extracted core at $extracted: run 'make signoff-sky130' (signoff run signoff/npath4_sky130.toml) first"
    exit 1
}
foreach path [list $generator $bench_path] {
    if {![file isfile $path]} {
        puts stderr "no such file $path"
        exit 1
    }
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Bench bodies
set body [lrange [split [string trimright [slurp $bench_path] \n] \n] 1 end]
set settle [::rhisp::bench::setting settle]
set stop [expr {$settle + [::rhisp::bench::setting window]}]

# The generator replaces the four pulse sources, and the control block
# gains the supply's mean power over the DFT window.  Note that the banks
# then start from the operating point, not from rf's level, and the settle
# before the window has to cover that.
set phases [list]
set driven [list]
foreach line $body {
    if {[regexp {^vlo[0-9]+\s} $line]} {
        lappend phases $line
        if {[llength $phases] == 1} {
            lappend driven "vsupply vdd 0 {vdd}" \
                "vclk clk 0 pulse(0 {vdd} 0 50p 50p 575p 1.25n)" \
                "xlo clk lo0 lo1 lo2 lo3 vdd 0 npath4_lo"
        }
        continue
    }
    if {[string match "* phases, *" $line]} {
        lappend driven "* phases from npath4_lo, the clock at 2 f_LO"
        continue
    }
    lappend driven $line
    if {[regexp {^tran\s} $line]} {
        lappend driven "let supply_power = -v(vdd) * i(vsupply)" \
            "meas tran supply_mean avg supply_power from=[::rhisp::bench::spice $settle] to=[::rhisp::bench::spice $stop]" \
            "echo \"power \$&supply_mean\" > power.dat"
    }
}
if {[llength $phases] != 4 || [llength [lsearch -all -regexp $driven {^meas tran supply_mean }]] != 1} {
    puts stderr "$bench_path: expected four vlo sources and one tran line, found [llength $phases] and [llength [lsearch -all -regexp $body {^tran\s}]]"
    exit 1
}

# Decks and runs: each variant is a name and a generator netlist, or ideal
# for the bench's own phases; script names the caller in the title lines
proc simulate_variants {corners variants work script} {
    global kit extracted body driven
    set runs [list]
    set folders [list]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach {variant generator} $variants {
            set deck [list "* npath4 response at $name, $variant phases: written by $script"]
            lappend deck {*}[::rhisp::ngspice::header $kit $corner]
            lappend deck ".include $extracted"
            if {$generator ne "ideal"} {
                lappend deck ".include $generator" {*}$driven
            } else {
                lappend deck {*}$body
            }
            set folder [file join $work $name $variant]
            ::rhisp::ngspice::prepare $folder [join $deck \n]\n
            lappend runs [list $name $variant $folder [expr {$generator ne "ideal"}]]
            lappend folders $folder
        }
    }
    ::rhisp::ngspice::simulate $folders 3
    return $runs
}

# Figures: rhisp measure for the response, the tone table for the gaps and
# the level, power.dat for the supply
proc figure {output name path} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "rhisp measure on $path printed no $name"
    }
    return $value
}

proc cell {value format} {
    if {$value eq "nan" || $value eq "-"} {
        return $value
    }
    return [format $format $value]
}

# Table rows of the runs, under a header
proc table {runs} {
    global root kit
    set columns {corner phases loss_dB bw_MHz peak_% rej+40_dB rej-40_dB gap0_ps gap1_ps gap2_ps gap3_ps rf_V power_mW}
    set layout "%-8s %-9s %7s %7s %7s %9s %9s %7s %7s %7s %7s %6s %8s"
    set lines [list [format $layout {*}$columns]]
    foreach entry $runs {
        lassign $entry name variant folder driven
        set data [file join $folder response.dat]
        set output [exec tclsh [file join $root bin rhisp] measure $kit --data $data --corner $name 2>@1]
        set gaps [dict get [::rhisp::response::read $data] gaps]
        if {![regexp -line {^level \S+ (\S+) \S+$} [slurp $data] -> level]} {
            error "$data: no level line"
        }
        set power -
        if {$driven} {
            set path [file join $folder power.dat]
            if {![file isfile $path] || ![regexp {^power (\S+)\s*$} [slurp $path] -> power]
                    || ![::rhisp::numeric::number? $power]} {
                error "$path: no 'power WATTS' line"
            }
            set power [expr {1e3 * $power}]
        }
        set row [list $name $variant]
        foreach {key format} {loss_db %.3f bw_mhz %.2f peak_offset_pct %.3f rejection_p40_db %.2f rejection_m40_db %.2f} {
            lappend row [cell [figure $output $key $data] $format]
        }
        foreach gap $gaps {
            lappend row [format %.1f [expr {1e12 * $gap}]]
        }
        lappend row [format %.4f $level] [cell $power %.3f]
        lappend lines [format $layout {*}$row]
    }
    return $lines
}

# Ideal phases against the committed generator at every corner, when run
# as a script rather than sourced
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set corners [::rhisp::limits::corners [file join $root signoff npath4_sky130.limits.toml]]
    set runs [simulate_variants $corners [list ideal ideal generator $generator] $work runs/lo_generator/response.tcl]
    set lines [list "# written by runs/lo_generator/response.tcl: the response bench on the extracted core, ideal phases against npath4_lo"]
    lappend lines "# gaps at half supply from response.dat, rf as its mean over the window, power as the mean from vdd over the window"
    lappend lines ""
    lappend lines {*}[table $runs]
    set channel [open [file join $here response.txt] w]
    puts $channel [join $lines \n]
    close $channel
}
