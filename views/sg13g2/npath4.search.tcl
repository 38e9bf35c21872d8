# npath4 core on ihp-sg13g2: what the sizing search holds, the grid it searches and its margins
set kit            ihp-sg13g2
set paths          4
set switch_device  sg13_lv_nmos
set switch_l       0.13
set rf_dc          0.2

# the core alone: the bench drives the switch gates with its own phases
set lo             bench

# the switch finger that characterisation draws; the model scales its
# figures per um to the other finger widths
set characterised_finger_w 5.0

# searched, in um; units are square and their count even
set grid {
    fingers        {4 5 6 7 8 9 10}
    finger_w       {4.0 5.0 6.0}
    unit           {16.0 18.0 20.0 22.0}
    units_per_path {8 10 12}
}
set count 1000

# The generator still to come sits in rows under the switches, which on
# sky130A add about 17 um of height across the whole block, so the core
# leaves 5,000 um2 of the area row for it.
set margins {
    loss_db        0.2
    bandwidth_pct  3.0
    peak_pct       0.5
    area_um2       5000.0
}

set keep 0.1
set recheck 5
