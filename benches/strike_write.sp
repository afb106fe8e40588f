* strike on a write latch during a write of dice_col
* The run header sets vdd for the corner. A .param vdd here would override it.
.param data=1 wordline=1

* Write row 7 of the column, with the read path idle (SAE and SP low)
Xdut VSS VSS VSS VSS VSS VSS VSS WL7 PRE_N GCLK WE D VSS VSS Q BL BL_ BL1 BL1_ VDD VSS dice_col
VDD VDD 0 {vdd}
VSS VSS 0 0
VD D 0 PWL(0 {vdd*(1-data)} 1n {vdd*(1-data)} 1.05n {vdd*data})
VGCLK GCLK 0 PWL(0 {vdd} 2.8n {vdd} 2.85n 0)
VPRE PRE_N 0 PWL(0 0 3.2n 0 3.25n {vdd})
VWE WE 0 PWL(0 0 3.2n 0 3.25n {vdd} 4.2n {vdd} 4.25n 0)
VWL WL7 0 PWL(0 0 3.3n 0 3.35n {vdd*wordline} 4n {vdd*wordline} 4.05n 0)

* Strike each latch copy from a source that the control loop sets
Istrike0 xdut.w0 0 PWL(0 0 10n 0)
Istrike1 xdut.w1 0 PWL(0 0 10n 0)
Istrike2 xdut.w2 0 PWL(0 0 10n 0)
Istrike3 xdut.w3 0 PWL(0 0 10n 0)
Istrike4 xdut.w4 0 PWL(0 0 10n 0)
Istrike5 xdut.w5 0 PWL(0 0 10n 0)
Istrike6 xdut.w6 0 PWL(0 0 10n 0)
Istrike7 xdut.w7 0 PWL(0 0 10n 0)

* Hold one and zero in two leaf latches with GCLK low
Xhigh VDD VSS HIGH HIGH_ VDD VSS wlatch
Xlow VSS VSS LOW LOW_ VDD VSS wlatch
Ihigh HIGH 0 PWL(0 0 10n 0)
Ilow LOW 0 PWL(0 0 10n 0)

* Start every latch and cell of the column on the value opposite to the data
* Set only the latch nodes that the layout labels, and let the operating point solve their complements.
.ic v(high)={vdd} v(low)=0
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
* Bound the search at 100 fC, well above the critical charge of the latch on either kit
set top = 100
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
      echo strike_write: a leaf latch flips with no strike
      set failed = 1
    end
  else
    if $run = 1
      if flip_n = 0 or flip_p = 0
        echo strike_write: a leaf latch holds against $top fC so the search has no bound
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

