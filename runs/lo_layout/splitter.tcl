#!/usr/bin/env tclsh
# Phase bench on the schematic with the layout's clock and divider wiring, two-inverter clock buffer against the matched splitter; writes splitter.txt beside this script
#
# tclsh runs/lo_layout/splitter.tcl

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

# Wiring of the extracted block (pex of signoff run signoff/npath4_sky130.toml):
# about 15 fF on ck, 13 fF on ckb and 13 fF on each divider output
set wiring {ck 15f ckb 13f i 13f q 13f ib 13f qb 13f}
set work [file join $root build lo_layout splitter]
file delete -force $work
file mkdir $work

set block [exec tclsh bin/rhisp netlist sky130 --out -]
set splitter [join {
    "Xdelay clk ckd vdd vss npath4_lo_delay"
    "Xck ckd ck vdd vss npath4_lo_clock"
    "XNmatch0 ckm vdd clk vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840"
    "XPmatch0 ckm vss clk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.840"
    "Xckb ckm ckb vdd vss npath4_lo_clock"
} \n]
if {[string first $splitter $block] < 0} {
    puts stderr "the block's netlist has no clock splitter of the committed sizing"
    exit 1
}

# The buffer that the splitter replaced: clk to ckb to ck, two equal inverters
set buffer "Xclock1 clk ckb vdd vss npath4_lo_clock\nXclock2 ckb ck vdd vss npath4_lo_clock"
set caps [join [lmap {net value} $wiring {format "Cwire_%s %s vss %s" $net $net $value}] \n]
set lines [list "# written by runs/lo_layout/splitter.tcl: rhisp phases on the schematic with lumped wiring" \
    "# wiring (F): $wiring" ""]
foreach {variant clocks} [list buffer $buffer splitter $splitter] {
    set text [string map [list $splitter $clocks] $block]
    set text [string map [list "\n.ends npath4_lo\n" "\n$caps\n.ends npath4_lo\n"] $text]
    set netlist [file join $work $variant.spice]
    spit $netlist $text
    set status [catch {exec tclsh bin/rhisp phases sky130 --samples 0 --netlist $netlist \
        --work [file join $work $variant] 2>@1} output]
    lappend lines "== $variant[expr {$status ? " (the command failed)" : ""}]" $output
}
spit [file join $here splitter.txt] [join $lines \n]\n
puts [join $lines \n]
