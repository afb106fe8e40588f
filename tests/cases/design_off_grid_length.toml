# The access length falls between two grid points

[cell]
P = { w = 0.42, l = 0.15 }
N = { w = 0.84, l = 0.15 }
A = { w = 0.42, l = 0.152 }
