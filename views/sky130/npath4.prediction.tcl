# npath4 prediction on sky130A: written by rhisp predict from views/sky130/npath4.sizing.tcl and views/sky130/devices.tcl and views/sky130/npath4.search.tcl, do not edit
# the model's figures for the response bench at each corner, and its gain in dB at each tone (offset in MHz)
set tt {
    loss_db           1.8753
    bw_mhz            17.5500
    peak_offset_pct   -0.0433
    rejection_db      12.0220
    rejection_p40_db  12.0220
    rejection_m40_db  12.9972
    gains             {-40 -14.8725 -32 -13.2754 -24 -11.1500 -16 -8.2656 -8 -4.4731 4 -2.7498 12 -6.3587 20 -9.3952 28 -11.6012 40 -13.8973}
}
set ss_hot {
    loss_db           1.5098
    bw_mhz            14.6161
    peak_offset_pct   -0.0404
    rejection_db      11.6827
    rejection_p40_db  11.6827
    rejection_m40_db  11.7014
    gains             {-40 -13.2112 -32 -12.3107 -24 -10.8919 -16 -8.5752 -8 -4.8145 4 -2.7502 12 -7.0248 20 -9.9269 28 -11.6911 40 -13.1925}
}
set ff_cold {
    loss_db           2.0899
    bw_mhz            20.5792
    peak_offset_pct   -0.0447
    rejection_db      11.1469
    rejection_p40_db  11.1469
    rejection_m40_db  12.7805
    gains             {-40 -14.8704 -32 -12.9333 -24 -10.5640 -16 -7.6104 -8 -4.1356 4 -2.7369 12 -5.7180 20 -8.5446 28 -10.7580 40 -13.2368}
}
