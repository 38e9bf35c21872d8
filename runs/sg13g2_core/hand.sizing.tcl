# npath4 core on ihp-sg13g2: a first sizing by hand, for the layout's first drawing
set kit            ihp-sg13g2
set paths          4
set lo             bench
set switch_device  sg13_lv_nmos
set switch_l       0.13
set finger_w       5.0
set fingers        6
set unit_w         20.0
set unit_l         20.0
set units_per_path 10
set rf_dc          0.2
