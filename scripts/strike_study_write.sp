* strike on a cell of dice_col during its write
* The run header sets vdd for the corner. The study sets the charges and the case list.
.param data=1 charge_n=20 charge_p=40

* Write row 7 with the read path idle, as in strike_write
Xdut VSS VSS VSS VSS VSS VSS VSS WL7 PRE_N GCLK WE D VSS VSS Q BL BL_ BL1 BL1_ VDD VSS dice_col
VDD VDD 0 {vdd}
VSS VSS 0 0
VD D 0 PWL(0 {vdd*(1-data)} 1n {vdd*(1-data)} 1.05n {vdd*data})
VGCLK GCLK 0 PWL(0 {vdd} 2.8n {vdd} 2.85n 0)
VPRE PRE_N 0 PWL(0 0 3.2n 0 3.25n {vdd})
VWE WE 0 PWL(0 0 3.2n 0 3.25n {vdd} 4.2n {vdd} 4.25n 0)
VWL WL7 0 PWL(0 0 3.3n 0 3.35n {vdd} 4n {vdd} 4.05n 0)
VCHARGE CHARGE 0 {charge_n}
RCHARGE CHARGE 0 1meg
VCHARGEP CHARGEP 0 {charge_p}
RCHARGEP CHARGEP 0 1meg

* Strike each storage node of row 7 from a source that the control loop sets
Istrike0 xdut.xcell7.x0 0 PWL(0 0 10n 0)
Istrike1 xdut.xcell7.x0_ 0 PWL(0 0 10n 0)
Istrike2 xdut.xcell7.x1 0 PWL(0 0 10n 0)
Istrike3 xdut.xcell7.x1_ 0 PWL(0 0 10n 0)

* Start every latch and cell on the value opposite to the data
.ic v(xdut.w0)={vdd*(1-data)} v(xdut.w1)={vdd*(1-data)} v(xdut.w2)={vdd*(1-data)} v(xdut.w3)={vdd*(1-data)}
+ v(xdut.w4)={vdd*(1-data)} v(xdut.w5)={vdd*(1-data)} v(xdut.w6)={vdd*(1-data)} v(xdut.w7)={vdd*(1-data)}
.ic v(xdut.xcell0.x0)={vdd*(1-data)} v(xdut.xcell0.x0_)={vdd*data} v(xdut.xcell0.x1)={vdd*(1-data)} v(xdut.xcell0.x1_)={vdd*data}
+ v(xdut.xcell1.x0)={vdd*(1-data)} v(xdut.xcell1.x0_)={vdd*data} v(xdut.xcell1.x1)={vdd*(1-data)} v(xdut.xcell1.x1_)={vdd*data}
+ v(xdut.xcell2.x0)={vdd*(1-data)} v(xdut.xcell2.x0_)={vdd*data} v(xdut.xcell2.x1)={vdd*(1-data)} v(xdut.xcell2.x1_)={vdd*data}
+ v(xdut.xcell3.x0)={vdd*(1-data)} v(xdut.xcell3.x0_)={vdd*data} v(xdut.xcell3.x1)={vdd*(1-data)} v(xdut.xcell3.x1_)={vdd*data}
+ v(xdut.xcell4.x0)={vdd*(1-data)} v(xdut.xcell4.x0_)={vdd*data} v(xdut.xcell4.x1)={vdd*(1-data)} v(xdut.xcell4.x1_)={vdd*data}
+ v(xdut.xcell5.x0)={vdd*(1-data)} v(xdut.xcell5.x0_)={vdd*data} v(xdut.xcell5.x1)={vdd*(1-data)} v(xdut.xcell5.x1_)={vdd*data}
+ v(xdut.xcell6.x0)={vdd*(1-data)} v(xdut.xcell6.x0_)={vdd*data} v(xdut.xcell6.x1)={vdd*(1-data)} v(xdut.xcell6.x1_)={vdd*data}
+ v(xdut.xcell7.x0)={vdd*(1-data)} v(xdut.xcell7.x0_)={vdd*data} v(xdut.xcell7.x1)={vdd*(1-data)} v(xdut.xcell7.x1_)={vdd*data}
.option method=gear

.control
* Cases: struck node (0 to 3 for X0, X0_, X1 and X1_), written data, polarity (1 pulls the node down,
* 0 lifts it) and strike time in ns
set names = ( x0 x0_ x1 x1_ )
set nodes = ( 1 )
set datas = ( 1 )
set polarities = ( 1 )
set times = ( 3.4 )

op
let charge_n = v(charge)
set charge_n = "$&charge_n"
let charge_p = v(chargep)
set charge_p = "$&charge_p"

set number = 0
foreach node $nodes
  let number = $number + 1
  set number = "$&number"
  set data = $datas[$number]
  set polarity = $polarities[$number]
  set at = $times[$number]
  alterparam data = $data
  reset

  * Strike the node with the charge of its polarity
  * The node moves between the rails during the write, so both polarities are cases.
  foreach other 0 1 2 3
    alter istrike$other pwl = [ 0 0 10n 0 ]
  end
  let position = $node + 1
  set position = "$&position"
  set name = $names[$position]
  let start = $at * 1e-9
  let top = start + 10e-12
  let k = 0
  repeat 20
    let t$&k = top + k * 10e-12
    let i$&k = $charge_n * 1e-5 * (19 - k) / 19
    let j$&k = -$charge_p * 1e-5 * (19 - k) / 19
    let k = k + 1
  end
  if $polarity = 0
    alter istrike$node pwl = [ 0 0 $&start 0 $&t0 $&j0 $&t1 $&j1 $&t2 $&j2 $&t3 $&j3 $&t4 $&j4 $&t5 $&j5 $&t6 $&j6 $&t7 $&j7 $&t8 $&j8 $&t9 $&j9 $&t10 $&j10 $&t11 $&j11 $&t12 $&j12 $&t13 $&j13 $&t14 $&j14 $&t15 $&j15 $&t16 $&j16 $&t17 $&j17 $&t18 $&j18 $&t19 $&j19 ]
  else
    alter istrike$node pwl = [ 0 0 $&start 0 $&t0 $&i0 $&t1 $&i1 $&t2 $&i2 $&t3 $&i3 $&t4 $&i4 $&t5 $&i5 $&t6 $&i6 $&t7 $&i7 $&t8 $&i8 $&t9 $&i9 $&t10 $&i10 $&t11 $&i11 $&t12 $&i12 $&t13 $&i13 $&t14 $&i14 $&t15 $&i15 $&t16 $&i16 $&t17 $&i17 $&t18 $&i18 $&t19 $&i19 ]
  end
  tran 5p 5n
  let n = length(time)
  let half = v(vdd)[0] / 2

  * Judge the written cell at the end of the cycle
  let written = 1
  let position = 0
  foreach checked $names
    let value = v(xdut.xcell7.$checked)
    let right = $data * (1 - position % 2) + (1 - $data) * (position % 2)
    if (value[n-1] gt half) ne right
      let written = 0
    end
    let position = position + 1
  end
  echo case node $name data $data polarity $polarity at $at written $&written
end
echo cases = $number
.endc
.end
