* pair on ihp-sg13g2 with the switch one grid step narrower than drawn

.subckt pair rf lo bank vss
XM0 bank lo rf vss sg13_lv_nmos L=0.13u W=1.995u
XC1 bank vss cap_cmim W=5.0u L=5.0u
.ends pair
