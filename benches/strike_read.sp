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
* SP opens 0.35 ns after SAE and falls 0.3 ns after the word line closes. At ss_low_hot an amplifier
* with four sigma of offset against the split resolves 0.2 ns after SAE, and the extracted output latch
* settles 0.45 ns after SP opens. SAE falls 0.1 ns after SP, behind the latch's own inverted clock.
VSAE SAE 0 PWL(0 0 3.8n 0 3.85n {vdd} 4.75n {vdd} 4.8n 0)
VSP SP 0 PWL(0 0 4.15n 0 4.2n {vdd} 4.65n {vdd} 4.7n 0)
VWE WE 0 PWL(0 0 8.2n 0 8.25n {vdd} 9.2n {vdd} 9.25n 0)

* Strike each output latch from a source that the control loop sets
Istrike0 xdut.q0_ 0 PWL(0 0 10n 0)
Istrike1 xdut.q1_ 0 PWL(0 0 10n 0)

* Hold Q_ at one and at zero in two leaf latches with SP low
Xhigh VSS VSS HIGH_Q HIGH VDD VSS olatch
Xlow VDD VSS LOW_Q LOW VDD VSS olatch
Ihigh HIGH 0 PWL(0 0 10n 0)
Ilow LOW 0 PWL(0 0 10n 0)

* Read the temperature of the run, which picks the offset of its corner
Btemperature TEMPERATURE 0 V={temper}
RTEMPERATURE TEMPERATURE 0 1meg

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
* Offset sigma of the extracted sense leaf at each corner in mV, from the mc_offset row of signoff run
* signoff/dice8x8_sky130.toml at commit 4a81593, 40 samples a corner, and the threshold shift of one input
* device that adds four sigma of offset to that leaf, from scripts/shift_offset at commit cf0210f. The shift
* is 7 to 25 % smaller than the offset that it adds.
op
let supply = v(vdd)
let temperature = v(temperature)
set sigma = 0
if abs(supply - 1.8) lt 1e-3 and abs(temperature - 27) lt 0.5
  set sigma = 41.98
  set shift_mv = 147.41
end
if abs(supply - 1.62) lt 1e-3 and abs(temperature - 125) lt 0.5
  set sigma = 41.59
  set shift_mv = 144.04
end
if abs(supply - 1.98) lt 1e-3 and abs(temperature + 40) lt 0.5
  set sigma = 41.03
  set shift_mv = 148.19
end
if abs(supply - 1.62) lt 1e-3 and abs(temperature + 40) lt 0.5
  set sigma = 39.21
  set shift_mv = 146.34
end
if abs(supply - 1.98) lt 1e-3 and abs(temperature - 125) lt 0.5
  set sigma = 44.82
  set shift_mv = 144.04
end
set failed = 0
if $sigma = 0
  echo strike_read: no offset is known at $&supply V and $&temperature C and the input shift is not set
  set failed = 1
  set shift_mv = 0
end
let shift = $shift_mv / 1000
set shift = "$&shift"

* Find the input device on each bitline by its connections, since the extracted column renumbers them
* The command file sets only variables, and sourcing it loads an empty circuit that remcirc drops again.
shell python3 $ROOT/benches/sense_inputs.py run.sp xdut inputs.cir
source inputs.cir
remcirc
if $?inputs_found = 0
  echo strike_read: the input devices of the amplifiers were not found
  set failed = 1
end

