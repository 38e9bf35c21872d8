# npath4 on ihp-sg13g2: written by rhisp size sg13g2 from views/sg13g2/npath4.search.tcl, views/sg13g2/devices.tcl, signoff/npath4_sg13g2.limits.toml, do not edit
# worst-case rejection 9.19 dB at ff_cold, area 35338 um2, binding row area
set kit            ihp-sg13g2
set paths          4
set lo             bench
set switch_device  sg13_lv_nmos
set switch_l       0.13
set finger_w       5.0
set fingers        4
set unit_w         20.0
set unit_l         20.0
set units_per_path 10
set rf_dc          0.2
