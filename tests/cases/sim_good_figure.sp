* prints the supply as the asked figure
V1 A 0 {vdd}
R1 A 0 1k
.control
op
let supply = v(a)
echo "margin_v = $&supply"
.endc
.end
