* npath4_lo on sky130A: written by rhisp netlist from views/sky130/npath4.sizing.tcl, do not edit

* inverters, one subcircuit a size
.subckt npath4_lo_clock in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840
XP0 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.680
.ends npath4_lo_clock

.subckt npath4_lo_keep in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.420
XP0 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.420
.ends npath4_lo_keep

.subckt npath4_lo_buffer in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840
XP0 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.680
.ends npath4_lo_buffer

.subckt npath4_lo_and in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840
XP0 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.680
.ends npath4_lo_and

.subckt npath4_lo_drive1 in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840
XP0 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.680
.ends npath4_lo_drive1

.subckt npath4_lo_drive2 in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.500
XN1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.500
XP0 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.000
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.000
.ends npath4_lo_drive2

* latch, transparent while ck is high: pass gates into the storage pair,
* weak keepers across it, and an output inverter on each side (q follows d)
.subckt npath4_lo_latch d db ck ckb q qb vdd vss
XNx0 x ck d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840
XPx0 x ckb d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.840
XNy0 y ck db vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840
XPy0 y ckb db vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.840
Xkeepx y x vdd vss npath4_lo_keep
Xkeepy x y vdd vss npath4_lo_keep
Xq y q vdd vss npath4_lo_buffer
Xqb x qb vdd vss npath4_lo_buffer
.ends npath4_lo_latch

* NAND: the input that starts the phase sits at the top of the stack
.subckt npath4_lo_nand start stop out vdd vss
XNstop0 mid stop vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840
XNstart0 out start mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840
XPstop0 out stop vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.680
XPstart0 out start vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.680
.ends npath4_lo_nand

* one phase: AND of its two divider outputs, then the switch driver
.subckt npath4_lo_phase start stop gate vdd vss
Xnand start stop nand vdd vss npath4_lo_nand
Xand nand and vdd vss npath4_lo_and
Xdrive1 and drive vdd vss npath4_lo_drive1
Xdrive2 drive gate vdd vss npath4_lo_drive2
.ends npath4_lo_phase

.subckt npath4_lo clk lo0 lo1 lo2 lo3 vdd vss
* clock buffer
Xclock1 clk ckb vdd vss npath4_lo_clock
Xclock2 ckb ck vdd vss npath4_lo_clock
* divide-by-two: master open on ck high, slave on ck low
Xmaster qb q ck ckb i ib vdd vss npath4_lo_latch
Xslave i ib ckb ck q qb vdd vss npath4_lo_latch
* 25 % phases
Xphase0 i qb lo0 vdd vss npath4_lo_phase
Xphase1 q i lo1 vdd vss npath4_lo_phase
Xphase2 ib q lo2 vdd vss npath4_lo_phase
Xphase3 qb ib lo3 vdd vss npath4_lo_phase
.ends npath4_lo
