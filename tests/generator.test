# LO generator: its netlist, the phase bench, and the runs at corners and samples

set sizing [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
set source views/sky130/npath4.sizing.tcl

# netlist: the generator's subcircuits in the block's one netlist
set fresh [file join [scratch] block.spice]
rhisp netlist sky130 --out $fresh
regexp {\n(\* LO generator inverters.*?\.ends npath4_lo)\n} [slurp $fresh] -> lo_text
case generator.netlist_alone {
    list [file exists [file join $root cells sky130 npath4_lo.spice]] [regexp -all -line {^\.ends npath4_lo$} [slurp $fresh]]
} {0 1}
case generator.ports {regexp -line {^\.subckt npath4_lo clk lo0 lo1 lo2 lo3 vdd vss$} $lo_text} 1
case generator.no_m {regexp -nocase {\sm\s*=} $lo_text} 0
case generator.devices_only {
    lsort -unique [lmap line [lsearch -all -inline -regexp [split $lo_text \n] {^X[NP]}] {lindex $line 5}]
} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}

# the last driver: 5 um in two 2.5 um fingers on both sides
case generator.fingers {
    regexp {\.subckt npath4_lo_drive2 in out vdd vss\n(.*?)\.ends} $lo_text -> body
    lmap line [split [string trim $body] \n] {lindex $line 7}
} {W=2.000 W=2.000 W=2.000 W=2.000}
# 5 um in 2.4 um fingers: three on the 5 nm grid, the first 5 nm wider
case generator.finger_uneven {
    set path [file join [scratch] generator_uneven.tcl]
    spit $path [regsub -line {^set lo_finger_w .*$} [slurp [file join $root runs sizing hand.sizing.tcl]] {set lo_finger_w 2.4}]
    lassign [rhisp netlist sky130 --sizing $path --out -] status - output
    regexp {\.subckt npath4_lo_drive2 in out vdd vss\n(.*?)\.ends} $output -> body
    list $status [lmap line [lsearch -all -inline [split [string trim $body] \n] XN*] {lindex $line 7}]
} {0 {W=1.670 W=1.665 W=1.665}}
case generator.finger_off_grid {
    lassign [rhisp netlist sky130 --sizing [sizing_with drive2_wn 5.002] --out -] status - output
    list $status [string match "*W=5.002 is off the 5 nm grid*" $output]
} {1 1}

# each phase starts on its own divider output and ends on the previous one
case generator.phase_order {
    lsearch -all -inline -regexp [split $lo_text \n] {^Xphase}
} {{Xphase0 i qb lo0 vdd vss npath4_lo_phase} {Xphase1 q i lo1 vdd vss npath4_lo_phase} {Xphase2 ib q lo2 vdd vss npath4_lo_phase} {Xphase3 qb ib lo3 vdd vss npath4_lo_phase}}
case generator.divider_loop {
    lsearch -all -inline -regexp [split $lo_text \n] {^X(master|slave)}
} {{Xmaster qb q ck ckb i ib vdd vss npath4_lo_latch} {Xslave i ib ckb ck q qb vdd vss npath4_lo_latch}}

# the clock splitter: ck through two inverters, ckb through an always-on pass
# gate and an inverter of the same subcircuit as ck's
case generator.splitter {
    lsearch -all -inline -regexp [split $lo_text \n] {^X(delay|ck|ckb|[NP]match)\d*\s}
} {{Xdelay clk ckd vdd vss npath4_lo_delay} {Xck ckd ck vdd vss npath4_lo_clock} {XNmatch0 ckm vdd clk vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840} {XPmatch0 ckm vss clk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.840} {Xckb ckm ckb vdd vss npath4_lo_clock}}


