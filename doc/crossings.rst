Crossing study of the cell
==========================

The corner table pairs each process with one supply and one temperature. The ranges also allow the
crossings in between, so the write margin and the read margin of the extracted ``dice_cell`` were
run at every process corner of the table with each supply (nominal and plus and minus 10 percent)
and each temperature (-40, 27 and 125 C), 45 points on each kit for each figure. The cell has no
resistor or capacitor of the kit, so the passive corners do not bear on it.

The lowest points of this study that the table does not hold are the ``CROSSINGS`` of each kit
module, which the sizer holds besides the table corners (see the sizing guide, Sizing of the cell).
A new size can move the lowest point, so the study was run again after each sizing, and a point
that moved was added to the kit module and the cell sized again, until the lowest points of the
study were all among the sizer's points.

The runs below were made with the sizes that ``isobit size`` wrote, on commit 4505b74 for sky130
(P 0.42/0.15, N 0.52/0.15, A 0.57/0.15 um) and on commit 947e2e3 for sg13g2 (P 0.15/0.13,
N 0.15/0.13, A 0.35/0.13 um), by these commands:

.. code-block:: sh

   signoff sim signoff/dice8x8_sky130.toml write_margin --samples 0 \
       --corner tt,ss_low_hot,ff_high_cold,sf_low_cold,fs_high_hot \
       --at vdd=1.62,1.8,1.98 --at temp=-40,27,125
   signoff sim signoff/dice8x8_sg13g2.toml write_margin --samples 0 \
       --corner tt,ss_low_hot,ff_high_cold,sf_low_cold,fs_high_hot \
       --at vdd=1.08,1.2,1.32 --at temp=-40,27,125

and the same two with ``read_margin`` in place of ``write_margin``. Each row of the tables below is
a process corner of the table, named by its entry, at the supply and temperature given.

Write margin
------------

.. list-table:: The lowest write margins of the sweep
   :header-rows: 1

   * - Kit
     - Process entry
     - Supply (V)
     - Temperature (C)
     - margin_v (V)
     - Limit (V)
   * - sky130
     - fs_high_hot
     - 1.62
     - 125
     - 0.507
     - 0.27
   * - sky130
     - fs_high_hot
     - 1.62
     - 27
     - 0.510
     - 0.27
   * - sky130
     - fs_high_hot
     - 1.62
     - -40
     - 0.510
     - 0.27
   * - sg13g2
     - sf_low_cold (a table corner)
     - 1.08
     - -40
     - 0.294
     - 0.18
   * - sg13g2
     - sf_low_cold
     - 1.08
     - 27
     - 0.325
     - 0.18
   * - sg13g2
     - ss_low_hot
     - 1.08
     - -40
     - 0.333
     - 0.18

On sky130 the write margin is lowest for the fs process at low supply, which the table runs only at
high supply, and it hardly depends on temperature there. The sizer holds the cell at fs, 1.62 V and
both 125 C (``fs_low_hot``) and -40 C (``fs_low_cold``). On sg13g2 the lowest write margin is at the
table corner sf_low_cold.

Read margin
-----------

.. list-table:: The lowest read margins of the sweep
   :header-rows: 1

   * - Kit
     - Process entry
     - Supply (V)
     - Temperature (C)
     - read_margin_v (V)
   * - sky130
     - sf_low_cold
     - 1.98
     - 125
     - 0.154
   * - sky130
     - sf_low_cold
     - 1.8
     - 125
     - 0.170
   * - sky130
     - ff_high_cold
     - 1.98
     - 125
     - 0.171
   * - sg13g2
     - fs_high_hot (a table corner)
     - 1.32
     - 125
     - 0.092
   * - sg13g2
     - ff_high_cold
     - 1.32
     - 125
     - 0.097
   * - sg13g2
     - fs_high_hot
     - 1.2
     - 125
     - 0.105

The read margin is lowest when hot, and on sky130 at high supply for the sf process, which the table
runs only cold and at low supply. The sizer holds the sky130 cell at sf, 1.98 V and 125 C
(``sf_high_hot``). On sg13g2 the lowest read margin is at the table corner fs_high_hot.

Mismatch at the lowest points
-----------------------------

The specification runs its 40 mismatch samples at tt. At the lowest point of each figure on each
kit, 300 samples of the extracted cell were run as well, at the same commits:

