Crossing study of the write margin
==================================

The corner table pairs each process with one supply and one temperature. The ranges also allow the
crossings in between, so the write margin of the extracted ``dice_cell`` was run at every process
corner of the table with each supply (nominal and plus and minus 10 percent) and each temperature
(-40, 27 and 125 C), 45 points on each kit. The cell has no resistor or capacitor of the kit, so the
passive corners do not bear on it.

The runs were made on commit 8e763f4 with the sizes of the next commit (sky130 A 0.55/0.15 um,
sg13g2 A 0.30/0.13 um), by these commands:

.. code-block:: sh

   signoff sim signoff/dice8x8_sky130.toml write_margin --samples 0 \
       --corner tt,ss_low_hot,ff_high_cold,sf_low_cold,fs_high_hot \
       --at vdd=1.62,1.8,1.98 --at temp=-40,27,125
   signoff sim signoff/dice8x8_sg13g2.toml write_margin --samples 0 \
       --corner tt,ss_low_hot,ff_high_cold,sf_low_cold,fs_high_hot \
       --at vdd=1.08,1.2,1.32 --at temp=-40,27,125

Each row of the table below is a process corner of the table, named by its entry, at the supply and
temperature given.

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
     - 0.460
     - 0.27
   * - sky130
     - fs_high_hot
     - 1.62
     - -40
     - 0.468
     - 0.27
   * - sky130
     - ss_low_hot (a table corner)
     - 1.62
     - 125
     - 0.554
     - 0.27
   * - sg13g2
     - sf_low_cold (a table corner)
     - 1.08
     - -40
     - 0.268
     - 0.18
   * - sg13g2
     - sf_low_cold
     - 1.08
     - 27
     - 0.296
     - 0.18
   * - sg13g2
     - ss_low_hot
     - 1.08
     - -40
     - 0.305
     - 0.18

On sky130 the lowest margin is at a crossing, the fs process at low supply, which the table runs
only at high supply. It lies 0.19 V above the limit, so no corner is added. On sg13g2 the lowest
margin is at the table corner sf_low_cold.

Mismatch at the lowest points
-----------------------------

The specification runs its 40 mismatch samples at tt. At the lowest point of each kit the same 40
samples were run once more:

.. code-block:: sh

   signoff sim signoff/dice8x8_sky130.toml write_margin --corner fs_high_hot --at vdd=1.62 --samples 40
   signoff sim signoff/dice8x8_sg13g2.toml write_margin --corner sf_low_cold --samples 40

.. list-table::
   :header-rows: 1

   * - Kit
     - Point
     - Least of 40 (V)
     - Standard deviation (V)
     - Nominal above the limit
   * - sky130
     - fs, 1.62 V, 125 C
     - 0.404
     - 0.027
     - 7.1 standard deviations
   * - sg13g2
     - sf_low_cold
     - 0.231
     - 0.016
     - 5.4 standard deviations

With the earlier access widths (A 0.42 um on sky130, 0.20 um on sg13g2) the same runs left only
0.291 V and 0.197 V as the least of 40, 2.7 and 2.5 standard deviations from the limits. The access
devices were widened for that reason. Neither cell grew, because the NMOS chain is already as high
as N on sky130, and on sg13g2 its diffusion was already widened to the contact width there.

The study covers only the leaf cell. The crossings of the column and the array wait for those
blocks, and the pending row of the crossings stays until then.