# phase bench
set bench_path [file join [scratch] phases.sp]
rhisp bench sky130 --name phases --out $bench_path
set bench_text [slurp $bench_path]
case generator.bench_current {expr {[slurp [file join $root benches sky130 phases.sp]] eq $bench_text}} 1
case generator.bench_first_line {
    string match "* npath4 phases on sky130A: written by rhisp bench*" [lindex [split $bench_text \n] 0]
} 1
case generator.bench_window {
    list [regexp -line -inline {^echo "window .*} $bench_text] [regexp -line -inline {^tran .*} $bench_text]
} {{{echo "window 1e-08 2e-08" >> phases.dat}} {{tran 1p 21.25n}}}
case generator.bench_initial_condition {regexp -all -nocase {\.ic|uic|\.nodeset} $bench_text} 1
case generator.out_empty {lrange [rhisp predict sky130 --out ""] 0 1} {2 1}
case generator.bench_unknown {lrange [rhisp bench sky130 --name blocker --out -] 0 1} {2 1}

# runs: the corners, then the samples at one of them
set corners [::rhisp::limits::corners [file join $root signoff npath4_sky130.limits.toml]]
case generator.runs {
    lmap run [::rhisp::generator::runs $corners 2 tt] {list [lindex $run 0] [lindex $run 2]}
} {{tt {}} {ss_hot {}} {ff_cold {}} {tt_sample_1 1} {tt_sample_2 2}}
case generator.runs_other_corner {
    lindex [::rhisp::generator::runs $corners 1 ff_cold] end 0
} ff_cold_sample_1
case generator.runs_two_corners {
    lmap run [::rhisp::generator::runs $corners 1 {ff_cold tt}] {lindex $run 0}
} {tt ss_hot ff_cold ff_cold_sample_1 tt_sample_1}
case generator.runs_no_corner {
    catch {::rhisp::generator::runs $corners 1 nocorner} message
    string match "*no corner 'nocorner'*" $message
} 1

# decks: a sample switches the kit's mismatch on and takes its own seed
set tt [lindex $corners 0]
set deck [::rhisp::generator::deck sky130 $tt 7 {/cells/a.spice} $bench_text]
case generator.deck_sample {
    list [regexp -line -all {^\.param MC_MM_SWITCH=1$} $deck] [regexp -line -all {^\.option seed=7$} $deck] \
        [regexp -line -all {^\.option seed} $deck]
} {1 1 1}
set deck [::rhisp::generator::deck sky130 $tt "" {/cells/a.spice} $bench_text]
case generator.deck_corner {
    list [regexp -line -all {^\.param MC_MM_SWITCH=0$} $deck] [regexp -line -all {^\.option seed=1$} $deck] \
        [regexp -line -all {^\* npath4_lo phases} $deck] [regexp -line -all {^\.include /cells/a.spice$} $deck]
} {1 1 0 1}

# the table's least gap and greatest power, in both orders
proc phase_result {gap power} {
    dict create threshold_v 1.0 start_ns 2.0 gap_ps $gap widths_ps {600 601 602 603} duty_error_pct 0.5 lo_power_mw $power
}
foreach {name results} [list \
    forward [list a [phase_result 12.0 0.40] b [phase_result 8.0 0.45]] \
    reverse [list b [phase_result 8.0 0.45] a [phase_result 12.0 0.40]] \
    split [list a [phase_result 8.0 0.40] b [phase_result 12.0 0.45]] \
    split_reverse [list b [phase_result 12.0 0.45] a [phase_result 8.0 0.40]] \
] {
    set expected [dict get {
        forward {least gap 8.0 ps (b), greatest power 0.450 mW (b)}
        reverse {least gap 8.0 ps (b), greatest power 0.450 mW (b)}
        split {least gap 8.0 ps (a), greatest power 0.450 mW (b)}
        split_reverse {least gap 8.0 ps (a), greatest power 0.450 mW (b)}
    } $name]
    case generator.table_$name {lindex [split [string trim [::rhisp::generator::table $results]] \n] end} $expected
}

case generator.table_samples {
    set results [list tt [phase_result 20.0 0.44] tt_sample_1 [phase_result 14.0 0.43] \
        tt_sample_2 [phase_result 12.0 0.45] ff_cold_sample_1 [phase_result 6.0 0.54]]
    lrange [split [string trim [::rhisp::generator::table $results]] \n] end-2 end
} {{2 samples at tt: least gap 12.0 ps (tt_sample_2), greatest power 0.450 mW (tt_sample_2)} {1 samples at ff_cold: least gap 6.0 ps (ff_cold_sample_1), greatest power 0.540 mW (ff_cold_sample_1)} {least gap 6.0 ps (ff_cold_sample_1), greatest power 0.540 mW (ff_cold_sample_1)}}

# a gap of exactly 0 is an overlap, a hair above it is not
case generator.overlaps {
    ::rhisp::generator::overlaps [list a [phase_result 0.0 0.4] b [phase_result 0.001 0.4] c [phase_result -3.0 0.4]]
} {a c}
case generator.overlap_nan {
    ::rhisp::generator::overlaps [list a [phase_result nan 0.4]]
} a

# start of the regular sequence: a stray rise, then rises a quarter period apart
proc rises_data {times} {
    set period 2.5e-9
    set columns {{} {} {} {}}
    set time [list 0.0]
    foreach column {0 1 2 3} {
        lset columns $column end+1 0.0
    }
    foreach {rise gate} $times {
        lappend time [expr {$rise - 1e-12}] [expr {$rise + 1e-12}] [expr {$rise + 100e-12}]
        foreach column {0 1 2 3} {
            lset columns $column end+1 0.0
            lset columns $column end+1 [expr {$column == $gate ? 1.8 : 0.0}]
            lset columns $column end+1 0.0
        }
    }
    dict create path test period $period time $time lo $columns
}
case generator.settled {
    set rises {0.5e-9 2 2.0e-9 0}
    foreach index {0 1 2 3 4 5 6 7} {
        lappend rises [expr {3.0e-9 + $index * 0.625e-9}] [expr {$index % 4}]
    }
    format %.3f [expr {1e9 * [::rhisp::generator::settled [rises_data $rises] 1.0]}]
} 3.000
case generator.settled_nothing {
    catch {::rhisp::generator::settled [rises_data {}] 1.0} message
    string match "*no gate rises*" $message
} 1

# options
case generator.samples_word {lrange [rhisp phases sky130 --samples many] 0 1} {2 1}
case generator.samples_negative {lrange [rhisp phases sky130 --samples -1] 0 1} {2 1}
case generator.jobs_zero {lrange [rhisp phases sky130 --jobs 0] 0 1} {2 1}
case generator.nokit {lindex [rhisp phases nokit] 0} 2

# one ff_cold run on the extracted block: the committed layout has a positive
# gap.  The layout is built and extracted as the sign-off does it.
set ff_limits [file join $root tests cases limits_ff_cold.toml]
set extracted [file join $root build extracted npath4.spice]
lassign [run make -C $root --no-print-directory build/sky130/npath4.gds] gds_status
lassign [run sh -c {cd "$1" && exec signoff extract signoff/npath4_sky130.toml npath4} sh $root] extract_status
case generator.extracted {list $gds_status $extract_status [file isfile $extracted]} {0 0 1}
lassign [rhisp phases sky130 --samples 0 --limits $ff_limits --netlist $extracted \
    --work [file join [scratch] phases_ok]] status - output
case generator.ff_cold_status {set status} 0
case generator.ff_cold_figures {
    regexp -line {^gap_ps = (\S+)$} [slurp [file join [scratch] phases_ok ff_cold figures.txt]] -> written
    near $written [lindex [regexp -line -inline {^ff_cold\s+\S+\s+\S+\s+(\S+)} $output] 1] 0.05
} 1
case generator.ff_cold_gap {
    regexp -line {^ff_cold\s+(\S+)\s+(\S+)\s+(\S+)} $output -> threshold start gap
    expr {$gap > 5.0 && $gap < 20.0 && $start < 5.0}
} 1
# x at 0 V leaves lo3 high at t = 0 on the extracted block, as on the
# schematic; with the label on the other storage node it would be lo1
case generator.ff_cold_start {
    set data [::rhisp::phases::read [file join [scratch] phases_ok ff_cold]]
    list [format %.2f [dict get $data start_v]] \
        [lmap values [dict get $data lo] {expr {[lindex $values 0] > 1.0}}]
} {0.00 {0 0 0 1}}
case generator.netlist_missing {
    lrange [rhisp phases sky130 --samples 0 --limits $ff_limits --netlist [file join [scratch] none.spice] \
        --work [file join [scratch] phases_none]] 0 1
} {1 1}

# a last driver without skew overlaps on the schematic and fails the command
lassign [rhisp phases sky130 --samples 0 --limits $ff_limits --sizing [sizing_with drive2_wp 8.0] \
    --work [file join [scratch] phases_overlap]] status - output
case generator.no_skew_fails {
    list $status [regexp -line {^ff_cold .* overlap$} $output] [string match "*overlap at the switch threshold in ff_cold*" $output]
} {1 1 1}
