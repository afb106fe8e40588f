* linear charge sweep on two ref6t leaves in hold
* The run header sets vdd for the corner.
Xhigh VDD VDD VSS VDD VSS ref6t
Xlow VDD VDD VSS VDD VSS ref6t
VDD VDD 0 {vdd}
VSS VSS 0 0

* Shape each strike as a unit triangle, 0 to 1 in 10 ps and back to 0 at 200 ps, scaled by a DC source
* in fC. One fC of charge is a peak of 10 uA.
VSHAPE SHAPE 0 PWL(0 0 10p 1 200p 0)
RSHAPE SHAPE 0 1meg
VCHARGEN CHARGEN 0 0
RCHARGEN CHARGEN 0 1meg
VCHARGEP CHARGEP 0 0
RCHARGEP CHARGEP 0 1meg

* Pull q of one leaf down and lift q_ of the other
BN xhigh.q 0 I=1e-5 * v(chargen) * v(shape)
BP 0 xlow.q_ I=1e-5 * v(chargep) * v(shape)
.ic v(xhigh.q)={vdd} v(xhigh.q_)=0 v(xlow.q)={vdd} v(xlow.q_)=0
.option method=gear

.control
set step = 0.1
set top = 200

* Raise both charges together until each leaf has flipped
let charge = 0
let found_n = 0
let found_p = 0
while found_n = 0 or found_p = 0
  let charge = charge + $step
  if charge gt $top
    echo sweep: a ref6t leaf holds against $top fC
    break
  end
  alter vchargen dc = $&charge
  alter vchargep dc = $&charge
  tran 2p 0.5n
  let last = length(time) - 1
  let half = v(vdd)[0] / 2
  if found_n = 0 and v(xhigh.q)[last] lt half
    let found_n = charge
  end
  if found_p = 0 and v(xlow.q_)[last] gt half
    let found_p = charge
  end
end

* Print the first flipping charges
if found_n gt 0 and found_p gt 0
  echo sweep_n_fc = $&found_n
  echo sweep_p_fc = $&found_p
end
.endc
.end
