# The pull-up device is one grid step shorter than the least length

[cell]
P = { w = 0.42, l = 0.145 }
N = { w = 0.84, l = 0.15 }
A = { w = 0.42, l = 0.15 }
