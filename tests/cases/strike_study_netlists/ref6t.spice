* ref6t, extracted by Magic
.subckt ref6t BL BL_ WL VDD VSS
X0 BL_ WL q_ VSS sky130_fd_pr__nfet_01v8 ad=0.16245 pd=1.71 as=0.11355 ps=0.975 w=0.57 l=0.15
X1 q_ q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.0858 ps=0.85 w=0.52 l=0.15
X2 VDD q_ q VDD sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1722 ps=1.66 w=0.42 l=0.15
X3 q_ q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1722 pd=1.66 as=0.0693 ps=0.75 w=0.42 l=0.15
X4 VSS q_ q VSS sky130_fd_pr__nfet_01v8 ad=0.0858 pd=0.85 as=0.11355 ps=0.975 w=0.52 l=0.15
X5 q WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.11355 pd=0.975 as=0.16245 ps=1.71 w=0.57 l=0.15
Cw0 BL BL_ 9.546e-17
Cw1 BL VDD 8.624e-17
Cw2 BL VSS 2.577e-16
Cw3 BL WL 7.441e-17
Cw4 BL q 4.754e-17
Cw5 BL q_ 1.408e-17
Cw6 BL_ VDD 8.624e-17
Cw7 BL_ VSS 2.577e-16
Cw8 BL_ WL 7.441e-17
Cw9 BL_ q 1.408e-17
Cw10 BL_ q_ 4.754e-17
Cw11 VDD VSS 6.3541e-16
Cw12 VDD WL 5.4e-17
Cw13 VDD q 9.77e-17
Cw14 VDD q_ 1.2984e-16
Cw15 VSS WL 6.0105e-16
Cw16 VSS q 2.5115e-16
Cw17 VSS q_ 2.2289e-16
Cw18 WL q 3.747e-17
Cw19 WL q_ 3.518e-17
Cw20 q q_ 2.4671e-16
.ends ref6t
