# npath4 core on ihp-sg13g2: the hand sizing with 10 fingers of 6.0 um and 12 units of 22 um x 22 um a path, a floorplan for the wiring estimate only
set kit            ihp-sg13g2
set paths          4
set lo             bench
set switch_device  sg13_lv_nmos
set switch_l       0.13
set finger_w       6.0
set fingers        10
set unit_w         22.0
set unit_l         22.0
set units_per_path 12
set rf_dc          0.2
