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
    spit [file join $folder .spiceinit] [join [::rhisp::ngspice::init_lines sky130] \n]\n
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

# the tables of a signoff run's response folders (runs/table.tcl)
source [file join $root runs table.tcl]
set table_names {loss_db bw_mhz}
proc table_log {folder text} {
    file mkdir $folder
    spit [file join $folder post.log] $text
    return [file join $folder post.log]
}
proc table_refused {text word} {
    set path [table_log [file join [scratch] table_[incr ::table_count]] $text]
    set caught [catch {table_figures $path $::table_names} message]
    list $caught [string match *$word* $message]
}
case runs.table.figures {
    table_figures [table_log [file join [scratch] table_figures] "# post\nbw_mhz = 22.50\nloss_db = 1.452\n"] $table_names
} {1.452 22.50}
case runs.table.empty_log {table_refused {} "no line for loss_db"} {1 1}
case runs.table.no_log_file {
    list [catch {table_figures [file join [scratch] table_none post.log] $table_names} message] [string match "*no post log*" $message]
} {1 1}
case runs.table.no_line {table_refused "loss_db = 1.452\n" "no line for bw_mhz"} {1 1}
case runs.table.repeated {table_refused "loss_db = 1.452\nloss_db = 1.5\nbw_mhz = 22.5\n" "more than one line for loss_db"} {1 1}
case runs.table.garbled {table_refused "loss_db = lots\nbw_mhz = 22.5\n" "not a number"} {1 1}
case runs.table.nan {table_refused "loss_db = nan\nbw_mhz = 22.5\n" "not a number"} {1 1}
case runs.table.empty_value {table_refused "loss_db = \nbw_mhz = 22.5\n" "not a number"} {1 1}

# least and greatest over the samples, with unequal figures in both orders
proc table_samples {name first second} {
    set runs [file join [scratch] $name]
    file delete -force $runs
    table_log [file join $runs tt_sample_1] $first
    table_log [file join $runs tt_sample_2] $second
    return $runs
}
case runs.table.spread_ab {
    table_spread [table_samples spread_ab "loss_db = 1.40\nbw_mhz = 23.0\n" "loss_db = 1.50\nbw_mhz = 22.0\n"] $table_names 2
} {{1.4 22.0} {1.5 23.0}}
case runs.table.spread_ba {
    table_spread [table_samples spread_ba "loss_db = 1.50\nbw_mhz = 22.0\n" "loss_db = 1.40\nbw_mhz = 23.0\n"] $table_names 2
} {{1.4 22.0} {1.5 23.0}}
case runs.table.spread_count {
    set runs [table_samples spread_count "loss_db = 1.40\nbw_mhz = 23.0\n" "loss_db = 1.50\nbw_mhz = 22.0\n"]
    list [catch {table_spread $runs $table_names 30} message] [string match "*holds 2 sample runs, not 30*" $message]
} {1 1}
case runs.table.spread_garbled {
    set runs [table_samples spread_garbled "loss_db = 1.40\nbw_mhz = 23.0\n" "loss_db = 1.5x\nbw_mhz = 22.0\n"]
    catch {table_spread $runs $table_names 2}
} 1

# a whole run: three corners and 30 samples, one sample the least loss and
# another the greatest
case runs.table.rows {
    set runs [file join [scratch] table_rows]
    file delete -force $runs
    foreach corner {tt ss_hot ff_cold} loss {1.45 1.33 1.54} {
        table_log [file join $runs $corner] "loss_db = $loss\nbw_mhz = 20.0\n"
    }
    for {set sample 1} {$sample <= 30} {incr sample} {
        set loss [expr {$sample == 7 ? 1.40 : $sample == 21 ? 1.48 : 1.45}]
        table_log [file join $runs tt_sample_$sample] "loss_db = $loss\nbw_mhz = [expr {20.0 + $sample / 100.0}]\n"
    }
    table_rows $runs $table_names "%s %s %s"
} {{tt 1.45 20.0} {ss_hot 1.33 20.0} {ff_cold 1.54 20.0} {30 samples, least 1.4 20.01} {greatest 1.48 20.3}}
