# Cell and periphery sizes of sky130, with the stack and precharge tables

[cell]
P = { w = 0.42, l = 0.15 }
N = { w = 0.52, l = 0.15 }
A = { w = 0.57, l = 0.15 }

# Stack sizes for the rewrite test
[stack]
data = { w = 1.0, l = 0.15 }
enable = { w = 1.0, l = 0.15 }

[precharge]
pull_up = { w = 1.0, l = 0.15 }
