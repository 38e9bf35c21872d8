#!/usr/bin/env tclsh
# The block extracted with wiring capacitance only, as signed off, and with wiring resistance too: phase bench at the corners and response at ss_hot and ff_cold; writes resistance.txt beside this script
#
# tclsh runs/lo_layout/resistance.tcl   (after make gds; with KLU a resistive response run takes a few minutes of a core)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
cd $root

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

set work build/lo_layout/resistance
file delete -force $work
file mkdir $work

# The sign-off's configuration with resistance extracted, under its own name
set config [file join $work npath4_rc.toml]
set text [slurp signoff/npath4_sky130.toml]
if {![regsub -line {^parasitics = "c"$} $text {parasitics = "rc"} text]} {
    puts stderr "signoff/npath4_sky130.toml has no 'parasitics = \"c\"' line"
    exit 1
}
regsub -line {^include = (.*)$} $text "include = \\1\nname = \"npath4_rc\"" text
spit $config $text
exec signoff run $config --only pex >@stdout 2>@stderr
exec signoff extract signoff/npath4_sky130.toml npath4 >@stdout 2>@stderr
set netlists [dict create c build/extracted/npath4.spice rc build/signoff/npath4_rc/netlists/npath4.spice]
set resistors [regexp -all -line {^R} [slurp [dict get $netlists rc]]]

# Phase bench at the three corners
set lines [list "# written by runs/lo_layout/resistance.tcl: the extracted block without and with wiring resistance" \
    "# $resistors resistors in the resistive extraction" ""]
dict for {variant netlist} $netlists {
    catch {exec tclsh bin/rhisp phases sky130 --samples 0 --netlist $netlist --work [file join $work phases_$variant] \
        --jobs 3 2>@1} output
    lappend lines "== phase bench, $variant" $output
}

# Response bench at the extreme corners, the sign-off's deck as written
set corners [::rhisp::limits::corners signoff/npath4_sky130.limits.toml]
# The flat netlists name the divider node xlo_xmaster_x, and ngspice ignores
# an .ic on a node it does not find, so the bench's probes are renamed
set body [lrange [split [::rhisp::bench::flat [string trimright [slurp benches/sky130/response.sp] \n]] \n] 1 end]
set folders [list]
set runs [list]
dict for {variant netlist} $netlists {
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name ni {ss_hot ff_cold}} {
            continue
        }
        set deck [list "* npath4 response at $name, $variant extraction: written by runs/lo_layout/resistance.tcl"]
        lappend deck {*}[::rhisp::ngspice::header sky130 $corner] ".options klu" ".include [file normalize $netlist]" {*}$body
        set folder [file join $work response $variant $name]
        ::rhisp::ngspice::prepare $folder [join $deck \n]\n
        lappend folders $folder
        lappend runs $variant $name $folder
    }
}
::rhisp::ngspice::simulate $folders 4
lappend lines "== response bench" [format "%-8s %-8s %8s %8s %8s %8s %8s" extract corner loss_dB bw_MHz rej_dB gap_ps power_mW]
foreach {variant name folder} $runs {
    catch {exec tclsh bin/rhisp measure sky130 --data [file join $folder response.dat] --corner $name 2>@1} output
    set row [list $variant $name]
    foreach figure {loss_db bw_mhz rejection_db threshold_gap_ps lo_power_mw} {
        lappend row [expr {[regexp -line "^$figure = (\\S+)$" $output -> value] ? $value : "-"}]
    }
    lappend lines [format "%-8s %-8s %8s %8s %8s %8s %8s" {*}$row]
}
spit [file join $here resistance.txt] [join $lines \n]\n
puts [join $lines \n]
