#!/usr/bin/env tclsh
# Two-section RC banks on the extracted block: response at the corners and at 30 samples at tt; writes block.txt beside this script
#
# tclsh runs/rejection/rc_bank/block.tcl   (after make gds; about 8 min with 3 runs at once)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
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

# Networks: units at the switch (n1) and behind the resistor (n2), and the
# resistor's size.  n1 + n2 stays at the present 10 units, so the MIM area
# does not grow.  best is the sweep's best split with the shortest wide
# high_po strip, and skirt puts R C2 at the 40 MHz offset.
set networks {
    present {near 10 far 0}
    best    {near 8 far 2 device sky130_fd_pr__res_high_po w 5.73 l 1.0}
    skirt   {near 8 far 2 device sky130_fd_pr__res_high_po w 1.41 l 9.6}
}
set sampled best
set samples 30
set jobs 3

set work build/rejection/rc_bank
file delete -force $work
file mkdir $work

exec make gds >@stdout 2>@stderr
exec signoff extract signoff/npath4_sky130.toml npath4 >@stdout 2>@stderr
set extracted [slurp build/extracted/npath4.spice]

# Bank nets: every MIM top plate that is not vss
set banks [dict create]
foreach line [split $extracted \n] {
    if {[regexp {^X\S+ (\S+) vss sky130_fd_pr__cap_mim_m3_1 } $line -> net] && $net ne "vss"} {
        dict incr banks $net
    }
}
if {[dict size $banks] != 4 || [lsort -unique [dict values $banks]] ne "10"} {
    puts stderr "expected 4 banks of 10 MIM units in build/extracted/npath4.spice, found: $banks"
    exit 1
}

# Variant netlists: the last n2 units of each bank move to a far plate,
# which a poly resistor joins to the bank node.  The bank's wiring stays on
# the bank node.
proc variant {network} {
    global extracted banks
    set near [dict get $network near]
    set kept [dict create]
    set lines [list]
    foreach line [split [string trimright $extracted \n] \n] {
        if {[regexp {^(X\S+) (\S+) (vss sky130_fd_pr__cap_mim_m3_1 .*)$} $line -> name net rest]
                && [dict exists $banks $net]} {
            dict incr kept $net
            if {[dict get $kept $net] > $near} {
                set line "$name ${net}_far $rest"
            }
        }
        if {$line eq ".ends npath4" && [dict get $network far] > 0} {
            set index 0
            foreach net [dict keys $banks] {
                lappend lines [format "Xfar%d %s %s_far vss %s w=%s l=%s" $index $net $net \
                    [dict get $network device] [dict get $network w] [dict get $network l]]
                incr index
            }
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

set corners [::rhisp::limits::corners signoff/npath4_sky130.limits.toml]
set typical [lindex $corners 0]
set body [lrange [split [string trimright [slurp benches/sky130/response.sp] \n] \n] 1 end]
set folders [list]
set runs [list]
set resistors [list]
dict for {name network} $networks {
    set netlist [file normalize [file join $work $name.spice]]
    spit $netlist [variant $network]

    # the resistor alone at each corner, 0.1 V across it
    if {[dict get $network far] > 0} {
        foreach corner $corners {
            set label [dict get $corner name]
            set deck [list "* $name resistor at $label: written by runs/rejection/rc_bank/block.tcl"]
            lappend deck {*}[::rhisp::ngspice::header sky130 $corner]
            lappend deck "xr a 0 0 [dict get $network device] w=[dict get $network w] l=[dict get $network l]" \
                "vr a 0 0.1" ".control" "op" "echo \"resistance \$&v(a) \$&i(vr)\" > resistance.txt" ".endc" ".end"
            set folder [file join $work resistor $name $label]
            ::rhisp::ngspice::prepare $folder [join $deck \n]\n
            lappend folders $folder
            lappend resistors $name $label $folder
        }
    }

    set list [lmap corner $corners {list [dict get $corner name] $corner ""}]
    if {$name eq $sampled} {
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend list [list [dict get $typical name]_sample_$seed $typical $seed]
        }
    }
    foreach entry $list {
        lassign $entry label corner seed
        set deck [list "* npath4 response at $label, $name banks: written by runs/rejection/rc_bank/block.tcl"]
        lappend deck {*}[::rhisp::ngspice::header sky130 $corner $seed] ".include $netlist" {*}$body
        set folder [file join $work response $name $label]
        ::rhisp::ngspice::prepare $folder [join $deck \n]\n
        lappend folders $folder
        lappend runs $name $label $folder
    }
}
::rhisp::ngspice::simulate $folders $jobs

set lines [list "# written by runs/rejection/rc_bank/block.tcl: the extracted npath4 with its banks split into C1 and C2 behind a poly resistor" ""]
lappend lines "== networks (MIM units per path, resistor size in um)"
dict for {name network} $networks {
    if {[dict get $network far] > 0} {
        lappend lines [format "%-8s n1 %2d  n2 %2d  %s w=%s l=%s" $name [dict get $network near] [dict get $network far] \
            [dict get $network device] [dict get $network w] [dict get $network l]]
    } else {
        lappend lines [format "%-8s n1 %2d  n2 %2d  no resistor" $name [dict get $network near] [dict get $network far]]
    }
}

lappend lines "" "== resistor, 0.1 V across it" [format "%-8s %-8s %10s" network corner R_ohm]
foreach {name label folder} $resistors {
    lassign [slurp [file join $folder resistance.txt]] - voltage current
    lappend lines [format "%-8s %-8s %10.1f" $name $label [expr {-$voltage / $current}]]
}

# The fit refuses a response that is not one resonance, and then prints
# nan.  The raw tones are printed beside it: the highest tone's gain less the
# gain at f_LO + 40 MHz and at f_LO - 40 MHz.
proc tones {path} {
    set gains [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^tone (\S+) (\S+) (\S+)$} $line -> frequency node open]} {
            dict set gains [expr {round($frequency / 1e6)}] [expr {20.0 * log10($node / $open)}]
        }
    }
    set top [tcl::mathfunc::max {*}[dict values $gains]]
    list [format %.2f [expr {$top - [dict get $gains 440]}]] [format %.2f [expr {$top - [dict get $gains 360]}]]
}

