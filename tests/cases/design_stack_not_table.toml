# A periphery entry that is a number, not a table of sizes

stack = 3

[cell]
P = { w = 0.42, l = 0.15 }
N = { w = 0.52, l = 0.15 }
A = { w = 0.57, l = 0.15 }
