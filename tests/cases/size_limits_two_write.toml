# Limits with two nominal write margin rows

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
name = "write_margin_again"
figure = "write_margin.margin_v"
min = 0.30
unit = "V"
