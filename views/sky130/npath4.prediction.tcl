# npath4 prediction on sky130A: written by rhisp predict from views/sky130/npath4.sizing.tcl and views/sky130/devices.tcl, do not edit
# the model's figures for the response bench at each corner, and its gain in dB at each tone (offset in MHz)
set tt {
    loss_db           1.7383
    bw_mhz            17.2742
    peak_offset_pct   -0.0298
    rejection_db      11.9827
    rejection_p40_db  11.9827
    rejection_m40_db  12.7678
    gains             {-40 -14.5061 -32 -13.0216 -24 -10.9993 -16 -8.1934 -8 -4.4180 4 -2.6223 12 -6.2954 20 -9.3369 28 -11.5093 40 -13.7210}
}
set ss_hot {
    loss_db           1.6401
    bw_mhz            14.9634
    peak_offset_pct   -0.0440
    rejection_db      12.0117
    rejection_p40_db  12.0117
    rejection_m40_db  12.1914
    gains             {-40 -13.8314 -32 -12.7851 -24 -11.1938 -16 -8.7041 -8 -4.8523 4 -2.8275 12 -7.0396 20 -10.0365 28 -11.9437 40 -13.6518}
}
set ff_cold {
    loss_db           1.8083
    bw_mhz            19.8755
    peak_offset_pct   -0.0127
    rejection_db      11.2883
    rejection_p40_db  11.2883
    rejection_m40_db  12.5882
    gains             {-40 -14.3964 -32 -12.6328 -24 -10.3991 -16 -7.5256 -8 -4.0173 4 -2.4658 12 -5.5794 20 -8.4684 28 -10.6816 40 -13.0966}
}
