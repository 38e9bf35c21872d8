# npath4 prediction on sky130A: written by rhisp predict from views/sky130/npath4.sizing.tcl and views/sky130/devices.tcl and views/sky130/npath4.search.tcl, do not edit
# the model's figures for the response bench at each corner, and its gain in dB at each tone (offset in MHz)
set tt {
    loss_db           1.9580
    bw_mhz            17.7545
    peak_offset_pct   -0.0519
    rejection_db      12.0145
    rejection_p40_db  12.0145
    rejection_m40_db  13.0970
    gains             {-40 -15.0550 -32 -13.3940 -24 -11.2126 -16 -8.2893 -8 -4.4973 4 -2.8244 12 -6.3868 20 -9.4138 28 -11.6340 40 -13.9725}
}
set ss_hot {
    loss_db           1.6128
    bw_mhz            14.8517
    peak_offset_pct   -0.0464
    rejection_db      11.9083
    rejection_p40_db  11.9083
    rejection_m40_db  12.0233
    gains             {-40 -13.6361 -32 -12.6392 -24 -11.1050 -16 -8.6704 -8 -4.8456 4 -2.8237 12 -7.0570 20 -10.0227 28 -11.8828 40 -13.5211}
}
set ff_cold {
    loss_db           2.1533
    bw_mhz            20.7526
    peak_offset_pct   -0.0542
    rejection_db      11.0960
    rejection_p40_db  11.0960
    rejection_m40_db  12.7759
    gains             {-40 -14.9292 -32 -12.9666 -24 -10.5785 -16 -7.6164 -8 -4.1568 4 -2.7999 12 -5.7512 20 -8.5599 28 -10.7675 40 -13.2493}
}
