* strike on an output latch after a read of dice_col
* The run header sets vdd for the corner. A .param vdd here would override it.
.param data=1

* Read row 7 in the first cycle and write the opposite data into it in the second
* The write latches stay open from the start, so the operating point sets them from D.
Xdut VSS VSS VSS VSS VSS VSS VSS WL7 PRE_N GCLK WE D SAE SP Q BL BL_ BL1 BL1_ VDD VSS dice_col
VDD VDD 0 {vdd}
VSS VSS 0 0
VD D 0 {vdd*(1-data)}
VGCLK GCLK 0 PWL(0 {vdd} 7.8n {vdd} 7.85n 0)
VPRE PRE_N 0 PWL(0 0 3.2n 0 3.25n {vdd} 5n {vdd} 5.05n 0 8.2n 0 8.25n {vdd})
VWL WL7 0 PWL(0 0 3.3n 0 3.35n {vdd} 4n {vdd} 4.05n 0 8.3n 0 8.35n {vdd} 9n {vdd} 9.05n 0)
* SP opens at 4.05 ns rather than 3.9 ns, because the amplifiers of the extracted column take up to
* 0.2 ns from SAE to resolve at ss_low_hot. SP stays open 0.3 ns, since the output latch of the extracted
* column needs more than 0.2 ns to take a one at sf_low_cold, and SAE is held until 0.1 ns after SP closes.
VSAE SAE 0 PWL(0 0 3.8n 0 3.85n {vdd} 4.45n {vdd} 4.5n 0)
VSP SP 0 PWL(0 0 4.05n 0 4.1n {vdd} 4.35n {vdd} 4.4n 0)
VWE WE 0 PWL(0 0 8.2n 0 8.25n {vdd} 9.2n {vdd} 9.25n 0)

* Strike each output latch from a source that the control loop sets
Istrike0 xdut.q0_ 0 PWL(0 0 10n 0)
Istrike1 xdut.q1_ 0 PWL(0 0 10n 0)

* Hold Q_ at one and at zero in two leaf latches with SP low
Xhigh VSS VSS HIGH_Q HIGH VDD VSS olatch
Xlow VDD VSS LOW_Q LOW VDD VSS olatch
Ihigh HIGH 0 PWL(0 0 10n 0)
Ilow LOW 0 PWL(0 0 10n 0)

* Start row 7 on the data, the other rows on its opposite, and Q on the opposite of the read
* The output latches hold an earlier read of the opposite data, so the C-element must overturn its keeper.
.ic v(high)={vdd} v(low)=0
.ic v(xdut.q0)={vdd*(1-data)} v(xdut.q0_)={vdd*data} v(xdut.q1)={vdd*(1-data)} v(xdut.q1_)={vdd*data}
+ v(q)={vdd*(1-data)}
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
* Bound the search at 300 fC, well above the critical charge of the latch on either kit
set top = 300
set steps = 14
set failed = 0

* Bisect the critical charge of both leaves in the same runs, since they share no node
* A strike of charge Q fC rises to Q * 10 uA in 10 ps and falls to zero at 200 ps.
let runs = $steps + 2
set runs = "$&runs"
set run = 0
set low_n = 0
set high_n = $top
set low_p = 0
set high_p = $top
repeat $runs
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
  let flip_n = v(high)[last] lt half
  let flip_p = v(low)[last] gt half
  if $run = 0
    if flip_n or flip_p
      echo strike_read: a leaf latch flips with no strike
      set failed = 1
    end
  else
    if $run = 1
      if flip_n = 0 or flip_p = 0
        echo strike_read: a leaf latch holds against $top fC so the search has no bound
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

