* stand-ins for dice_col in tests of strike_write
.model stub_switch sw(vt={vdd/2} vh=0 ron=1k roff=1e15)

* Hold Q on a capacitor, and pass D while GCLK is high
.subckt stub_latch D GCLK Q Q_ VDD VSS c=10f
C1 Q VSS {c}
S1 Q D GCLK VSS stub_switch
E1 Q_ VSS VDD Q 1
.ends stub_latch

* Add ten times the capacitance while D is high, or low, so that the doubled charge cannot flip Q
.subckt stub_stiff_high D GCLK Q Q_ VDD VSS
Xlatch D GCLK Q Q_ VDD VSS stub_latch
C2 Q EXTRA 100f
S2 EXTRA VSS D VSS stub_switch
.ends stub_stiff_high

.subckt stub_stiff_low D GCLK Q Q_ VDD VSS
Xlatch D GCLK Q Q_ VDD VSS stub_latch
C2 Q EXTRA 100f
S2 EXTRA VSS VDD D stub_switch
.ends stub_stiff_low

* Write D into the four nodes while WL is high, and hold them on capacitors otherwise
.subckt stub_cell D WL VDD VSS
E1 D_ VSS VDD D 1
C0 X0 VSS 1f
S0 X0 D WL VSS stub_switch
C1 X0_ VSS 1f
S1 X0_ D_ WL VSS stub_switch
C2 X1 VSS 1f
S2 X1 D WL VSS stub_switch
C3 X1_ VSS 1f
S3 X1_ D_ WL VSS stub_switch
.ends stub_cell

* Pull a bitline down while WE and the latch node are both high, through the two switches and r
.subckt stub_stack BL WE G VSS r=1k
S1 BL A WE VSS stub_switch
R1 A B {r}
S2 B VSS G VSS stub_switch
.ends stub_stack

.subckt dice_col WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N GCLK WE D SAE SP Q BL BL_ BL1 BL1_ VDD VSS
Xlatch0 D GCLK W0 W0_ VDD VSS stub_latch
Xlatch1 D GCLK W1 W1_ VDD VSS stub_latch
Xlatch2 D GCLK W2 W2_ VDD VSS stub_latch
Xlatch3 D GCLK W3 W3_ VDD VSS stub_latch
Xlatch4 D GCLK W4 W4_ VDD VSS stub_latch
Xlatch5 D GCLK W5 W5_ VDD VSS stub_latch
Xlatch6 D GCLK W6 W6_ VDD VSS stub_latch
Xlatch7 D GCLK W7 W7_ VDD VSS stub_latch
Xcell0 D WL0 VDD VSS stub_cell
Xcell1 D WL1 VDD VSS stub_cell
Xcell2 D WL2 VDD VSS stub_cell
Xcell3 D WL3 VDD VSS stub_cell
Xcell4 D WL4 VDD VSS stub_cell
Xcell5 D WL5 VDD VSS stub_cell
Xcell6 D WL6 VDD VSS stub_cell
Xcell7 D WL7 VDD VSS stub_cell
* Bitlines of 60 fF, precharged while PRE_N is low, each pulled down by the stacks of its two copies
CBL BL VSS 60f
CBLB BL_ VSS 60f
CBL1 BL1 VSS 60f
CBL1B BL1_ VSS 60f
SPRE BL VDD VDD PRE_N stub_switch
SPREB BL_ VDD VDD PRE_N stub_switch
SPRE1 BL1 VDD VDD PRE_N stub_switch
SPRE1B BL1_ VDD VDD PRE_N stub_switch
Xstack0 BL WE W0_ VSS stub_stack
Xstack1 BL WE W1_ VSS stub_stack
Xstack2 BL_ WE W2 VSS stub_stack
Xstack3 BL_ WE W3 VSS stub_stack
Xstack4 BL1 WE W4_ VSS stub_stack
Xstack5 BL1 WE W5_ VSS stub_stack
Xstack6 BL1_ WE W6 VSS stub_stack
Xstack7 BL1_ WE W7 VSS stub_stack
.ends dice_col
