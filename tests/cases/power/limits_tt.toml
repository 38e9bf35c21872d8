# npath4 on sky130A, the typical corner only, for the phase bench against the hand power estimate
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
