* npath4 on ihp-sg13g2: written by rhisp netlist from views/sg13g2/npath4.sizing.tcl, do not edit

* switch: one instance a finger
.subckt npath4_switch bank gate rf body
XM0 bank gate rf body sg13_lv_nmos L=0.13u W=5.0u
XM1 bank gate rf body sg13_lv_nmos L=0.13u W=5.0u
XM2 bank gate rf body sg13_lv_nmos L=0.13u W=5.0u
XM3 bank gate rf body sg13_lv_nmos L=0.13u W=5.0u
.ends npath4_switch

* unit capacitor: top plate first
.subckt npath4_unit top bottom
XC1 top bottom cap_cmim W=20.0u L=20.0u
.ends npath4_unit

.subckt npath4 rf lo0 lo1 lo2 lo3 vss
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
.ends npath4
