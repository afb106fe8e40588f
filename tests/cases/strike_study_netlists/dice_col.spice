* dice_col in the shape of a Magic extraction, cut down to its cells, a few periphery devices and a few capacitors
.subckt dice_col WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N GCLK WE D SAE SP Q BL BL_ BL1 BL1_ VDD VSS
X0 VDD SP xol0_sp VDD sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X1 xsa1_s BL1 xsa1_ib VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X2 VSS xcell6_x1_ xcell6_x1 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X3 w6 w6_ VSS VSS sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.745 as=0.06405 ps=0.725 w=0.42 l=0.45
X4 w7 w7_ VSS VSS sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.745 as=0.06405 ps=0.725 w=0.42 l=0.45
X5 VSS xcell4_x1_ xcell4_x1 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X6 VDD w5 w5_ VDD sky130_fd_pr__pfet_01v8 ad=0.06405 pd=0.725 as=0.1302 ps=1.46 w=0.42 l=0.15
X7 xcell1_x1_ xcell1_x0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X9 a0 SP q0 VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.06825 ps=0.745 w=0.42 l=0.15
X11 xcell7_x1 WL7 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X12 xcell7_x1_ xcell7_x1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X13 VDD xcell4_x0_ xcell4_x1 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X15 VDD xcell3_x1_ xcell3_x0 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X16 xsa0_s SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X17 VSS xcell1_x0_ xcell1_x0 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X21 xcell5_x1 WL5 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X22 VDD w4 w4_ VDD sky130_fd_pr__pfet_01v8 ad=0.06405 pd=0.725 as=0.1302 ps=1.46 w=0.42 l=0.15
X23 xcell0_x0_ xcell0_x1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X24 VSS xcell7_x1_ xcell7_x1 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X26 VDD w7 w7_ VDD sky130_fd_pr__pfet_01v8 ad=0.06405 pd=0.725 as=0.1302 ps=1.46 w=0.42 l=0.15
X29 BL1_ WL7 xcell7_x1_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X30 xcell2_x1_ xcell2_x0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X33 xcell4_x1_ xcell4_x1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X34 VSS w0 w0_ VSS sky130_fd_pr__nfet_01v8 ad=0.06405 pd=0.725 as=0.1302 ps=1.46 w=0.42 l=0.15
X35 VSS xsa0_r a0 VSS sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1302 ps=1.46 w=0.42 l=0.15
X36 VDD xcell0_x1_ xcell0_x0 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X40 BL1_ WL5 xcell5_x1_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X41 xcell2_x0 WL2 BL VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X42 VSS xcell2_x0_ xcell2_x0 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X43 xcell1_x0_ xcell1_x1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X44 BL_ WL1 xcell1_x0_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X49 xcell1_x0_ xcell1_x0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X52 xcell0_x1 WL0 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X53 BL_ WL6 xcell6_x0_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X54 BL_ WL4 xcell4_x0_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X57 xcell6_x0_ xcell6_x0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X61 xcell5_x1_ xcell5_x0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X62 VDD xcell1_x0_ xcell1_x1 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X64 xcell3_x1_ xcell3_x0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X66 VDD xcell6_x0_ xcell6_x1 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X67 xcell2_x0_ xcell2_x1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X70 VDD xcell5_x1_ xcell5_x0 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X73 BL1_ WL0 xcell0_x1_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X75 VSS xcell5_x0_ xcell5_x0 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X76 VSS xcell3_x0_ xcell3_x0 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X83 xcell6_x1_ xcell6_x0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X84 xcell4_x1_ xcell4_x0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X85 xcell1_x1_ xcell1_x1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X88 xcell6_x1_ xcell6_x1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X89 xcell1_x0 WL1 BL VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X93 VDD xcell2_x1_ xcell2_x0 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X95 xcell3_x0_ xcell3_x0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X96 xcell2_x1 WL2 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X98 xcell6_x0 WL6 BL VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X99 VSS xcell6_x0_ xcell6_x0 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X100 xcell4_x0 WL4 BL VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X101 VSS xcell4_x0_ xcell4_x0 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X103 xcell5_x0_ xcell5_x1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X104 xcell3_x0_ xcell3_x1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X107 BL_ WL3 xcell3_x0_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X109 VDD xcell3_x0_ xcell3_x1 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X110 xcell7_x1_ xcell7_x0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X120 BL1_ WL2 xcell2_x1_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X121 VSS xcell7_x0_ xcell7_x0 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X125 xcell0_x0_ xcell0_x0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X128 VDD xcell7_x1_ xcell7_x0 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X129 xcell6_x0_ xcell6_x1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X130 xcell4_x0_ xcell4_x1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X134 xcell3_x1_ xcell3_x1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X136 VDD xcell0_x0_ xcell0_x1 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X137 VSS xcell0_x1_ xcell0_x1 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X142 xcell7_x0_ xcell7_x1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X143 xcell1_x1 WL1 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X146 BL_ WL7 xcell7_x0_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X147 xcell3_x0 WL3 BL VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X149 VDD xcell4_x1_ xcell4_x0 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X151 xcell6_x1 WL6 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X152 xcell5_x0_ xcell5_x0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X154 xcell4_x1 WL4 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X159 BL_ WL5 xcell5_x0_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X160 VSS xcell1_x1_ xcell1_x1 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X162 xcell0_x1_ xcell0_x1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X163 VDD xcell5_x0_ xcell5_x1 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X166 BL1_ WL1 xcell1_x1_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X170 BL1_ WL6 xcell6_x1_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X171 BL1_ WL4 xcell4_x1_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X175 xcell2_x0_ xcell2_x0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X179 VSS xcell2_x1_ xcell2_x1 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X182 xcell5_x1_ xcell5_x1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X183 BL_ WL0 xcell0_x0_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X184 VDD xcell2_x0_ xcell2_x1 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X186 xcell7_x0 WL7 BL VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X195 xcell3_x1 WL3 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X198 xcell5_x0 WL5 BL VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X199 VDD xcell1_x1_ xcell1_x0 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X201 VDD xcell6_x1_ xcell6_x0 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X204 xcell7_x0_ xcell7_x0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X210 xcell2_x1_ xcell2_x1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X212 VSS xcell5_x1_ xcell5_x1 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X213 VSS xcell3_x1_ xcell3_x1 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X217 VDD xcell7_x0_ xcell7_x1 VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X222 xcell0_x1_ xcell0_x0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X224 BL1_ WL3 xcell3_x1_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X230 xcell0_x0 WL0 BL VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
X231 xcell4_x0_ xcell4_x0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X232 BL_ WL2 xcell2_x0_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X233 VSS xcell0_x0_ xcell0_x0 VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
Cw38 BL xcell0_x0 4.523e-17
Cw39 BL xcell0_x0_ 1.292e-17
Cw40 BL xcell0_x1 2.646e-17
Cw41 BL xcell1_x0 4.523e-17
Cw42 BL xcell1_x0_ 1.292e-17
Cw43 BL xcell1_x1 2.646e-17
Cw44 BL xcell2_x0 4.523e-17
Cw45 BL xcell2_x0_ 1.292e-17
Cw0 BL BL1 1.5992e-16
Cw1 BL BL1_ 1.5981e-16
Cw2 BL BL_ 3.058e-16
Cw3 BL PRE_N 6.551e-17
.ends dice_col
