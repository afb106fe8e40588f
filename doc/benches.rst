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
     - pattern, read_time (stretch row of the project)
     - built on sky130
   * - strike
     - ``dice_col``, with two ``ref6t`` leaves beside it
     - strike
     - built on sky130
   * - strike_write
     - ``dice_col``, with two ``wlatch`` leaves beside it
     - strike_write
     - built on sky130
   * - strike_read
     - ``dice_col``, with two ``olatch`` leaves beside it
     - strike_read
     - built on sky130
   * - offset
     - ``sense``
     - mc_offset (stretch row of the project)
     - built on sky130, and on sg13g2 on the schematic leaf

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
   * - 3.8 to 4.75
     - SAE high
     -
   * - 4.15 to 4.65
     - SP high, then Q held
     -
   * - 4.2
     -
     - WE low

The read edges are those of strike_read, and strike uses the same ones. They differ from the section
"A cycle" of "isobit architecture", which has SAE high from 3.8 to 4.3 ns and SP from 3.9 to 4.2 ns.
SP opens 0.35 ns after SAE rises, because an extracted amplifier whose offset is four standard
deviations against the split resolves up to 0.22 ns after SAE at ss_low_hot. SP stays open 0.5 ns,
because the extracted output latch takes up to 0.45 ns from SP opening to settle at ss_low_hot.
SAE falls 0.1 ns after SP, so that each amplifier holds its output until the latch's own inverted
clock has closed the pass PMOS. Each edge is 50 ps long. The margins that set these edges are in
strike_read below.

pattern
-------

The bench (``benches/pattern.sp``) writes and reads every cell of ``dice8x8`` through its ports,
with the drivers, precharge, write and read paths of the array, in one ngspice run a corner. Its
stimulus, ``benches/pattern_stimulus.sp``, is generated by ``python3 benches/pattern.py stimulus``
from the schedule in ``benches/pattern.py``, and the same module judges the run.

Each data input D0 to D7 is driven by its own ``sky130_fd_sc_hd__buf_1``, the kit's smallest
buffer, on the block's supply, as the logic in front of the block would drive it. The stimulus
drives the buffer inputs. signoff gives the buffer as extracted from the kit's layout, and ``isobit
sim`` takes the kit's schematic of it. The other controls come from the stimulus directly.

The run has 48 cycles of 5 ns in three passes. Each pass writes rows 0 to 7 in order and then reads
them in order:

* the checkerboard, in which row r holds one in column c when r + c is even,
* its inverse, so that every cell is written and read in both values with its neighbours opposite,
* the distinct words, in which row r holds ones in D[0] to D[r] and zeros above. Every row and every
  column holds a different number of ones, so an array in which two row selects reach the same
  cells, or two word lines are joined, reads back wrong. Row selects that are only exchanged, each
  reaching another row's cells alone, read back right in every pattern and lose no data.

A checkerboard holds only two words, and an array whose row selects 0 and 2 reach the same cells
passes it (second review, case 3). The distinct-word pass runs at every corner, because a word-line
driver that is too slow at one corner can select the wrong word there only. The datasheet run will
add all zeros and all ones outside CI.

Each cycle has the edges of the column benches. Every edge takes 50 ps. PRE_N is low from the start
of the cycle to 3.2 ns, and the row's RS is high from 3.3 to 4.0 ns. A write cycle opens the write
latches with GCLK high from the start to 2.8 ns, changes the buffer inputs at the start, and drives
the bitlines with WE high from 3.2 to 4.2 ns. A read cycle has SAE high from 3.8 to 4.75 ns and SP
from 4.15 to 4.65 ns. The first cycle starts from the operating point with PRE_N low, GCLK high and D
on the first word, so the Q outputs start wherever the operating point leaves the output latches.

``pattern.py judge`` reads the supply, the eight selects and the eight outputs from the run's
``wrdata`` file. In each cycle only the row of the cycle may be selected, and its RS must rise once;
otherwise the judgement fails. Each Q is sampled at 4.95 ns into each read and is right within a
tenth of the supply of its rail. A read in which Q had to change, because it began on the other
side of half the supply, is timed from RS rising through half the supply to the last crossing of
half the supply by Q before the sample. Such a read that never crosses leaves ``read_ns`` unprinted,
so the row fails. A missing trace, a line that is not numbers, a repeated trace name or a supply at
or below zero fails the judgement. The Q outputs drive no load beyond the extracted wiring.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``errors``
     - bits read wrong, over all 24 reads of eight bits (the pattern row)
   * - ``errors_checkerboard``, ``errors_inverse``, ``errors_distinct``
     - the bits read wrong in each pass
   * - ``read_ns``
     - slowest read, from RS rising through half the supply to Q crossing half the supply, over the
       reads in which Q had to change (the read_time row)
   * - ``reads_changed``, ``reads_untimed``
     - reads in which Q had to change, and those of them in which it never crossed half the supply
   * - ``word_line_ns``
     - from RS0 rising through half the supply to WL0 crossing half the supply where it leaves its
       driver, in the first cycle (also printed in seconds as ``word_line``)

The run steps up to 500 ps between edges, with trapezoidal integration, device bypass, the KLU
solver, a truncation error factor of 15 and looser tolerances than ngspice's defaults (charge
1e-13 C, current 1e-10 A, voltage 1e-4 V). These settings were chosen by timing variants of the
deck at tt, on one core each with up to four other runs beside it, before the deck was fixed:

