* instantiates a device of a model that no file defines
V1 A 0 {vdd}
M1 A A 0 0 nosuchmodel W=1u L=1u
.op
.end
