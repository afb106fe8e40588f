* wlatch, extracted by Magic
.subckt wlatch D GCLK Q Q_ VDD VSS
X0 VDD GCLK gclk_ VDD sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X1 VSS Q Q_ VSS sky130_fd_pr__nfet_01v8 ad=0.06405 pd=0.725 as=0.1302 ps=1.46 w=0.42 l=0.15
X2 VSS GCLK gclk_ VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X3 D gclk_ Q VDD sky130_fd_pr__pfet_01v8 ad=0.3906 pd=3.14 as=0.17325 ps=1.585 w=1.26 l=0.15
X4 D GCLK Q VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.06825 ps=0.745 w=0.42 l=0.15
X5 Q Q_ VDD VDD sky130_fd_pr__pfet_01v8 ad=0.17325 pd=1.585 as=0.06405 ps=0.725 w=0.42 l=0.45
X6 Q Q_ VSS VSS sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.745 as=0.06405 ps=0.725 w=0.42 l=0.45
X7 VDD Q Q_ VDD sky130_fd_pr__pfet_01v8 ad=0.06405 pd=0.725 as=0.1302 ps=1.46 w=0.42 l=0.15
Cw0 D GCLK 4.718e-17
Cw1 D Q 3.3314e-16
Cw2 D Q_ 5.17e-18
Cw3 D VDD 9.009e-17
Cw4 D VSS 5.476e-17
Cw5 D gclk_ 3.3023e-16
Cw6 GCLK Q 2.063e-17
Cw7 GCLK Q_ 8.199e-17
Cw8 GCLK VDD 5.534e-17
Cw9 GCLK VSS 5.6727e-16
Cw10 GCLK gclk_ 1.3064e-16
Cw11 Q Q_ 4.7471e-16
Cw12 Q VDD 8.786e-17
Cw13 Q VSS 4.0045e-16
Cw14 Q gclk_ 1.859e-17
Cw15 Q_ VDD 1.4282e-16
Cw16 Q_ VSS 5.7449e-16
Cw17 Q_ gclk_ 3.561e-17
Cw18 VDD VSS 1.23109e-15
Cw19 VDD gclk_ 1.1999e-16
Cw20 VSS gclk_ 2.7191e-16
.ends wlatch
