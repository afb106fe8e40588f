# Limits with one nominal write margin row beside its sampled row

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "write_margin"
figure = "write_margin.margin_v"
min = 0.27
unit = "V"

[[spec]]
name = "mc_write_margin"
figure = "write_margin.margin_v"
min = 0.25
samples = 40
unit = "V"
