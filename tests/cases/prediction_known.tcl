# npath4 prediction with round figures, for the tests of rhisp measure
set tt {
    loss_db           2.0000
    bw_mhz            17.0000
    peak_offset_pct   0.0000
    rejection_db      13.2000
    rejection_p40_db  13.2000
    rejection_m40_db  14.0000
    gains             {-40 -16 -32 -14 -24 -12 -16 -9 -8 -5 4 -3 12 -7 20 -10 28 -12 40 -15}
}
set ss_hot {
    loss_db           nan
    bw_mhz            nan
    peak_offset_pct   nan
    rejection_db      nan
    rejection_p40_db  nan
    rejection_m40_db  nan
    gains             {-40 nan -32 nan -24 nan -16 nan -8 nan 4 nan 12 nan 20 nan 28 nan 40 nan}
}