.. list-table::
   :header-rows: 1

   * - Settings
     - Time points
     - Iterations
     - ``read_ns``
     - ``word_line_ns``
     - errors
   * - 50 ps steps, no bypass, default tolerances
     - 8211
     - 27983
     - 1.142
     - 0.164
     - 0
   * - 500 ps steps, bypass, truncation factor 15, default tolerances
     - 4417
     - 17048
     - 1.143
     - 0.164
     - 0
   * - the same with the looser tolerances (the deck)
     - 3742
     - 14635
     - 1.168
     - 0.171
     - 0

Most time points follow the edges. The stimulus has 671 distinct corner times, and after each one
ngspice restarts with a small step and may at most double it from step to step. The looser
tolerances take 14 % fewer iterations and bypass more device evaluations, and make both delays 2
to 4 % longer than on 50 ps steps. A voltage tolerance of 1e-5 V gave the same figures to within
0.1 ps. At ff_high_cold the same comparison gave ``read_ns`` of 1.060 ns on 50 ps steps, 1.064 ns
with the default tolerances and 1.076 ns with the deck's.

The hold devices of the write latch add 128 transistors to the array, and the extracted array of
commit c33681d holds 2064 devices and 8672 capacitors, against 1936 and 7878 at commit 78ad8dd. Each
deck below ran at tt on a core of its own, by ``ngspice -b`` in a copy of its signoff run folder. The
first and third ran with only each other on the machine, the second and fourth beside other runs on
other cores, which moved the third deck by 1 % in another run (346 against 351 s).

.. list-table::
   :header-rows: 1

   * - Deck
     - Seconds
   * - ideal data sources, the array of commit 78ad8dd
     - 292
   * - ideal data sources, the array of commit c33681d
     - 340
   * - buffered data inputs, the array of commit c33681d
     - 351
   * - the same, cut at 160 ns (the checkerboard passes)
     - 280

The deck of commit 14c92c3, the same as that of 78ad8dd, took 110 s at tt in the measurement that
the README records, so this machine ran about 2.65 times slower. The deck is 20 % slower than
before, 16 % from the larger array and 4 % from the buffers. Scaled back by the same factor, its
checkerboard passes take about 106 s at tt, over their budget of 90 s, and the distinct words about
27 s, within 45 s. Over the whole deck at tt the time points rose by 1 % (3781 against 3742) and the
Newton iterations by 11 % (16204 against 14635), and each iteration costs more on the larger array.

Three attempts at a cheaper run, each with every case, were not kept. On the checkerboard passes, a
largest step of 1 or 2 ns removed 2 % of the time points and no time, and a truncation error factor
of 30, or tolerances of 1e-12 C, 1e-9 A and 1e-3 V, took 0 to 2 % fewer iterations and no less
time. Behavioural sources with the same waveforms, which set no breakpoints, ran the whole deck in
192 s but read 40 bits wrong, and with steps of at most 200 ps in 225 s with 36 bits wrong. The
steps then most likely stride over the 50 ps edges, which no breakpoint marks.

Results
~~~~~~~

The figures come from ``taskset -c 4,5 signoff run signoff/dice8x8_sky130.toml`` in a clean clone at
commit c33681d, on the extracted ``dice8x8`` with each data input driven by ``sky130_fd_sc_hd__buf_1``.
Every pass read every bit right at every corner. At commit 78ad8dd, whose write latches kept their
feedback on while GCLK was high, the same buffered bench read 100 of 128 bits wrong at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``errors``
     - ``read_ns``
     - ``word_line_ns``
     - ``reads_changed``
     - slowest read (cycle, row, column)
   * - tt
     - 0
     - 1.168
     - 0.170
     - 126
     - 15, row 7, column 6
   * - ss_low_hot
     - 0
     - 1.314
     - 0.240
     - 126
     - 25, row 1, column 1
   * - ff_high_cold
     - 0
     - 1.076
     - 0.131
     - 126
     - 15, row 7, column 6
   * - sf_low_cold
     - 0
     - 1.354
     - 0.213
     - 126
     - 9, row 1, column 3
   * - fs_high_hot
     - 0
     - 1.174
     - 0.156
     - 122
     - 25, row 1, column 5

Columns 1 to 6 read alike, so the slowest read falls in any of them. At tt at commit 14c92c3, read
from the run's ``pattern.dat`` of the bench with ideal data sources, their slowest reads agreed to 0.1
ps, the edge columns 0 and 7 took 19 ps less, and Q fell 45 ps later than it rose (1.1675 against
1.1225 ns). The mended latch and the data buffers leave ``read_ns`` as it was, to the three decimals
of the table, at every corner. ``reads_changed`` differs between
corners only in the first reads, because Q starts wherever the operating point leaves the output
latches.

``read_ns`` misses the read_time stretch row (at most 0.8 ns) at every corner. The read edges of
the column set most of it: SP opens 0.85 ns after RS rises, because SP must wait for an amplifier
that is four standard deviations of offset against the split, which resolves up to 0.22 ns after
SAE at ss_low_hot (see strike_read below). The output latch and the C-element then take 0.2 to 0.5
ns to bring Q through half the supply. The row stays printed as unmet.

``taskset -c 2 python3 -m isobit sim pattern --kit sky130 --corner tt`` at commit 14c92c3 ran the
same deck on the schematic array in 1.3 minutes. It read every bit right in all three passes, with
``read_ns`` of 1.059 ns and ``word_line_ns`` of 0.113 ns, against 1.168 and 0.171 ns on the
extracted array, which adds the wiring of the word line, the bitlines and the read path.

