# A table that names no block of the design

[cell]
P = { w = 0.42, l = 0.15 }
N = { w = 0.52, l = 0.15 }
A = { w = 0.57, l = 0.15 }

[stack]
data = { w = 1.0, l = 0.15 }
enable = { w = 1.0, l = 0.15 }

[precharge]
pull_up = { w = 1.0, l = 0.15 }

[decoder]
select = { w = 1.0, l = 0.15 }
