[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
vdd = 1.62
temp = 27
