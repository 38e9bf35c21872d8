#!/usr/bin/env tclsh
# How Magic charges a MIM and its top plate contact on ihp-sg13g2, case by case, against the wiring estimate; writes magic_cases.txt beside this script
#
# tclsh runs/wiring/magic_cases.tcl   (each case is drawn, written to GDS, read back and extracted under build/wiring/cases)
# tclsh runs/wiring/magic_cases.tcl estimate   (the estimate alone, as lines "case pair fF", for the tests)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
cd $root

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Each case: what it shows, then its shapes {net layer x0 y0 x1 y1} in um.
# A shape's layer is the estimate's; Magic paints mimcap for mim and mimcc
# for mimcc.  The first shape of each net carries its label.
set cases {
    strap_over_mim {a TopMetal2 strap over a MIM on the plate: the MIM shields the plate and takes none of the strap's fringe to the substrate} {
        {plate m5 0 0 100 40} {top mim 10 10 90 30} {strap m7 0 20 100 22}
    }
    wire_over_mim {a TopMetal1 wire over a MIM: the same} {
        {plate m5 0 0 100 100} {top mim 10 10 90 90} {wire m6 0 60 100 62}
    }
    contact {a top plate contact inside its MIM: its edges fringe onto the plate through the MIM and keep their whole fringe to the substrate} {
        {plate m5 0 0 100 100} {top mim 10 10 90 90} {top mimcc 20 40 70.28 42.4}
    }
    contact_at_edge {the same, near the MIM's edge: the fringe past the MIM lands on the plate and leaves the substrate} {
        {plate m5 0 0 100 100} {top mim 10 10 50 50} {top mimcc 20 40 45.08 42.4}
    }
    strap_over_contact {a strap over a contact: the strap's area over it leaves the substrate once more} {
        {plate m5 0 0 100 100} {top mim 10 10 90 90} {top mimcc 20 40.8 70.28 43.2} {strap m7 0 41 100 43}
    }
    offset {two Metal1 lines 0.27 um apart: the sidewall offset of -0.057 um is kept as -0.05 um} {
        {a m1 0 0 5 0.3} {b m1 0 0.57 5 0.87}
    }
}

set figures [::rhisp::wiring::figures sg13g2]

# couplings of a sorted pair of nets, in fF, the substrate as vss
proc add {name pair value} {
    upvar 1 $name sums
    set key [lsort $pair]
    dict set sums $key [expr {([dict exists $sums $key] ? [dict get $sums $key] : 0.0) + $value}]
}

proc rects {name shapes} {
    lmap shape $shapes {
        lassign $shape net layer x0 y0 x1 y1
        list $name $net $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * 1000)}}]
    }
}

proc estimate {figures rects} {
    set sums [dict create]
    foreach row [::rhisp::wiring::extract $figures $rects] {
        lassign $row - - net other - - - - value
        add sums [list $net $other] [expr {$value / 1000.0}]
    }
    return $sums
}

if {[lindex $argv 0] eq "estimate"} {
    foreach {name what shapes} $cases {
        dict for {pair value} [estimate $figures [rects $name $shapes]] {
            puts [format "%s %s %.5f" $name [join $pair -] $value]
        }
    }
    exit 0
}

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set work [file normalize [file join build wiring cases]]
file delete -force $work
file mkdir $work

set lines [list "# written by runs/wiring/magic_cases.tcl: Magic's extraction of the GDS read back against rhisp/wiring.tcl, in fF" ""]
foreach {name what shapes} $cases {
    set draw [list "drc off" "cellname create $name" "load $name"]
    set labelled [list]
    foreach shape $shapes {
        lassign $shape net layer x0 y0 x1 y1
        set paint [expr {$layer eq "mim" ? "mimcap" : $layer}]
        lappend draw "box values ${x0}um ${y0}um ${x1}um ${y1}um" "paint $paint"
        if {$net ni $labelled} {
            lappend labelled $net
            set label [expr {$layer eq "mim" ? "" : $layer}]
            if {$label ne ""} {
                lappend draw "label $net c $label"
            }
        }
    }
    lappend draw "select top cell" "gds write $name.gds" "gds read $name.gds" "load $name" "select top cell" \
        "extract do local" "extract all" "ext2spice cthresh 0" "ext2spice format ngspice" "ext2spice -o $name.spice" \
        "quit -noprompt"
    spit [file join $work $name.tcl] [join $draw \n]\n
    exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" "$3.tcl" </dev/null >"$3.log" 2>&1} sh $work $magicrc $name

    # The GDS keeps no label on a MIM's contact, so Magic names the MIM's
    # node after its plane (c1_...); only the net top has a MIM here.
    set magic [dict create]
    foreach {- one two value} [regexp -all -inline -line {^C\S+ (\S+) (\S+) (\S+)f} [slurp [file join $work $name.spice]]] {
        add magic [lmap net [list $one $two] {expr {$net eq "sub" ? "vss" : [string match c1_* $net] ? "top" : $net}}] $value
    }
    set estimate [estimate $figures [rects $name $shapes]]
    lappend lines "$name: $what"
    foreach pair [lsort [dict keys [dict merge $magic $estimate]]] {
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            continue
        }
        set measured [expr {[dict exists $magic $pair] ? [dict get $magic $pair] : 0.0}]
        set estimated [expr {[dict exists $estimate $pair] ? [dict get $estimate $pair] : 0.0}]
        lappend lines [format "  %-14s magic %9.5f  estimate %9.5f" [join $pair -] $measured $estimated]
    }
    lappend lines ""
}
spit [file join $here magic_cases.txt] [join $lines \n]\n
puts [join $lines \n]
