# The access device has no size

[cell]
P = { w = 0.42, l = 0.15 }
N = { w = 0.84, l = 0.15 }
