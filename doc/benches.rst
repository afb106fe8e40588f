Benches
=======

Each bench is a plain ngspice deck under ``benches/``. signoff runs it on the extracted netlists at
every corner of the specification, and ``isobit sim`` runs it on the schematic netlists. A deck
prints its figures as ``name = value``. A deck that cannot measure a figure must fail, and never
prints a zero in its place.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - Rows
     - State
   * - write_margin
     - ``dice_cell``
     - write_margin, mc_write_margin
     - built on sky130 and sg13g2
   * - read_margin
     - ``dice_cell``
     - read_margin, mc_read_margin (stretch rows of the project)
     - built on sky130 and sg13g2
   * - pattern
     - ``dice8x8``
     - pattern, read_time
     - not built yet
   * - strike
     - ``dice_col``
     - strike
     - not built yet
   * - strike_write
     - ``dice_col``, with two ``wlatch`` leaves beside it
     - strike_write
     - built on sky130
   * - strike_read
     - ``dice_col``
     - strike_read
     - not built yet

To run a bench at one corner while you work, use one of these:

.. code-block:: sh

   signoff sim signoff/dice8x8_sky130.toml write_margin --corner tt
   isobit sim write_margin --kit sky130 --corner tt

The first runs on the extracted cell and the second on the schematic. signoff sets the supply of
each corner through the deck's parameter ``vdd``.

write_margin
------------

The bench measures how far the bitlines must fall to write ``dice_cell``. The word line is held at
the supply for the whole run, and the cell starts at zero, set by ``.ic`` on its four storage
nodes.

First a one is written. After a 10 ns hold with every bitline at the supply, BL\_ and BL1\_ ramp
together from the supply to ground in 200 ns while BL and BL1 stay at the supply. The bench records
the level of BL\_ at which X0\_ falls through half the supply. BL\_ and BL1\_ then return to the
supply, and after another 10 ns hold BL and BL1 ramp down in the same way to write the zero back,
with the level of BL taken where X0 falls through half the supply.

Each crossing is searched only from the start of its own ramp. A cell that the open word line
disturbs flips during the hold, so its write is left unmeasured and the run fails rather than
reporting the flip as a write at the full supply. ``tests/test_write_margin.py`` holds a cell with
an always-on pull-down to this.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``write_one``
     - BL\_ level at which the cell takes a one
   * - ``write_zero``
     - BL level at which the cell takes a zero
   * - ``margin_v``
     - the smaller of the two, which the rows judge

The ramp must be slow enough for the cell to follow it. To check this,
``tests/test_write_margin.py`` repeats the write as a DC sweep of the falling bitline pair at tt,
and the two results must agree within 10 mV.

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Limit on sky130
     - Limit on sg13g2
   * - write_margin
     - every corner
     - at least 0.27 V
     - at least 0.18 V
   * - mc_write_margin
     - 40 mismatch samples with fixed seeds, every sample judged
     - at least 0.27 V
     - at least 0.18 V

read_margin
-----------

The bench measures the static noise margin of ``dice_cell`` in read. The word line and all four
bitlines are held at the supply, as in a read with the bitlines precharged. A DC source is placed in
series with the gate connections of each storage node, and all four push against the held state:
the gates driven by a node at zero see it raised by the push, and those driven by a node at one see
it lowered. The bench finds the largest push that the cell survives.

A raised word line cannot serve as the read figure. With matched devices and every bitline at the
supply, the ring maps onto itself when the stored value is inverted, so a static read only pulls the
four nodes together and no word-line level decides a flip.

The storage nodes of a drawn cell drive their gates through its own wiring, so the bench cannot
reach those connections in a plain deck. ``benches/read_margin.py`` therefore runs it. signoff
calls the script as a command bench for each corner and sample, and the script rewrites the
``dice_cell`` of the extracted netlist as ``dice_cell_split``, whose gates on X0, X0\_, X1 and X1\_
come out on the ports G0, G0\_, G1 and G1\_. Every parasitic capacitance stays on the storage node.
``isobit.netlist`` writes the same view of the schematic with the same function, for ``isobit sim``
and the sizer.

