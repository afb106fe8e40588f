# Every size exactly at the least width and length of sky130

[cell]
P = { w = 0.42, l = 0.15 }
N = { w = 0.42, l = 0.15 }
A = { w = 0.42, l = 0.15 }
