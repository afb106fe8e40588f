.. Written by `isobit size --kit sky130 --runs 2400` on commit 7d36e61; rerun it to renew this file.

sky130
------

The search ran `isobit size --kit sky130 --runs 2400` on commit 7d36e61: 2086 runs of a bound of 2400, over 8 points (tt, ss_low_hot, ff_high_cold, sf_low_cold, fs_high_hot, fs_low_hot, sf_low_hot, sf_high_hot), with write margin at least 0.27 V, read margin above 0 V.

Candidate 42 was chosen: P 0.42/0.2, N 0.52/0.15, A 0.52/0.15 um. The drawn area of ``dice_cell`` is 23.091 um2 and of ``ref6t`` 9.378 um2. The read criterion binds.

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
     - 0.5332
     - 29.91
     - 7.14
     - 28.72
     - 8.54
   * - read
     - sf_high_hot
     - 0.1602
     - 20.80
     - 6.25
     - 18.81
     - 7.95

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
     - 0.180 (sf_high_hot)
     - 
     - write margin 0.4339 V at fs_low_hot is 3.29 deviations above 0.27 V, under 6
   * - 2
     - 0.42/0.15
     - 0.42/0.2
     - 0.42/0.15
     - 22.575
     - 0.431 (fs_low_hot)
     - 
     - 0.146 (sf_high_hot)
     - 
     - write margin 0.4311 V at fs_low_hot is 3.23 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 3
     - 0.42/0.2
     - 0.42/0.15
     - 0.42/0.15
     - 22.575
     - 0.486 (fs_low_hot)
     - 
     - 0.163 (sf_high_hot)
     - 
     - write margin 0.4858 V at fs_low_hot is 4.33 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 4
     - 0.42/0.2
     - 0.42/0.2
     - 0.42/0.15
     - 22.575
     - 0.484 (fs_low_hot)
     - 
     - 0.126 (sf_high_hot)
     - 
     - write margin 0.4837 V at fs_low_hot is 4.29 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 5
     - 0.42/0.15
     - 0.42/0.15
     - 0.47/0.15
     - 22.833
     - 0.472 (fs_low_hot)
     - 
     - 0.155 (sf_high_hot)
     - 
     - write margin 0.4719 V at fs_low_hot is 4.05 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 6
     - 0.42/0.15
     - 0.42/0.2
     - 0.47/0.15
     - 22.833
     - 0.470 (fs_low_hot)
     - 
     - 0.123 (sf_high_hot)
     - 
     - write margin 0.4695 V at fs_low_hot is 4.00 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 7
     - 0.42/0.15
     - 0.47/0.15
     - 0.42/0.15
     - 22.833
     - 0.426 (fs_low_hot)
     - 
     - 0.202 (sf_high_hot)
     - 
     - write margin 0.4256 V at fs_low_hot is 3.12 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 8
     - 0.42/0.15
     - 0.47/0.15
     - 0.47/0.15
     - 22.833
     - 0.464 (fs_low_hot)
     - 
     - 0.177 (sf_high_hot)
     - 
     - write margin 0.4642 V at fs_low_hot is 3.90 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 9
     - 0.42/0.15
     - 0.47/0.2
     - 0.42/0.15
     - 22.833
     - 0.421 (fs_low_hot)
     - 
     - 0.168 (sf_high_hot)
     - 
     - write margin 0.4209 V at fs_low_hot is 3.03 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 10
     - 0.42/0.15
     - 0.47/0.2
     - 0.47/0.15
     - 22.833
     - 0.460 (fs_low_hot)
     - 
     - 0.145 (sf_high_hot)
     - 
     - write margin 0.4601 V at fs_low_hot is 3.81 deviations of 40.5 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 11
     - 0.42/0.2
     - 0.42/0.15
     - 0.47/0.15
     - 22.833
     - 0.521 (fs_low_hot)
     - 5.79
     - 0.138 (sf_high_hot)
     - 
     - write margin 0.5207 V at fs_low_hot is 5.79 deviations above 0.27 V, under 6
   * - 12
     - 0.42/0.2
     - 0.42/0.2
     - 0.47/0.15
     - 22.833
     - 0.519 (fs_low_hot)
     - 5.79
     - 0.102 (sf_high_hot)
     - 
     - write margin 0.519 V at fs_low_hot is 5.79 deviations above 0.27 V, under 6
   * - 13
     - 0.42/0.2
     - 0.47/0.15
     - 0.42/0.15
     - 22.833
     - 0.478 (fs_low_hot)
     - 4.13
     - 0.185 (sf_high_hot)
     - 
     - write margin 0.4781 V at fs_low_hot is 4.13 deviations above 0.27 V, under 6
   * - 14
     - 0.42/0.2
     - 0.47/0.15
     - 0.47/0.15
     - 22.833
     - 0.514 (fs_low_hot)
     - 5.70
     - 0.161 (sf_high_hot)
     - 
     - write margin 0.5136 V at fs_low_hot is 5.70 deviations above 0.27 V, under 6
   * - 15
     - 0.42/0.2
     - 0.47/0.2
     - 0.42/0.15
     - 22.833
     - 0.474 (fs_low_hot)
     - 4.02
     - 0.149 (sf_high_hot)
     - 
     - write margin 0.4744 V at fs_low_hot is 4.02 deviations above 0.27 V, under 6
   * - 16
     - 0.42/0.2
     - 0.47/0.2
     - 0.47/0.15
     - 22.833
     - 0.510 (fs_low_hot)
     - 5.59
     - 0.125 (sf_high_hot)
     - 
     - write margin 0.5103 V at fs_low_hot is 5.59 deviations above 0.27 V, under 6
   * - 17
     - 0.47/0.15
     - 0.42/0.15
     - 0.42/0.15
     - 22.833
     - 0.416 (fs_low_hot)
     - 
     - 0.190 (sf_high_hot)
     - 
     - write margin 0.416 V at fs_low_hot is 3.42 deviations of 34.7 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 18
     - 0.47/0.15
     - 0.42/0.2
     - 0.42/0.15
     - 22.833
     - 0.413 (fs_low_hot)
     - 
     - 0.158 (sf_high_hot)
     - 
     - write margin 0.4132 V at fs_low_hot is 3.35 deviations of 34.7 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 19
     - 0.47/0.2
     - 0.42/0.15
     - 0.42/0.15
     - 22.833
     - 0.474 (fs_low_hot)
     - 3.97
     - 0.170 (sf_high_hot)
     - 
     - write margin 0.4735 V at fs_low_hot is 3.97 deviations above 0.27 V, under 6
   * - 20
     - 0.47/0.2
     - 0.42/0.2
     - 0.42/0.15
     - 22.833
     - 0.472 (fs_low_hot)
     - 3.94
     - 0.134 (sf_high_hot)
     - 
     - write margin 0.4716 V at fs_low_hot is 3.94 deviations above 0.27 V, under 6
   * - 21
     - 0.42/0.15
     - 0.42/0.25
     - 0.42/0.15
     - 23.012
     - 0.427 (fs_low_hot)
     - 
     - 0.116 (sf_high_hot)
     - 
     - write margin 0.427 V at fs_low_hot is 3.67 deviations of 34.7 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 22
     - 0.42/0.2
     - 0.42/0.25
     - 0.42/0.15
     - 23.012
     - 0.480 (fs_low_hot)
     - 4.14
     - 0.095 (sf_high_hot)
     - 
     - write margin 0.4804 V at fs_low_hot is 4.14 deviations above 0.27 V, under 6
   * - 23
     - 0.42/0.25
     - 0.42/0.15
     - 0.42/0.15
     - 23.012
     - 0.520 (fs_low_hot)
     - 4.69
     - 0.149 (sf_high_hot)
     - 
     - write margin 0.52 V at fs_low_hot is 4.69 deviations above 0.27 V, under 6
   * - 24
     - 0.42/0.25
     - 0.42/0.2
     - 0.42/0.15
     - 23.012
     - 0.519 (fs_low_hot)
     - 4.82
     - 0.110 (sf_high_hot)
     - 
     - write margin 0.5186 V at fs_low_hot is 4.82 deviations above 0.27 V, under 6
   * - 25
     - 0.42/0.25
     - 0.42/0.25
     - 0.42/0.15
     - 23.012
     - 0.516 (fs_low_hot)
     - 4.85
     - 0.078 (sf_high_hot)
     - 
     - write margin 0.5158 V at fs_low_hot is 4.85 deviations above 0.27 V, under 6
   * - 26
     - 0.42/0.15
     - 0.42/0.15
     - 0.52/0.15
     - 23.091
     - 0.499 (fs_low_hot)
     - 6.33
     - 0.133 (sf_high_hot)
     - 4.23
     - read margin 0.1334 V at sf_high_hot is 4.23 deviations above 0 V, under 6
   * - 27
     - 0.42/0.15
     - 0.42/0.2
     - 0.52/0.15
     - 23.091
     - 0.497 (fs_low_hot)
     - 
     - 0.103 (sf_high_hot)
     - 
     - read margin 0.1034 V at sf_high_hot is 3.28 deviations of 25.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 28
     - 0.42/0.15
     - 0.47/0.15
     - 0.52/0.15
     - 23.091
     - 0.491 (fs_low_hot)
     - 6.11
     - 0.156 (sf_high_hot)
     - 5.60
     - read margin 0.1561 V at sf_high_hot is 5.60 deviations above 0 V, under 6
   * - 29
     - 0.42/0.15
     - 0.47/0.2
     - 0.52/0.15
     - 23.091
     - 0.488 (fs_low_hot)
     - 
     - 0.125 (sf_high_hot)
     - 
     - read margin 0.1252 V at sf_high_hot is 4.49 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 30
     - 0.42/0.15
     - 0.52/0.15
     - 0.42/0.15
     - 23.091
     - 0.419 (fs_low_hot)
     - 
     - 0.221 (sf_high_hot)
     - 
     - write margin 0.4189 V at fs_low_hot is 4.12 deviations of 29.3 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 31
     - 0.42/0.15
     - 0.52/0.15
     - 0.47/0.15
     - 23.091
     - 0.458 (fs_low_hot)
     - 4.45
     - 0.197 (sf_high_hot)
     - 
     - write margin 0.4582 V at fs_low_hot is 4.45 deviations above 0.27 V, under 6
   * - 32
     - 0.42/0.15
     - 0.52/0.15
     - 0.52/0.15
     - 23.091
     - 0.486 (fs_low_hot)
     - 5.93
     - 0.176 (sf_high_hot)
     - 
     - write margin 0.4859 V at fs_low_hot is 5.93 deviations above 0.27 V, under 6
   * - 33
     - 0.42/0.15
     - 0.52/0.2
     - 0.42/0.15
     - 23.091
     - 0.412 (fs_low_hot)
     - 
     - 0.186 (sf_high_hot)
     - 
     - write margin 0.4116 V at fs_low_hot is 3.92 deviations of 29.3 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 34
     - 0.42/0.15
     - 0.52/0.2
     - 0.47/0.15
     - 23.091
     - 0.452 (fs_low_hot)
     - 4.25
     - 0.162 (sf_high_hot)
     - 
     - write margin 0.4516 V at fs_low_hot is 4.25 deviations above 0.27 V, under 6
   * - 35
     - 0.42/0.15
     - 0.52/0.2
     - 0.52/0.15
     - 23.091
     - 0.480 (fs_low_hot)
     - 5.71
     - 0.142 (sf_high_hot)
     - 
     - write margin 0.4798 V at fs_low_hot is 5.71 deviations above 0.27 V, under 6
   * - 36
     - 0.42/0.2
     - 0.42/0.15
     - 0.52/0.15
     - 23.091
     - 0.545 (fs_low_hot)
     - 
     - 0.116 (sf_high_hot)
     - 
     - read margin 0.1163 V at sf_high_hot is 4.17 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 37
     - 0.42/0.2
     - 0.42/0.2
     - 0.52/0.15
     - 23.091
     - 0.544 (fs_low_hot)
     - 
     - 0.083 (sf_high_hot)
     - 
     - read margin 0.0829 V at sf_high_hot is 2.97 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 38
     - 0.42/0.2
     - 0.47/0.15
     - 0.52/0.15
     - 23.091
     - 0.538 (fs_low_hot)
     - 7.25
     - 0.139 (sf_high_hot)
     - 4.89
     - read margin 0.1395 V at sf_high_hot is 4.89 deviations above 0 V, under 6
   * - 39
     - 0.42/0.2
     - 0.47/0.2
     - 0.52/0.15
     - 23.091
     - 0.535 (fs_low_hot)
     - 
     - 0.106 (sf_high_hot)
     - 
     - read margin 0.1056 V at sf_high_hot is 3.79 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 8 points run)
   * - 40
     - 0.42/0.2
     - 0.52/0.15
     - 0.42/0.15
     - 23.091
     - 0.472 (fs_low_hot)
     - 4.01
     - 0.205 (sf_high_hot)
     - 
     - write margin 0.472 V at fs_low_hot is 4.01 deviations above 0.27 V, under 6
   * - 41
     - 0.42/0.2
     - 0.52/0.15
     - 0.47/0.15
     - 23.091
     - 0.508 (fs_low_hot)
     - 5.58
     - 0.181 (sf_high_hot)
     - 
     - write margin 0.5079 V at fs_low_hot is 5.58 deviations above 0.27 V, under 6
   * - 42
     - 0.42/0.2
     - 0.52/0.15
     - 0.52/0.15
     - 23.091
     - 0.533 (fs_low_hot)
     - 7.14
     - 0.160 (sf_high_hot)
     - 6.25
     - chosen: meets every criterion on 40 samples and on 300 more
