* write margin of dice_cell by DC sweep
* The sweep drives BL_ and BL1_ of the cell written to one, and BL and BL1 of the cell written to zero.
Xone VDD SWEEP VDD SWEEP VDD VDD VSS dice_cell
Xzero SWEEP VDD SWEEP VDD VDD VDD VSS dice_cell
VDD VDD 0 {vdd}
VSS VSS 0 0
VSWEEP SWEEP 0 {vdd}

* Hold the start states at the first point of the sweep
.nodeset v(xone.x0)=0 v(xone.x1)=0 v(xone.x0_)={vdd} v(xone.x1_)={vdd}
.nodeset v(xzero.x0)={vdd} v(xzero.x1)={vdd} v(xzero.x0_)=0 v(xzero.x1_)=0
.dc VSWEEP {vdd} 0 -1m

.meas dc write_one find v(sweep) when v(xone.x0_)='vdd/2' fall=1
.meas dc write_zero find v(sweep) when v(xzero.x0)='vdd/2' fall=1
.meas dc margin_v param='min(write_one, write_zero)'
.end
