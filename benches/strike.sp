* strike on a cell of dice_col during its read
* The run header sets vdd for the corner. A .param vdd here would override it.
.param data=0 previous=1

* Read row 7, with the output latches and Q holding the previous read
Xdut VSS VSS VSS VSS VSS VSS VSS WL7 PRE_N GCLK WE D SAE SP Q BL BL_ BL1 BL1_ VDD VSS dice_col
VDD VDD 0 {vdd}
VSS VSS 0 0
VD D 0 0
VGCLK GCLK 0 0
VWE WE 0 0

* Start each run at 3 ns of the cycle. Until then the sources hold still, and the operating point
* gives the precharged bitlines. Every time below is a time in the cycle.
.param origin=3n
VORIGIN ORIGIN 0 {origin*1e9}
RORIGIN ORIGIN 0 1meg
VPRE PRE_N 0 PWL(0 0 {3.2n-origin} 0 {3.25n-origin} {vdd} {5n-origin} {vdd} {5.05n-origin} 0)
VWL WL7 0 PWL(0 0 {3.3n-origin} 0 {3.35n-origin} {vdd} {4n-origin} {vdd} {4.05n-origin} 0)
VSAE SAE 0 PWL(0 0 {3.8n-origin} 0 {3.85n-origin} {vdd} {4.75n-origin} {vdd} {4.8n-origin} 0)
VSP SP 0 PWL(0 0 {4.15n-origin} 0 {4.2n-origin} {vdd} {4.65n-origin} {vdd} {4.7n-origin} 0)

* Strike each storage node of row 7 from a source that the control loop sets
Istrike0 xdut.xcell7.x0 0 PWL(0 0 10n 0)
Istrike1 xdut.xcell7.x0_ 0 PWL(0 0 10n 0)
Istrike2 xdut.xcell7.x1 0 PWL(0 0 10n 0)
Istrike3 xdut.xcell7.x1_ 0 PWL(0 0 10n 0)

* Hold two ref6t leaves in hold, word line low, for the 6T critical charges
Xhigh VDD VDD VSS VDD VSS ref6t
Xlow VDD VDD VSS VDD VSS ref6t
Ihigh xhigh.q 0 PWL(0 0 10n 0)
Ilow xlow.q_ 0 PWL(0 0 10n 0)

* Read the temperature of the run, which picks the offset of its corner
Btemperature TEMPERATURE 0 V={temper}
RTEMPERATURE TEMPERATURE 0 1meg

* Start row 7 on the data, the other rows on its opposite, and the read path on the previous read
.ic v(xhigh.q)={vdd} v(xhigh.q_)=0 v(xlow.q)={vdd} v(xlow.q_)=0
.ic v(xdut.q0)={vdd*previous} v(xdut.q0_)={vdd*(1-previous)} v(xdut.q1)={vdd*previous} v(xdut.q1_)={vdd*(1-previous)}
+ v(q)={vdd*previous}
.ic v(xdut.xcell0.x0)={vdd*(1-data)} v(xdut.xcell0.x0_)={vdd*data} v(xdut.xcell0.x1)={vdd*(1-data)} v(xdut.xcell0.x1_)={vdd*data}
+ v(xdut.xcell1.x0)={vdd*(1-data)} v(xdut.xcell1.x0_)={vdd*data} v(xdut.xcell1.x1)={vdd*(1-data)} v(xdut.xcell1.x1_)={vdd*data}
+ v(xdut.xcell2.x0)={vdd*(1-data)} v(xdut.xcell2.x0_)={vdd*data} v(xdut.xcell2.x1)={vdd*(1-data)} v(xdut.xcell2.x1_)={vdd*data}
+ v(xdut.xcell3.x0)={vdd*(1-data)} v(xdut.xcell3.x0_)={vdd*data} v(xdut.xcell3.x1)={vdd*(1-data)} v(xdut.xcell3.x1_)={vdd*data}
+ v(xdut.xcell4.x0)={vdd*(1-data)} v(xdut.xcell4.x0_)={vdd*data} v(xdut.xcell4.x1)={vdd*(1-data)} v(xdut.xcell4.x1_)={vdd*data}
+ v(xdut.xcell5.x0)={vdd*(1-data)} v(xdut.xcell5.x0_)={vdd*data} v(xdut.xcell5.x1)={vdd*(1-data)} v(xdut.xcell5.x1_)={vdd*data}
+ v(xdut.xcell6.x0)={vdd*(1-data)} v(xdut.xcell6.x0_)={vdd*data} v(xdut.xcell6.x1)={vdd*(1-data)} v(xdut.xcell6.x1_)={vdd*data}
+ v(xdut.xcell7.x0)={vdd*data} v(xdut.xcell7.x0_)={vdd*(1-data)} v(xdut.xcell7.x1)={vdd*data} v(xdut.xcell7.x1_)={vdd*(1-data)}
.option method=gear