.. code-block:: sh

   signoff sim signoff/dice8x8_sky130.toml write_margin --corner fs_high_hot --at vdd=1.62 --at temp=125 --samples 300
   signoff sim signoff/dice8x8_sky130.toml read_margin --corner sf_low_cold --at vdd=1.98 --at temp=125 --samples 300
   signoff sim signoff/dice8x8_sg13g2.toml write_margin --corner sf_low_cold --samples 300
   signoff sim signoff/dice8x8_sg13g2.toml read_margin --corner fs_high_hot --samples 300

The last column divides the nominal's distance from its floor (the limit for the write margin, zero
for the read margin) by the one-sided 95 percent upper bound of the deviation, 1.072 times the
figure from 300 samples, as the sizer does.

.. list-table::
   :header-rows: 1

   * - Kit
     - Figure
     - Point
     - Nominal (V)
     - Least of 300 (V)
     - Deviation (mV)
     - Upper-bound deviations above the floor
   * - sky130
     - write margin
     - fs, 1.62 V, 125 C
     - 0.507
     - 0.440
     - 24.4
     - 9.1
   * - sky130
     - read margin
     - sf, 1.98 V, 125 C
     - 0.154
     - 0.078
     - 17.9
     - 8.0
   * - sg13g2
     - write margin
     - sf_low_cold
     - 0.294
     - 0.256
     - 14.4
     - 7.4
   * - sg13g2
     - read margin
     - fs_high_hot
     - 0.092
     - 0.046
     - 11.9
     - 7.2

On the extracted cell both figures lie more than six deviations from their floors on both kits, as
the sizer found on the schematic. One sg13g2 read sample (132) took the second run with the
trapezoidal method that the bench guide describes.

Earlier sizes
-------------

The first study, with the access widths then in ``designs/`` (sky130 A 0.55/0.15 um, sg13g2 A
0.30/0.13 um, chosen by runs and reasoning before the sizer existed), found the lowest write margin
at fs, 1.62 V and 125 C on sky130 (0.460 V) and at sf_low_cold on sg13g2 (0.268 V). There the 40
mismatch samples put the nominal 7.1 and 5.4 sample deviations above the limits, which the six-
deviation rule of the sizer, with its upper bound, does not accept on sg13g2.

The study above covers only the leaf cell. The column is run at the crossings in the next section.
The crossings of the array wait for that block, and the pending row of the crossings stays until
then.

The column at the crossings
---------------------------

The strike_write bench of the extracted sky130 ``dice_col`` was run at the same 45 points, once on
the clean column and once with the write_latch fault (``tests/faults/write_latch.patch``). The
netlists are those that the pex step of signoff writes. They hold the wiring capacitance that Magic
extracts, as plain capacitors, and no resistor or capacitor of the kit. The passive corners (``res``
and ``cap``) therefore change nothing in these runs. Crossing them with ss and ff (high with ff, low
with ss) would repeat the same runs, so it was not run.

The runs were made on commit af7290f, each column in a worktree of its own, by the commands below.
Commit d554ad4 extracts the same clean netlists, byte for byte.

