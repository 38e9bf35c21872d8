# npath4 on sky130A, rejection attempt (a): the search with no bandwidth margin, so that the model's narrowest bandwidth sits just above 14 MHz
set kit            sky130A
set paths          4
set switch_device  nfet_01v8
set switch_l       0.15
set rf_dc          0.3

# the switch finger that characterisation draws; the model scales its
# figures per um to the other finger widths
set characterised_finger_w 5.0

# LO generator before the last driver stage, as laid out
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

# searched, in um; units are square and their count even
set grid {
    fingers        {5 6 7}
    finger_w       {5.0 6.0}
    unit           {20.0 20.5 21.0 21.5}
    units_per_path {10}
    drive2_wn      {4.0 5.0}
    drive2_wp      {4.0 5.0}
}
set count 1000

# loss: the model within 0.05 dB of the extraction and 0.08 dB of 30-sample
# spread; bandwidth: 1.2 % and 1.4 %; gap: 1 ps left once the samples'
# spread is taken off the phase bench's gap; LO power: the estimate scaled
# to the anchor
set margins {
    loss_db        0.2
    bandwidth_pct  0.0
    peak_pct       0.5
    gap_ps         1.0
    lo_power_pct   10.0
    area_um2       0.0
}

# candidates within keep dB of the best rejection go by area; the best
# recheck of them are judged again at full resolution
set keep 0.1
set recheck 5

# extracted block at the hand sizing: gaps between neighbouring phases at
# half supply and at the switch threshold and the LO power, from the
# response bench of the sign-off run of f94b9a3; the phase bench's least gap
# at the threshold, from runs/lo_layout/phases.txt.  spread is what 30 samples
# took off the phase bench's least gap: 12.5 ps at tt at the hand sizing, and
# at ff_cold 7.1 ps at the hand sizing and 10.7 ps at 5 fingers of 6.0 um with
# a 6.0/6.0 um last driver (runs/sizing/gaps.txt), the larger taken.  ss_hot,
# which has no samples, takes the tt figure.
set anchor {
    sizing  {fingers 6 finger_w 5.0 drive2_wn 5.0 drive2_wp 5.0}
    tt      {gap_half_ps 12.5 gap_threshold_ps 20.344 phase_gap_ps 18.8 spread_ps 12.5 lo_power_mw 0.7767}
    ss_hot  {gap_half_ps 21.8 gap_threshold_ps 36.767 phase_gap_ps 34.9 spread_ps 12.5 lo_power_mw 0.6329}
    ff_cold {gap_half_ps 9.3 gap_threshold_ps 11.509 phase_gap_ps 9.8 spread_ps 10.7 lo_power_mw 0.9420}
}