.control
* Cases: struck node (0 to 3 for X0, X0_, X1 and X1_), stored data, previous read and strike time in ns
* The first 16 are those of section 3 of the DICE paper at 3.4 ns. The next 8 are the latest failing time
* of each node and polarity on the clean column in the strike study. The last 18 fail on a column with BL
* tied to BL1 and pass on the clean one at one corner at least, as six of the first 16 do.
set names = ( x0 x0_ x1 x1_ )
set nodes = ( 0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3 0 0 1 1 2 2 3 3 0 0 0 0 0 0 2 2 2 2 2 2 3 3 3 3 3 3 )
set datas = ( 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1 )
set previouses = ( 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 0 0 0 1 1 1 0 1 0 0 1 1 0 1 0 0 1 1 )
set times = ( 3.4 3.4 3.4 3.4 3.4 3.4 3.4 3.4 3.4 3.4 3.4 3.4 3.4 3.4 3.4 3.4 3.45 3.55 3.5 3.65 3.45 3.75 3.5 3.8 3.3 3.45 3.5 3.3 3.45 3.5 3.35 3.35 3.3 3.35 3.3 3.35 3.35 3.35 3.3 3.35 3.3 3.35 )

* Offset sigma of the extracted sense leaf at each corner, in mV, from the mc_offset row
* of signoff run signoff/dice8x8_sky130.toml at commit 4a81593, 40 samples a corner
op
let supply = v(vdd)
let temperature = v(temperature)
let origin = v(origin)
set origin = "$&origin"
set sigma = 0
if abs(supply - 1.8) lt 1e-3 and abs(temperature - 27) lt 0.5
  set sigma = 41.98
end
if abs(supply - 1.62) lt 1e-3 and abs(temperature - 125) lt 0.5
  set sigma = 41.59
end
if abs(supply - 1.98) lt 1e-3 and abs(temperature + 40) lt 0.5
  set sigma = 41.03
end
if abs(supply - 1.62) lt 1e-3 and abs(temperature + 40) lt 0.5
  set sigma = 39.21
end
if abs(supply - 1.98) lt 1e-3 and abs(temperature - 125) lt 0.5
  set sigma = 44.82
end
set failed = 0
if $sigma = 0
  echo strike: no offset is known at $&supply V and $&temperature C and the split bound is not set
  set failed = 1
end
let bound = 4 * $sigma
set bound = "$&bound"

* Bisect the 6T critical charge of both polarities in the same runs, since the leaves share no node
* A strike of charge Q fC rises to Q * 10 uA in 10 ps and falls to zero at 200 ps.
set top = 200
set steps = 14
let runs = $steps + 2
set runs = "$&runs"
set run = 0
set low_n = 0
set high_n = $top
set low_p = 0
set high_p = $top
repeat $runs
  if $failed = 1
    break
  end
  if $run = 0
    set charge_n = 0
    set charge_p = 0
  else
    if $run = 1
      set charge_n = $top
      set charge_p = $top
    else
      let middle = ($low_n + $high_n) / 2
      set charge_n = "$&middle"
      let middle = ($low_p + $high_p) / 2
      set charge_p = "$&middle"
    end
  end
  let down = $charge_n * 1e-5
  let up = -$charge_p * 1e-5
  alter @ihigh[pwl] = [ 0 0 10p $&down 200p 0 ]
  alter @ilow[pwl] = [ 0 0 10p $&up 200p 0 ]
  tran 2p 0.5n
  let last = length(time) - 1
  let half = v(vdd)[0] / 2
  let flip_n = v(xhigh.q)[last] lt half
  let flip_p = v(xlow.q_)[last] gt half
  if $run = 0
    if flip_n or flip_p
      echo strike: a ref6t leaf flips with no strike
      set failed = 1
    end
  else
    if $run = 1
      if flip_n = 0 or flip_p = 0
        echo strike: a ref6t leaf holds against $top fC so the search has no bound
        set failed = 1
      end
    else
      if flip_n
        set high_n = $charge_n
      else
        set low_n = $charge_n
      end
      if flip_p
        set high_p = $charge_p
      else
        set low_p = $charge_p
      end
    end
  end
  let run = $run + 1
  set run = "$&run"
end
alter @ihigh[pwl] = [ 0 0 10n 0 ]
alter @ilow[pwl] = [ 0 0 10n 0 ]

