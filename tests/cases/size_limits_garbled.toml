# Limits cut off in the middle of a row

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "write_margin"
figure = "write_margin.margin_v
