# Limits whose write margin row gives its min as text

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "write_margin"
figure = "write_margin.margin_v"
min = "0.27"
unit = "V"
