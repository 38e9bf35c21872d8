* pair on ihp-sg13g2 with the unit capacitor one grid step wider than drawn

.subckt pair rf lo bank vss
XM0 bank lo rf vss sg13_lv_nmos L=0.13u W=2.0u
XC1 bank vss cap_cmim W=5.005u L=5.0u
.ends pair
