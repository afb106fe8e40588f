* dice_col in the shape of a Magic extraction, cut down to the amplifiers' input and tail devices
.subckt dice_col WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N GCLK WE D SAE SP Q BL BL_ BL1 BL1_ VDD VSS
X0 VDD SP xol0_spb VDD sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X1 xsa1_s BL1 xsa1_ib VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X16 xsa0_s SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X27 BL_ PRE_N VDD VDD sky130_fd_pr__pfet_01v8 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=0.15
X38 xsa0_ia BL_ xsa0_s VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X52 VSS SAE xsa0_s VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X77 xcell7_x0 WL7 BL VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X101 VSS SAE xsa1_s VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X139 xsa0_ib BL xsa0_s VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X140 xsa1_s SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X192 xsa1_ia BL1_ xsa1_s VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X200 BL VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 BL VSS 9.8e-15
C1 xsa0_s VSS 1.2e-15
C2 BL_ BL1 7.9e-15
.ends dice_col
