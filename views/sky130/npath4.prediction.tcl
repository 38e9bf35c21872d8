# npath4 prediction on sky130A: written by rhisp predict from views/sky130/npath4.sizing.tcl and views/sky130/devices.tcl, do not edit
# the model's figures for the response bench at each corner, and its gain in dB at each tone (offset in MHz)
set tt {
    loss_db           1.7406
    bw_mhz            17.2760
    peak_offset_pct   -0.0302
    rejection_db      11.9835
    rejection_p40_db  11.9835
    rejection_m40_db  12.7675
    gains             {-40 -14.5081 -32 -13.0231 -24 -11.0003 -16 -8.1940 -8 -4.4187 4 -2.6251 12 -6.2981 20 -9.3395 28 -11.5121 40 -13.7241}
}
set ss_hot {
    loss_db           1.6422
    bw_mhz            14.9652
    peak_offset_pct   -0.0444
    rejection_db      12.0131
    rejection_p40_db  12.0131
    rejection_m40_db  12.1912
    gains             {-40 -13.8334 -32 -12.7866 -24 -11.1948 -16 -8.7046 -8 -4.8527 4 -2.8302 12 -7.0421 20 -10.0391 28 -11.9466 40 -13.6553}
}
set ff_cold {
    loss_db           1.8107
    bw_mhz            19.8773
    peak_offset_pct   -0.0133
    rejection_db      11.2888
    rejection_p40_db  11.2888
    rejection_m40_db  12.5876
    gains             {-40 -14.3983 -32 -12.6342 -24 -10.4002 -16 -7.5264 -8 -4.0183 4 -2.4687 12 -5.5823 20 -8.4711 28 -10.6843 40 -13.0995}
}
