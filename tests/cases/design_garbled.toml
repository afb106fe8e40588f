# A size table cut off in the middle of an entry

[cell]
P = { w = 0.42, l = 0.15 }
N = { w = 0.84, l =
