# The access device is one grid step narrower than the least width

[cell]
P = { w = 0.42, l = 0.15 }
N = { w = 0.84, l = 0.15 }
A = { w = 0.415, l = 0.15 }