``tests/test_pattern.py`` tests the words, the schedule, the stimulus file and the judgement: a wrong
bit early and late, a level just inside and just past the tenth of the supply, the slowest read with
the reads in both orders, a read that never crosses, an array whose row selects 0 and 2 reach the
same cells (the checkerboard passes and the distinct words fail), and missing, garbled and repeated
traces, which fail. No planted fault joins two word lines in a simulated array.

``tests/test_word_line.py`` compares the word-line driver's delay once at tt with a hand estimate.
It loads the schematic ``wldriver`` with the 15.21 fF of extracted wiring on WL0 (71 capacitors in
``tests/fixtures/dice8x8_sky130_wl0_caps.spice``, taken from ``signoff extract`` of ``dice8x8``)
and the 32 access devices of a row, 17.49 fF of gate in all. The estimate C V / 2 I, with the mean
pull-up current of 394 uA at the start and the middle of the swing, is 74.7 ps, and the simulated
delay from WLB to WL at half the supply is 98.3 ps. The estimate leaves out the input's own ramp
and the coupling through the output devices' gate-drain overlap, both of which slow the output, so
the test allows the simulation to lie within a factor of 1.5 of the estimate either way. A load or a
drive off by a factor of 2 falls outside that.

strike
------

The bench (``benches/strike.sp``) reads row 7 of ``dice_col`` while one of its storage nodes is
struck, and checks that the cell recovers and that Q is right. It runs as one ngspice run for each
corner.

First it measures the hold critical charge of ``ref6t`` on two leaves placed beside the column, with
the word line low and both bitlines at the supply. One holds Q at one and takes the n strike on Q,
the other takes the p strike on Q\_, which is at zero. A bisection of 14 steps over [0, 200] fC
finds, for each polarity, the least charge that leaves the struck node across half the supply 0.5 ns
after the strike starts. Both leaves share each run. The search fails, and prints no figure, when a
leaf flips with no strike or holds against 200 fC. The charge of each polarity is twice its critical
charge.

The strike current has the shape of strike_write: it rises to its peak in 10 ps and falls to zero
200 ps after it starts, so a charge of Q fC peaks at Q times 10 uA. It is written with a point every
10 ps on its fall. In runs of this deck at tt on three cases at 3.4 ns, with its step and the points
of the strike changed, the split at SAE moved by up to 12 mV between steps of 5 ps and of 1 ps with
the two points of the straight line, and by up to 5 mV with the points every 10 ps. The strike pulls
a node at one down (polarity n) and lifts a node at zero (polarity p).

Each case starts row 7 on its data and the other rows on the opposite, by ``.ic`` on the labelled
nodes without ``uic``. The previous read is set the same way. Q0, Q0\_, Q1, Q1\_ and Q start as a
read of the previous data left them, since the amplifiers reset and the bitlines precharge before the
next read, and nothing else of the earlier read remains. The run then reads row 7 with the edges of
the column cycle (see below) and strikes one node. It starts at 3 ns of the cycle, since until then
no source moves and the operating point gives the precharged bitlines, and it ends at 5 ns, when the
next precharge starts. Every time in the deck and in this guide is a time in the cycle.

A case fails in any of these events:

* a node of row 7 is on the wrong side of half the supply at 5 ns (an upset)
* Q does not hold the previous read when SP rises through half the supply, crosses half the supply
  between then and 5 ns other than once toward the data where the previous read was the other value,
  or ends wrong (a read error). A Q held from a read of the other data is wrong.
* the lesser of the two splits at SAE rising through half the supply, BL against BL\_ and BL1
  against BL1\_, each taken in the sense of the data, is below four standard deviations of the
  amplifier offset at that corner (a read error)

The offsets are those of the mc_offset row on the extracted ``sense`` leaf (see offset below), written
once in the deck with the run that measured them. The deck finds its corner by the supply and the
temperature of the run, and a run at a point that the table does not hold prints a message and no
figure. The cases run with matched amplifiers, on which even a small split reads right, so the bound
stands in for the offset of a real amplifier.

The bench has 42 cases. The first 16 are those of section 3 of "SEU-hardened SRAM design based on
the DICE cell": the four nodes struck at 3.4 ns, with the cell at zero and at one, and with the
previous read the same and the opposite. X0\_ struck while the cell holds zero is the paper's own
case. The next 8 are, for each node and polarity, the latest time at which a case failed on the
clean extracted column in the strike study (Design review, Strike study). The last 18, with six of
the first 16, are the cases that fail on a column with BL tied to BL1 and pass on the clean column
at one corner at least.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``qcrit_6t_n_fc``, ``qcrit_6t_p_fc``
     - hold critical charge of ``ref6t`` for each polarity
   * - ``charge_n_fc``, ``charge_p_fc``
     - charges used, twice the critical charges
   * - ``split_bound_mv``
     - four standard deviations of the amplifier offset at the corner
   * - ``least_split_mv``
     - least split at SAE in the sense of the data, over the cases
   * - ``cases``
     - cases run
   * - ``errors``
     - failed cases, which the strike row holds to zero
   * - ``upsets``
     - cases that left the cell upset
   * - ``read_errors``
     - cases that failed on Q or on the split at SAE

Each case also prints a line in the log with both splits, the crossings of Q and its verdicts.

At five corners on the extracted column the row takes 5.8 minutes, about 1.4 s a case, within
``taskset -c 0,1 signoff run signoff/dice8x8_sky130.toml`` at commit 2abda66.

