# corners among other tables: a spec row with a corner key, and a [bench] table
kind = "analog"
kit = "sky130"

[[spec]]
name = "loss"
max = 3
process = "not a corner key here"

[[corner]]
name = "tt"      # typical
process = "tt"
vdd = "1.8"
temp = 27

[bench]
temp = "hot"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
