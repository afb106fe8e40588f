* write margin of dice_cell
* The run header sets vdd for the corner. A .param vdd here would override it.
.param ramp=200n

Xdut BL BL_ BL1 BL1_ WL VDD VSS dice_cell
VDD VDD 0 {vdd}
VSS VSS 0 0
VWL WL 0 {vdd}

* Write a one into a cell holding zero, then a zero into the one
VBL BL 0 PWL(0 {vdd} '20n+ramp' {vdd} '20n+2*ramp' 0)
VBL1 BL1 0 PWL(0 {vdd} '20n+ramp' {vdd} '20n+2*ramp' 0)
VBLB BL_ 0 PWL(0 {vdd} ramp 0 '5n+ramp' 0 '10n+ramp' {vdd})
VBL1B BL1_ 0 PWL(0 {vdd} ramp 0 '5n+ramp' 0 '10n+ramp' {vdd})

.ic v(xdut.x0)=0 v(xdut.x1)=0 v(xdut.x0_)={vdd} v(xdut.x1_)={vdd}
.tran 0.05n '25n+2*ramp'
.option method=gear

.meas tran write_one find v(bl_) when v(xdut.x0_)='vdd/2' fall=1
.meas tran write_zero find v(bl) when v(xdut.x0)='vdd/2' fall=1
.meas tran margin_v param='min(write_one, write_zero)'
.end
