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

The study above covers only the leaf cell. The column and the array are run at the crossings in the
sections below. The pending row of the crossings stays until the read half of the column and the
rest of the array's points have been run.

The column at the crossings
---------------------------

The strike_write bench of the extracted sky130 ``dice_col`` was run at the same 45 points, once on
the clean column and once with the write_latch fault (``tests/faults/write_latch.patch``). The
netlists are those that the pex step of signoff writes. They hold the wiring capacitance that Magic
extracts, as plain capacitors, and no resistor or capacitor of the kit. The passive corners (``res``
and ``cap``) therefore change nothing in these runs. Crossing them with ss and ff (high with ff, low
with ss) would repeat the same runs, so it was not run.

The runs were made on commit c33681d, each column in a clone of its own, with the netlists that the
commands below write. The clean netlists equal, byte for byte, those that a whole ``signoff run``
wrote in a clean clone of that commit.

.. code-block:: sh

   git clone . /tmp/xclean
   git clone . /tmp/xfault
   (cd /tmp/xfault && patch -p1 < tests/faults/write_latch.patch)
   for copy in /tmp/xclean /tmp/xfault; do
       (cd $copy && python3 -m isobit build --kit sky130 && signoff run signoff/dice8x8_sky130.toml --only pex)
   done
   mkdir -p /tmp/xcol/netlists/clean /tmp/xcol/netlists/fault
   cp /tmp/xclean/build/signoff/dice8x8_sky130/netlists/*.spice /tmp/xcol/netlists/clean
   cp /tmp/xfault/build/signoff/dice8x8_sky130/netlists/*.spice /tmp/xcol/netlists/fault
   taskset -c 2,3,6,7 scripts/crossings_column --column clean=/tmp/xcol/netlists/clean \
       --column fault=/tmp/xcol/netlists/fault --out /tmp/xcol/runs --workers 4

``scripts/crossings_column`` runs the bench through ``isobit.sim`` with seed 1 and one thread for
each ngspice run, in a run folder of its own for each point. The extracted column is flat, so the
script runs a copy of the deck in which the cell nodes are named as signoff names them
(``v(xdut.xcell7.x0)`` becomes ``v(xdut.xcell7_x0)``). The 90 runs took 42.1 minutes on four
workers, on a machine that ran the pattern deck about 2.65 times slower than the one of the earlier
runs (see the bench guide, pattern).

The critical charges are those of the leaf latch, which is the same in both columns. The bench
prints the slack only when all 16 cases wrote, no strike left its latch unflipped, and every
bitline fell in time with the word line held low, so the faulted column prints none.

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
   * - tt
     - 1.62
     - -40
     -
     - 8.09
     - 15.67
     - 0
     - 0.530
     - 1
   * - tt
     - 1.62
     - 27
     -
     - 8.31
     - 14.42
     - 0
     - 0.513
     - 1
   * - tt
     - 1.62
     - 125
     -
     - 8.47
     - 13.35
     - 0
     - 0.495
     - 1
   * - tt
     - 1.8
     - -40
     -
     - 9.51
     - 18.78
     - 0
     - 0.578
     - 1
   * - tt
     - 1.8
     - 27
     - table corner tt
     - 9.64
     - 17.15
     - 0
     - 0.564
     - 1
   * - tt
     - 1.8
     - 125
     -
     - 9.81
     - 15.70
     - 0
     - 0.548
     - 1
   * - tt
     - 1.98
     - -40
     -
     - 10.90
     - 21.88
     - 0
     - 0.603
     - 1
   * - tt
     - 1.98
     - 27
     -
     - 11.05
     - 19.92
     - 0
     - 0.592
     - 1
   * - tt
     - 1.98
     - 125
     -
     - 11.29
     - 18.04
     - 0
     - 0.574
     - 1
   * - ss
     - 1.62
     - -40
     -
     - 7.70
     - 13.62
     - 0
     - 0.473
     - 1
   * - ss
     - 1.62
     - 27
     -
     - 7.93
     - 12.58
     - 0
     - 0.450
     - 1
   * - ss
     - 1.62
     - 125
     - table corner ss_low_hot
     - 8.09
     - 11.64
     - 0
     - 0.425
     - 1
   * - ss
     - 1.8
     - -40
     -
     - 9.06
     - 16.45
     - 0
     - 0.539
     - 1
   * - ss
     - 1.8
     - 27
     -
     - 9.20
     - 15.00
     - 0
     - 0.519
     - 1
   * - ss
     - 1.8
     - 125
     -
     - 9.28
     - 13.70
     - 0
     - 0.497
     - 1
   * - ss
     - 1.98
     - -40
     -
     - 10.41
     - 19.24
     - 0
     - 0.578
     - 1
   * - ss
     - 1.98
     - 27
     -
     - 10.45
     - 17.44
     - 0
     - 0.562
     - 1
   * - ss
     - 1.98
     - 125
     -
     - 10.52
     - 15.79
     - 0
     - 0.539
     - 1
   * - ff
     - 1.62
     - -40
     -
     - 8.54
     - 17.54
     - 0
     - 0.576
     - 1
   * - ff
     - 1.62
     - 27
     -
     - 8.72
     - 16.11
     - 0
     - 0.565
     - 1
   * - ff
     - 1.62
     - 125
     -
     - 8.90
     - 14.90
     - 0
     - 0.553
     - 1
   * - ff
     - 1.8
     - -40
     -
     - 10.02
     - 20.93
     - 0
     - 0.607
     - 1
   * - ff
     - 1.8
     - 27
     -
     - 10.23
     - 19.14
     - 0
     - 0.598
     - 1
   * - ff
     - 1.8
     - 125
     -
     - 10.48
     - 17.47
     - 0
     - 0.584
     - 1
   * - ff
     - 1.98
     - -40
     - table corner ff_high_cold
     - 11.64
     - 24.33
     - 0
     - 0.619
     - 1
   * - ff
     - 1.98
     - 27
     -
     - 11.91
     - 22.17
     - 0
     - 0.612
     - 1
   * - ff
     - 1.98
     - 125
     -
     - 12.17
     - 20.00
     - 0
     - 0.600
     - 1
   * - sf
     - 1.62
     - -40
     - table corner sf_low_cold
     - 7.38
     - 17.26
     - 0
     - 0.559
     - 1
   * - sf
     - 1.62
     - 27
     -
     - 7.76
     - 15.59
     - 0
     - 0.552
     - 1
   * - sf
     - 1.62
     - 125
     - crossing sf_low_hot
     - 8.11
     - 14.00
     - 0
     - 0.543
     - 1
   * - sf
     - 1.8
     - -40
     -
     - 8.81
     - 20.31
     - 0
     - 0.597
     - 1
   * - sf
     - 1.8
     - 27
     -
     - 9.09
     - 18.22
     - 0
     - 0.588
     - 1
   * - sf
     - 1.8
     - 125
     -
     - 9.42
     - 16.25
     - 0
     - 0.573
     - 1
   * - sf
     - 1.98
     - -40
     -
     - 10.16
     - 23.25
     - 0
     - 0.611
     - 1
   * - sf
     - 1.98
     - 27
     -
     - 10.43
     - 20.81
     - 0
     - 0.604
     - 1
   * - sf
     - 1.98
     - 125
     - crossing sf_high_hot
     - 10.83
     - 18.47
     - 0
     - 0.591
     - 1
   * - fs
     - 1.62
     - -40
     - crossing fs_low_cold
     - 8.60
     - 14.35
     - 0
     - 0.486
     - 1
   * - fs
     - 1.62
     - 27
     -
     - 8.59
     - 13.35
     - 0
     - 0.461
     - 1
   * - fs
     - 1.62
     - 125
     - crossing fs_low_hot
     - 8.44
     - 12.48
     - 0
     - 0.435
     - 1
   * - fs
     - 1.8
     - -40
     -
     - 9.99
     - 17.47
     - 0
     - 0.549
     - 1
   * - fs
     - 1.8
     - 27
     -
     - 9.92
     - 16.10
     - 0
     - 0.529
     - 1
   * - fs
     - 1.8
     - 125
     -
     - 9.78
     - 14.81
     - 0
     - 0.507
     - 1
   * - fs
     - 1.98
     - -40
     -
     - 11.40
     - 20.64
     - 0
     - 0.586
     - 1
   * - fs
     - 1.98
     - 27
     -
     - 11.34
     - 18.89
     - 0
     - 0.571
     - 1
   * - fs
     - 1.98
     - 125
     - table corner fs_high_hot
     - 11.32
     - 17.16
     - 0
     - 0.550
     - 1

The clean column wrote every case at every point. Its least slack is 0.425 ns at the table corner
ss_low_hot, and at the other points it is at least 0.435 ns (fs, 1.62 V, 125 C). The clean column
fails nowhere, so the crossings add no corner for it. The least critical charges also lie at table
corners, 7.38 fC for the n strike at sf_low_cold and 11.64 fC for the p strike at ss_low_hot.

The fault is caught at all 45 points, each time by one case, data 1 on copy 2. Under the fault the
struck copy 2 drives both BL\_ stacks, and with the word line held low BL\_ stays above a tenth of
the supply at 4.0 ns at every point. With the word line open, the cell also ends unwritten at 15
points: ss and fs at 1.62 V at every temperature, ss and fs at 1.8 V at -40 and 27 C, tt at 1.62 V
at -40 and 27 C, tt at 1.8 V, ff at 1.62 V and fs at 1.98 V at -40 C.

The array at the crossings
--------------------------

The write latches must take D from a kit cell at the cold points of low supply, where a buffer
drives least current. The pattern bench, with each data input driven by
``sky130_fd_sc_hd__buf_1``, was run on the extracted ``dice8x8`` at the two such points that the
table does not hold, ss and fs at 1.62 V and -40 C. sf_low_cold is a corner of the table. The
netlist is the one that the pex step of ``signoff run signoff/dice8x8_sky130.toml`` wrote at commit
c33681d, and the buffer is the kit's schematic, since ``isobit.sim`` reads the kit's library:

.. code-block:: sh

   mkdir -p /tmp/xarr
   cp build/signoff/dice8x8_sky130/netlists/dice8x8.spice /tmp/xarr
   taskset -c 6,7 scripts/crossings_array --netlists /tmp/xarr --point ss,1.62,-40 \
       --point fs,1.62,-40 --out /tmp/xarr_runs

.. list-table:: pattern of the extracted array
   :header-rows: 1

   * - Process
     - Supply (V)
     - Temperature (C)
     - errors
     - read_ns (ns)
     - word_line_ns (ns)
   * - ss
     - 1.62
     - -40
     - 0
     - 1.353
     - 0.241
   * - fs
     - 1.62
     - -40
     - 0
     - 1.243
     - 0.205

Both read every bit right in all three passes. The two runs took 4.9 minutes side by side. The
other points of the array have not been run.

