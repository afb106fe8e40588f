* write-and-read pattern of dice8x8
* The run header sets vdd for the corner. A .param vdd here would override it.
Xdut RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 PRE_N GCLK WE DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 SAE SP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS dice8x8
VDD VDD 0 {vdd}
VSS VSS 0 0

* Drive each data input from the kit's smallest buffer on the block's supply, as the logic in front of the
* block would. signoff drops this include and gives the buffer as extracted from its layout.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
XDATA0 D0 VSS VSS VDD VDD DATA0 sky130_fd_sc_hd__buf_1
XDATA1 D1 VSS VSS VDD VDD DATA1 sky130_fd_sc_hd__buf_1
XDATA2 D2 VSS VSS VDD VDD DATA2 sky130_fd_sc_hd__buf_1
XDATA3 D3 VSS VSS VDD VDD DATA3 sky130_fd_sc_hd__buf_1
XDATA4 D4 VSS VSS VDD VDD DATA4 sky130_fd_sc_hd__buf_1
XDATA5 D5 VSS VSS VDD VDD DATA5 sky130_fd_sc_hd__buf_1
XDATA6 D6 VSS VSS VDD VDD DATA6 sky130_fd_sc_hd__buf_1
XDATA7 D7 VSS VSS VDD VDD DATA7 sky130_fd_sc_hd__buf_1

* Checkerboard, its inverse and the distinct words, each written row by row and read back row by row.
* The data sources drive the buffers' inputs D0 to D7.
.include $ROOT/benches/pattern_stimulus.sp

* Step up to 500 ps between edges, with device bypass and the KLU solver, to fit the run's time on the
* extracted array. Trapezoidal integration takes fewer steps here than gear and reads the same bits.
* The charge, current and voltage tolerances are looser than ngspice's defaults, so that the steps
* between edges grow sooner and devices are bypassed more often. The bench guide compares the figures
* with a run on 50 ps steps.
.option method=trap klu trtol=15 bypass=1 chgtol=1e-13 abstol=1e-10 vntol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 500p 240n

* Time the first row select through its driver, to the word line where it leaves the driver
let half = v(vdd)[0] / 2
meas tran word_line trig v(rs0) val=$&half rise=1 targ v(xdut.wl0) val=$&half rise=1
let word_line_ns = word_line * 1e9
echo "word_line_ns = $&word_line_ns"

* Judge every read from the selects and the outputs
wrdata pattern.dat v(vdd) v(rs0) v(rs1) v(rs2) v(rs3) v(rs4) v(rs5) v(rs6) v(rs7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
shell python3 $ROOT/benches/pattern.py judge pattern.dat
.endc
.end