* Read, strike one output latch after SP falls, then write and idle for 10 us
* A strike pulls Q0_ or Q1_ down when the latch holds one there and lifts it when it holds zero.
if $failed = 0
  let charge = 2 * $high_n
  set charge_n = "$&charge"
  let charge = 2 * $high_p
  set charge_p = "$&charge"
  set cases = 0
  set errors = 0
  set unflipped = 0
  set untimed = 0
  set open = 1e3
  set close = 1e3
  foreach data 1 0
    alterparam data = $data
    reset
    if $data = 1
      let peak = -$charge_p * 1e-5
    else
      let peak = $charge_n * 1e-5
    end
    set peak = "$&peak"

    * Time the read on a run of its own to 4.6 ns, before any strike, in steps of 5 ps at most
    alter istrike0 pwl = [ 0 0 10n 0 ]
    alter istrike1 pwl = [ 0 0 10n 0 ]
    tran 5p 4.6n
    let n = length(time)
    let index = vector(n)
    let supply = v(vdd)[0]
    let half = supply / 2

    * Take the first crossing of each level: SAE and SP, and each amplifier's rising output
    * SP counts as open from 10 % of the supply and closed at 10 % again, SAE as falling from 90 %.
    * An amplifier has resolved when its true or complement output passes 90 % of the supply.
    let level_sae_rise = v(sae) - half
    let level_sp_open = v(sp) - 0.1 * supply
    let level_sp_close = 0.1 * supply - v(sp)
    let level_sae_close = 0.9 * supply - v(sae)
    let level_a0 = v(xdut.a0) - 0.9 * supply
    let other = v(xdut.a0_) - 0.9 * supply
    let level_a0 = level_a0 * (level_a0 ge other) + other * (level_a0 lt other)
    let level_a1 = v(xdut.a1) - 0.9 * supply
    let other = v(xdut.a1_) - 0.9 * supply
    let level_a1 = level_a1 * (level_a1 ge other) + other * (level_a1 lt other)
    let timed = 1
    foreach edge sae_rise sp_open sp_close sae_close a0 a1
      let level = level_$edge
      let rising = (level[1,n-1] gt 0) and (level[0,n-2] le 0)
      let found = maximum(rising * (n - index[1,n-1]))
      let at_$edge = 0
      if found gt 0
        let at = n - found
        let at_$edge = time[at-1] + level[at-1] * (time[at] - time[at-1]) / (level[at-1] - level[at])
      else
        let timed = 0
      end
    end
    let resolved = at_a0 * (at_a0 ge at_a1) + at_a1 * (at_a0 lt at_a1)
    let resolve_ns = (resolved - at_sae_rise) * 1e9
    let open_ns = (at_sp_open - resolved) * 1e9
    let close_ns = (at_sae_close - at_sp_close) * 1e9
    set timed = "$&timed"
    set resolve_ns = "$&resolve_ns"
    set open_ns = "$&open_ns"
    set close_ns = "$&close_ns"

    foreach latch 0 1
      * Run the whole span, with the idle part in steps of up to 20 ns since nothing but leakage moves there
      alter istrike0 pwl = [ 0 0 10n 0 ]
      alter istrike1 pwl = [ 0 0 10n 0 ]
      alter istrike$latch pwl = [ 0 0 4.6n 0 4.61n $peak 4.8n 0 ]
      tran 10p 10.01u 0 20n
      let n = length(time)
      let index = vector(n)
      let supply = v(vdd)[0]
      let half = supply / 2

      * Check that Q and both output latches read the data just before the strike
      let before = maximum((time le 4.6n) * index)
      let right = supply * $data
      let read = abs(v(q)[before] - right) lt half
      let read = read and (abs(v(xdut.q0_)[before] + right - supply) lt half)
      let read = read and (abs(v(xdut.q1_)[before] + right - supply) lt half)
      let q_read = v(q)[before]

      * Check that the struck latch has turned over by 5 ns and stays so, which leaves Q to the keeper
      let span = time ge 5n
      let struck = v(xdut.q{$latch}_)
      let struck_v = struck[maximum((time le 5n) * index)]
      if $data = 1
        let flipped = minimum(struck + 10 * supply * (1 - span)) gt half
      else
        let flipped = maximum(struck - 10 * supply * (1 - span)) lt half
      end

      * Check that the write took row 7
      let written = (v(xdut.xcell7.x0)[n-1] gt half) ne $data

      * Take the extremes of Q from the strike to the end
      let span = time ge 4.6n
      let q_min = minimum(v(q) + 10 * supply * (1 - span))
      let q_max = maximum(v(q) - 10 * supply * (1 - span))
      if $data = 1
        let held = q_min gt half
      else
        let held = q_max lt half
      end

      * Count the case
      let cases = $cases + 1
      set cases = "$&cases"
      echo case latch $latch data $data read $&read struck $&struck_v flipped $&flipped written $&written held $&held q_read $&q_read q_min $&q_min q_max $&q_max timed $timed resolve_ns $resolve_ns open_ns $open_ns close_ns $close_ns
      if flipped = 0
        let unflipped = $unflipped + 1
        set unflipped = "$&unflipped"
      end
      if $timed = 0
        set untimed = 1
      else
        if $open_ns lt $open
          set open = $open_ns
        end
        if $close_ns lt $close
          set close = $close_ns
        end
      end
      if read = 0 or flipped = 0 or written = 0 or held = 0 or $timed = 0 or $open_ns lt 0 or $close_ns lt 0
        let errors = $errors + 1
        set errors = "$&errors"
      end
    end
  end

  * Print the figures, and the margins only when every case timed its read
  echo qcrit_olatch_n_fc = $high_n
  echo qcrit_olatch_p_fc = $high_p
  echo charge_n_fc = $charge_n
  echo charge_p_fc = $charge_p
  echo errors = $errors
  echo unflipped = $unflipped
  if $untimed = 0 and $cases = 4
    echo sp_open_margin_ns = $open
    echo sae_close_margin_ns = $close
  end
end
.endc
.end
