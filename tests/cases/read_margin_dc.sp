* read margin of dice_cell by DC sweep
* Two matched cells hold a zero and a one. The sweep starts from each held
* state and follows it until it disappears, where the cell falls to the other.
Xzero BL BL_ BL1 BL1_ WL VDD VSS Z0 Z0_ Z1 Z1_ GZ0 GZ0_ GZ1 GZ1_ dice_cell_split
Xone BL BL_ BL1 BL1_ WL VDD VSS O0 O0_ O1 O1_ GO0 GO0_ GO1 GO1_ dice_cell_split
VDD VDD 0 {vdd}
VSS VSS 0 0
VWL WL 0 {vdd}
VBL BL 0 {vdd}
VBLB BL_ 0 {vdd}
VBL1 BL1 0 {vdd}
VBL1B BL1_ 0 {vdd}

* Push the gate connections of both cells against their states
VPUSH PUSH 0 0
EZ0 GZ0 Z0 PUSH 0 1
EZ0B GZ0_ Z0_ PUSH 0 -1
EZ1 GZ1 Z1 PUSH 0 1
EZ1B GZ1_ Z1_ PUSH 0 -1
EO0 GO0 O0 PUSH 0 -1
EO0B GO0_ O0_ PUSH 0 1
EO1 GO1 O1 PUSH 0 -1
EO1B GO1_ O1_ PUSH 0 1

.nodeset v(z0)=0 v(z1)=0 v(z0_)={vdd} v(z1_)={vdd} v(o0)={vdd} v(o1)={vdd} v(o0_)=0 v(o1_)=0
.dc VPUSH 0 {vdd/2} 0.5m

.meas dc read_margin_zero find v(push) when v(z0_)=v(z0) cross=1
.meas dc read_margin_one find v(push) when v(o0)=v(o0_) cross=1
.meas dc read_margin_v param='min(read_margin_zero, read_margin_one)'
.end
