# Hand power estimate of the LO generator, and the phase bench against it

# Made-up sizing: every generator device 1 um wide, and a 2 x 3 um switch
proc power_sizing {args} {
    set sizing [dict create kit sky130A lo_l 0.15 fingers 2 finger_w 3.0]
    foreach stage {clock delay match pass keep latch nand and drive1 drive2} {
        dict set sizing ${stage}_wn 1.0
        dict set sizing ${stage}_wp 1.0
    }
    dict merge $sizing $args
}

# Made-up devices at tt, 1 V
proc power_devices {{vdd 1.0} {pfet_gate 1e-15} {pfet_junction 0.5e-15}} {
    dict create tt [dict create vdd $vdd \
        nfet_01v8 [dict create l 0.15 c_gate_w 1e-15 c_junction_w 0.5e-15] \
        pfet_01v8 [dict create l 0.15 c_gate_w $pfet_gate c_junction_w $pfet_junction]]
}

# rows as group, frequency in MHz, capacitance in fF and power in uW
proc power_rows {estimate} {
    lmap row [dict get $estimate rows] {
        lassign $row group frequency capacitance power
        list $group [format %.6g [expr {$frequency / 1e6}]] [format %.6g [expr {$capacitance * 1e15}]] \
            [format %.6g [expr {$power * 1e6}]]
    }
}

proc power_relative {value want} {
    expr {abs($value - $want) <= 1e-9 * abs($want)}
}

# error code and whether the message names WORD
proc power_refused {script word} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [dict get $options -errorcode] [string match *$word* $message]
}

# By hand, with 1 fF/um of gate and 0.5 fF/um of junction on both devices,
# an inverter's input is 2 fF and its drains 1 fF, and a transmission gate's
# gates are 2 fF.  At 1 V and f_LO = 100 MHz:
#   ckd            1 + 2         =  3 fF at 200 MHz   0.6 uW
#   ckb, ck        1 + 2 x 2     =  5 fF at 200 MHz   1.0 uW each
#   latch_storage  4 (1 + 1 + 2 + 2)     = 24 fF      2.4 uW
#   latch_output   4 (1 + 1 + 2 x 2)     = 24 fF      2.4 uW
#   nand           4 (0.5 + 2 x 0.5 + 2) = 14 fF      1.4 uW
#   and, drive1    4 (1 + 2)             = 12 fF each 1.2 uW each
#   drive2         4 x 1                 =  4 fF      0.4 uW
#   switch_gate    4 x 2 x 3 x 1         = 24 fF      2.4 uW
# which is 14.0 uW in all.  The matching pass gate's node is charged from
# clk, so it has no row.
set estimate [::rhisp::power::estimate [power_sizing] [power_devices] tt 100e6]
case power.hand.rows {power_rows $estimate} [list {ckd 200 3 0.6} {ckb 200 5 1} {ck 200 5 1} \
    {latch_storage 100 24 2.4} {latch_output 100 24 2.4} {nand 100 14 1.4} {and 100 12 1.2} \
    {drive1 100 12 1.2} {drive2 100 4 0.4} {switch_gate 100 24 2.4}]
case power.hand.total {power_relative [dict get $estimate total] 14.0e-6} 1
case power.hand.sum {
    set sum 0.0
    foreach row [dict get $estimate rows] {
        set sum [expr {$sum + [lindex $row 3]}]
    }
    power_relative $sum [dict get $estimate total]
} 1

# With the PMOS at half those figures, a pair's input is 1.5 fF and its
# drains 0.75 fF: ckd 2.25, ckb and ck 3.75 fF at 200 MHz, storage and
# outputs 18 fF each, nand 4 (0.5 + 2 x 0.25 + 1.5) = 10 fF, and and drive1
# 9 fF each, drive2 3 fF and the switch 24 fF, so 11.05 uW.
case power.hand.pfet {
    set halved [::rhisp::power::estimate [power_sizing] [power_devices 1.0 0.5e-15 0.25e-15] tt 100e6]
    list [lmap row [power_rows $halved] {lindex $row 2}] [power_relative [dict get $halved total] 11.05e-6]
} {{2.25 3.75 3.75 18 18 10 9 9 3 24} 1}

# A 2 um pass PMOS puts 3 fF of gate on each clock per transmission gate
# and 1.5 fF of diffusion on each side: ckb and ck 7, storage and outputs
# 26 fF, so 15.2 uW
case power.hand.pass_width {
    set wider [::rhisp::power::estimate [power_sizing pass_wp 2.0] [power_devices] tt 100e6]
    list [lmap row [lrange [power_rows $wider] 0 4] {lindex $row 2}] [power_relative [dict get $wider total] 15.2e-6]
} {{3 7 7 26 26} 1}

# Scaling with supply and f_LO
case power.scale.supply {
    power_relative [dict get [::rhisp::power::estimate [power_sizing] [power_devices 2.0] tt 100e6] total] \
        [expr {4.0 * [dict get $estimate total]}]
} 1
case power.scale.frequency {
    power_relative [dict get [::rhisp::power::estimate [power_sizing] [power_devices] tt 200e6] total] \
        [expr {2.0 * [dict get $estimate total]}]
} 1

