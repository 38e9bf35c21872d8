# npath4 prediction on sky130A: written by rhisp predict from views/sky130/npath4.sizing.tcl and views/sky130/devices.tcl and views/sky130/npath4.search.tcl, do not edit
# the model's figures for the response bench at each corner, and its gain in dB at each tone (offset in MHz)
set tt {
    loss_db           1.8449
    bw_mhz            17.4750
    peak_offset_pct   -0.0547
    rejection_db      12.0188
    rejection_p40_db  12.0188
    rejection_m40_db  12.7758
    gains             {-40 -14.6208 -32 -13.0896 -24 -11.0257 -16 -8.1912 -8 -4.4256 4 -2.7459 12 -6.3872 20 -9.4225 28 -11.6109 40 -13.8638}
}
set ss_hot {
    loss_db           1.4237
    bw_mhz            14.4287
    peak_offset_pct   -0.0505
    rejection_db      11.2039
    rejection_p40_db  11.3940
    rejection_m40_db  11.2039
    gains             {-40 -12.6276 -32 -11.8310 -24 -10.5463 -16 -8.3812 -8 -4.7307 4 -2.7255 12 -7.0365 20 -9.8453 28 -11.4843 40 -12.8177}
}
set ff_cold {
    loss_db           2.1047
    bw_mhz            20.5957
    peak_offset_pct   -0.0595
    rejection_db      11.1644
    rejection_p40_db  11.1644
    rejection_m40_db  12.6731
    gains             {-40 -14.7777 -32 -12.8650 -24 -10.5156 -16 -7.5775 -8 -4.1181 4 -2.7676 12 -5.7584 20 -8.5846 28 -10.7958 40 -13.2690}
}
