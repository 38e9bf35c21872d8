# N-path model: hand relations, the time-stepping model, trends and refused inputs

set f_lo [::rhisp::bench::setting f_lo]
set rejection [::rhisp::bench::setting rejection]

# Ideal switches of resistance switch_r, closed over exact windows
proc ideal {switch_r banks args} {
    set circuit [dict create source 500 f_lo 400e6 vdd 1.8 \
        conductance [list 0.0 0.0 1.8 [expr {1.0 / $switch_r}]] banks $banks]
    return [dict merge $circuit $args]
}

proc model_figures {circuit} {
    ::rhisp::model::figures [::rhisp::model::prepare $circuit] $::rejection
}

proc model_gains {circuit} {
    set model [::rhisp::model::prepare $circuit]
    lmap tone [::rhisp::bench::tones] {::rhisp::model::gain $model $tone}
}

# The same circuit in the time-stepping model: gain in dB at each tone
proc stepping_gains {switch_r banks args} {
    set result [::rhisp::stepping::run [dict merge [dict create switch_r $switch_r banks $banks] $args] \
        [::rhisp::bench::tones]]
    lmap tone $result {expr {20.0 * log10([lindex $tone 1] / [lindex $tone 2])}}
}

# Largest difference between two lists of gains, and where it lies
proc apart {first second} {
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

set eight {8e-12 8e-12 8e-12 8e-12}
set pi [expr {acos(-1.0)}]

# Hand relations: harmonic loss with 1 ohm switches, and 1/(pi N (R_s + R_sw) C)
set quarter [model_figures [ideal 1.0 $eight]]
set hand_loss [expr {-20.0 * log10((1.0 + 8.0 / ($pi * $pi) * 500.0) / 501.0)}]
set hand_width [expr {1e-6 / ($pi * 4 * 501.0 * 8e-12)}]
case model.hand_loss {near [dict get $quarter loss_db] $hand_loss 0.005} 1
case model.hand_width {near [dict get $quarter bw_mhz] $hand_width [expr {0.01 * $hand_width}]} 1
case model.hand_loss_value {format %.3f [dict get $quarter loss_db]} 1.819

# The gap at the switches: windows of duty d leave the node to the source
set dead [model_figures [ideal 1.0 $eight gap 40e-12]]
set duty [expr {(2.5e-9 / 4 - 40e-12) / 2.5e-9}]
set x [expr {$pi * $duty}]
set windows [expr {4.0 * $duty * pow(sin($x) / $x, 2) + 1.0 - 4.0 * $duty}]
case model.hand_gap {near [dict get $dead loss_db] [expr {-20.0 * log10((1.0 + 500.0 * $windows) / 501.0)}] 0.005} 1

# Against the time-stepping model, tone by tone
foreach {name switch_r banks extra} {
    quarter     1.0   {8e-12 8e-12 8e-12 8e-12}      {}
    gap         1.0   {8e-12 8e-12 8e-12 8e-12}      {gap 40e-12}
    overlap     20.0  {8e-12 8e-12 8e-12 8e-12}      {gap -40e-12}
    node        20.0  {8e-12 8e-12 8e-12 8e-12}      {node_c 0.3e-12 gap 40e-12}
    small_banks 31.7  {6.4e-12 6.4e-12 6.4e-12 6.4e-12} {node_c 0.1e-12}
} {
    case model.stepping_$name {
        expr {[apart [model_gains [ideal $switch_r $banks {*}$extra]] [stepping_gains $switch_r $banks {*}$extra]] < 0.005}
    } 1
}

# One bank 5 % short: both models read the tone at f itself, apart from the
# +-40 MHz pair, whose images land on each other in the stepping run
set short {7.6e-12 8e-12 8e-12 8e-12}
set model_short [model_gains [ideal 1.0 $short]]
set stepping_short [stepping_gains 1.0 $short]
case model.stepping_short_inner {
    expr {[apart [lrange $model_short 1 end-1] [lrange $stepping_short 1 end-1]] < 0.005}
} 1
case model.stepping_short_pair {
    expr {[apart [list [lindex $model_short 0] [lindex $model_short end]] \
        [list [lindex $stepping_short 0] [lindex $stepping_short end]]] < 0.05}
} 1

# A model that is wrong by a factor of 2 in the banks, or mirrored about
# f_LO, falls outside the tolerance above
case model.stepping_doubled {
    expr {[apart [model_gains [ideal 1.0 {16e-12 16e-12 16e-12 16e-12}]] [stepping_gains 1.0 $eight]] > 0.5}
} 1
case model.stepping_mirrored {
    expr {[apart [lreverse [model_gains [ideal 1.0 $eight]]] [stepping_gains 1.0 $eight]] > 0.5}
} 1

# The worse side: +40 MHz with ideal switches, -40 MHz with 2 pF on rf
set node [model_figures [ideal 1.0 $eight node_c 2e-12]]
case model.worse_plus {
    expr {[dict get $quarter rejection_db] == [dict get $quarter rejection_p40_db]
        && [dict get $quarter rejection_p40_db] < [dict get $quarter rejection_m40_db] - 2.0}
} 1
case model.worse_minus {
    expr {[dict get $node rejection_db] == [dict get $node rejection_m40_db]
        && [dict get $node rejection_m40_db] < [dict get $node rejection_p40_db] - 1.0}
} 1
case model.node_peak_down {expr {[dict get $node peak_offset_pct] < -2.0}} 1

# Banks 20 % smaller read 1.25 times wider
set small [model_figures [ideal 1.0 {6.4e-12 6.4e-12 6.4e-12 6.4e-12}]]
case model.small_banks {near [expr {[dict get $small bw_mhz] / [dict get $quarter bw_mhz]}] 1.25 0.01} 1

# Finding 1: overlap of adjacent switches costs loss, dead time gives it back.
# 20 ohm switches, 8 pF, 50 ps edges as ramps of conductance from mid-rail.
set ramp [list 0.0 0.0 0.9 0.0 1.8 0.05]
set losses [list]
foreach gap {-60e-12 -30e-12 0.0 20e-12 40e-12} {
    set circuit [dict create source 500 f_lo 400e6 vdd 1.8 conductance $ramp banks $eight edge 50e-12 gap $gap]
    lappend losses [dict get [model_figures $circuit] loss_db]
}
case model.trend_gap {expr {$losses eq [lsort -real -decreasing $losses]}} 1
case model.trend_overlap {expr {[lindex $losses 0] > [lindex $losses 2] + 0.5}} 1
case model.trend_dead_time {expr {[lindex $losses end] < [lindex $losses 2] - 0.2}} 1

# Finding 2: capacitance on rf costs loss, about 0.6 dB for each 100 fF
set losses [list]
foreach node_c {0.0 50e-15 100e-15 200e-15} {
    lappend losses [dict get [model_figures [ideal 20.0 $eight node_c $node_c]] loss_db]
}
case model.trend_node {expr {$losses eq [lsort -real -increasing $losses]}} 1
case model.trend_node_slope {
    set slope [expr {([lindex $losses 3] - [lindex $losses 1]) / 1.5}]
    expr {$slope > 0.4 && $slope < 0.8}
} 1

# Switch capacitance: half on rf moves the loss as that much fixed capacitance
set with_switch [model_figures [ideal 20.0 $eight capacitance {0.0 100e-15 1.8 100e-15}]]
set with_fixed [model_figures [ideal 20.0 $eight node_c 200e-15]]
case model.switch_capacitance {near [dict get $with_switch loss_db] [dict get $with_fixed loss_db] 0.1} 1

# The searches: an edge just inside and just past 80 MHz from the peak, and
# a peak just inside and just past the 20 MHz span
set inside [model_figures [ideal 1.0 {1.12e-12 1.12e-12 1.12e-12 1.12e-12}]]
set past [model_figures [ideal 1.0 {1.1e-12 1.1e-12 1.1e-12 1.1e-12}]]
case model.edge_inside {expr {[dict get $inside bw_mhz] ne "nan"}} 1
case model.edge_past {list [dict get $past bw_mhz] [expr {[dict get $past peak_offset_pct] ne "nan"}]} {nan 1}
set near_span [model_figures [ideal 1.0 $eight node_c 4.5e-12]]
set past_span [model_figures [ideal 1.0 $eight node_c 5e-12]]
case model.peak_inside {expr {[dict get $near_span peak_offset_pct] < -4.5}} 1
case model.peak_past {list [dict get $past_span peak_offset_pct] [dict get $past_span bw_mhz]} {nan nan}

# Refused circuits
foreach {name change} {
    no_banks       {banks {}}
    three_banks    {banks {8e-12 8e-12 8e-12}}
    negative_bank  {banks {8e-12 -8e-12 8e-12 8e-12}}
    garbled_bank   {banks {8e-12 8p 8e-12 8e-12}}
    no_source      {source 0}
    garbled_gap    {gap 40ps}
    negative_node  {node_c -1e-15}
    falling_table  {conductance {0.0 0.0 1.8 1.0 1.2 0.5}}
    odd_table      {conductance {0.0 0.0 1.8}}
    negative_g     {conductance {0.0 -1.0 1.8 1.0}}
    edge_too_long  {edge 700e-12}
} {
    case model.refused_$name {
        catch {::rhisp::model::prepare [dict merge [ideal 1.0 $eight] $change]} message options
        lindex [dict get $options -errorcode] 1
    } INPUT
}
case model.refused_missing {
    catch {::rhisp::model::prepare [dict remove [ideal 1.0 $eight] vdd]} message options
    lindex [dict get $options -errorcode] 1
} INPUT

# Relations (4-1) to (4-3): open baseband, then R_IN = 1 kohm
set open [::rhisp::model::relations 31.7 "" 8.12e-12 500 400e6 40e6]
set reactance [expr {2.0 / ($pi * $pi) / (2.0 * $pi * 40e6 * 8.12e-12)}]
set z [expr {hypot(31.7, $reactance)}]
case model.relation_offset {near [dict get $open z_offset_ohm] $z 0.01} 1
case model.relation_rejection {
    near [dict get $open rejection_db] [expr {-20.0 * log10($z / hypot(531.7, $reactance))}] 0.001
} 1
case model.relation_open {list [dict get $open z_lo_ohm] [dict get $open attenuation_db] [dict get $open loss_db]} {inf inf 0.0}
set loaded [::rhisp::model::relations 31.7 1000.0 8.12e-12 500 400e6 40e6]
case model.relation_lo {near [dict get $loaded z_lo_ohm] [expr {31.7 + 2000.0 / ($pi * $pi)}] 1e-6} 1
case model.relation_attenuation {
    near [dict get $loaded attenuation_db] [expr {20.0 * log10(1.0 + 2000.0 / ($pi * $pi) / 31.7)}] 1e-9
} 1