# Missing and unusable inputs
set power_refusal {{RHISP INPUT} 1}
foreach key {drive2_wp pass_wn delay_wp fingers finger_w lo_l kit} {
    case power.refused.no_$key {
        power_refused {::rhisp::power::estimate [dict remove [power_sizing] $key] [power_devices] tt 100e6} '$key'
    } $power_refusal
}
case power.refused.no_corner {
    power_refused {::rhisp::power::estimate [power_sizing] [power_devices] ss_hot 100e6} 'ss_hot'
} $power_refusal
foreach {name path} {
    no_supply          vdd
    no_pfet_junction   {pfet_01v8 c_junction_w}
    no_nfet_gate       {nfet_01v8 c_gate_w}
} {
    case power.refused.$name {
        set devices [power_devices]
        dict unset devices tt {*}$path
        power_refused {::rhisp::power::estimate [power_sizing] $devices tt 100e6} [join $path .]
    } $power_refusal
}
case power.refused.garbled_width {
    power_refused {::rhisp::power::estimate [power_sizing nand_wp 1.0x] [power_devices] tt 100e6} 1.0x
} $power_refusal
case power.refused.zero_frequency {
    power_refused {::rhisp::power::estimate [power_sizing] [power_devices] tt 0} f_lo
} $power_refusal
case power.refused.other_length {
    power_refused {::rhisp::power::estimate [power_sizing lo_l 0.3] [power_devices] tt 100e6} lo_l
} $power_refusal
case power.refused.unknown_kit {
    power_refused {::rhisp::power::estimate [power_sizing kit nokit] [power_devices] tt 100e6} nokit
} $power_refusal

# The committed views: the switch gates are exactly the sizing's fingers of nfet gate
set power_sizing_committed [::rhisp::sizing::read [file join $root views sky130 npath4.sizing.tcl]]
set power_devices_committed [::rhisp::devices::read [file join $root views sky130 devices.tcl]]
set power_committed [::rhisp::power::estimate $power_sizing_committed $power_devices_committed tt \
    [::rhisp::bench::setting f_lo]]
case power.committed.switch_gate {
    lassign [lindex [dict get $power_committed rows] end] group frequency capacitance
    set width [expr {[dict get $power_sizing_committed fingers] * [dict get $power_sizing_committed finger_w]}]
    list $group [power_relative $capacitance [expr {4 * $width * [dict get $power_devices_committed tt nfet_01v8 c_gate_w]}]]
} {switch_gate 1}

# The one-corner limits file is the tt corner of the sign-off's
set power_limits [file join $root tests cases power limits_tt.toml]
case power.limits.tt {
    set signoff [::rhisp::limits::corners [file join $root signoff npath4_sky130.limits.toml]]
    list [::rhisp::limits::corners $power_limits] [expr {[::rhisp::limits::corners $power_limits] eq [lrange $signoff 0 0]}]
} {{{name tt process tt vdd 1.8 temp 27 res nom cap nom}} 1}

# The phase bench at tt against the estimate.  The bench reads about a
# quarter more (runs/lo_generator/split.txt).  The switch share agrees to a
# few percent, because the nfet's c_gate_w is taken just as the switch sees
# it.  The logic reads about half as much again as its rows, for three
# reasons.  The pfet's c_gate_w is also taken with source and drain at rf's
# 0.3 V, where the PMOS never inverts, so a PMOS input counts about half.
# The gate-drain overlap of a logic gate sees the output swing the other
# way, so it counts about twice.  And the crowbar current is left out.  In
# split.txt a 0.84 / 1.68 um inverter input reads 3.19 fF against 1.90 fF
# from the figures.  Working the other way, the schematic has no source or
# drain areas, so its junctions are smaller than c_junction_w.  We accept
# 0.9 to 1.6, which a factor of 2 either way leaves.
proc power_within {bench estimate} {
    set ratio [expr {$bench / $estimate}]
    expr {$ratio >= 0.9 && $ratio <= 1.6}
}

# power in mW of one row of the phases table, from its header
proc power_bench {output run} {
    set lines [split $output \n]
    set header {run threshold start gap width_lo width_hi duty_err power check}
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "the phases table begins '[lindex $lines 0]', not with the columns [join $header]"
    }
    if {[lindex $lines 1 end] ne "mW"} {
        error "the power column is not in mW: '[lindex $lines 1]'"
    }
    set found [lsearch -all -inline -regexp [lrange $lines 2 end] "^$run\\s"]
    if {[llength $found] != 1} {
        error "the phases table has [llength $found] rows for $run"
    }
    set power [lindex $found 0 7]
    if {![::rhisp::numeric::number? $power]} {
        error "the power of $run reads '$power'"
    }
    return $power
}

# The run folders go to the scratch folder, to leave build/phases alone
lassign [rhisp phases sky130 --samples 0 --limits $power_limits --work [file join [scratch] power_phases]] \
    status lines output
case power.bench.status {set status} 0
case power.bench.tt {
    set bench [expr {1e-3 * [power_bench $output tt]}]
    set total [dict get $power_committed total]
    expr {[power_within $bench $total] ? "within" : [format "bench %.4g W against %.4g W" $bench $total]}
} within
case power.bench.factor_of_two {
    set bench [expr {1e-3 * [power_bench $output tt]}]
    set total [dict get $power_committed total]
    list [power_within $bench [expr {$total / 2.0}]] [power_within $bench [expr {$total * 2.0}]]
} {0 0}
