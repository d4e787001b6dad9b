# Limits of a small drawn block for the datasheet tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[spec]]
name = "rneg"
figure = "zcore.rneg_ohm"
min = 300
unit = "ohm"
