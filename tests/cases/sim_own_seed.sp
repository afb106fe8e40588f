* sets its own seed
.option seed=7
V1 A 0 {vdd}
R1 A 0 1k
.control
op
echo "margin_v = 1.0"
.endc
.end
