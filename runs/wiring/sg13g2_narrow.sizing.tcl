# npath4 core on ihp-sg13g2: the hand sizing with 4 fingers of 4.0 um and 8 units of 16 um x 16 um a path, a floorplan for the wiring estimate only
set kit            ihp-sg13g2
set paths          4
set lo             bench
set switch_device  sg13_lv_nmos
set switch_l       0.13
set finger_w       4.0
set fingers        4
set unit_w         16.0
set unit_l         16.0
set units_per_path 8
set rf_dc          0.2
