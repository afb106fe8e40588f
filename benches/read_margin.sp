* read margin of dice_cell
* The run header sets vdd for the corner. A .param vdd here would override it.
.param polarity=1

Xdut BL BL_ BL1 BL1_ WL VDD VSS X0 X0_ X1 X1_ G0 G0_ G1 G1_ dice_cell_split
VDD VDD 0 {vdd}
VSS VSS 0 0
VWL WL 0 {vdd}
VBL BL 0 {vdd}
VBLB BL_ 0 {vdd}
VBL1 BL1 0 {vdd}
VBL1B BL1_ 0 {vdd}

* Push every gate connection against the held state, then take the push away
* polarity = 1 holds a zero (X0 and X1 low) and lifts the gates of the low nodes;
* polarity = -1 holds a one. A cell that survives returns to its state.
VG0 G0 X0 PWL(0 0 1n 0 2n 0 202n 0 203n 0)
VG0B G0_ X0_ PWL(0 0 1n 0 2n 0 202n 0 203n 0)
VG1 G1 X1 PWL(0 0 1n 0 2n 0 202n 0 203n 0)
VG1B G1_ X1_ PWL(0 0 1n 0 2n 0 202n 0 203n 0)

.ic v(x0)={vdd*(1-polarity)/2} v(x1)={vdd*(1-polarity)/2} v(x0_)={vdd*(1+polarity)/2} v(x1_)={vdd*(1+polarity)/2}
.option method=gear
* Tighten reltol and shunt every node with 1 Tohm: without them, a few sg13g2
* mismatch samples at fs_high_hot stopped on a collapsed time step near their
* flip, and a stopped step voids the run.
.option reltol=1e-4 rshunt=1e12

.control
set steps = 12
set failed = 0
let runs = $steps + 2
set runs = "$&runs"
foreach polarity 1 -1
  alterparam polarity = $polarity
  reset

  * Run with no push and with half the supply, then bisect between them
  set run = 0
  set low = 0
  set high = 0
  repeat $runs
    if $run = 0
      set push = 0
    else
      let push = ($low + $high) / 2
      set push = "$&push"
    end
    * Set the push with alter, which keeps the circuit loaded
    let rise = $polarity * $push
    let fall = -$polarity * $push
    alter @vg0[pwl] = [ 0 0 1n 0 2n $&rise 202n $&rise 203n 0 ]
    alter @vg1[pwl] = [ 0 0 1n 0 2n $&rise 202n $&rise 203n 0 ]
    alter @vg0b[pwl] = [ 0 0 1n 0 2n $&fall 202n $&fall 203n 0 ]
    alter @vg1b[pwl] = [ 0 0 1n 0 2n $&fall 202n $&fall 203n 0 ]
    tran 1n 205n
    let last = length(time) - 1
    let supply = v(vdd)[0]
    let held = $polarity * (v(x0_)[last] - v(x0)[last]) gt supply / 2 and $polarity * (v(x1_)[last] - v(x1)[last]) gt supply / 2
    if $run = 0
      let high = supply
      set high = "$&high"
      if held = 0
        echo read_margin: polarity $polarity, the cell loses its state with no push
        set failed = 1
      end
    else
      if $run = 1
        if held
          echo read_margin: polarity $polarity, the cell holds against half the supply, so the search has no bound
          set failed = 1
        end
        set high = $push
      else
        if held
          set low = $push
        else
          set high = $push
        end
      end
    end
    let run = $run + 1
    set run = "$&run"
  end
  if $polarity = 1
    set zero = $low
  else
    set one = $low
  end
end

* Print the figures only when both searches had their bounds
if $failed = 0
  echo read_margin_zero = $zero
  echo read_margin_one = $one
  if $zero < $one
    echo read_margin_v = $zero
  else
    echo read_margin_v = $one
  end
end
.endc
.end
