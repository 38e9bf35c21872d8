* npath4 stand-in for the rf capacitance script: 100 fF from rf to vss and nothing else
.subckt npath4 rf lo0 lo1 lo2 lo3 vss
c1 rf vss 100f
r0 lo0 vss 1k
r1 lo1 vss 1k
r2 lo2 vss 1k
r3 lo3 vss 1k
.ends npath4
