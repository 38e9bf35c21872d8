# npath4 on sky130A: the hand sizing of doc/design.md, which the search replaced; the anchor of views/sky130/npath4.search.tcl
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

# LO generator: clock splitter, divider latches, AND gates and switch drivers.
# Widths are whole devices in um, drawn as fingers no wider than lo_finger_w.
# clock drives ck and ckb; delay is the first inverter on the way to ck, and
# match the always-on pass gate that stands in for it on the way to ckb.
# The last driver's PMOS is no wider than its NMOS, so that a switch turns on
# later than its neighbour turns off: that delay difference is the dead time.
set lo_l           0.15
set lo_finger_w    2.5
set clock_wn       1.25
set clock_wp       2.5
set delay_wn       0.84
set delay_wp       1.68
set match_wn       0.84
set match_wp       0.84
set pass_wn        0.84
set pass_wp        0.84
set keep_wn        0.42
set keep_wp        0.42
set latch_wn       0.84
set latch_wp       1.68
set nand_wn        0.84
set nand_wp        1.68
set and_wn         0.84
set and_wp         1.68
set drive1_wn      0.84
set drive1_wp      1.68
set drive2_wn      5.0
set drive2_wp      5.0