These are the figures of ``signoff run signoff/dice8x8_sky130.toml`` within ``.ci/run`` on a clean
clone at commit 48de88c, with the read edges of the column cycle above (SAE to 4.75 ns, SP from 4.15
to 4.65 ns). The row fails at every corner, and it stands in ``signoff/pending``. At commit 2abda66,
with SAE falling at 4.45 ns and SP open from 4.05 to 4.35 ns, the errors were 18, 22, 21, 29 and 6
with the same upsets. The later SP removed seven read errors at sf_low_cold and one at tt and
ff_high_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``qcrit_6t_n_fc``
     - ``qcrit_6t_p_fc``
     - ``charge_n_fc``
     - ``charge_p_fc``
     - ``split_bound_mv``
     - ``least_split_mv``
     - ``errors``
     - ``upsets``
     - ``read_errors``
   * - tt
     - 11.77
     - 28.94
     - 23.54
     - 57.89
     - 167.92
     - -327.5
     - 17
     - 0
     - 17
   * - ss_low_hot
     - 9.63
     - 19.41
     - 19.26
     - 38.82
     - 166.36
     - -240.6
     - 22
     - 0
     - 22
   * - ff_high_cold
     - 14.70
     - 40.37
     - 29.39
     - 80.74
     - 164.12
     - -2025.5
     - 20
     - 16
     - 20
   * - sf_low_cold
     - 8.68
     - 30.30
     - 17.36
     - 60.60
     - 156.84
     - -558.1
     - 22
     - 8
     - 21
   * - fs_high_hot
     - 14.56
     - 26.83
     - 29.13
     - 53.66
     - 179.28
     - -883.3
     - 6
     - 2
     - 6

The charge at which the cell itself first upsets during an access (``dice_qcrit_fc``), and the same
figure for the conventional DICE cell, come from the strike study outside CI (Design review, Strike
study), since a search of the charge in every case would not fit the budget of the row.

``tests/test_strike.py`` runs the bench on a stand-in column (``tests/cases/strike_stubs.spice``)
whose storage nodes are capacitors of 40 fF with nothing to restore them. Each strike must move its
node by the charge over the capacitance, down from one and up from zero, and stand-in leaves of 10
and 6 fF must give critical charges of their capacitance times half the supply within two steps of
the search. The 6T critical charges of the bench on the schematic ``ref6t`` at tt must agree within
5 % with a second simulation (``tests/cases/strike_sweep.sp``), which raises the charge in steps of
0.1 fC until the leaf flips. They gave 9.534 and 26.697 fC against 9.6 and 26.7 fC on the schematic
leaf. The tests move
the split, Q and each node of row 7 just past each limit and just short of it, give the failing cases
in both orders, move the origin of the runs, and check that a point without an offset, a search
without a bound and a missing or garbled figure fail.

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

Each case that removes a pull-down is run again to 4.05 ns with the word line of row 7 held low, so
that the other copy of the struck bitline pulls it down alone. With the word line open, a cell
already written from the other three bitlines discharges that line itself through its access
device, and the stored value then shows a lost pull-down only where the cell cannot be written from
three bitlines. The fall is timed where the line last crosses a tenth of the supply, and a line that
never crosses it, or ends above it, is not timed and fails its case. The struck latch must also still
hold the flipped value at 4.0 ns in that run, because a latch that turns back over during the write
restores the pull-down that the case means to remove.

A case fails in any of these events:

* a latch has not taken D by 2.95 ns
* the struck latch no longer holds the flipped value at 3.3 ns, when the word line rises (also
  counted in ``unflipped``)
* any of the four nodes of the written cell is on the wrong side of half the supply at 5.0 ns
* the last written node crosses half the supply after 4.0 ns, when the word line starts to close
  (also counted in ``late``)
* with the word line held low, the struck copy's bitline is still above a tenth of the supply at
  4.0 ns (also counted in ``pull_down_late``), or the struck latch has turned back by 4.0 ns

A case that fails both with the word line open and with it held low counts once in ``errors``.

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
   * - ``late``
     - cases whose written cell reaches its value only after 4.0 ns
   * - ``pull_down_late``
     - cases whose bitline, with the word line held low, is still above a tenth of the supply at
       4.0 ns
   * - ``write_slack_ns``
     - 4.0 ns minus the latest time at which a written node crossed half the supply, least over the
       16 cases, printed only when every case passed. The node on a bitline that a flipped latch
       wrongly pulls low is left out, because it can recover only after the word line closes.
   * - ``pull_down_slack_ns``
     - 4.0 ns minus the time at which the struck copy's bitline fell through a tenth of the supply
       with the word line held low, least over the 8 cases that remove a pull-down. Like
       ``write_slack_ns``, it is printed only when every case passed.

If the deck has not run all 16 cases and all 8 cases with the word line held low, it prints a
message in place of ``errors``, so the row fails.

These are the figures of ``taskset -c 4,5 signoff run signoff/dice8x8_sky130.toml`` on the extracted
column, in a clean clone at commit c33681d. The charges are the same for the write_latch fault below.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``qcrit_latch_n_fc``
     - ``qcrit_latch_p_fc``
     - ``charge_n_fc``
     - ``charge_p_fc``
   * - tt
     - 9.644
     - 17.151
     - 19.287
     - 34.302
   * - ss_low_hot
     - 8.093
     - 11.640
     - 16.187
     - 23.279
   * - ff_high_cold
     - 11.640
     - 24.335
     - 23.279
     - 48.670
   * - sf_low_cold
     - 7.379
     - 17.261
     - 14.758
     - 34.522
   * - fs_high_hot
     - 11.316
     - 17.157
     - 22.632
     - 34.314