Each step of the search is a transient of 205 ns. The cell starts in its held state, set by ``.ic``
and solved at the operating point. The push ramps in over 1 ns, holds for 200 ns and ramps out
again, and the cell has survived when both node pairs end more than half the supply apart in the
held sense. The hold is long because a cell just past its margin leaves its state slowly. A cell
whose X0 access device was off read 55 mV (sky130) and 152 mV (sg13g2) above the DC sweep below with
a hold of 4 ns, as in commit 5844fee, and a sky130 cell of P 0.42/0.2, N 0.52/0.15 and A 0.52/0.15
um still read 31 mV high with a hold of 50 ns, in ``test_bisection_agrees_on_a_slow_flip`` of
``tests/test_read_margin.py``. The search first checks that the cell holds with no push and flips
under a push of half the supply, and then bisects between the two in 12 steps, a resolution of 0.22
mV on sky130 and 0.15 mV on sg13g2. It runs once with the cell holding zero and once holding one,
and sets the push of each step on the sources with ``alter``, so the circuit is loaded once for each
stored value. If either end check fails, the deck prints a message and no figure, so the run fails.

A few mismatch samples of the sg13g2 PSP models collapse the time step on one step of the search,
and a collapsed step voids the run. The deck therefore sets ``reltol=1e-4`` and ``rshunt=1e12``, and
``isobit.sim`` runs a deck whose step still collapses once more with ``.option method=trap``,
keeping the first log as ``collapsed.log`` in the run folder. Both ``isobit sim`` and the command
that signoff runs go through it. In ``signoff sim signoff/dice8x8_sg13g2.toml read_margin --corner
fs_high_hot --samples 300`` on the sized cell, sample 132 took the second run and every sample gave
a figure. ``tests/test_read_margin.py`` keeps that sample as a case.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``read_margin_zero``
     - largest push that a cell holding zero survives
   * - ``read_margin_one``
     - largest push that a cell holding one survives
   * - ``read_margin_v``
     - the smaller of the two, which the rows judge

``tests/test_read_margin.py`` repeats the measurement at tt on the schematic as a DC sweep of one
cell for each stored value (``tests/cases/read_margin_dc_zero.sp`` and ``read_margin_dc_one.sp``),
which follows the held state until it disappears, and the two must agree within 5 mV. The same
comparison runs on a cell with wider access devices on X0\_ and X1\_, which hold a one less well
than a zero, and on the cell with its X0 access device off.

The rows are stretch rows of the project, so they are printed and gate nothing. The sizer holds the
same figure to its own criterion (see the sizing report).

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Bound on both kits
   * - read_margin
     - every corner
     - at least 0 V
   * - mc_read_margin
     - 40 mismatch samples with fixed seeds, every sample judged
     - at least 0 V

The column cycle
----------------

The benches on ``dice_col`` and ``dice8x8`` use a 5 ns cycle. The control edges are driven by the
bench, and one timing serves every corner.

.. list-table::
   :header-rows: 1

   * - Time in the cycle (ns)
     - Read
     - Write
   * - 0 to 3.2
     - PRE_N low, bitlines precharged
     - PRE_N low, GCLK high while D settles
   * - 2.8
     -
     - GCLK low, the write latches hold
   * - 3.2
     - PRE_N high
     - PRE_N high, WE high
   * - 3.3 to 4.0
     - RS high, bitlines split
     - RS high, bitlines driven
   * - 3.8 to 4.3
     - SAE high
     -
   * - 3.9 to 4.2
     - SP high, then Q held
     -
   * - 4.2
     -
     - WE low

pattern
-------

Not built yet.

The bench writes and reads every cell of ``dice8x8`` in both values with its neighbours opposite.
It writes a checkerboard row by row and reads it back row by row, then does the same with the
inverse, 32 cycles in all. This is the form that runs at every corner in CI. The datasheet run adds
all zeros and all ones outside CI.

