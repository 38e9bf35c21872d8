* npath4 LO phases on sky130A: interlocked and skewed drivers into the switch gates

* gates
.subckt inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp}
.ends inv

* The late input c drives the top of the stack, next to the output, to give the interlock its fastest path.
.subckt nand3 a b c out vdd vss
xna mid1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
xnb mid2 b mid1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
xnc out c mid2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
.ends nand3

.subckt nand2 a b out vdd vss
xna mid a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xnb out b mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
.ends nand2

* switch driver, fan-out near 4 a stage into the 30 um switch
.subckt driver in gate vdd vss
xd1 in mid vdd vss inv wn=0.6 wp=1.2
xd2 mid gate vdd vss inv wn=2.5 wp=5
.ends driver

* interlocked phase
.subckt phase_lock a b previous gate vdd vss
xsense previous clear vdd vss inv
xand a b clear and_n vdd vss nand3
xand_out and_n and vdd vss inv
xdrive and gate vdd vss driver
.ends phase_lock

* The AND output inverter is skewed (weak PMOS, wide NMOS) so that, at tt, each gate turns on
* about 40 ps after the previous one has fallen below the switch threshold.
.subckt phase_skew a b gate vdd vss
xand a b and_n vdd vss nand2
xand_out and_n and vdd vss inv wn=1.26 wp=0.42
xdrive and gate vdd vss driver
.ends phase_skew

* supply and rf
vsupply vdd 0 {vdd}
vrf rf 0 0.3

* divider outputs, ideal quadrature at f_LO
vi i 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
vib ib 0 pulse({vdd} 0 0.5n 50p 50p 1.2n 2.5n)
vq q 0 pulse(0 {vdd} 1.125n 50p 50p 1.2n 2.5n)
vqb qb 0 pulse({vdd} 0 1.125n 50p 50p 1.2n 2.5n)

* interlocked set
xlock0 i qb lock3 lock0 vdd 0 phase_lock
xlock1 i q lock0 lock1 vdd 0 phase_lock
xlock2 ib q lock1 lock2 vdd 0 phase_lock
xlock3 ib qb lock2 lock3 vdd 0 phase_lock
xswitch_lock0 rf lock0 rf 0 npath4_switch
xswitch_lock1 rf lock1 rf 0 npath4_switch
xswitch_lock2 rf lock2 rf 0 npath4_switch
xswitch_lock3 rf lock3 rf 0 npath4_switch

* skewed set
xskew0 i qb skew0 vdd 0 phase_skew
xskew1 i q skew1 vdd 0 phase_skew
xskew2 ib q skew2 vdd 0 phase_skew
xskew3 ib qb skew3 vdd 0 phase_skew
xswitch_skew0 rf skew0 rf 0 npath4_switch
xswitch_skew1 rf skew1 rf 0 npath4_switch
xswitch_skew2 rf skew2 rf 0 npath4_switch
xswitch_skew3 rf skew3 rf 0 npath4_switch
