# npath4 prediction on sky130A: written by rhisp predict from views/sky130/npath4.sizing.tcl and views/sky130/devices.tcl and views/sky130/npath4.search.tcl, do not edit
# the model's figures for the response bench at each corner, and its gain in dB at each tone (offset in MHz)
set tt {
    loss_db           1.8449
    bw_mhz            17.4750
    peak_offset_pct   -0.0547
    rejection_db      12.0188
    rejection_p40_db  12.0188
    rejection_m40_db  12.7759
    gains             {-40 -14.6208 -32 -13.0896 -24 -11.0257 -16 -8.1912 -8 -4.4256 4 -2.7459 12 -6.3872 20 -9.4225 28 -11.6109 40 -13.8638}
}
set ss_hot {
    loss_db           1.4237
    bw_mhz            14.4287
    peak_offset_pct   -0.0505
    rejection_db      11.2039
    rejection_p40_db  11.3940
    rejection_m40_db  11.2039
    gains             {-40 -12.6277 -32 -11.8311 -24 -10.5463 -16 -8.3812 -8 -4.7307 4 -2.7255 12 -7.0365 20 -9.8453 28 -11.4843 40 -12.8177}
}
set ff_cold {
    loss_db           2.1038
    bw_mhz            20.5927
    peak_offset_pct   -0.0594
    rejection_db      11.1650
    rejection_p40_db  11.1650
    rejection_m40_db  12.6726
    gains             {-40 -14.7764 -32 -12.8642 -24 -10.5152 -16 -7.5774 -8 -4.1178 4 -2.7668 12 -5.7581 20 -8.5845 28 -10.7957 40 -13.2688}
}
