* load that the data input of dice_col presents to its driver
* The run header sets vdd for the corner. A .param vdd here would override it.

* Word lines, WE, SAE and SP low, precharge on, GCLK high, so every write latch follows D
Xdut VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS D VSS VSS Q BL BL_ BL1 BL1_ VDD VSS dice_col
VDD VDD 0 {vdd}
VSS VSS 0 0

* Take D up at 1 ns and down at 3 ns, each in 100 ps
VD D 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

.control
tran 2p 4.9n

* Count the latch copies whose node followed D up by 2.9 ns and down by 4.9 ns, within a tenth of the supply
let supply = v(vdd)[0]
let n = length(time)
let up = maximum((time le 2.9n) * vector(n))
let down = n - 1
let followed = 0
foreach copy 0 1 2 3 4 5 6 7
  if v(xdut.w$copy)[up] gt 0.9 * supply and v(xdut.w$copy)[down] lt 0.1 * supply
    let followed = followed + 1
  end
end
echo "latches_followed = $&followed"

* Charge drawn from D in each edge, as a capacitance
meas tran rise_charge integ i(vd) from=0.9n to=2.9n
meas tran fall_charge integ i(vd) from=2.9n to=4.9n
let rise_ff = -rise_charge / supply * 1e15
let fall_ff = fall_charge / supply * 1e15

* Print no load where a latch did not follow D, or where D draws no charge and so joins nothing
if followed < 8
  echo "data_load: $&followed of 8 latch nodes followed D, so the load is not that of a write"
else
  if rise_ff < 1 or fall_ff < 1
    echo "data_load: D draws $&rise_ff fF rising and $&fall_ff fF falling, so it joins nothing in dice_col"
  else
    echo "data_load_rise_ff = $&rise_ff"
    echo "data_load_fall_ff = $&fall_ff"
  end
end

* Current drawn from D once the latches have settled high
meas tran static_ua find i(vd) at=2.9n
let static_ua = -static_ua * 1e6
echo "data_static_ua = $&static_ua"
.endc
.end
