# Limits with only the sampled write margin row

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "mc_write_margin"
figure = "write_margin.margin_v"
min = 0.27
samples = 40
unit = "V"