The slacks and errors below come from the same run for the clean column. For the write_latch fault
they come from ``taskset -c 1 signoff sim signoff/dice8x8_sky130.toml strike_write`` in a clone of
the same commit, after ``tests/faults/write_latch.patch`` was applied and ``python3 -m isobit build
--kit sky130`` was run. A slack that the deck did not print is marked "none". The Cause column
names the check that failed the one faulted case, copy 2 with data one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean ``write_slack_ns``
     - Clean ``pull_down_slack_ns``
     - Clean ``errors``
     - write_latch ``write_slack_ns``
     - write_latch ``pull_down_slack_ns``
     - write_latch ``errors``
     - Cause
   * - tt
     - 0.564
     - 0.539
     - 0
     - none
     - none
     - 1
     - BL\_ above a tenth at 4.0 ns
   * - ss_low_hot
     - 0.425
     - 0.378
     - 0
     - none
     - none
     - 1
     - BL\_ above a tenth at 4.0 ns, cell not written
   * - ff_high_cold
     - 0.619
     - 0.620
     - 0
     - none
     - none
     - 1
     - BL\_ above a tenth at 4.0 ns
   * - sf_low_cold
     - 0.559
     - 0.567
     - 0
     - none
     - none
     - 1
     - BL\_ above a tenth at 4.0 ns, cell written at 4.051 ns
   * - fs_high_hot
     - 0.550
     - 0.489
     - 0
     - none
     - none
     - 1
     - BL\_ above a tenth at 4.0 ns

The clean column keeps every struck latch flipped to 4.0 ns in all 40 runs with the word line held
low. The write_latch entry is therefore caught at every corner.

The copies are not loaded alike. The node Wk of copies 2, 3, 6 and 7 also drives the gate of their
own stack, so on the schematic at tt its critical charge is 26 % above the leaf's for polarity n and
9 % above for p, while copy 0 lies within 4.6 %. These copies are therefore struck with about 1.6
times their own critical charge for polarity n, not twice. Each of them still flips at every corner,
which the ``unflipped`` count checks. ``tests/test_strike_write.py`` compares the leaf with copy 0
and copy 2 inside the column at tt within 10 %, and keeps the copy 2 comparison as a listed miss.

The write_latch fault (``tests/faults/write_latch.patch``) drives both BL\_ stacks from copy 2, so
a strike on copy 2 during a write of one leaves BL\_ with no pull-down. With the word line held low,
BL\_ never falls through a tenth of the supply at any corner, so that case fails at every corner.
With the word line open the cell is still written from the other three bitlines, except at
ss_low_hot, where it is not written, and at sf_low_cold, where it is written only after the word
line starts to close. Under the fault the node of copy 2 also carries the second stack's gate and the
strap to it, and the strike leaves it between 0.02 and 0.53 V at 3.3 ns, highest at sf_low_cold,
where half the supply is 0.81 V.

``tests/test_strike_write.py`` also replaces the latch by a 10 fF capacitor and checks that both
critical charges come out at 9.0 fC, which catches a wrong sign, a wrong integral or a swapped
polarity of the strike current, and it checks that the search fails without its bounds and that a
missing or garbled figure fails. Its stand-in column has a precharge and a switched stack for each
copy, so the fall with the word line held low is checked against an RC calculation, on both sides
of 4.0 ns. A stand-in copy that is pulled back to D just before or just after 4.0 ns fails or
passes its case with the word line held low. On the schematic column with both BL\_ stacks switched
off, the check fails at tt and ff_high_cold.

At five corners on the extracted column, with its eight runs a corner that hold the word line low,
the bench takes 3.25 minutes on one core (``taskset -c 4 signoff sim signoff/dice8x8_sky130.toml
strike_write`` at commit 48de88c).

strike_read
-----------

The bench (``benches/strike_read.sp``) reads row 7 of ``dice_col``, times the read at the output
latches with and without an amplifier offset, upsets one output latch after SP has fallen, and
checks that Q holds through the next write cycle and 10 us of idle time. It runs as one ngspice run
for each corner.

First it measures the critical charge of the output latch on two ``olatch`` leaves placed beside the
column, with SP low, one holding Q\_ at one and one at zero. The strike is on Q\_, which is the node
Q0\_ or Q1\_ in the column, with the current shape of strike_write. A bisection of 14 steps over
[0, 300] fC finds, for each polarity, the least charge that leaves Q\_ across half the supply 0.5 ns
after the strike starts. Both leaves share each run. The search fails, and prints no figure, when a
leaf flips with no strike or holds against 300 fC.

Each case then starts row 7 on the data and the other rows on its opposite, by ``.ic`` on the
labelled nodes without ``uic``. Q and both output latches start on the opposite of the read, as
after a read of the other value, so the C-element must overturn its keeper. The first cycle reads
row 7 with the edges of the column cycle above. At 5.0 ns, after SP has fallen and each latch's
inverted clock has risen, Q0\_ or Q1\_ is struck with twice the leaf's critical charge of its
polarity, which pulls the node down where its latch holds one (polarity n) and lifts it where it
holds zero (polarity p). In the second cycle D, which is the opposite of the data, is written into
row 7 while SP stays low. The run then idles until 10.01 us with time steps of up to 20 ns. The
cases are the two latches, each with Q at one and at zero.

Read timing
~~~~~~~~~~~

The read is timed on runs of its own to 5.4 ns, before any strike, in steps of 5 ps at most: for
each data value one run with matched amplifiers and one with an offset. Every edge is taken on a
node of the column, never between two of the bench's sources.

* An amplifier has resolved when the higher of its two outputs passes 90 % of the supply. The later
  of the two amplifiers sets the read.
