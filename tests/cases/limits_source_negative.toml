# a negative source resistance
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "loss"
figure = "response.loss_db"
max = 3
out_of_reach = ["runs/a.txt", "runs/b c.txt" ,"runs/d.txt",]  # three records

[vars]
f_lo_hz = 400e6
source_ohm = -500
rejection_offset_hz = 40e6
paths = 4
