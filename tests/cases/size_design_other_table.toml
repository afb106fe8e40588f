# Device sizes of dice8x8 on sky130, in um, with a table that the cell sizer would drop

[cell]
P = { w = 0.42, l = 0.15 }
N = { w = 0.84, l = 0.15 }
A = { w = 0.55, l = 0.15 }

[notes]
source = "hand sizes"
