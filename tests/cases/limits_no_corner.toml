kind = "analog"
kit = "sky130"

[[spec]]
name = "loss"
max = 3
