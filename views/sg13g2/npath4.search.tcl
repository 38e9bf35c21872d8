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

# The LO generator still to come must share the area row with the core.
# The core leaves it 4,000 um2, a band about 14 um high under the switches
# across the core's width; on sky130A its rows and channels take 17.4 um.
# The bandwidth row at ff_cold wants about 5.9 pF a path, which the array
# holds in no less than about 35,300 um2, so a larger share is not there.
set margins {
    loss_db        0.2
    bandwidth_pct  3.0
    peak_pct       0.5
    area_um2       4000.0
}

set keep 0.1
set recheck 5
