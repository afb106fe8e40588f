# The pull-up width is text, not a number

[cell]
P = { w = "wide", l = 0.15 }
N = { w = 0.84, l = 0.15 }
A = { w = 0.42, l = 0.15 }
