* stand-ins for dice_col in tests of strike
.model stub_switch sw(vt={vdd/2} vh=0 ron=1k roff=1e15)

* Hold Q_ on a capacitor, and pass the complement of D while SP is high
.subckt stub_olatch D SP Q Q_ VDD VSS c=10f
C1 Q_ VSS {c}
E1 D_ VSS VDD D 1
S1 Q_ D_ SP VSS stub_switch
E2 Q VSS VDD Q_ 1
.ends stub_olatch

* Raise OUT while SAE is high and BL is above BL_, and OUT_ the other way, and hold the outcome until SAE
* falls; both outputs rest low
* Each switch takes one control voltage, because a node between two open switches stalls the time step.
.subckt stub_sense BL BL_ SAE OUT OUT_ VDD VSS
B1 G1 VSS V=min(v(sae), v(vdd) * u(v(bl) - v(bl_) + v(out) - v(out_)))
S1 OUT VDD G1 VSS stub_switch
S2 OUT VSS VDD SAE stub_switch
C1 OUT VSS 10f
B2 G2 VSS V=min(v(sae), v(vdd) * u(v(bl_) - v(bl) + v(out_) - v(out)))
S3 OUT_ VDD G2 VSS stub_switch
S4 OUT_ VSS VDD SAE stub_switch
C2 OUT_ VSS 10f
.ends stub_sense

* Hold the four nodes on capacitors of c0 to c3 with nothing that restores them, write D while WL and WE
* are high, and copy each node onto its bitline through 1k while WL is high
.subckt stub_cell BL BL_ BL1 BL1_ D WL WE VDD VSS c0=40f c1=40f c2=40f c3=40f
E1 D_ VSS VDD D 1
B1 WRITE VSS V=min(v(wl), v(we))
C0 X0 VSS {c0}
S0 X0 D WRITE VSS stub_switch
C1 X0_ VSS {c1}
S1 X0_ D_ WRITE VSS stub_switch
C2 X1 VSS {c2}
S2 X1 D WRITE VSS stub_switch
C3 X1_ VSS {c3}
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

* Precharge each bitline through 1k while PRE_N is low, and let it float on 10f otherwise
SBL BL VDD VDD PRE_N stub_switch
CBL BL VSS 10f
SBLB BL_ VDD VDD PRE_N stub_switch
CBLB BL_ VSS 10f
SBL1 BL1 VDD VDD PRE_N stub_switch
CBL1 BL1 VSS 10f
SBL1B BL1_ VDD VDD PRE_N stub_switch
CBL1B BL1_ VSS 10f

* Read path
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
