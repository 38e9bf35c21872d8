* the same cell extracted without resistance
.subckt npath4 clk rf vdd vss
X0 a_10_10# lo rf vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.15
X1 a_10_10# vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 a_10_10# vss 100f
C1 rf a_10_10# 8f
C2 lo rf 0.5f
C3 rf vss 20f
C4 lo lo 3f
.ends
