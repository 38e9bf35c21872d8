# npath4 on sky130A, the typical corner only, for the phase bench against the hand power estimate
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

# the filter
[vars]
f_lo_hz = 400e6
source_ohm = 500
rejection_offset_hz = 40e6
paths = 4
