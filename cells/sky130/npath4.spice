* npath4 on sky130A: written by rhisp netlist from views/sky130/npath4.sizing.tcl, do not edit

* switch: one instance a finger
.subckt npath4_switch bank gate rf body
XM0 bank gate rf body sky130_fd_pr__nfet_01v8 L=0.15 W=6.0
XM1 bank gate rf body sky130_fd_pr__nfet_01v8 L=0.15 W=6.0
XM2 bank gate rf body sky130_fd_pr__nfet_01v8 L=0.15 W=6.0
XM3 bank gate rf body sky130_fd_pr__nfet_01v8 L=0.15 W=6.0
XM4 bank gate rf body sky130_fd_pr__nfet_01v8 L=0.15 W=6.0
XM5 bank gate rf body sky130_fd_pr__nfet_01v8 L=0.15 W=6.0
.ends npath4_switch

* unit capacitor: top plate first
.subckt npath4_unit top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=20.0 L=20.0
.ends npath4_unit

.subckt npath4_core rf lo0 lo1 lo2 lo3 vss
* switches
Xswitch0 bank0 lo0 rf vss npath4_switch
Xswitch1 bank1 lo1 rf vss npath4_switch
Xswitch2 bank2 lo2 rf vss npath4_switch
Xswitch3 bank3 lo3 rf vss npath4_switch
* bank 0
Xbank0_0 bank0 vss npath4_unit
Xbank0_1 bank0 vss npath4_unit
Xbank0_2 bank0 vss npath4_unit
Xbank0_3 bank0 vss npath4_unit
Xbank0_4 bank0 vss npath4_unit
Xbank0_5 bank0 vss npath4_unit
Xbank0_6 bank0 vss npath4_unit
Xbank0_7 bank0 vss npath4_unit
Xbank0_8 bank0 vss npath4_unit
Xbank0_9 bank0 vss npath4_unit
* bank 1
Xbank1_0 bank1 vss npath4_unit
Xbank1_1 bank1 vss npath4_unit
Xbank1_2 bank1 vss npath4_unit
Xbank1_3 bank1 vss npath4_unit
Xbank1_4 bank1 vss npath4_unit
Xbank1_5 bank1 vss npath4_unit
Xbank1_6 bank1 vss npath4_unit
Xbank1_7 bank1 vss npath4_unit
Xbank1_8 bank1 vss npath4_unit
Xbank1_9 bank1 vss npath4_unit
* bank 2
Xbank2_0 bank2 vss npath4_unit
Xbank2_1 bank2 vss npath4_unit
Xbank2_2 bank2 vss npath4_unit
Xbank2_3 bank2 vss npath4_unit
Xbank2_4 bank2 vss npath4_unit
Xbank2_5 bank2 vss npath4_unit
Xbank2_6 bank2 vss npath4_unit
Xbank2_7 bank2 vss npath4_unit
Xbank2_8 bank2 vss npath4_unit
Xbank2_9 bank2 vss npath4_unit
* bank 3
Xbank3_0 bank3 vss npath4_unit
Xbank3_1 bank3 vss npath4_unit
Xbank3_2 bank3 vss npath4_unit
Xbank3_3 bank3 vss npath4_unit
Xbank3_4 bank3 vss npath4_unit
Xbank3_5 bank3 vss npath4_unit
Xbank3_6 bank3 vss npath4_unit
Xbank3_7 bank3 vss npath4_unit
Xbank3_8 bank3 vss npath4_unit
Xbank3_9 bank3 vss npath4_unit
* dummy ring, both plates on vss
Xdummy0 vss vss npath4_unit
Xdummy1 vss vss npath4_unit
Xdummy2 vss vss npath4_unit
Xdummy3 vss vss npath4_unit
Xdummy4 vss vss npath4_unit
Xdummy5 vss vss npath4_unit
Xdummy6 vss vss npath4_unit
Xdummy7 vss vss npath4_unit
Xdummy8 vss vss npath4_unit
Xdummy9 vss vss npath4_unit
Xdummy10 vss vss npath4_unit
Xdummy11 vss vss npath4_unit
Xdummy12 vss vss npath4_unit
Xdummy13 vss vss npath4_unit
Xdummy14 vss vss npath4_unit
Xdummy15 vss vss npath4_unit
Xdummy16 vss vss npath4_unit
Xdummy17 vss vss npath4_unit
Xdummy18 vss vss npath4_unit
Xdummy19 vss vss npath4_unit
Xdummy20 vss vss npath4_unit
Xdummy21 vss vss npath4_unit
Xdummy22 vss vss npath4_unit
Xdummy23 vss vss npath4_unit
Xdummy24 vss vss npath4_unit
Xdummy25 vss vss npath4_unit
Xdummy26 vss vss npath4_unit
Xdummy27 vss vss npath4_unit
Xdummy28 vss vss npath4_unit
Xdummy29 vss vss npath4_unit
Xdummy30 vss vss npath4_unit
Xdummy31 vss vss npath4_unit
.ends npath4_core

* LO generator inverters, one subcircuit a size
.subckt npath4_lo_delay in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840
XP0 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.680
.ends npath4_lo_delay

.subckt npath4_lo_clock in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.250
XP0 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.500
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
XN0 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.000
XN1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.000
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
* clock splitter: an always-on pass gate stands in for the first inverter
* on the way to ckb, so that ck and ckb switch together
Xdelay clk ckd vdd vss npath4_lo_delay
Xck ckd ck vdd vss npath4_lo_clock
XNmatch0 ckm vdd clk vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.840
XPmatch0 ckm vss clk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.840
Xckb ckm ckb vdd vss npath4_lo_clock
* divide-by-two: master open on ck high, slave on ck low
Xmaster qb q ck ckb i ib vdd vss npath4_lo_latch
Xslave i ib ckb ck q qb vdd vss npath4_lo_latch
* 25 % phases
Xphase0 i qb lo0 vdd vss npath4_lo_phase
Xphase1 q i lo1 vdd vss npath4_lo_phase
Xphase2 ib q lo2 vdd vss npath4_lo_phase
Xphase3 qb ib lo3 vdd vss npath4_lo_phase
.ends npath4_lo

* the block: the generator drives the core's switch gates
.subckt npath4 rf clk vdd vss
Xlo clk lo0 lo1 lo2 lo3 vdd vss npath4_lo
Xcore rf lo0 lo1 lo2 lo3 vss npath4_core
.ends npath4
