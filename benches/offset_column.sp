* input offset of both sense amplifiers inside dice_col
* The run header sets vdd for the corner. A .param vdd here would override it.

* Word lines, WE, GCLK and SP low, D low, precharge off
Xdut VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VSS VSS SAE VSS Q BL BL_ BL1 BL1_ VDD VSS dice_col
VDD VDD 0 {vdd}
VSS VSS 0 0
VSAE SAE 0 PWL(0 0 0.2n 0 0.25n {vdd})

* Bitlines, set by the control loop
VBL BL 0 {vdd}
VBLB BL_ 0 {vdd}
VBL1 BL1 0 {vdd}
VBL1B BL1_ 0 {vdd}

* Keep the step and tolerance of the leaf's offset bench, whose decision moves with the time step
.option method=gear reltol=1e-5

.control
* Bound the split at 1000 mV and bisect it in 14 steps to 0.12 mV, as on the leaf
set bound = 1000
set steps = 14
set failed = 0

* Read the supply of the corner
op
let supply = v(vdd)
set supply = "$&supply"

* Bisect both amplifiers in the same runs, since they share only SAE and the supplies
* SA0 decides on BL minus BL_ and SA1 on BL1 minus BL1_. A0 and A1 are high when the true line is higher.
let runs = $steps + 2
set runs = "$&runs"
set run = 0
let low = -$bound
set low0 = "$&low"
set low1 = "$&low"
set high0 = $bound
set high1 = $bound
repeat $runs
  if $run = 0
    set split0 = $low0
    set split1 = $low1
  else
    if $run = 1
      set split0 = $high0
      set split1 = $high1
    else
      let middle = (($low0) + ($high0)) / 2
      set split0 = "$&middle"
      let middle = (($low1) + ($high1)) / 2
      set split1 = "$&middle"
    end
  end

  * Hold the higher line of each pair at the supply and lower the other by the split
  let level = $supply - ((($split0) lt 0) * abs($split0) / 1000)
  alter vbl dc = $&level
  let level = $supply - ((($split0) gt 0) * abs($split0) / 1000)
  alter vblb dc = $&level
  let level = $supply - ((($split1) lt 0) * abs($split1) / 1000)
  alter vbl1 dc = $&level
  let level = $supply - ((($split1) gt 0) * abs($split1) / 1000)
  alter vbl1b dc = $&level
  tran 20p 2.5n

  * Read the outputs at rest before SAE and after 2.25 ns of evaluation
  let last = length(time) - 1
  let rest = maximum((time le 0.15n) * vector(length(time)))
  let half = $supply / 2
  let idle0 = v(xdut.a0)[rest] lt half and v(xdut.a0_)[rest] lt half
  let idle1 = v(xdut.a1)[rest] lt half and v(xdut.a1_)[rest] lt half
  let true_high0 = v(xdut.a0)[last] gt v(xdut.a0_)[last]
  let true_high1 = v(xdut.a1)[last] gt v(xdut.a1_)[last]
  let resolved0 = (v(xdut.a0)[last] gt half) ne (v(xdut.a0_)[last] gt half)
  let resolved1 = (v(xdut.a1)[last] gt half) ne (v(xdut.a1_)[last] gt half)
  let end0 = v(xdut.a0)[last]
  let end1 = v(xdut.a1)[last]
  echo step $run split0_mv $split0 a0 $&end0 split1_mv $split1 a1 $&end1

  * Check both bounds, then keep the half that holds each flip
  if $run = 0
    if idle0 = 0 or resolved0 = 0 or true_high0 or idle1 = 0 or resolved1 = 0 or true_high1
      echo offset_column: A0 or A1 is not low at a split of $low0 mV, so the search has no lower bound
      set failed = 1
    end
  else
    if $run = 1
      if idle0 = 0 or resolved0 = 0 or true_high0 = 0 or idle1 = 0 or resolved1 = 0 or true_high1 = 0
        echo offset_column: A0 or A1 is not high at a split of $high0 mV, so the search has no upper bound
        set failed = 1
      end
    else
      if true_high0
        set high0 = $split0
      else
        set low0 = $split0
      end
      if true_high1
        set high1 = $split1
      else
        set low1 = $split1
      end
    end
  end
  if $failed = 1 and $run = 1
    break
  end
  let run = $run + 1
  set run = "$&run"
end

* Print the middle of each last interval
if $failed = 0
  let offset = (($low0) + ($high0)) / 2
  echo offset_sa0_mv = $&offset
  let offset = (($low1) + ($high1)) / 2
  echo offset_sa1_mv = $&offset
  let resolution = ($high0) - ($low0)
  echo resolution_mv = $&resolution
end
.endc
.end