A checkerboard holds only two words, so a row select that reaches the wrong word line, or two
joined word lines, can still read back right. The bench therefore has a second pass, in which it
writes all eight rows and then reads all eight rows. Row r holds ones in D[0] to D[r] and zeros
above, so every row and every column holds a different number of ones. This pass runs at least once
at tt on the schematic array.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``errors``
     - bits read wrong
   * - ``read_ns``
     - slowest read, from RS rising through half the supply to Q crossing half the supply

strike
------

Not built yet.

The bench strikes one storage node of a cell in ``dice_col`` while that cell is read. The strike
current is a fixed PWL shape scaled so that its integral equals the charge. It pulls the struck
node toward the other rail, down for a node at one (a hit on an NMOS drain) and up for a node at
zero (a hit on a PMOS drain). At the base strike time of 3.4 ns the pulse peaks 10 ps later and
has ended by 3.6 ns. A unit test checks the sign and the integral of the written PWL for both
polarities.

The charge is twice the critical charge of ``ref6t`` for the same polarity. That critical charge is
measured in hold (word line low) with the same current shape, by a bisection of 14 steps on the
extracted ``ref6t`` over a 0.5 ns window from the settled state, once for each polarity and corner.

Each case starts from the held state, set with ``.ic`` on the labelled storage nodes and solved at
the operating point (no ``uic``). It reads the cell once, then reads it again with the strike on one
node. The cases are the four nodes, with the cell holding zero and one, and with the first read
returning the same data and the opposite data. The case of section 3 of "SEU-hardened SRAM design
based on the DICE cell" (X0\_ struck while the cell holds a zero) is one of them.

The strike time is swept on the clean extracted column from RS rising to SP falling, at every
corner. For each node and polarity, the worst time found (the one that leaves the smallest split at
SAE in the right sense) is added to the bench beside 3.4 ns, whether or not a tied column differs at
that time. Times that the strike study finds to separate a tied column from a clean one are added
as well.

A case fails in any of these events:

* the cell holds the wrong value after the cycle (an upset)
* Q of the struck read is wrong at any time from SP rising to the next precharge, including a Q held
  from a read of different data (a read error)
* the split of either bitline pair at SAE rising, in the right sense, is below four standard
  deviations of the sense amplifier offset (a read error)

The offset is measured over mismatch samples on the extracted column at each corner. The cases
themselves run with matched devices, on which even a small split reads right, so this bound stands
in for the offset of a real amplifier.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``errors``
     - failed cases
   * - ``upsets``
     - cases that left the cell flipped
   * - ``read_errors``
     - cases that failed on Q or on the split at SAE
   * - ``qcrit_6t_n_fc``, ``qcrit_6t_p_fc``
     - hold critical charge of ``ref6t`` for each polarity
   * - ``charge_n_fc``, ``charge_p_fc``
     - charges used
   * - ``dice_qcrit_fc``
     - charge at which the DICE cell itself first upsets during an access, printed for study

The same figure for the conventional DICE cell with shared bitlines is swept outside CI, and the
two give the comparison of Fig. 9 of "SEU-hardened SRAM design based on the DICE cell".

strike_write
------------

The bench (``benches/strike_write.sp``) writes row 7 of ``dice_col``, the row farthest from the
write drivers, while one write latch copy is upset. It runs as one ngspice run for each corner.

First it measures the critical charge of the latch node Q on two ``wlatch`` leaves placed beside the
column, one holding one and one holding zero, with GCLK low and D equal to the held value. A
bisection of 14 steps over [0, 100] fC finds, for each polarity, the least charge that leaves Q
across half the supply 0.5 ns after the strike starts. Both leaves share each run, since they share
no node. The search fails, and prints no figure, when a leaf flips with no strike or holds against
100 fC.

The strike current is a triangle that rises to its peak in 10 ps and falls to zero 200 ps after it
starts, so a charge of Q fC peaks at Q times 10 uA. It pulls the struck node toward the other rail,
down for a node at one (polarity n, a hit on an NMOS drain) and up for a node at zero (polarity p, a
hit on a PMOS drain).

