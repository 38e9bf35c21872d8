# Hand-sizing runs: the rf capacitance and on-resistance scripts

proc script {name args} {
    global root
    return [run bash [file join $root runs hand_sizing $name] {*}$args]
}

# figure of one corner from the script's table
proc figure {output corner {column 1}} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $corner} {
            return [lindex $line $column]
        }
    }
    return missing
}

set env(CRF_WORK) [file join [scratch] crf]
set env(RON_WORK) [file join [scratch] ron]

# a plain 100 fF load must read as 100 fF at every corner
lassign [script crf.sh [file join $root tests cases crf_known.spice]] status output
case runs.crf.known_status {set status} 0
foreach corner {tt ss ff} {
    case runs.crf.known_$corner {expr {abs([figure $output $corner] - 100.0) < 0.5}} 1
}
case runs.crf.missing {lindex [script crf.sh [file join [scratch] no_such.spice]] 0} 1
case runs.crf.garbled {lindex [script crf.sh [file join $root tests cases crf_garbled.spice]] 0} 1

# on-resistance from the DC slope against the small-signal impedance of an AC run
lassign [script ron.sh] status output
case runs.ron.status {set status} 0
case runs.ron.against_ac {
    set folder [file join [scratch] ron_ac]
    file mkdir $folder
    set deck [file join $folder run.sp]
    spit [file join $folder .spiceinit] "set ngbehavior=hsa\n"
    spit $deck "* npath4 switch impedance from an AC run
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vgate gate 0 1.8
vrf rf 0 dc 0.3 ac 1
vbank bank 0 0.3
xswitch bank gate rf 0 sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6
.control
set num_threads=1
ac lin 1 1e3 1e3
let zsw = real(1 / (-i(vrf)))
echo \"zsw = \$&zsw\"
.endc
.end
"
    regexp -line {^zsw = (\S+)} [exec sh -c {cd "$1" && ngspice -b run.sp 2>&1} sh $folder] -> ac
    set dc [figure $output 0.3]
    expr {abs($dc - $ac) / $ac < 0.02}
} 1
case runs.ron.no_kit {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join [scratch] nokit]
    set result [lindex [script ron.sh] 0]
    set env(PDK_ROOT) $saved
    set result
} 1

# ihp-sg13g2 switch against rf's DC level: the committed table, and each
# corner at 0.2 V against the characterised R_on W of the same finger
set env(RON_WORK) [file join [scratch] ron_sg13g2]
lassign [run tclsh [file join $root runs sg13g2_core ron.tcl]] status output
case runs.sg13g2_ron.status {set status} 0
case runs.sg13g2_ron.committed {
    expr {[string trim $output] eq [string trim [slurp [file join $root runs sg13g2_core ron.txt]]]}
} 1
case runs.sg13g2_ron.against_devices {
    set devices [::rhisp::devices::read [file join $root views sg13g2 devices.tcl]]
    lmap corner {tt ss_hot ff_cold} column {1 2 3} {
        expr {abs([figure $output 0.2 $column] * 30.0 / [dict get $devices $corner sg13_lv_nmos ron_w] - 1.0) < 0.01}
    }
} {1 1 1}
case runs.sg13g2_ron.no_kit {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join [scratch] nokit]
    lassign [run tclsh [file join $root runs sg13g2_core ron.tcl]] result message
    set env(PDK_ROOT) $saved
    list $result [string match *nokit* $message]
} {1 1}
