* write-and-read pattern of dice8x8
* The run header sets vdd for the corner. A .param vdd here would override it.
Xdut RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 PRE_N GCLK WE D0 D1 D2 D3 D4 D5 D6 D7 SAE SP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ VDD VSS dice8x8
VDD VDD 0 {vdd}
VSS VSS 0 0

* Checkerboard, its inverse and the distinct words, each written row by row and read back row by row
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
