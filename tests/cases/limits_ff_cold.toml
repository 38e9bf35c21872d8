# the ff_cold corner of npath4 on sky130A alone, for short phase-bench runs
kind = "analog"
kit = "sky130"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

# the filter
[vars]
f_lo_hz = 400e6
source_ohm = 500
rejection_offset_hz = 40e6
paths = 4
