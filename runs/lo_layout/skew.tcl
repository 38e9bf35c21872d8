#!/usr/bin/env tclsh
# The last driver's PMOS width on the extracted block: phase bench and response at ss_hot and ff_cold for each; writes skew.txt beside this script
#
# tclsh runs/lo_layout/skew.tcl   (each width is built in a scratch copy under build/lo_layout/skew)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root rhisp]
package require rhisp
cd $root

# PMOS widths, each with the settings it needs.  5.5 um takes 2.75 um fingers,
# so that the last driver keeps as many PMOS fingers as NMOS fingers.
set widths {4.0 {} 4.5 {} 5.0 {} 5.5 {lo_finger_w 2.75}}
set work [file join $root build lo_layout skew]
file delete -force $work
file mkdir $work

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

# a row's figure from what signoff sim printed, such as "row loss, met: 2.05 dB ..."
proc pick {output row} {
    if {![regexp -line "^row $row, \\S+: (\\S+) " $output -> value]} {
        return -
    }
    return $value
}

set lines [list "# written by runs/lo_layout/skew.tcl: drive2_wp on the extracted block, other sizing as committed but for 2.75 um fingers at 5.5 um" ""]
lappend lines [format "%-9s %8s %8s %8s %8s %9s %9s %9s %9s %9s" drive2_wp gap_tt gap_ss gap_ff gap_ff30 \
    loss_ss bw_ss rej_ss loss_ff bw_ff]
lappend lines [format "%-9s %8s %8s %8s %8s %9s %9s %9s %9s %9s" um ps ps ps ps dB MHz dB dB MHz]
foreach {width settings} $widths {
    # scratch copy of the tracked files with one setting changed
    set copy [file join $work $width]
    file mkdir $copy
    exec sh -c {git ls-files -z | xargs -0 tar cf - | tar xf - -C "$1"} sh $copy
    set sizing [file join $copy views sky130 npath4.sizing.tcl]
    set text [slurp $sizing]
    foreach {key value} [list drive2_wp $width {*}$settings] {
        if {![regsub -line "^set $key\\s+\\S+\$" $text "set $key $value" text]} {
            error "the sizing has no $key"
        }
    }
    spit $sizing $text
    exec sh -c {cd "$1" && bin/rhisp netlist sky130 && bin/rhisp layout sky130 && make -B gds >/dev/null \
        && signoff extract signoff/npath4_sky130.toml npath4 >/dev/null} sh $copy

    # phase bench: the corners and 30 samples at ff_cold
    catch {exec sh -c {cd "$1" && bin/rhisp phases sky130 --sample-corner ff_cold --netlist build/extracted/npath4.spice \
        --jobs 3 2>&1} sh $copy} phases
    set gaps [list]
    foreach run {tt ss_hot ff_cold} {
        lappend gaps [lindex [regexp -line -inline "^$run\\s+\\S+\\s+\\S+\\s+(\\S+)" $phases] 1]
    }
    regexp {30 samples at ff_cold: least gap (\S+) ps} $phases -> least

    # response at the two extreme corners
    set figures [dict create]
    foreach corner {ss_hot ff_cold} {
        catch {exec sh -c {cd "$1" && signoff sim signoff/npath4_sky130.toml response --corner "$2" --samples 0 2>&1} \
            sh $copy $corner} output
        foreach {name row} {loss_db loss bw_mhz bandwidth rejection_db rejection} {
            dict set figures $corner $name [pick $output $row]
        }
    }
    lappend lines [format "%-9s %8s %8s %8s %8s %9s %9s %9s %9s %9s" $width {*}$gaps $least \
        [dict get $figures ss_hot loss_db] [dict get $figures ss_hot bw_mhz] [dict get $figures ss_hot rejection_db] \
        [dict get $figures ff_cold loss_db] [dict get $figures ff_cold bw_mhz]]
    puts [lindex $lines end]
}
spit [file join $here skew.txt] [join $lines \n]\n