Each case then starts every latch and every cell on the value opposite to the data, by ``.ic`` on
the labelled nodes without ``uic``, and runs one write cycle (see "The column cycle" above). D
settles while GCLK is high, and the latches close at 2.8 ns. At 3.0 ns node Wk of copy k is struck
with twice the leaf's critical charge of its polarity. The word line of row 7 is open from 3.3 to
4.0 ns. The cases are the eight copies, each with data one and zero. Half of them remove one of the
two pull-downs of a bitline that must fall, and half add a pull-down to a bitline that must stay
high.

A case fails in any of these events:

* a latch has not taken D by 2.95 ns
* the struck latch no longer holds the flipped value at 3.3 ns, when the word line rises (also
  counted in ``unflipped``)
* any of the four nodes of the written cell is on the wrong side of half the supply at 5.0 ns

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``qcrit_latch_n_fc``, ``qcrit_latch_p_fc``
     - critical charge of the leaf's node Q for each polarity
   * - ``charge_n_fc``, ``charge_p_fc``
     - charges used, twice the critical charges
   * - ``errors``
     - failed cases, which the strike_write row holds to zero
   * - ``unflipped``
     - cases whose struck latch did not stay flipped
   * - ``write_slack_ns``
     - 4.0 ns minus the latest time at which a written node crossed half the supply, least over the
       16 cases, printed only when every case passed. The node on a bitline that a flipped latch
       wrongly pulls low is left out, because it can recover only after the word line closes.

These are the figures of ``signoff run signoff/dice8x8_sky130.toml`` on the extracted column at
commit af7290f. Every case passed at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``qcrit_latch_n_fc``
     - ``qcrit_latch_p_fc``
     - ``charge_n_fc``
     - ``charge_p_fc``
     - ``write_slack_ns``
   * - tt
     - 8.380
     - 17.120
     - 16.760
     - 34.241
     - 0.569
   * - ss_low_hot
     - 7.355
     - 11.810
     - 14.710
     - 23.621
     - 0.438
   * - ff_high_cold
     - 9.857
     - 24.469
     - 19.714
     - 48.938
     - 0.622
   * - sf_low_cold
     - 6.799
     - 17.792
     - 13.599
     - 35.584
     - 0.564
   * - fs_high_hot
     - 9.698
     - 16.089
     - 19.397
     - 32.178
     - 0.558

The copies are not loaded alike. The node Wk of copies 2, 3, 6 and 7 also drives the gate of their
own stack, so on the schematic at tt its critical charge is 31 % above the leaf's for polarity n and
8 % above for p, while copy 0 lies within 2.4 %. These copies are therefore struck with about 1.5
times their own critical charge for polarity n, not twice. Each of them still flips at every corner,
which the ``unflipped`` count checks. ``tests/test_strike_write.py`` compares the leaf with copy 0
and copy 2 inside the column at tt within 10 %, and keeps the copy 2 comparison as a listed miss.

The write_latch fault (``tests/faults/write_latch.patch``) drives both BL\_ stacks from copy 2, so
a strike on copy 2 during a write of one leaves BL\_ high. On the extracted column the cell still
writes with BL\_ high at four corners, and the fault is caught only at ss_low_hot, by that one case.
At sf_low_cold the faulted write completes only after the word line has closed (``write_slack_ns``
of -0.034 ns), so a cell written from three bitlines is close to failing there as well.

``tests/test_strike_write.py`` also replaces the latch by a 10 fF capacitor and checks that both
critical charges come out at 9.0 fC, which catches a wrong sign, a wrong integral or a swapped
polarity of the strike current, and it checks that the search fails without its bounds and that a
missing or garbled figure fails.

strike_read
-----------

Not built yet.

Each case reads a word, and one output latch node (Q0\_ or Q1\_) is struck after SP has fallen. The
charge is twice that node's critical charge, measured by bisection on the leaf cell ``olatch``,
which is signed off on its own, once for each polarity and corner. The bench checks that the latch
did flip. The cases are the two latches, each with Q at zero and at one.

A missing keeper lets Q drift only slowly, so the bench watches Q well past the next precharge.
After the upset SP stays low, and the run goes on through a full write cycle and then at least
10 us of idle time with long time steps. A case fails if Q crosses half the supply at any time.
``errors`` counts the failed cases.
