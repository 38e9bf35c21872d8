* pair on ihp-sg13g2 without its unit capacitor: the layout has one that this netlist lacks

.subckt pair rf lo bank vss
XM0 bank lo rf vss sg13_lv_nmos L=0.13u W=2.0u
.ends pair
