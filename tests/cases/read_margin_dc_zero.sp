* read margin of dice_cell holding zero, by DC sweep of one cell
* The sweep starts from the held state and follows it until it disappears. Each
* state has a deck of its own, because with two cells in one sweep the flip of
* the weaker cell can drag the other over with it.
Xdut BL BL_ BL1 BL1_ WL VDD VSS X0 X0_ X1 X1_ G0 G0_ G1 G1_ dice_cell_split
VDD VDD 0 {vdd}
VSS VSS 0 0
VWL WL 0 {vdd}
VBL BL 0 {vdd}
VBLB BL_ 0 {vdd}
VBL1 BL1 0 {vdd}
VBL1B BL1_ 0 {vdd}

* Push the gate connections against the held state
VPUSH PUSH 0 0
EG0 G0 X0 PUSH 0 1
EG0B G0_ X0_ PUSH 0 -1
EG1 G1 X1 PUSH 0 1
EG1B G1_ X1_ PUSH 0 -1

.nodeset v(x0)=0 v(x1)=0 v(x0_)={vdd} v(x1_)={vdd}
.dc VPUSH 0 {vdd/2} 0.5m

.meas dc read_margin_zero find v(push) when v(x0_)=v(x0) cross=1
.end
