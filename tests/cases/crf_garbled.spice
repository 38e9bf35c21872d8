* npath4 stand-in with a device of no known model, which must fail the rf capacitance script
.subckt npath4 rf lo0 lo1 lo2 lo3 vss
xm1 rf lo0 vss vss no_such_model w=5 l=0.15
.ends npath4