* An output latch is open from SP rising through 10 % of the supply. It starts to close when SP
  falls through 10 % (the NMOS of its pass gate turns off) or its own inverted clock SPB rises
  through 90 % (the PMOS turns off), whichever comes first, and is closed when both have happened.
  SPB of each latch is labelled in the top cell of ``dice_col`` as ``Xol0/SPB`` and ``Xol1/SPB``.
* Q0\_ and Q1\_ have settled at the last time that each enters the band of 10 % of the supply around
  the complement of the read data. An output that ends outside the band was captured wrong or froze
  part way, and leaves the read untimed.
* Each latch input (A0 or A1) leaves its level at its last departure after the read resolved, below
  90 % of the supply in a read of one. The latch dips its input for tens of picoseconds by charge
  sharing when SP opens (at tt A0 falls below 90 % at 4.11 ns with the earlier edges), and the input
  recovers, so the first departure would time that dip rather than the reset. In a read of zero
  both inputs stay low through the reset and give no hold figure.

.. list-table::
   :header-rows: 1

   * - Margin
     - From
     - To
   * - ``sp_open_margin_ns``
     - the later amplifier resolving
     - SP rising through 10 %
   * - ``capture_margin_ns``
     - the later of Q0\_ and Q1\_ settling
     - the first device of either pass gate turning off
   * - ``sense_hold_margin_ns``
     - each latch closing whole
     - its input leaving its level

In the second run of each data value, the threshold of one input device of each amplifier, the one
on the line that the read leaves high, is raised so that the amplifier's offset opposes the split by
four standard deviations of the mc_offset figure at that corner. That run gives
``sp_open_margin_4sigma_ns`` and ``capture_margin_4sigma_ns``. The extracted column is flat and
renumbers its devices, so ``benches/sense_inputs.py`` finds each input device by its connections
(an NMOS with its gate on a bitline and a diffusion on a tail node that an NMOS gated by SAE
switches to VSS) and writes an ngspice command file that the bench sources. The bench then checks
in every run, just before SAE rises when no tail current flows, that each shifted device's gate
sits on its intended bitline within 20 mV while the two lines of its pair differ by at least 80 mV,
and that the threshold at the operating point moved by the shift within 10 %. A run that fails
these checks counts as an error and prints no shifted margin.

