# npath4 prediction on ihp-sg13g2: written by rhisp predict from views/sg13g2/npath4.sizing.tcl and views/sg13g2/devices.tcl and views/sg13g2/npath4.search.tcl, do not edit
# the model's figures for the response bench at each corner, and its gain in dB at each tone (offset in MHz)
set tt {
    loss_db           1.5162
    bw_mhz            22.8217
    peak_offset_pct   0.0208
    rejection_db      9.8164
    rejection_p40_db  9.8164
    rejection_m40_db  10.7199
    gains             {-40 -12.2361 -32 -10.7890 -24 -8.8740 -16 -6.3553 -8 -3.3382 4 -2.0011 12 -4.6097 20 -7.2012 28 -9.2040 40 -11.3326}
}
set ss_hot {
    loss_db           1.3835
    bw_mhz            20.0073
    peak_offset_pct   -0.0023
    rejection_db      9.8855
    rejection_p40_db  9.8855
    rejection_m40_db  10.2544
    gains             {-40 -11.6379 -32 -10.5912 -24 -9.0445 -16 -6.7475 -8 -3.5792 4 -2.0478 12 -5.1306 20 -7.7645 28 -9.5727 40 -11.2689}
}
set ff_cold {
    loss_db           1.6133
    bw_mhz            25.8527
    peak_offset_pct   0.0419
    rejection_db      9.1854
    rejection_p40_db  9.1854
    rejection_m40_db  10.4532
    gains             {-40 -12.0666 -32 -10.4185 -24 -8.3734 -16 -5.8667 -8 -3.1243 4 -1.9759 12 -4.1532 20 -6.5512 28 -8.5407 40 -10.7987}
}
