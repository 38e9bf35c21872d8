* an element that Magic does not write
.subckt npath4 clk rf vdd vss
X0 a_10_10.t0 lo.t0 rf.t1 vss.t0 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.15
X1 a_10_10.t1 vss.t1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 vss.t2 vss.t3 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
R0 rf.t1 rf.n0 2.5
R1 rf rf.n0 1.0
R2 a_10_10.t0 a_10_10.n0 3.0
R3 a_10_10.n0 a_10_10.t1 4.0
R4 lo.t0 lo 10
R5 vss.t0 vss 0.1
L1 clk vdd 1n
C0 a_10_10.n0 vss 10f
C1 a_10_10.t1 vss 30f
C2 rf.n0 vss 2f
C3 rf a_10_10.n0 1f
.ends
