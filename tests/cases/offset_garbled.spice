* sense stand-in, garbled
.subckt sense BL BL_ SAE OUT OUT_ VDD VSS
XNIA IA BL SA VSS sky130_fd_pr__nfet_01v8 W=0.84 L=
+ ] @@ not a device
.ends
