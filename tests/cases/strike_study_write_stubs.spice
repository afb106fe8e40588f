* stand-ins for a flat dice_col in tests of the strike study write deck
.model stub_switch sw(vt={vdd/2} vh=0 ron=1k roff=1e15)

* Hold Q on a capacitor, and pass D while GCLK is high
.subckt stub_latch D GCLK Q Q_ VDD VSS
C1 Q VSS 10f
S1 Q D GCLK VSS stub_switch
E1 Q_ VSS VDD Q 1
.ends stub_latch

* Hold the four storage nodes, which are ports so that they keep the flat names of an extraction, on
* capacitors of c with nothing that restores them, and write D into them while WL and WE are high
.subckt stub_cell X0 X0_ X1 X1_ D WL WE VDD VSS c=40f
E1 D_ VSS VDD D 1
B1 WRITE VSS V=min(v(wl), v(we))
C0 X0 VSS {c}
S0 X0 D WRITE VSS stub_switch
C1 X0_ VSS {c}
S1 X0_ D_ WRITE VSS stub_switch
C2 X1 VSS {c}
S2 X1 D WRITE VSS stub_switch
C3 X1_ VSS {c}
S3 X1_ D_ WRITE VSS stub_switch
.ends stub_cell

.subckt dice_col WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N GCLK WE D SAE SP Q BL BL_ BL1 BL1_ VDD VSS
Xlatch0 D GCLK W0 W0_ VDD VSS stub_latch
Xlatch1 D GCLK W1 W1_ VDD VSS stub_latch
Xlatch2 D GCLK W2 W2_ VDD VSS stub_latch
Xlatch3 D GCLK W3 W3_ VDD VSS stub_latch
Xlatch4 D GCLK W4 W4_ VDD VSS stub_latch
Xlatch5 D GCLK W5 W5_ VDD VSS stub_latch
Xlatch6 D GCLK W6 W6_ VDD VSS stub_latch
Xlatch7 D GCLK W7 W7_ VDD VSS stub_latch
Xcell0 xcell0_x0 xcell0_x0_ xcell0_x1 xcell0_x1_ D WL0 WE VDD VSS stub_cell
Xcell1 xcell1_x0 xcell1_x0_ xcell1_x1 xcell1_x1_ D WL1 WE VDD VSS stub_cell
Xcell2 xcell2_x0 xcell2_x0_ xcell2_x1 xcell2_x1_ D WL2 WE VDD VSS stub_cell
Xcell3 xcell3_x0 xcell3_x0_ xcell3_x1 xcell3_x1_ D WL3 WE VDD VSS stub_cell
Xcell4 xcell4_x0 xcell4_x0_ xcell4_x1 xcell4_x1_ D WL4 WE VDD VSS stub_cell
Xcell5 xcell5_x0 xcell5_x0_ xcell5_x1 xcell5_x1_ D WL5 WE VDD VSS stub_cell
Xcell6 xcell6_x0 xcell6_x0_ xcell6_x1 xcell6_x1_ D WL6 WE VDD VSS stub_cell
Xcell7 xcell7_x0 xcell7_x0_ xcell7_x1 xcell7_x1_ D WL7 WE VDD VSS stub_cell
RBL BL VDD 1k
RBLB BL_ VDD 1k
RBL1 BL1 VDD 1k
RBL1B BL1_ VDD 1k
.ends dice_col
