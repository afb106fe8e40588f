* stand-ins for dice_col in tests of strike_read
.model stub_switch sw(vt={vdd/2} vh=0 ron=1k roff=1e15)
.model stub_compare sw(vt=0 vh=0 ron=1k roff=1e15)

* Hold Q_ on a capacitor, and pass the complement of D while SP is high or the inverted clock SPB is low
* SPB follows SP through an RC of rclock and 1f, which a test can slow.
.subckt stub_olatch D SP Q Q_ VDD VSS c=10f rclock=1k
C1 Q_ VSS {c}
E1 D_ VSS VDD D 1
B1 SPI VSS V=v(vdd) - v(sp)
R1 SPI SPB {rclock}
C2 SPB VSS 1f
B2 PASS VSS V=max(v(sp), v(vdd) - v(spb))
S1 Q_ D_ PASS VSS stub_switch
E2 Q VSS VDD Q_ 1
.ends stub_olatch

* Raise OUT through r while SAE is high and BL is above BL_, and OUT_ through rb the other way, and hold the
* outcome until SAE falls; both outputs rest low
* The input pair and its tail are kit devices that the decision does not use. They are there for the bench to
* find by their connections, shift and check. Each switch takes one control voltage, because a node between
* two open switches stalls the time step.
.subckt stub_sense BL BL_ SAE OUT OUT_ VDD VSS r=1k rb=1k
XTAIL S SAE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
XINA IA BL S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XINB IB BL_ S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
RIA IA VDD 10k
RIB IB VDD 10k
B1 G1 VSS V=min(v(sae), v(vdd) * u(v(bl) - v(bl_) + v(out) - v(out_)))
R1 OUT M1 {r}
S1 M1 VDD G1 VSS stub_switch
S2 OUT VSS VDD SAE stub_switch
C1 OUT VSS 10f
B2 G2 VSS V=min(v(sae), v(vdd) * u(v(bl_) - v(bl) + v(out_) - v(out)))
R2 OUT_ M2 {rb}
S3 M2 VDD G2 VSS stub_switch
S4 OUT_ VSS VDD SAE stub_switch
C2 OUT_ VSS 10f
.ends stub_sense

* Hold the four nodes on capacitors, write D while WL and WE are high, and drive each node
* onto its bitline through 1k while WL is high
.subckt stub_cell BL BL_ BL1 BL1_ D WL WE VDD VSS
E1 D_ VSS VDD D 1
B1 WRITE VSS V=min(v(wl), v(we))
C0 X0 VSS 1f
S0 X0 D WRITE VSS stub_switch
C1 X0_ VSS 1f
S1 X0_ D_ WRITE VSS stub_switch
C2 X1 VSS 1f
S2 X1 D WRITE VSS stub_switch
C3 X1_ VSS 1f
S3 X1_ D_ WRITE VSS stub_switch
E4 B0 VSS X0 VSS 1
S4 BL B0 WL VSS stub_switch
E5 B0_ VSS X0_ VSS 1
S5 BL_ B0_ WL VSS stub_switch
E6 B1 VSS X1 VSS 1
S6 BL1 B1 WL VSS stub_switch
E7 B1_ VSS X1_ VSS 1
S7 BL1_ B1_ WL VSS stub_switch
.ends stub_cell

.subckt dice_col WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N GCLK WE D SAE SP Q BL BL_ BL1 BL1_ VDD VSS
Xcell0 BL BL_ BL1 BL1_ D WL0 WE VDD VSS stub_cell
Xcell1 BL BL_ BL1 BL1_ D WL1 WE VDD VSS stub_cell
Xcell2 BL BL_ BL1 BL1_ D WL2 WE VDD VSS stub_cell
Xcell3 BL BL_ BL1 BL1_ D WL3 WE VDD VSS stub_cell
Xcell4 BL BL_ BL1 BL1_ D WL4 WE VDD VSS stub_cell
Xcell5 BL BL_ BL1 BL1_ D WL5 WE VDD VSS stub_cell
Xcell6 BL BL_ BL1 BL1_ D WL6 WE VDD VSS stub_cell
Xcell7 BL BL_ BL1 BL1_ D WL7 WE VDD VSS stub_cell
RBL BL VDD 1k
RBLB BL_ VDD 1k
RBL1 BL1 VDD 1k
RBL1B BL1_ VDD 1k
Xsa0 BL BL_ SAE A0 A0_ VDD VSS stub_sense
Xol0 A0 SP Q0 Q0_ VDD VSS stub_olatch
Xsa1 BL1_ BL1 SAE A1_ A1 VDD VSS stub_sense
Xol1 A1 SP Q1 Q1_ VDD VSS stub_olatch

* Inverting C-element that drives Q through 2k while Q0_ and Q1_ agree, and leaves it on its capacitor otherwise
BN GN VSS V=min(v(q0_), v(q1_))
BP GP VSS V=v(vdd) - max(v(q0_), v(q1_))
RN Q MN 1k
SN MN VSS GN VSS stub_switch
RP Q MP 1k
SP MP VDD GP VSS stub_switch
CQ Q VSS 10f
.ends dice_col