The offset that a threshold shift adds to the leaf is 7 to 25 % larger than the shift, so the bench
uses the shift that adds four standard deviations at each corner, measured with
``scripts/shift_offset`` on the extracted ``sense`` leaf at commit cf0210f. ``scripts/shift_offset``
also measures the same shift inside the extracted column with the bitlines driven from sources
(see offset below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Four sigma (mV)
     - Threshold shift (mV)
     - Offset added on the leaf (mV)
   * - tt
     - 41.98
     - 167.92
     - 147.41
     - 168.21
   * - ss_low_hot
     - 41.59
     - 166.36
     - 144.04
     - 166.75
   * - ff_high_cold
     - 41.03
     - 164.12
     - 148.19
     - 164.18
   * - sf_low_cold
     - 39.21
     - 156.84
     - 146.34
     - 156.86
   * - fs_high_hot
     - 44.82
     - 179.28
     - 144.04
     - 180.17

A case fails in any of these events:

* Q, Q0\_ or Q1\_ is on the wrong side of half the supply at 5.0 ns, just before the strike (a wrong
  read)
* the struck latch has not turned over by 5.4 ns, or turns back before the end of the run (also
  counted in ``unflipped``)
* row 7 does not hold the written value at the end of the run
* Q crosses half the supply at any time from 5.0 ns to the end of the run
* a timing run of its data value could not be timed, captured the wrong value, failed the checks
  of its shifted devices, or gave a negative margin

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``qcrit_olatch_n_fc``, ``qcrit_olatch_p_fc``
     - critical charge of the leaf's node Q\_ for each polarity
   * - ``charge_n_fc``, ``charge_p_fc``
     - charges used, twice the critical charges
   * - ``input_shift_mv``
     - threshold shift of the offset runs
   * - ``errors``
     - failed cases, which the strike_read row holds to zero
   * - ``unflipped``
     - cases whose struck latch did not stay flipped
   * - ``sp_open_margin_ns``, ``capture_margin_ns``
     - least over the matched runs
   * - ``sense_hold_margin_ns``
     - least over every timing run and both latches
   * - ``sp_open_margin_4sigma_ns``, ``capture_margin_4sigma_ns``
     - least over the runs with offset

The margins are printed only when every timing run was timed, and the shifted ones only when every
shift passed its checks. Each timing run prints a ``timing`` line in the log, and each case a
``case`` line with the least and greatest level of Q from the strike to the end of the run.

Results
~~~~~~~

These are the figures of ``taskset -c 2 signoff sim signoff/dice8x8_sky130.toml strike_read`` on the
extracted column, with the edges of the column cycle above, at commit 48de88c. Every case passed at every
corner, and ``unflipped`` was 0. The critical charges are those of the leaf and did not change with
the edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``qcrit_olatch_n_fc``
     - ``qcrit_olatch_p_fc``
     - ``charge_n_fc``
     - ``charge_p_fc``
   * - tt
     - 80.75
     - 80.99
     - 161.50
     - 161.97
   * - ss_low_hot
     - 172.41
     - 61.14
     - 344.82
     - 122.28
   * - ff_high_cold
     - 79.10
     - 104.08
     - 158.20
     - 208.15
   * - sf_low_cold
     - 57.22
     - 73.83
     - 114.44
     - 147.66
   * - fs_high_hot
     - 104.37
     - 81.78
     - 208.74
     - 163.55

.. list-table:: Read timing margins (ns)
   :header-rows: 1

   * - Corner
     - SP open
     - SP open, 4 sigma
     - Capture
     - Capture, 4 sigma
     - Hold
     - Hold, 4 sigma
   * - tt
     - 0.193
     - 0.166
     - 0.225
     - 0.225
     - 0.102
     - 0.098
   * - ss_low_hot
     - 0.132
     - 0.095
     - 0.096
     - 0.096
     - 0.123
     - 0.117
   * - ff_high_cold
     - 0.230
     - 0.224
     - 0.291
     - 0.291
     - 0.089
     - 0.086
   * - sf_low_cold
     - 0.159
     - 0.117
     - 0.141
     - 0.141
     - 0.102
     - 0.094
   * - fs_high_hot
     - 0.201
     - 0.189
     - 0.247
     - 0.247
     - 0.102
     - 0.099

The least open margin with offset is 0.095 ns and the least capture margin 0.096 ns, both at
ss_low_hot, and the least hold margin 0.086 ns at ff_high_cold with offset. ``sense_hold_margin_ns``
is the least of both hold columns. The offset delays the later amplifier by 0.006 to 0.056 ns, most
in a read of zero at sf_low_cold, but leaves the capture margin as it is, since the output latch
settles well after the amplifiers have resolved. The threshold at the operating point moved by 141.5
to 146.8 mV in the shifted runs, within 4 % of the shift.

With the earlier edges (SAE from 3.8 to 4.45 ns, SP from 4.05 to 4.35 ns) the same bench at commit
ce41887 gave a capture margin of -0.105 ns at ss_low_hot and -0.054 ns at sf_low_cold, and an open
margin with four sigma of shift (then 4 x sigma, before the shift was calibrated) of -0.015 ns at
ss_low_hot. The output latch of the extracted column is still writing at ss_low_hot when SP falls
0.3 ns after it opens, and its inverted clock rises through 90 % 0.12 ns after SP falls through
10 %. The edges above were chosen from those figures. Neither a device nor a charge was changed.

One finding is listed here. The n figure at ss_low_hot is about twice that of tt. With its 0.9 um
feedback channels, the struck latch turns over slowly at that corner, and the 0.5 ns window
counts a slow flip as a hold, so the bisection reads high there. The bench strikes with twice that
figure, which flips the latch, as the ``unflipped`` count shows. The leaf's figure has not been
compared with the same bisection inside the column.

Tests
~~~~~

``tests/test_strike_read.py`` runs the bench on a stand-in column
(``tests/cases/strike_read_stubs.spice``) with the latch replaced by a 10 fF capacitor behind a
switch that SP and its own RC-delayed inverted clock SPB control, and an amplifier that decides on
the bitlines and carries an unused pair of kit input devices on an SAE tail for the finder. It
checks that both critical charges come out at 10 fF times half the supply and that the doubled
charge moves each struck node across the whole supply, and it checks every timing run's resolution,
open, capture and hold times against a hand calculation from the stand-in's RC figures and the
bench's edges. Each check of a case is set off by variants of the stand-in, most of them one just
past its limit and one just short of it: a struck node too stiff to flip, Q leaking or pushed across
half the supply just before or just after the end of the hold, a Q that turns too late for the read
check, swapped amplifier inputs and a row that ignores the write. The open margin is moved 8 ps
below and above zero on each amplifier output in turn, which also checks that the least is taken
over the reads in both orders. SP is closed 5 ps before and after the stand-in latch settles, and
the inverted clock of each latch is slowed so that it closes 5 ps before and after its input leaves.
A 300 ps clock inverter corrupts the read. A copy of the finder with the deliberate bug of
``tests/cases/sense_inputs_swapped.patch`` must fail the gate check, and a column without an SAE
tail or without SPB must fail the run. The tests also check that a search without a bound, an
amplifier that never resolves, an unlabelled net and a missing or garbled figure fail.

``test_margins_match_the_waveforms_of_the_column`` runs the bench on the schematic column at tt with
each timing run's waveforms written to a raw file, and reads every edge again from them in Python.
The two agree within 1 fs, and each shifted amplifier resolves 3.5 to 4.0 ps later than the matched
one, which shows that the shift opposes the split. ``tests/test_sense_inputs.py`` checks the finder
on the schematic column, on a cut-down column in the shape of the extraction
(``tests/cases/sense_inputs_flat.spice``) and on the leaf, and checks that each broken connection
fails.

At five corners on the extracted column, the bench takes 1.87 minutes on one core, in the same run.

data_load
---------

The bench (``benches/data_load.sp``) measures the load that D of ``dice_col`` presents to its
driver while GCLK is high. The column guide (The column, Data input load) gives the method, the
figures at each corner and the tests.

offset
------

The bench (``benches/offset.sp``) measures the input offset of the ``sense`` leaf, the split BL
minus BL\_ at which OUT turns. signoff runs it on 40 mismatch samples at each of the five corners,
and the stretch row mc_offset takes the standard deviation of each corner's samples. The row has no
bound. The strike bench will count a split at SAE below four times this deviation as an error. On
sky130 the bench runs on the extracted leaf. On sg13g2, where ``sense`` has no layout yet, it runs
on the schematic.

The higher input is held at the supply and the other is lowered by the split, since in a read the
line that the cell does not pull stays at its precharge level. SAE rises at 0.2 ns. The outputs are
read at rest at 0.15 ns and after 2.25 ns of evaluation, and the side of OUT against OUT\_ decides
the step. A bisection of 14 steps over [-1000, 1000] mV, a resolution of 0.12 mV, keeps the half
that holds the flip, and the figure is the middle of the last interval. The search first checks that
both outputs rest low, that the amplifier resolves, and that OUT ends low at -1000 mV and high at
1000 mV. If either end check fails, the deck prints a message and no figure, so the run fails. Each
step is a transient of 2.5 ns in 20 ps steps with ``reltol=1e-5``, because at the default tolerance
the decision moves with the time step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_mv``
     - BL minus BL\_ at which OUT turns, in mV
   * - ``resolution_mv``
     - width of the last interval of the search

These are the sigmas of ``signoff run signoff/dice8x8_sky130.toml`` on the extracted leaf at commit
4a81593, 40 samples at each corner. The estimate is that of ``scripts/offset_estimate`` at the same
commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of ``offset_mv`` (mV)
     - Pelgrom estimate of the input pair (mV)
   * - tt
     - 41.98
     - 23.26
   * - ss_low_hot
     - 41.59
     - 23.26
   * - ff_high_cold
     - 41.03
     - 23.26
   * - sf_low_cold
     - 39.21
     - 23.26
   * - fs_high_hot
     - 44.82
     - 23.26

``scripts/offset_estimate`` takes the threshold mismatch of nfet_01v8 from the kit's models, with
the kit's geometry factor, at the size of the input pair (1.26/0.15 um). It leaves out the latch
pairs, which the same draws move. The tail pair moves no offset, because both its devices share both
their nodes. The measured sigma is 1.7 to 1.9 times the estimate.

On sg13g2, ``signoff run signoff/dice8x8_sg13g2.toml --only spec`` at commit 8c24273 gave sigmas of
26.5 to 32.5 mV over the corners on the schematic leaf, 29.3 mV at tt. The sg13g2 sizes and the
netlist of the amplifier have not changed since.

The plan measures the offset on the extracted column (second review, case 2). It is measured on the
leaf instead, outside the fault re-runs, and compared once with the amplifier inside the column, by
the fix of finding 21 of the design review. That comparison is
``test_column_spread_matches_the_leaf`` in ``tests/test_offset.py``. At tt on the schematic it runs
40 samples of the leaf and 40 of SA0 inside a whole column, with the word lines, WE, GCLK and SP
low, the precharge off and BL1 and BL1\_ at the supply. The ratio of the two sigmas must lie between
0.71 and 1.40, since the ratio of two sigmas of 40 samples has a standard error of about 16 %. At
commit 8c24273, before the amplifier's NMOS were widened to 1.26 um, it gave leaf 58.2 mV and column
62.1 mV, a ratio of 1.067. At commit 4a81593 the test gave leaf 45.2 mV and column 46.6 mV, a
ratio of 1.032.

You can compare a threshold shift on the leaf and inside the column with ``scripts/shift_offset``,
which raises the ``delvto`` of the BL input device by a given shift (147.41 mV by default, the shift
that strike_read uses at tt) and bisects the offset with and without it, on the leaf with this bench
and on SA0 and SA1 with ``benches/offset_column.sp``, where the word lines, WE, GCLK and SP are low,
the precharge is off and the four bitlines are driven from sources. It fails when the offset that the
shift adds in the column lies more than 10 % from the offset that it adds on the leaf, and it gives
SA1, whose BL input sits on BL1\_, as BL1\_ minus BL1. The table comes from ``taskset -c 3
scripts/shift_offset`` at tt on the extracted netlists of ``signoff run signoff/dice8x8_sky130.toml
--only drc,lvs,pex``, with the layout of commit ce41887 and the script of commit 48de88c.

.. list-table::
   :header-rows: 1

   * - Amplifier
     - Shifted input
     - Offset without shift (mV)
     - Offset with shift (mV)
     - Added (mV)
     - Added over the leaf's
     - Shifted offset over the leaf's
   * - leaf
     - BL
     - -9.09
     - 159.12
     - 168.21
     - 1.000
     - 1.000
   * - SA0
     - BL
     - -28.26
     - 143.01
     - 171.27
     - 1.018
     - 0.899
   * - SA1
     - BL1\_
     - 2.50
     - 168.03
     - 165.53
     - 0.984
     - 1.056

The offset that the shift adds agrees within 2 % in both amplifiers. The shifted offsets themselves
differ by up to 10.1 % (SA0), because the matched SA0 inside the column has a systematic offset of
-28.26 mV against -9.09 mV on the leaf, which the shift does not set. The same runs at the other
corners, with the shift of each corner, gave added offsets within 2.0 % of the leaf's, and shifted
offsets of SA0 at 0.862 (ff_high_cold) to 0.928 (ss_low_hot) of the leaf's. A shift of 167.92 mV
(four sigmas at tt) adds 191.29 mV on the leaf, 13.9 % more than itself, which is why strike_read
takes its shift from this script at each corner (see strike_read, Read timing).

The other tests of ``tests/test_offset.py`` run the bench on an ideal comparator
(``tests/cases/offset_comparator.spice``). The bench must find its offset within half a step at 37.3
mV, -261.7 mV and 1 mV inside either bound, and must fail just past either bound or when the outputs
do not rest low. On the schematic amplifier, the nominal offset must lie within half a step of zero,
a source of 20 mV or -35 mV in series with the gate of NIA must move the offset by as much within
0.5 mV, and a mirrored amplifier with the same draws must negate the offset. The Pelgrom estimate is
checked against a hand calculation and against a copy of the models with the matching constant
doubled, and model files that are missing or broken must fail.

At five corners, the 40 samples of the extracted leaf take 2.41 minutes on one core
(``taskset -c 0 signoff sim signoff/dice8x8_sky130.toml offset`` at commit 4a81593).
