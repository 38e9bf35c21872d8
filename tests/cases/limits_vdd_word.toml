[[corner]]
name = "tt"
process = "tt"
vdd = "high"
temp = 27
