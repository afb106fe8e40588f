* input offset of the sense amplifier
* The run header sets vdd for the corner. A .param vdd here would override it.

Xdut BL BL_ SAE OUT OUT_ VDD VSS sense
VDD VDD 0 {vdd}
VSS VSS 0 0
VSAE SAE 0 PWL(0 0 0.2n 0 0.25n {vdd})

* Inputs, set by the control loop
VBL BL 0 {vdd}
VBLB BL_ 0 {vdd}

* The decision moves by several mV between 5 ps and 0.5 ps steps at the default reltol.
* A tight reltol brings 20 ps steps within 4 mV of the finest run at a fraction of its time.
.option method=gear reltol=1e-5

.control
* Bound the split at 1000 mV and bisect it in 14 steps to 0.12 mV
* The largest offset of 40 samples at each corner was 565 mV, on the schematic at ff_high_cold.
set bound = 1000
set steps = 14
set failed = 0

* Read the supply of the corner
op
let supply = v(vdd)
set supply = "$&supply"

let runs = $steps + 2
set runs = "$&runs"
set run = 0
let low = -$bound
set low = "$&low"
set high = $bound
repeat $runs
  if $run = 0
    set split = $low
  else
    if $run = 1
      set split = $high
    else
      let middle = (($low) + ($high)) / 2
      set split = "$&middle"
    end
  end

  * Hold the higher input at the supply and lower the other by the split, BL minus BL_ in mV
  * In a read the line that the cell does not pull stays at its precharge level, so near the
  * decision both inputs sit within the offset of the supply.
  let level_bl = $supply - ((($split) lt 0) * abs($split) / 1000)
  let level_blb = $supply - ((($split) gt 0) * abs($split) / 1000)
  alter vbl dc = $&level_bl
  alter vblb dc = $&level_blb
  tran 20p 2.5n

  * Read the outputs at rest before SAE and after 2.25 ns of evaluation
  let last = length(time) - 1
  let rest = maximum((time le 0.15n) * vector(length(time)))
  let half = $supply / 2
  let idle = v(out)[rest] lt half and v(out_)[rest] lt half
  let true_high = v(out)[last] gt v(out_)[last]
  let resolved = (v(out)[last] gt half) ne (v(out_)[last] gt half)
  let out_end = v(out)[last]
  let complement_end = v(out_)[last]
  echo step $run split_mv $split out $&out_end out_ $&complement_end

  * Check both bounds, then keep the half that holds the flip
  if $run = 0
    if idle = 0 or resolved = 0 or true_high
      echo offset: OUT is not low at a split of $low mV, so the search has no lower bound
      set failed = 1
    end
  else
    if $run = 1
      if idle = 0 or resolved = 0 or true_high = 0
        echo offset: OUT is not high at a split of $high mV, so the search has no upper bound
        set failed = 1
      end
    else
      if true_high
        set high = $split
      else
        set low = $split
      end
    end
  end
  if $failed = 1 and $run = 1
    break
  end
  let run = $run + 1
  set run = "$&run"
end

* Print the middle of the last interval
if $failed = 0
  let offset = (($low) + ($high)) / 2
  let resolution = ($high) - ($low)
  echo offset_mv = $&offset
  echo resolution_mv = $&resolution
end
.endc
.end