.. code-block:: sh

   git worktree add /tmp/xclean HEAD
   git worktree add /tmp/xfault HEAD
   (cd /tmp/xfault && patch -p1 < tests/faults/write_latch.patch)
   for copy in /tmp/xclean /tmp/xfault; do
       (cd $copy && python3 -m isobit build --kit sky130 && signoff run signoff/dice8x8_sky130.toml --only pex)
   done
   mkdir -p /tmp/xcol/netlists/clean /tmp/xcol/netlists/fault
   cp /tmp/xclean/build/signoff/dice8x8_sky130/netlists/*.spice /tmp/xcol/netlists/clean
   cp /tmp/xfault/build/signoff/dice8x8_sky130/netlists/*.spice /tmp/xcol/netlists/fault
   taskset -c 2-7 scripts/crossings_column --column clean=/tmp/xcol/netlists/clean \
       --column fault=/tmp/xcol/netlists/fault --out /tmp/xcol/runs

``scripts/crossings_column`` runs the bench through ``isobit.sim`` with seed 1, six workers and one
thread for each ngspice run, in a run folder of its own for each point. The extracted column is
flat, so the script runs a copy of the deck in which the cell nodes are named as signoff names them
(``v(xdut.xcell7.x0)`` becomes ``v(xdut.xcell7_x0)``). The 90 runs took 4.7 minutes, about 19 s
each.

The critical charges are those of the leaf latch, which is the same in both columns. The bench
prints the slack only when all 16 cases wrote, and no strike left its latch unflipped.

.. list-table:: strike_write of the extracted column
   :header-rows: 1

   * - Process
     - Supply (V)
     - Temperature (C)
     - Held as
     - qcrit_latch_n_fc (fC)
     - qcrit_latch_p_fc (fC)
     - Clean errors
     - Clean write_slack_ns (ns)
     - Faulted errors
     - Faulted write_slack_ns (ns)
   * - tt
     - 1.62
     - -40
     -
     - 7.03
     - 17.68
     - 0
     - 0.538
     - 1
     - not printed
   * - tt
     - 1.62
     - 27
     -
     - 7.09
     - 14.88
     - 0
     - 0.522
     - 1
     - not printed
   * - tt
     - 1.62
     - 125
     -
     - 7.23
     - 12.34
     - 0
     - 0.504
     - 0
     - -0.014
   * - tt
     - 1.8
     - -40
     -
     - 8.40
     - 20.47
     - 0
     - 0.582
     - 1
     - not printed
   * - tt
     - 1.8
     - 27
     - table corner tt
     - 8.38
     - 17.12
     - 0
     - 0.569
     - 0
     - 0.285
   * - tt
     - 1.8
     - 125
     -
     - 8.44
     - 14.09
     - 0
     - 0.554
     - 0
     - 0.369
   * - tt
     - 1.98
     - -40
     -
     - 9.86
     - 23.22
     - 0
     - 0.605
     - 0
     - 0.458
   * - tt
     - 1.98
     - 27
     -
     - 9.73
     - 19.37
     - 0
     - 0.596
     - 0
     - 0.469
   * - tt
     - 1.98
     - 125
     -
     - 9.74
     - 15.85
     - 0
     - 0.583
     - 0
     - 0.471
   * - ss
     - 1.62
     - -40
     -
     - 7.20
     - 16.60
     - 0
     - 0.483
     - 1
     - not printed
   * - ss
     - 1.62
     - 27
     -
     - 7.24
     - 14.11
     - 0
     - 0.462
     - 1
     - not printed
   * - ss
     - 1.62
     - 125
     - table corner ss_low_hot
     - 7.35
     - 11.81
     - 0
     - 0.438
     - 1
     - not printed
   * - ss
     - 1.8
     - -40
     -
     - 8.54
     - 19.31
     - 0
     - 0.546
     - 1
     - not printed
   * - ss
     - 1.8
     - 27
     -
     - 8.48
     - 16.22
     - 0
     - 0.527
     - 1
     - not printed
   * - ss
     - 1.8
     - 125
     -
     - 8.47
     - 13.42
     - 0
     - 0.505
     - 0
     - 0.149
   * - ss
     - 1.98
     - -40
     -
     - 9.92
     - 21.92
     - 0
     - 0.582
     - 0
     - 0.044
   * - ss
     - 1.98
     - 27
     -
     - 9.74
     - 18.30
     - 0
     - 0.566
     - 0
     - 0.343
   * - ss
     - 1.98
     - 125
     -
     - 9.64
     - 15.02
     - 0
     - 0.549
     - 0
     - 0.377
   * - ff
     - 1.62
     - -40
     -
     - 6.82
     - 18.65
     - 0
     - 0.581
     - 1
     - not printed
   * - ff
     - 1.62
     - 27
     -
     - 6.95
     - 15.60
     - 0
     - 0.570
     - 0
     - 0.223
   * - ff
     - 1.62
     - 125
     -
     - 7.17
     - 12.88
     - 0
     - 0.558
     - 0
     - 0.366
   * - ff
     - 1.8
     - -40
     -
     - 8.29
     - 21.57
     - 0
     - 0.608
     - 0
     - 0.454
   * - ff
     - 1.8
     - 27
     -
     - 8.34
     - 17.99
     - 0
     - 0.601
     - 0
     - 0.478
   * - ff
     - 1.8
     - 125
     -
     - 8.51
     - 14.76
     - 0
     - 0.591
     - 0
     - 0.486
   * - ff
     - 1.98
     - -40
     - table corner ff_high_cold
     - 9.86
     - 24.47
     - 0
     - 0.622
     - 0
     - 0.547
   * - ff
     - 1.98
     - 27
     -
     - 9.84
     - 20.38
     - 0
     - 0.616
     - 0
     - 0.543
   * - ff
     - 1.98
     - 125
     -
     - 9.94
     - 16.66
     - 0
     - 0.608
     - 0
     - 0.535
   * - sf
     - 1.62
     - -40
     - table corner sf_low_cold
     - 6.80
     - 17.79
     - 0
     - 0.564
     - 0
     - -0.034
   * - sf
     - 1.62
     - 27
     -
     - 6.90
     - 14.80
     - 0
     - 0.557
     - 0
     - 0.351
   * - sf
     - 1.62
     - 125
     - crossing sf_low_hot
     - 7.17
     - 12.07
     - 0
     - 0.549
     - 0
     - 0.424
   * - sf
     - 1.8
     - -40
     -
     - 8.23
     - 20.53
     - 0
     - 0.600
     - 0
     - 0.478
   * - sf
     - 1.8
     - 27
     -
     - 8.27
     - 16.94
     - 0
     - 0.592
     - 0
     - 0.494
   * - sf
     - 1.8
     - 125
     -
     - 8.44
     - 13.74
     - 0
     - 0.583
     - 0
     - 0.500
   * - sf
     - 1.98
     - -40
     -
     - 9.72
     - 23.16
     - 0
     - 0.616
     - 0
     - 0.542
   * - sf
     - 1.98
     - 27
     -
     - 9.67
     - 19.09
     - 0
     - 0.610
     - 0
     - 0.540
   * - sf
     - 1.98
     - 125
     - crossing sf_high_hot
     - 9.74
     - 15.44
     - 0
     - 0.599
     - 0
     - 0.536
   * - fs
     - 1.62
     - -40
     - crossing fs_low_cold
     - 7.30
     - 17.36
     - 0
     - 0.502
     - 1
     - not printed
   * - fs
     - 1.62
     - 27
     -
     - 7.24
     - 14.78
     - 0
     - 0.477
     - 1
     - not printed
   * - fs
     - 1.62
     - 125
     - crossing fs_low_hot
     - 7.22
     - 12.48
     - 0
     - 0.450
     - 1
     - not printed
   * - fs
     - 1.8
     - -40
     -
     - 8.59
     - 20.20
     - 0
     - 0.558
     - 1
     - not printed
   * - fs
     - 1.8
     - 27
     -
     - 8.44
     - 17.09
     - 0
     - 0.538
     - 1
     - not printed
   * - fs
     - 1.8
     - 125
     -
     - 8.40
     - 14.28
     - 0
     - 0.515
     - 0
     - -0.258
   * - fs
     - 1.98
     - -40
     -
     - 9.97
     - 23.02
     - 0
     - 0.590
     - 1
     - not printed
   * - fs
     - 1.98
     - 27
     -
     - 9.77
     - 19.41
     - 0
     - 0.575
     - 0
     - 0.138
   * - fs
     - 1.98
     - 125
     - table corner fs_high_hot
     - 9.70
     - 16.09
     - 0
     - 0.558
     - 0
     - 0.319

The clean column wrote every case at every point. Its least slack is 0.438 ns at the table corner
ss_low_hot, and at the other points it is at least 0.450 ns (fs, 1.62 V, 125 C). The clean column
fails nowhere, so the crossings add no corner for it. The least critical charges also lie at table
corners, 6.80 fC for the n strike at sf_low_cold and 11.81 fC for the p strike at ss_low_hot.

The fault is caught at 15 of the 45 points, each time by one case, data 1 on copy 2. Of the table
corners only ss_low_hot catches it, as in the table. The other points that catch it are ss and fs
at 1.62 V at every temperature, ss and fs at 1.8 V and tt at 1.62 V at -40 and 27 C, and tt at
1.8 V, ff at 1.62 V and fs at 1.98 V at -40 C. Of the kit's ``CROSSINGS``, fs_low_cold and
fs_low_hot catch it. Under the fault the struck copy 2 drives both BL\_ stacks, and it stands
between 0.09 and 0.75 V when the word line rises. Whether the cell is written then depends closely
on the point (tt at 1.62 V catches it at -40 and 27 C but not at 125 C).

Where the fault is not caught, its slack is below the clean column's at every point. At three points
it is negative (tt at 1.62 V and 125 C, -0.014 ns, sf_low_cold, -0.034 ns, and fs at 1.8 V and
125 C, -0.258 ns), so the cell reaches the written value only after the word line has closed. The
bench counts no error there, because it judges the cell at the end of the cycle.

