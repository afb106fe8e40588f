.. Written by `isobit size --kit sg13g2 --runs 1500` on commit 4505b74; rerun it to renew this file.

sg13g2
------

The search ran `isobit size --kit sg13g2 --runs 1500` on commit 4505b74: 744 runs of a bound of 1500, over 6 points (tt, ss_low_hot, ff_high_cold, sf_low_cold, fs_high_hot, fs_low_hot), with write margin at least 0.18 V, read margin above 0 V.

Candidate 2 was chosen: P 0.15/0.13, N 0.15/0.13, A 0.35/0.13 um. The drawn area of ``dice_cell`` is 22.991 um2 and of ``ref6t`` 9.188 um2. The write criterion binds.

.. list-table:: Confirmation at the worst points
   :header-rows: 1

   * - Criterion
     - Point
     - Nominal (V)
     - Deviation of 40 (mV)
     - Deviations above, 40 samples
     - Deviation of 300 (mV)
     - Deviations above, 300 samples
   * - write
     - sf_low_cold
     - 0.2970
     - 12.66
     - 7.50
     - 14.54
     - 7.51
   * - read
     - fs_high_hot
     - 0.0918
     - 8.86
     - 8.42
     - 11.24
     - 7.62

.. list-table:: Candidates run, in order of area
   :header-rows: 1

   * - No.
     - P (um)
     - N (um)
     - A (um)
     - Area (um2)
     - Worst write margin (V)
     - Write deviations
     - Worst read margin (V)
     - Read deviations
     - Verdict
   * - 1
     - 0.15/0.13
     - 0.15/0.13
     - 0.3/0.13
     - 22.991
     - 0.276 (sf_low_cold)
     - 5.78
     - 0.111 (fs_high_hot)
     - 
     - write margin 0.2764 V at sf_low_cold is 5.78 deviations above 0.18 V, under 6
   * - 2
     - 0.15/0.13
     - 0.15/0.13
     - 0.35/0.13
     - 22.991
     - 0.297 (sf_low_cold)
     - 7.50
     - 0.092 (fs_high_hot)
     - 8.42
     - chosen: meets every criterion on 40 samples and on 300 more