* Bound the search at 300 fC, well above the critical charge of the latch on either kit
set top = 300
set steps = 14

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
  set unshifted = 0
  set open = 1e3
  set capture = 1e3
  set hold = 1e3
  set open_shifted = 1e3
  set capture_shifted = 1e3
  foreach data 1 0
    alterparam data = $data
    reset
    if $data = 1
      let peak = -$charge_p * 1e-5
    else
      let peak = $charge_n * 1e-5
    end
    set peak = "$&peak"

    * Pick in each amplifier the input on the line that the read leaves high, and the line it must not be on
    if $data = 1
      set device0 = $input_device_bl
      set source0 = $input_source_bl
      set gate0 = $input_gate_bl
      set other0 = $input_gate_bl_
      set device1 = $input_device_bl1
      set source1 = $input_source_bl1
      set gate1 = $input_gate_bl1
      set other1 = $input_gate_bl1_
    else
      set device0 = $input_device_bl_
      set source0 = $input_source_bl_
      set gate0 = $input_gate_bl_
      set other0 = $input_gate_bl
      set device1 = $input_device_bl1_
      set source1 = $input_source_bl1_
      set gate1 = $input_gate_bl1_
      set other1 = $input_gate_bl1
    end
    let base = @{$device0}[{$input_parameter}]
    set base0 = "$&base"
    let base = @{$device1}[{$input_parameter}]
    set base1 = "$&base"

    * Time the read on runs of their own to 5.1 ns, before any strike, in steps of 5 ps at most
    * The second run raises the threshold of both picked inputs by four sigma of offset, against the split.
    alter istrike0 pwl = [ 0 0 10n 0 ]
    alter istrike1 pwl = [ 0 0 10n 0 ]
    set bad = 0
    foreach shifted 0 1
      if $shifted = 1
        let level = $base0 + $shift
        alter $device0 $input_parameter = $&level
        let level = $base1 + $shift
        alter $device1 $input_parameter = $&level
      end
      delete all
      save all @{$device0}[vgs] @{$device0}[vth] @{$device1}[vgs] @{$device1}[vth]
      tran 5p 5.1n
      let n = length(time)
      let index = vector(n)
      let supply = v(vdd)[0]
      let half = supply / 2
      set timed = 1

      * Take the first rising crossing of each level
      * SP opens at 10 % of the supply and closes at 10 % again. A latch's inverted clock SPB closes its
      * PMOS at 90 %. An amplifier has resolved when its true or complement output passes 90 %.
      let level_sae_rise = v(sae) - half
      let level_sp_open = v(sp) - 0.1 * supply
      let level_sp_close = 0.1 * supply - v(sp)
      let level_spb0_close = v(xdut.xol0.spb) - 0.9 * supply
      let level_spb1_close = v(xdut.xol1.spb) - 0.9 * supply
      let level_a0 = v(xdut.a0) - 0.9 * supply
      let other = v(xdut.a0_) - 0.9 * supply
      let level_a0 = level_a0 * (level_a0 ge other) + other * (level_a0 lt other)
      let level_a1 = v(xdut.a1) - 0.9 * supply
      let other = v(xdut.a1_) - 0.9 * supply
      let level_a1 = level_a1 * (level_a1 ge other) + other * (level_a1 lt other)
      foreach edge sae_rise sp_open sp_close spb0_close spb1_close a0 a1
        let level = level_$edge
        let rising = (level[1,n-1] gt 0) and (level[0,n-2] le 0)
        let found = maximum(rising * (n - index[1,n-1]))
        let at_$edge = 0
        if found gt 0
          let at = n - found
          let at_$edge = time[at-1] + level[at-1] * (time[at] - time[at-1]) / (level[at-1] - level[at])
        else
          set timed = 0
        end
      end
      let resolved = at_a0 * (at_a0 ge at_a1) + at_a1 * (at_a0 lt at_a1)

      * Take the last time each latch output enters 10 % of the supply around the read data's complement
      * An output that ends elsewhere was captured wrong, or frozen part way, and leaves the read untimed.
      set right = 1
      foreach latch 0 1
        let target = supply * (1 - $data)
        let level = 0.1 * supply - abs(v(xdut.q{$latch}_) - target)
        let entering = (level[1,n-1] gt 0) and (level[0,n-2] le 0)
        let found = maximum(entering * index[1,n-1])
        let settle_$latch = 0
        if level[n-1] gt 0 and found gt 0
          let settle_$latch = time[found-1] + level[found-1] * (time[found] - time[found-1]) / (level[found-1] - level[found])
        else
          set timed = 0
        end
        let final = v(xdut.q{$latch}_)[n-1]
        if abs(final - target) ge half
          set right = 0
        end
      end

      * Time the capture from the later output to the first device of either pass gate turning off
      let closing = at_sp_close * (at_sp_close le at_spb0_close) + at_spb0_close * (at_sp_close gt at_spb0_close)
      let closing = closing * (closing le at_spb1_close) + at_spb1_close * (closing gt at_spb1_close)
      let settled = settle_0 * (settle_0 ge settle_1) + settle_1 * (settle_0 lt settle_1)
      let capture_ns = (closing - settled) * 1e9

      * Time the hold from each latch closing whole to its input leaving the level it resolved to
      * Take the input's last departure, because opening the latch dips the input for tens of ps by
      * charge sharing and it recovers. A read of zero leaves both inputs low through the reset.
      set hold_run = 1e3
      foreach latch 0 1
        let closed = at_sp_close * (at_sp_close ge at_spb{$latch}_close) + at_spb{$latch}_close * (at_sp_close lt at_spb{$latch}_close)
        if $data = 1
          let level = 0.9 * supply - v(xdut.a{$latch})
        else
          let level = v(xdut.a{$latch}) - 0.1 * supply
        end
        let level = level * (time ge resolved) - supply * (time lt resolved)
        let leaving = (level[1,n-1] gt 0) and (level[0,n-2] le 0)
        let found = maximum(leaving * index[1,n-1])
        if level[n-1] gt 0 and found gt 0
          let leaving = time[found-1] + level[found-1] * (time[found] - time[found-1]) / (level[found-1] - level[found])
          let hold_ns = (leaving - closed) * 1e9
          if hold_ns lt $hold_run
            set hold_run = "$&hold_ns"
          end
        else
          if $data = 1
            set timed = 0
          end
        end
      end

      * Check that each picked input's gate is on its line just before SAE rises, when no tail current flows
      set checked = 1
      let probe = maximum((time le 3.8n) * index)
      let gate_error0 = abs(@{$device0}[vgs][probe] + v({$source0})[probe] - v({$gate0})[probe])
      let split0 = abs(v({$gate0})[probe] - v({$other0})[probe])
      let gate_error1 = abs(@{$device1}[vgs][probe] + v({$source1})[probe] - v({$gate1})[probe])
      let split1 = abs(v({$gate1})[probe] - v({$other1})[probe])
      if gate_error0 ge 0.02 or split0 lt 0.08 or gate_error1 ge 0.02 or split1 lt 0.08
        set checked = 0
      end

      * Check that the shift moved each threshold by its amount, within 10 % at the operating point
      let threshold0 = @{$device0}[vth][0]
      let threshold1 = @{$device1}[vth][0]
      if $shifted = 0
        set matched0 = "$&threshold0"
        set matched1 = "$&threshold1"
        let moved_mv = 0
      else
        let moved0 = threshold0 - $matched0
        let moved1 = threshold1 - $matched1
        let moved_mv = 1000 * (moved0 * (moved0 le moved1) + moved1 * (moved0 gt moved1))
        let altered0 = @{$device0}[{$input_parameter}] - $base0
        let altered1 = @{$device1}[{$input_parameter}] - $base1
        if abs(moved0 - $shift) gt 0.1 * $shift or abs(moved1 - $shift) gt 0.1 * $shift
          set checked = 0
        end
        if abs(altered0 - $shift) gt 1e-6 or abs(altered1 - $shift) gt 1e-6
          set checked = 0
        end
        alter $device0 $input_parameter = $base0
        alter $device1 $input_parameter = $base1
      end

      * Keep the least margins of the matched and the shifted runs
      let resolve_ns = (resolved - at_sae_rise) * 1e9
      let open_ns = (at_sp_open - resolved) * 1e9
      set hold_text = $hold_run
      if $hold_run = 1e3
        set hold_text = none
      end
      echo timing data $data shifted $shifted timed $timed right $right checked $checked resolve_ns $&resolve_ns open_ns $&open_ns capture_ns $&capture_ns hold_ns $hold_text moved_mv $&moved_mv
      if $timed = 0
        set untimed = 1
        set bad = 1
      else
        if $shifted = 0
          if open_ns lt $open
            set open = "$&open_ns"
          end
          if capture_ns lt $capture
            set capture = "$&capture_ns"
          end
        else
          if open_ns lt $open_shifted
            set open_shifted = "$&open_ns"
          end
          if capture_ns lt $capture_shifted
            set capture_shifted = "$&capture_ns"
          end
        end
        if $hold_run lt $hold
          set hold = $hold_run
        end
        if open_ns lt 0 or capture_ns lt 0 or $hold_run lt 0
          set bad = 1
        end
      end
      if $right = 0 or $checked = 0
        set bad = 1
      end
      if $checked = 0
        set unshifted = 1
      end
    end
    delete all

    foreach latch 0 1
      * Run the whole span, with the idle part in steps of up to 20 ns since nothing but leakage moves there
      alter istrike0 pwl = [ 0 0 10n 0 ]
      alter istrike1 pwl = [ 0 0 10n 0 ]
      alter istrike$latch pwl = [ 0 0 5n 0 5.01n $peak 5.2n 0 ]
      tran 10p 10.01u 0 20n
      let n = length(time)
      let index = vector(n)
      let supply = v(vdd)[0]
      let half = supply / 2

      * Check that Q and both output latches read the data just before the strike
      let before = maximum((time le 5n) * index)
      let right = supply * $data
      let read = abs(v(q)[before] - right) lt half
      let read = read and (abs(v(xdut.q0_)[before] + right - supply) lt half)
      let read = read and (abs(v(xdut.q1_)[before] + right - supply) lt half)
      let q_read = v(q)[before]

      * Check that the struck latch has turned over by 5.4 ns and stays so, which leaves Q to the keeper
      let span = time ge 5.4n
      let struck = v(xdut.q{$latch}_)
      let struck_v = struck[maximum((time le 5.4n) * index)]
      if $data = 1
        let flipped = minimum(struck + 10 * supply * (1 - span)) gt half
      else
        let flipped = maximum(struck - 10 * supply * (1 - span)) lt half
      end

      * Check that the write took row 7
      let written = (v(xdut.xcell7.x0)[n-1] gt half) ne $data

      * Take the extremes of Q from the strike to the end
      let span = time ge 5n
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
      echo case latch $latch data $data read $&read struck $&struck_v flipped $&flipped written $&written held $&held q_read $&q_read q_min $&q_min q_max $&q_max timing_bad $bad
      if flipped = 0
        let unflipped = $unflipped + 1
        set unflipped = "$&unflipped"
      end
      if read = 0 or flipped = 0 or written = 0 or held = 0 or $bad = 1
        let errors = $errors + 1
        set errors = "$&errors"
      end
    end
  end

  * Print the figures, the margins only when every read was timed, and the shifted ones only when both
  * shifts were checked
  echo qcrit_olatch_n_fc = $high_n
  echo qcrit_olatch_p_fc = $high_p
  echo charge_n_fc = $charge_n
  echo charge_p_fc = $charge_p
  echo input_shift_mv = $shift_mv
  echo errors = $errors
  echo unflipped = $unflipped
  if $untimed = 0 and $cases = 4
    echo sp_open_margin_ns = $open
    echo capture_margin_ns = $capture
    echo sense_hold_margin_ns = $hold
    if $unshifted = 0
      echo sp_open_margin_4sigma_ns = $open_shifted
      echo capture_margin_4sigma_ns = $capture_shifted
    end
  end
end
.endc
.end
