.. Written by `isobit size --kit sky130 --runs 1800` on commit cdfbe5c; rerun it to renew this file.

sky130
------

The search ran `isobit size --kit sky130 --runs 1800` on commit cdfbe5c: 1668 runs of a bound of 1800, over 7 points (tt, ss_low_hot, ff_high_cold, sf_low_cold, fs_high_hot, fs_low_hot, sf_low_hot), with write margin at least 0.27 V, read margin above 0 V.

Candidate 28 was chosen: P 0.42/0.15, N 0.47/0.15, A 0.52/0.15 um. The drawn area of ``dice_cell`` is 23.091 um2 and of ``ref6t`` 9.378 um2. The write criterion binds.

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
     - fs_low_hot
     - 0.4915
     - 29.43
     - 6.11
     - 29.49
     - 7.00
   * - read
     - sf_low_hot
     - 0.1821
     - 21.40
     - 6.91
     - 19.27
     - 8.81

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
     - 0.42/0.15
     - 0.42/0.15
     - 0.42/0.15
     - 22.575
     - 0.434 (fs_low_hot)
     - 3.29
     - 0.195 (sf_low_hot)
     - 
     - write margin 0.4339 V at fs_low_hot is 3.29 deviations above 0.27 V, under 6
   * - 2
     - 0.42/0.15
     - 0.42/0.2
     - 0.42/0.15
     - 22.575
     - 0.431 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.4311 V at fs_low_hot is 3.23 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 3
     - 0.42/0.2
     - 0.42/0.15
     - 0.42/0.15
     - 22.575
     - 0.486 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.4858 V at fs_low_hot is 4.33 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 4
     - 0.42/0.2
     - 0.42/0.2
     - 0.42/0.15
     - 22.575
     - 0.484 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.4837 V at fs_low_hot is 4.29 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 5
     - 0.42/0.15
     - 0.42/0.15
     - 0.47/0.15
     - 22.833
     - 0.472 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.4719 V at fs_low_hot is 4.05 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 6
     - 0.42/0.15
     - 0.42/0.2
     - 0.47/0.15
     - 22.833
     - 0.470 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.4695 V at fs_low_hot is 4.00 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 7
     - 0.42/0.15
     - 0.47/0.15
     - 0.42/0.15
     - 22.833
     - 0.426 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.4256 V at fs_low_hot is 3.12 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 8
     - 0.42/0.15
     - 0.47/0.15
     - 0.47/0.15
     - 22.833
     - 0.464 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.4642 V at fs_low_hot is 3.90 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 9
     - 0.42/0.15
     - 0.47/0.2
     - 0.42/0.15
     - 22.833
     - 0.421 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.4209 V at fs_low_hot is 3.03 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 10
     - 0.42/0.15
     - 0.47/0.2
     - 0.47/0.15
     - 22.833
     - 0.460 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.4601 V at fs_low_hot is 3.81 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 11
     - 0.42/0.2
     - 0.42/0.15
     - 0.47/0.15
     - 22.833
     - 0.521 (fs_low_hot)
     - 5.79
     - 0.166 (sf_low_hot)
     - 
     - write margin 0.5207 V at fs_low_hot is 5.79 deviations above 0.27 V, under 6
   * - 12
     - 0.42/0.2
     - 0.42/0.2
     - 0.47/0.15
     - 22.833
     - 0.519 (fs_low_hot)
     - 5.79
     - 0.134 (sf_low_hot)
     - 
     - write margin 0.519 V at fs_low_hot is 5.79 deviations above 0.27 V, under 6
   * - 13
     - 0.42/0.2
     - 0.47/0.15
     - 0.42/0.15
     - 22.833
     - 0.478 (fs_low_hot)
     - 4.13
     - 0.196 (sf_low_hot)
     - 
     - write margin 0.4781 V at fs_low_hot is 4.13 deviations above 0.27 V, under 6
   * - 14
     - 0.42/0.2
     - 0.47/0.15
     - 0.47/0.15
     - 22.833
     - 0.514 (fs_low_hot)
     - 5.70
     - 0.181 (sf_low_hot)
     - 
     - write margin 0.5136 V at fs_low_hot is 5.70 deviations above 0.27 V, under 6
   * - 15
     - 0.42/0.2
     - 0.47/0.2
     - 0.42/0.15
     - 22.833
     - 0.474 (fs_low_hot)
     - 4.02
     - 0.166 (sf_low_hot)
     - 
     - write margin 0.4744 V at fs_low_hot is 4.02 deviations above 0.27 V, under 6
   * - 16
     - 0.42/0.2
     - 0.47/0.2
     - 0.47/0.15
     - 22.833
     - 0.510 (fs_low_hot)
     - 5.59
     - 0.151 (sf_low_hot)
     - 
     - write margin 0.5103 V at fs_low_hot is 5.59 deviations above 0.27 V, under 6
   * - 17
     - 0.47/0.15
     - 0.42/0.15
     - 0.42/0.15
     - 22.833
     - 0.416 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.416 V at fs_low_hot is 3.42 deviations of 34.7 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 18
     - 0.47/0.15
     - 0.42/0.2
     - 0.42/0.15
     - 22.833
     - 0.413 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.4132 V at fs_low_hot is 3.35 deviations of 34.7 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 19
     - 0.47/0.2
     - 0.42/0.15
     - 0.42/0.15
     - 22.833
     - 0.474 (fs_low_hot)
     - 3.97
     - 0.186 (sf_low_hot)
     - 
     - write margin 0.4735 V at fs_low_hot is 3.97 deviations above 0.27 V, under 6
   * - 20
     - 0.47/0.2
     - 0.42/0.2
     - 0.42/0.15
     - 22.833
     - 0.472 (fs_low_hot)
     - 3.94
     - 0.154 (sf_low_hot)
     - 
     - write margin 0.4716 V at fs_low_hot is 3.94 deviations above 0.27 V, under 6
   * - 21
     - 0.42/0.15
     - 0.42/0.25
     - 0.42/0.15
     - 23.012
     - 0.427 (fs_low_hot)
     - 
     - 
     - 
     - write margin 0.427 V at fs_low_hot is 3.67 deviations of 34.7 mV above 0.27 V, under 0.75 of 6, so it was not sampled
   * - 22
     - 0.42/0.2
     - 0.42/0.25
     - 0.42/0.15
     - 23.012
     - 0.480 (fs_low_hot)
     - 4.14
     - 0.128 (sf_low_hot)
     - 
     - write margin 0.4804 V at fs_low_hot is 4.14 deviations above 0.27 V, under 6
   * - 23
     - 0.42/0.25
     - 0.42/0.15
     - 0.42/0.15
     - 23.012
     - 0.520 (fs_low_hot)
     - 4.69
     - 0.171 (sf_low_hot)
     - 
     - write margin 0.52 V at fs_low_hot is 4.69 deviations above 0.27 V, under 6
   * - 24
     - 0.42/0.25
     - 0.42/0.2
     - 0.42/0.15
     - 23.012
     - 0.519 (fs_low_hot)
     - 4.82
     - 0.137 (sf_low_hot)
     - 
     - write margin 0.5186 V at fs_low_hot is 4.82 deviations above 0.27 V, under 6
   * - 25
     - 0.42/0.25
     - 0.42/0.25
     - 0.42/0.15
     - 23.012
     - 0.516 (fs_low_hot)
     - 4.85
     - 0.116 (sf_low_hot)
     - 
     - write margin 0.5158 V at fs_low_hot is 4.85 deviations above 0.27 V, under 6
   * - 26
     - 0.42/0.15
     - 0.42/0.15
     - 0.52/0.15
     - 23.091
     - 0.499 (fs_low_hot)
     - 6.33
     - 0.168 (sf_low_hot)
     - 5.60
     - read margin 0.1681 V at sf_low_hot is 5.60 deviations above 0 V, under 6
   * - 27
     - 0.42/0.15
     - 0.42/0.2
     - 0.52/0.15
     - 23.091
     - 0.497 (fs_low_hot)
     - 6.21
     - 0.139 (sf_low_hot)
     - 5.90
     - read margin 0.139 V at sf_low_hot is 5.90 deviations above 0 V, under 6
   * - 28
     - 0.42/0.15
     - 0.47/0.15
     - 0.52/0.15
     - 23.091
     - 0.491 (fs_low_hot)
     - 6.11
     - 0.182 (sf_low_hot)
     - 6.91
     - chosen: meets every criterion on 40 samples and on 300 more
