* write margin of dice_cell
* The run header sets vdd for the corner. A .param vdd here would override it.
.param ramp=200n
.param hold=10n
.param second='2*hold+ramp+10n'

Xdut BL BL_ BL1 BL1_ WL VDD VSS dice_cell
VDD VDD 0 {vdd}
VSS VSS 0 0
VWL WL 0 {vdd}

* Write a one into a cell holding zero, then a zero into the one
* Each write follows a hold with every bitline high, so a cell that a read
* disturbs has flipped before its ramp and leaves that write unmeasured.
VBL BL 0 PWL(0 {vdd} second {vdd} 'second+ramp' 0)
VBL1 BL1 0 PWL(0 {vdd} second {vdd} 'second+ramp' 0)
VBLB BL_ 0 PWL(0 {vdd} hold {vdd} 'hold+ramp' 0 'hold+ramp+5n' 0 'hold+ramp+10n' {vdd})
VBL1B BL1_ 0 PWL(0 {vdd} hold {vdd} 'hold+ramp' 0 'hold+ramp+5n' 0 'hold+ramp+10n' {vdd})

.ic v(xdut.x0)=0 v(xdut.x1)=0 v(xdut.x0_)={vdd} v(xdut.x1_)={vdd}
.tran 0.05n 'second+ramp+5n'
.option method=gear

.meas tran write_one find v(bl_) when v(xdut.x0_)='vdd/2' fall=1 td=hold
.meas tran write_zero find v(bl) when v(xdut.x0)='vdd/2' fall=1 td=second
.meas tran margin_v param='min(write_one, write_zero)'
.end
