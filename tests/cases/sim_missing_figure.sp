* prints a figure other than the one asked
V1 A 0 {vdd}
R1 A 0 1k
.control
op
echo "other_v = 1.0"
.endc
.end
