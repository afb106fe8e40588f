* dice_cell with every access gate on VSS, so the word line never opens
.subckt dice_cell BL BL_ BL1 BL1_ WL VDD VSS
XPX0 X0 X1_ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XNX0 X0 X0_ VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XAX0 BL VSS X0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPX0B X0_ X0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XNX0B X0_ X1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XAX0B BL_ VSS X0_ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPX1 X1 X0_ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XNX1 X1 X1_ VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XAX1 BL1 VSS X1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPX1B X1_ X1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XNX1B X1_ X0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XAX1B BL1_ VSS X1_ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends dice_cell
