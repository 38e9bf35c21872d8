# npath4 on sky130A: hand sizing from doc/design.md, provisional until the sizing search exists
set kit            sky130A
set paths          4
set switch_device  nfet_01v8
set switch_l       0.15
set finger_w       5.0
set fingers        6
set unit_w         20.0
set unit_l         20.0
set units_per_path 10
set rf_dc          0.3
