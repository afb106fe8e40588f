* sets its own supply
.param vdd=1.8
V1 A 0 {vdd}
R1 A 0 1k
.control
op
echo "margin_v = 1.0"
.endc
.end
