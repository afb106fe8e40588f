* prints the asked figure as text
V1 A 0 {vdd}
R1 A 0 1k
.control
op
echo "margin_v = abc"
.endc
.end