* Strike each copy with twice the critical charge of its polarity
* A strike pulls a latch holding one down and lifts a latch holding zero.
if $failed = 0
  let charge = 2 * $high_n
  set charge_n = "$&charge"
  let charge = 2 * $high_p
  set charge_p = "$&charge"
  set cases = 0
  set errors = 0
  set unflipped = 0
  set lates = 0
  set slack = 1e3
  set held = 0
  set pull_lates = 0
  set pull_slack = 1e3
  foreach data 1 0
    alterparam data = $data
    alterparam wordline = 1
    reset
    set removed = ( )
    set failed_copies = ( )
    if $data = 1
      let peak = $charge_n * 1e-5
    else
      let peak = -$charge_p * 1e-5
    end
    set peak = "$&peak"
    foreach copy 0 1 2 3 4 5 6 7
      * Name the source without @, because $copy[pwl] would index the variable
      foreach other 0 1 2 3 4 5 6 7
        alter istrike$other pwl = [ 0 0 10n 0 ]
      end
      alter istrike$copy pwl = [ 0 0 3n 0 3.01n $peak 3.2n 0 ]
      tran 10p 5n
      let n = length(time)
      let half = v(vdd)[0] / 2

      * Check that every latch took the data before the strike
      let before = maximum((time le 2.95n) * vector(n))
      let loaded = 1
      foreach other 0 1 2 3 4 5 6 7
        if (v(xdut.w$other)[before] gt half) ne $data
          let loaded = 0
        end
      end

      * Check that the struck latch is still flipped when the word line rises
      let rise = maximum((time le 3.3n) * vector(n))
      let latch = v(xdut.w$copy)[rise]
      let flipped = (latch gt half) ne $data

      * Judge the written cell at the end, and time the last crossing of each node
      * A node that never crossed started on the written side, so the write was not seen.
      * The node on a bitline that a flipped latch pulls low can recover only after the
      * word line closes, so its crossing is left out of the slack.
      let written = 1
      let crossing = 0
      let position = 0
      let removes = 0
      foreach node x0 x0_ x1 x1_
        let level = v(xdut.xcell7.$node)
        let right = $data
        if position = 1 or position = 3
          let right = 1 - $data
        end
        let struck = position eq floor($copy / 2)
        let removes = removes or (struck and (right eq 0))
        let position = position + 1
        let above = level gt half
        let change = above[1,n-1] ne above[0,n-2]
        let index = maximum(change * (vector(n-1) + 1))
        if above[n-1] ne right or index = 0
          let written = 0
        else
          let cross = time[index-1] + (half - level[index-1]) * (time[index] - time[index-1]) / (level[index] - level[index-1])
          if (struck and right) = 0 and cross gt crossing
            let crossing = cross
          end
        end
      end
      let crossing_ns = crossing * 1e9

      * Count a write that reaches its value only after the word line closes as late
      * The cell then settles from its own nodes, not from the bitlines that should write it.
      let late = written and crossing_ns gt 4

      * Count the case
      let cases = $cases + 1
      set cases = "$&cases"
      echo case data $data copy $copy loaded $&loaded latch $&latch flipped $&flipped written $&written crossing_ns $&crossing_ns
      if flipped = 0
        let unflipped = $unflipped + 1
        set unflipped = "$&unflipped"
      end
      if late
        let lates = $lates + 1
        set lates = "$&lates"
      end
      if loaded = 0 or flipped = 0 or written = 0 or late
        let errors = $errors + 1
        set errors = "$&errors"
        set failed_copies = ( $failed_copies $copy )
      else
        let case_slack = 4 - crossing_ns
        if case_slack lt $slack
          set slack = "$&case_slack"
        end
      end
      if removes
        set removed = ( $removed $copy )
      end
    end

    * Repeat each case that removes a pull-down with the word line held low
    * With the word line open, a cell already written from the other three bitlines pulls the line down
    * itself through its access device, so only this run judges the remaining copy alone.
    alterparam wordline = 0
    reset
    foreach copy $removed
      foreach other 0 1 2 3 4 5 6 7
        alter istrike$other pwl = [ 0 0 10n 0 ]
      end
      alter istrike$copy pwl = [ 0 0 3n 0 3.01n $peak 3.2n 0 ]
      tran 10p 4.05n
      let n = length(time)
      let tenth = v(vdd)[0] / 10

      * Pick the bitline of the struck copy
      let position = 0
      foreach name bl bl_ bl1 bl1_
        if position = floor($copy / 2)
          set line = $name
        end
        let position = position + 1
      end

      * Check that the struck latch still holds the flipped value when the word line would close
      * A latch that turns back over restores the pull-down that the case removes, so the case fails.
      let close = maximum((time le 4n) * vector(n))
      let kept = (v(xdut.w$copy)[close] gt 5 * tenth) ne $data

      * Time the last crossing of a tenth of the supply
      * Mark the case late before reading the line, so that a line that ends above a tenth, never crossed it
      * or is missing from the run leaves the fall unmeasured and the case failed.
      set fall = none
      let slow = 1
      let level = v($line)
      let above = level gt tenth
      let change = above[1,n-1] ne above[0,n-2]
      let index = maximum(change * (vector(n-1) + 1))
      if above[n-1] = 0 and index > 0
        let fall_ns = 1e9 * (time[index-1] + (tenth - level[index-1]) * (time[index] - time[index-1]) / (level[index] - level[index-1]))
        set fall = "$&fall_ns"
        let slow = fall_ns gt 4
      end

      * Count the case once in errors, though it may also have failed with the word line open
      set counted = 0
      foreach other $failed_copies
        if $other = $copy
          set counted = 1
        end
      end
      let held = $held + 1
      set held = "$&held"
      echo case data $data copy $copy held bitline $line fall_ns $fall late $&slow kept $&kept
      if slow
        let pull_lates = $pull_lates + 1
        set pull_lates = "$&pull_lates"
      end
      if slow or kept = 0
        if $counted = 0
          let errors = $errors + 1
          set errors = "$&errors"
        end
      else
        let case_slack = 4 - fall_ns
        if case_slack lt $pull_slack
          set pull_slack = "$&case_slack"
        end
      end
    end
  end

  * Print the figures, and both slacks only when every case passed
  * A wrong count of runs leaves errors unprinted, so the row fails rather than pass on cases never run.
  echo qcrit_latch_n_fc = $high_n
  echo qcrit_latch_p_fc = $high_p
  echo charge_n_fc = $charge_n
  echo charge_p_fc = $charge_p
  if $cases = 16 and $held = 8
    echo errors = $errors
  else
    echo strike_write: $cases cases and $held runs with the word line held low where 16 and 8 are due
  end
  echo unflipped = $unflipped
  echo late = $lates
  echo pull_down_late = $pull_lates
  if $errors = 0 and $cases = 16 and $held = 8
    echo write_slack_ns = $slack
    echo pull_down_slack_ns = $pull_slack
  end
end
.endc
.end