* Run each case: one read of row 7 with one storage node struck
* A strike pulls a node at one down (polarity n) and lifts a node at zero (polarity p).
if $failed = 0
  let charge = 2 * $high_n
  set charge_n = "$&charge"
  let charge = 2 * $high_p
  set charge_p = "$&charge"
  set cases = 0
  set errors = 0
  set upsets = 0
  set read_errors = 0
  set least = 1e6
  set number = 0
  foreach node $nodes
    let number = $number + 1
    set number = "$&number"
    set data = $datas[$number]
    set previous = $previouses[$number]
    set at = $times[$number]
    alterparam data = $data
    alterparam previous = $previous
    reset

    * Set the strike on the struck node alone
    foreach other 0 1 2 3
      alter istrike$other pwl = [ 0 0 10n 0 ]
    end
    let position = $node + 1
    set position = "$&position"
    set name = $names[$position]
    let stored = $data * (1 - $node % 2) + (1 - $data) * ($node % 2)
    if stored = 1
      let peak = $charge_n * 1e-5
    else
      let peak = -$charge_p * 1e-5
    end
    let start = ($at - $origin) * 1e-9
    let top = start + 10e-12
    let k = 0
    repeat 20
      let t$&k = top + k * 10e-12
      let i$&k = peak * (19 - k) / 19
      let k = k + 1
    end
    alter istrike$node pwl = [ 0 0 $&start 0 $&t0 $&i0 $&t1 $&i1 $&t2 $&i2 $&t3 $&i3 $&t4 $&i4 $&t5 $&i5 $&t6 $&i6 $&t7 $&i7 $&t8 $&i8 $&t9 $&i9 $&t10 $&i10 $&t11 $&i11 $&t12 $&i12 $&t13 $&i13 $&t14 $&i14 $&t15 $&i15 $&t16 $&i16 $&t17 $&i17 $&t18 $&i18 $&t19 $&i19 ]
    let stop = (5 - $origin) * 1e-9
    tran 5p $&stop
    let n = length(time)
    let index = vector(n)
    let supply = v(vdd)[0]
    let half = supply / 2

    * Take SAE and SP rising through half the supply
    let timed = 1
    foreach edge sae sp
      let level = v($edge) - half
      let rising = (level[1,n-1] gt 0) and (level[0,n-2] le 0)
      let found = maximum(rising * (n - index[1,n-1]))
      let at_$edge = 0
      if found gt 0
        let after = n - found
        let at_$edge = time[after-1] + level[after-1] * (time[after] - time[after-1]) / (level[after-1] - level[after])
      else
        let timed = 0
      end
    end

    * Take the split of each pair at SAE in the sense of the data
    * BL and BL1 stay high when the cell holds one, BL_ and BL1_ when it holds zero.
    let after = maximum((time lt at_sae) * index) + 1
    let share = (at_sae - time[after-1]) / (time[after] - time[after-1])
    let sense = 2 * $data - 1
    let pair0 = sense * (v(bl) - v(bl_))
    let pair1 = sense * (v(bl1) - v(bl1_))
    let split0 = pair0[after-1] + share * (pair0[after] - pair0[after-1])
    let split1 = pair1[after-1] + share * (pair1[after] - pair1[after-1])
    let split = split0 * (split0 le split1) + split1 * (split0 gt split1)
    let split_mv = split * 1000
    let split0 = split0 * 1000
    let split1 = split1 * 1000

    * Count the crossings of Q from SP rising to the next precharge, where the run ends
    * Q may cross once, toward the data, where the previous read left it on the other side.
    let span = time ge at_sp
    let above = v(q) gt half
    let changes = span[1,n-1] * (above[1,n-1] ne above[0,n-2])
    let crossings = floor(mean(changes) * length(changes) + 0.5)
    let first = maximum((time lt at_sp) * index) + 1
    let start_right = above[first] eq $data
    let allowed = 1 - start_right
    let held = (above[first] eq $previous)
    let read = (crossings eq allowed) and held and timed

    * Judge the struck cell at the end of the cycle
    let upset = 0
    let position = 0
    foreach checked x0 x0_ x1 x1_
      let value = v(xdut.xcell7.$checked)
      let right = $data * (1 - position % 2) + (1 - $data) * (position % 2)
      if (value[n-1] gt half) ne right
        let upset = 1
      end
      let position = position + 1
    end
    let close = split_mv lt $bound

    * Count the case
    let cases = $cases + 1
    set cases = "$&cases"
    echo case node $name data $data previous $previous at $at split0_mv $&split0 split1_mv $&split1 split_mv $&split_mv crossings $&crossings held $&held read $&read upset $&upset
    if split_mv lt $least
      set least = "$&split_mv"
    end
    if upset
      let upsets = $upsets + 1
      set upsets = "$&upsets"
    end
    if read = 0 or close
      let read_errors = $read_errors + 1
      set read_errors = "$&read_errors"
    end
    if upset or read = 0 or close
      let errors = $errors + 1
      set errors = "$&errors"
    end
  end

  * Print the figures
  echo qcrit_6t_n_fc = $high_n
  echo qcrit_6t_p_fc = $high_p
  echo charge_n_fc = $charge_n
  echo charge_p_fc = $charge_p
  echo split_bound_mv = $bound
  echo least_split_mv = $least
  echo cases = $cases
  echo errors = $errors
  echo upsets = $upsets
  echo read_errors = $read_errors
end
.endc
.end