set figures {loss_db bw_mhz peak_offset_pct rejection_p40_db rejection_m40_db rejection_db fit_error_db gap_ps lo_power_mw}
lappend lines "" "== response bench (tone+40 and tone-40: the highest tone less the tone at 440 and at 360 MHz, in dB)" \
    [format "%-8s %-14s %8s %8s %8s %8s %8s %8s %8s %8s %8s %9s %9s" network run \
    loss_dB bw_MHz peak_pct rej+40 rej-40 rej_dB fit_dB gap_ps power_mW tone+40 tone-40]
set spread [dict create]
foreach {name label folder} $runs {
    catch {exec tclsh bin/rhisp measure sky130 --data [file join $folder response.dat] --corner none 2>@1} output
    set row [list $name $label]
    foreach figure $figures {
        set value -
        regexp -line "^$figure = (\\S+)$" $output -> value
        lappend row $value
        if {[string match *_sample_* $label] && [string is double -strict $value] && $value ne "nan"} {
            dict lappend spread $figure $value
        }
    }
    lappend lines [format "%-8s %-14s %8s %8s %8s %8s %8s %8s %8s %8s %8s %9s %9s" {*}$row {*}[tones [file join $folder response.dat]]]
}

lappend lines "" "== $sampled over $samples samples at [dict get $typical name]: least and greatest"
foreach figure $figures {
    if {[dict exists $spread $figure]} {
        set values [lsort -real [dict get $spread $figure]]
        lappend lines [format "%-18s %9s %9s  (%d runs)" $figure [lindex $values 0] [lindex $values end] [llength $values]]
    }
}
spit [file join $here block.txt] [join $lines \n]\n
puts [join $lines \n]
