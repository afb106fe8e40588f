# The pull-down device has a width but no length

[cell]
P = { w = 0.42, l = 0.15 }
N = { w = 0.84 }
A = { w = 0.42, l = 0.15 }
