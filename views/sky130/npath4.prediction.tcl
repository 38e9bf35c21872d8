# npath4 prediction on sky130A: written by rhisp predict from views/sky130/npath4.sizing.tcl and views/sky130/devices.tcl and views/sky130/npath4.search.tcl, do not edit
# the model's figures for the response bench at each corner, and its gain in dB at each tone (offset in MHz)
set tt {
    loss_db           1.8775
    bw_mhz            17.5519
    peak_offset_pct   -0.0438
    rejection_db      12.0222
    rejection_p40_db  12.0222
    rejection_m40_db  12.9960
    gains             {-40 -14.8735 -32 -13.2763 -24 -11.1506 -16 -8.2662 -8 -4.4738 4 -2.7527 12 -6.3614 20 -9.3976 28 -11.6036 40 -13.8998}
}
set ss_hot {
    loss_db           1.5117
    bw_mhz            14.6179
    peak_offset_pct   -0.0408
    rejection_db      11.6843
    rejection_p40_db  11.6843
    rejection_m40_db  11.7012
    gains             {-40 -13.2130 -32 -12.3121 -24 -10.8927 -16 -8.5756 -8 -4.8149 4 -2.7526 12 -7.0272 20 -9.9297 28 -11.6942 40 -13.1960}
}
set ff_cold {
    loss_db           2.0923
    bw_mhz            20.5817
    peak_offset_pct   -0.0453
    rejection_db      11.1468
    rejection_p40_db  11.1468
    rejection_m40_db  12.7790
    gains             {-40 -14.8713 -32 -12.9342 -24 -10.5647 -16 -7.6111 -8 -4.1366 4 -2.7400 12 -5.7210 20 -8.5473 28 -10.7605 40 -13.2392}
}
