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

The study covers only the leaf cell. The crossings of the column and the array wait for those
blocks, and the pending row of the crossings stays until then.
