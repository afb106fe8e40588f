* write-and-read pattern of dice8x8
* The run header sets vdd for the corner. A .param vdd here would override it.
Xdut RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 PRE_N GCLK WE D0 D1 D2 D3 D4 D5 D6 D7 SAE SP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ VDD VSS dice8x8
VDD VDD 0 {vdd}
VSS VSS 0 0

* Checkerboard, its inverse and the distinct words, each written row by row and read back row by row
.include $ROOT/benches/pattern_stimulus.sp
.option method=gear

.control
set wr_singlescale
set wr_vecnames
tran 100p 240n
wrdata pattern.dat v(vdd) v(rs0) v(rs1) v(rs2) v(rs3) v(rs4) v(rs5) v(rs6) v(rs7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
shell python3 $ROOT/benches/pattern.py judge pattern.dat
.endc
.end
