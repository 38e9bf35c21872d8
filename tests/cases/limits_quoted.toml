# comments after values and a quoted number
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"      # typical
process = "tt"
vdd = "1.8"
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
