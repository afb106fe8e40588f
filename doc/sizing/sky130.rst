.. Written by `isobit size --kit sky130 --runs 2900` on commit a4b0863; rerun it to renew this file.

sky130
------

The search ran `isobit size --kit sky130 --runs 2900` on commit a4b0863: 2702 runs of a bound of 2900, over 9 points (tt, ss_low_hot, ff_high_cold, sf_low_cold, fs_high_hot, fs_low_hot, fs_low_cold, sf_low_hot, sf_high_hot), with write margin at least 0.27 V, read margin above 0 V.

Candidate 86 was chosen: P 0.42/0.15, N 0.52/0.15, A 0.57/0.15 um. The drawn area of ``dice_cell`` is 23.349 um2 and of ``ref6t`` 9.507 um2. The read criterion binds.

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
     - 0.5112
     - 25.93
     - 7.55
     - 25.88
     - 8.69
   * - read
     - sf_high_hot
     - 0.1542
     - 19.90
     - 6.29
     - 18.08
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
     - 
     - 0.180 (sf_high_hot)
     - 
     - write margin 0.4339 V at fs_low_hot is 3.90 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 2
     - 0.42/0.15
     - 0.42/0.2
     - 0.42/0.15
     - 22.575
     - 0.431 (fs_low_hot)
     - 
     - 0.146 (sf_high_hot)
     - 
     - write margin 0.4311 V at fs_low_hot is 3.87 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 3
     - 0.42/0.2
     - 0.42/0.15
     - 0.42/0.15
     - 22.575
     - 0.486 (fs_low_cold)
     - 
     - 0.163 (sf_high_hot)
     - 
     - write margin 0.4858 V at fs_low_cold is 4.01 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 4
     - 0.42/0.2
     - 0.42/0.2
     - 0.42/0.15
     - 22.575
     - 0.480 (fs_low_cold)
     - 
     - 0.126 (sf_high_hot)
     - 
     - write margin 0.48 V at fs_low_cold is 4.00 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 5
     - 0.42/0.15
     - 0.42/0.15
     - 0.47/0.15
     - 22.833
     - 0.472 (fs_low_hot)
     - 
     - 0.155 (sf_high_hot)
     - 
     - write margin 0.4719 V at fs_low_hot is 5.69 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 6
     - 0.42/0.15
     - 0.42/0.2
     - 0.47/0.15
     - 22.833
     - 0.470 (fs_low_hot)
     - 
     - 0.123 (sf_high_hot)
     - 
     - write margin 0.4695 V at fs_low_hot is 5.72 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 7
     - 0.42/0.15
     - 0.47/0.15
     - 0.42/0.15
     - 22.833
     - 0.426 (fs_low_hot)
     - 
     - 0.202 (sf_high_hot)
     - 
     - write margin 0.4256 V at fs_low_hot is 3.73 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 8
     - 0.42/0.15
     - 0.47/0.15
     - 0.47/0.15
     - 22.833
     - 0.464 (fs_low_hot)
     - 
     - 0.177 (sf_high_hot)
     - 
     - write margin 0.4642 V at fs_low_hot is 5.53 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 9
     - 0.42/0.15
     - 0.47/0.2
     - 0.42/0.15
     - 22.833
     - 0.421 (fs_low_hot)
     - 
     - 0.168 (sf_high_hot)
     - 
     - write margin 0.4209 V at fs_low_hot is 3.64 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 10
     - 0.42/0.15
     - 0.47/0.2
     - 0.47/0.15
     - 22.833
     - 0.460 (fs_low_hot)
     - 
     - 0.145 (sf_high_hot)
     - 
     - write margin 0.4601 V at fs_low_hot is 5.47 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 11
     - 0.42/0.2
     - 0.42/0.15
     - 0.47/0.15
     - 22.833
     - 0.518 (fs_low_cold)
     - 
     - 0.138 (sf_high_hot)
     - 
     - write margin 0.5184 V at fs_low_cold is 5.29 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 12
     - 0.42/0.2
     - 0.42/0.2
     - 0.47/0.15
     - 22.833
     - 0.513 (fs_low_cold)
     - 
     - 0.102 (sf_high_hot)
     - 
     - write margin 0.5131 V at fs_low_cold is 5.33 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 13
     - 0.42/0.2
     - 0.47/0.15
     - 0.42/0.15
     - 22.833
     - 0.478 (fs_low_hot)
     - 
     - 0.185 (sf_high_hot)
     - 
     - write margin 0.4781 V at fs_low_hot is 5.07 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 14
     - 0.42/0.2
     - 0.47/0.15
     - 0.47/0.15
     - 22.833
     - 0.511 (fs_low_cold)
     - 
     - 0.161 (sf_high_hot)
     - 
     - write margin 0.5112 V at fs_low_cold is 5.22 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 15
     - 0.42/0.2
     - 0.47/0.2
     - 0.42/0.15
     - 22.833
     - 0.472 (fs_low_cold)
     - 
     - 0.149 (sf_high_hot)
     - 
     - write margin 0.4722 V at fs_low_cold is 3.90 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 16
     - 0.42/0.2
     - 0.47/0.2
     - 0.47/0.15
     - 22.833
     - 0.506 (fs_low_cold)
     - 
     - 0.125 (sf_high_hot)
     - 
     - write margin 0.5057 V at fs_low_cold is 5.25 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 17
     - 0.47/0.15
     - 0.42/0.15
     - 0.42/0.15
     - 22.833
     - 0.416 (fs_low_hot)
     - 
     - 0.190 (sf_high_hot)
     - 
     - write margin 0.416 V at fs_low_hot is 3.40 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 18
     - 0.47/0.15
     - 0.42/0.2
     - 0.42/0.15
     - 22.833
     - 0.413 (fs_low_hot)
     - 
     - 0.158 (sf_high_hot)
     - 
     - write margin 0.4132 V at fs_low_hot is 3.37 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 19
     - 0.47/0.2
     - 0.42/0.15
     - 0.42/0.15
     - 22.833
     - 0.474 (fs_low_hot)
     - 
     - 0.170 (sf_high_hot)
     - 
     - write margin 0.4735 V at fs_low_hot is 4.73 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 20
     - 0.47/0.2
     - 0.42/0.2
     - 0.42/0.15
     - 22.833
     - 0.472 (fs_low_hot)
     - 
     - 0.134 (sf_high_hot)
     - 
     - write margin 0.4716 V at fs_low_hot is 4.87 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 21
     - 0.42/0.15
     - 0.42/0.25
     - 0.42/0.15
     - 23.012
     - 0.427 (fs_low_hot)
     - 
     - 0.116 (sf_high_hot)
     - 
     - write margin 0.427 V at fs_low_hot is 3.78 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 22
     - 0.42/0.2
     - 0.42/0.25
     - 0.42/0.15
     - 23.012
     - 0.477 (fs_low_cold)
     - 
     - 0.095 (sf_high_hot)
     - 
     - write margin 0.4775 V at fs_low_cold is 4.02 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 23
     - 0.42/0.25
     - 0.42/0.15
     - 0.42/0.15
     - 23.012
     - 0.512 (fs_low_cold)
     - 
     - 0.149 (sf_high_hot)
     - 
     - write margin 0.5125 V at fs_low_cold is 4.42 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 24
     - 0.42/0.25
     - 0.42/0.2
     - 0.42/0.15
     - 23.012
     - 0.508 (fs_low_cold)
     - 
     - 0.110 (sf_high_hot)
     - 
     - write margin 0.5077 V at fs_low_cold is 4.45 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 25
     - 0.42/0.25
     - 0.42/0.25
     - 0.42/0.15
     - 23.012
     - 0.506 (fs_low_cold)
     - 
     - 0.078 (sf_high_hot)
     - 
     - write margin 0.5059 V at fs_low_cold is 4.49 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 26
     - 0.42/0.15
     - 0.42/0.15
     - 0.52/0.15
     - 23.091
     - 0.499 (fs_low_hot)
     - 6.33
     - 0.133 (sf_high_hot)
     - 
     - read margin 0.1334 V at sf_high_hot is 5.93 deviations above 0 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 27
     - 0.42/0.15
     - 0.42/0.2
     - 0.52/0.15
     - 23.091
     - 0.497 (fs_low_hot)
     - 6.21
     - 0.103 (sf_high_hot)
     - 
     - read margin 0.1034 V at sf_high_hot is 5.92 deviations above 0 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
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
     - read margin 0.1252 V at sf_high_hot is 4.49 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 30
     - 0.42/0.15
     - 0.52/0.15
     - 0.42/0.15
     - 23.091
     - 0.419 (fs_low_hot)
     - 
     - 0.221 (sf_high_hot)
     - 
     - write margin 0.4189 V at fs_low_hot is 4.12 deviations of 29.3 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 31
     - 0.42/0.15
     - 0.52/0.15
     - 0.47/0.15
     - 23.091
     - 0.458 (fs_low_hot)
     - 
     - 0.197 (sf_high_hot)
     - 
     - write margin 0.4582 V at fs_low_hot is 5.40 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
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
     - 0.185 (sf_high_hot)
     - 
     - write margin 0.4116 V at fs_low_hot is 3.92 deviations of 29.3 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 34
     - 0.42/0.15
     - 0.52/0.2
     - 0.47/0.15
     - 23.091
     - 0.452 (fs_low_hot)
     - 
     - 0.162 (sf_high_hot)
     - 
     - write margin 0.4516 V at fs_low_hot is 5.25 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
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
     - read margin 0.1163 V at sf_high_hot is 4.17 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 37
     - 0.42/0.2
     - 0.42/0.2
     - 0.52/0.15
     - 23.091
     - 0.544 (fs_low_hot)
     - 
     - 0.083 (sf_high_hot)
     - 
     - read margin 0.0829 V at sf_high_hot is 2.98 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 38
     - 0.42/0.2
     - 0.47/0.15
     - 0.52/0.15
     - 23.091
     - 0.535 (fs_low_cold)
     - 5.78
     - 0.139 (sf_high_hot)
     - 
     - write margin 0.5346 V at fs_low_cold is 5.78 deviations above 0.27 V, under 6
   * - 39
     - 0.42/0.2
     - 0.47/0.2
     - 0.52/0.15
     - 23.091
     - 0.529 (fs_low_cold)
     - 
     - 0.106 (sf_high_hot)
     - 
     - read margin 0.1056 V at sf_high_hot is 3.79 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 40
     - 0.42/0.2
     - 0.52/0.15
     - 0.42/0.15
     - 23.091
     - 0.472 (fs_low_hot)
     - 
     - 0.205 (sf_high_hot)
     - 
     - write margin 0.472 V at fs_low_hot is 4.98 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 41
     - 0.42/0.2
     - 0.52/0.15
     - 0.47/0.15
     - 23.091
     - 0.505 (fs_low_cold)
     - 
     - 0.181 (sf_high_hot)
     - 
     - write margin 0.5055 V at fs_low_cold is 5.16 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 42
     - 0.42/0.2
     - 0.52/0.15
     - 0.52/0.15
     - 23.091
     - 0.529 (fs_low_cold)
     - 5.72
     - 0.160 (sf_high_hot)
     - 
     - write margin 0.5291 V at fs_low_cold is 5.72 deviations above 0.27 V, under 6
   * - 43
     - 0.42/0.2
     - 0.52/0.2
     - 0.42/0.15
     - 23.091
     - 0.465 (fs_low_cold)
     - 
     - 0.167 (sf_high_hot)
     - 
     - write margin 0.4653 V at fs_low_cold is 3.81 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 44
     - 0.42/0.2
     - 0.52/0.2
     - 0.47/0.15
     - 23.091
     - 0.499 (fs_low_cold)
     - 
     - 0.143 (sf_high_hot)
     - 
     - write margin 0.4991 V at fs_low_cold is 5.18 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 45
     - 0.42/0.2
     - 0.52/0.2
     - 0.52/0.15
     - 23.091
     - 0.523 (fs_low_cold)
     - 
     - 0.124 (sf_high_hot)
     - 
     - read margin 0.1235 V at sf_high_hot is 4.43 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 46
     - 0.47/0.15
     - 0.42/0.15
     - 0.47/0.15
     - 23.091
     - 0.456 (fs_low_hot)
     - 
     - 0.165 (sf_high_hot)
     - 
     - write margin 0.4556 V at fs_low_hot is 5.13 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 47
     - 0.47/0.15
     - 0.42/0.2
     - 0.47/0.15
     - 23.091
     - 0.453 (fs_low_hot)
     - 
     - 0.135 (sf_high_hot)
     - 
     - write margin 0.4533 V at fs_low_hot is 5.15 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 48
     - 0.47/0.15
     - 0.47/0.15
     - 0.42/0.15
     - 23.091
     - 0.407 (fs_low_hot)
     - 
     - 0.212 (sf_high_hot)
     - 
     - write margin 0.4068 V at fs_low_hot is 3.79 deviations of 29.3 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 49
     - 0.47/0.15
     - 0.47/0.15
     - 0.47/0.15
     - 23.091
     - 0.447 (fs_low_hot)
     - 
     - 0.188 (sf_high_hot)
     - 
     - write margin 0.4473 V at fs_low_hot is 4.94 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 50
     - 0.47/0.15
     - 0.47/0.2
     - 0.42/0.15
     - 23.091
     - 0.402 (fs_low_hot)
     - 
     - 0.180 (sf_high_hot)
     - 
     - write margin 0.4022 V at fs_low_hot is 3.66 deviations of 29.3 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 51
     - 0.47/0.15
     - 0.47/0.2
     - 0.47/0.15
     - 23.091
     - 0.443 (fs_low_hot)
     - 
     - 0.157 (sf_high_hot)
     - 
     - write margin 0.4431 V at fs_low_hot is 4.88 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 52
     - 0.47/0.2
     - 0.42/0.15
     - 0.47/0.15
     - 23.091
     - 0.510 (fs_low_hot)
     - 5.52
     - 0.145 (sf_high_hot)
     - 
     - write margin 0.5096 V at fs_low_hot is 5.52 deviations above 0.27 V, under 6
   * - 53
     - 0.47/0.2
     - 0.42/0.2
     - 0.47/0.15
     - 23.091
     - 0.508 (fs_low_hot)
     - 
     - 0.111 (sf_high_hot)
     - 
     - read margin 0.1107 V at sf_high_hot is 3.97 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 54
     - 0.47/0.2
     - 0.47/0.15
     - 0.42/0.15
     - 23.091
     - 0.465 (fs_low_hot)
     - 
     - 0.193 (sf_high_hot)
     - 
     - write margin 0.4653 V at fs_low_hot is 4.69 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 55
     - 0.47/0.2
     - 0.47/0.15
     - 0.47/0.15
     - 23.091
     - 0.502 (fs_low_hot)
     - 5.41
     - 0.168 (sf_high_hot)
     - 
     - write margin 0.502 V at fs_low_hot is 5.41 deviations above 0.27 V, under 6
   * - 56
     - 0.47/0.2
     - 0.47/0.2
     - 0.42/0.15
     - 23.091
     - 0.462 (fs_low_hot)
     - 
     - 0.157 (sf_high_hot)
     - 
     - write margin 0.4617 V at fs_low_hot is 4.65 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 57
     - 0.47/0.2
     - 0.47/0.2
     - 0.47/0.15
     - 23.091
     - 0.499 (fs_low_hot)
     - 5.28
     - 0.133 (sf_high_hot)
     - 
     - write margin 0.4988 V at fs_low_hot is 5.28 deviations above 0.27 V, under 6
   * - 58
     - 0.52/0.15
     - 0.42/0.15
     - 0.42/0.15
     - 23.091
     - 0.399 (fs_low_hot)
     - 
     - 0.199 (sf_high_hot)
     - 
     - write margin 0.3994 V at fs_low_hot is 3.58 deviations of 29.3 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 59
     - 0.52/0.15
     - 0.42/0.2
     - 0.42/0.15
     - 23.091
     - 0.397 (fs_low_hot)
     - 
     - 0.169 (sf_high_hot)
     - 
     - write margin 0.3969 V at fs_low_hot is 3.51 deviations of 29.3 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 60
     - 0.52/0.2
     - 0.42/0.15
     - 0.42/0.15
     - 23.091
     - 0.462 (fs_low_hot)
     - 
     - 0.177 (sf_high_hot)
     - 
     - write margin 0.462 V at fs_low_hot is 4.40 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 61
     - 0.52/0.2
     - 0.42/0.2
     - 0.42/0.15
     - 23.091
     - 0.460 (fs_low_hot)
     - 
     - 0.142 (sf_high_hot)
     - 
     - write margin 0.4603 V at fs_low_hot is 4.52 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 62
     - 0.42/0.15
     - 0.42/0.25
     - 0.47/0.15
     - 23.276
     - 0.466 (fs_low_hot)
     - 
     - 0.094 (sf_high_hot)
     - 
     - read margin 0.09402 V at sf_high_hot is 3.37 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 63
     - 0.42/0.15
     - 0.47/0.25
     - 0.42/0.15
     - 23.276
     - 0.420 (fs_low_hot)
     - 
     - 0.137 (sf_high_hot)
     - 
     - write margin 0.4205 V at fs_low_hot is 4.16 deviations of 29.3 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 64
     - 0.42/0.15
     - 0.47/0.25
     - 0.47/0.15
     - 23.276
     - 0.460 (fs_low_hot)
     - 
     - 0.114 (sf_high_hot)
     - 
     - read margin 0.1141 V at sf_high_hot is 4.09 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 65
     - 0.42/0.2
     - 0.42/0.25
     - 0.47/0.15
     - 23.276
     - 0.516 (fs_low_hot)
     - 
     - 0.072 (sf_high_hot)
     - 
     - read margin 0.07203 V at sf_high_hot is 2.58 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 66
     - 0.42/0.2
     - 0.47/0.25
     - 0.42/0.15
     - 23.276
     - 0.474 (fs_low_hot)
     - 
     - 0.116 (sf_high_hot)
     - 
     - read margin 0.116 V at sf_high_hot is 4.16 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 67
     - 0.42/0.2
     - 0.47/0.25
     - 0.47/0.15
     - 23.276
     - 0.510 (fs_low_hot)
     - 
     - 0.093 (sf_high_hot)
     - 
     - read margin 0.09305 V at sf_high_hot is 3.34 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 68
     - 0.42/0.25
     - 0.42/0.15
     - 0.47/0.15
     - 23.276
     - 0.553 (fs_low_hot)
     - 
     - 0.124 (sf_high_hot)
     - 
     - read margin 0.124 V at sf_high_hot is 4.45 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 69
     - 0.42/0.25
     - 0.42/0.2
     - 0.47/0.15
     - 23.276
     - 0.552 (fs_low_hot)
     - 
     - 0.087 (sf_high_hot)
     - 
     - read margin 0.08653 V at sf_high_hot is 3.11 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 70
     - 0.42/0.25
     - 0.42/0.25
     - 0.47/0.15
     - 23.276
     - 0.549 (fs_low_hot)
     - 
     - 0.055 (sf_high_hot)
     - 
     - read margin 0.05535 V at sf_high_hot is 1.99 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 71
     - 0.42/0.25
     - 0.47/0.15
     - 0.42/0.15
     - 23.276
     - 0.505 (fs_low_cold)
     - 
     - 0.172 (sf_high_hot)
     - 
     - write margin 0.5053 V at fs_low_cold is 4.36 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 72
     - 0.42/0.25
     - 0.47/0.15
     - 0.47/0.15
     - 23.276
     - 0.537 (fs_low_cold)
     - 
     - 0.147 (sf_high_hot)
     - 
     - write margin 0.5369 V at fs_low_cold is 5.69 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 73
     - 0.42/0.25
     - 0.47/0.2
     - 0.42/0.15
     - 23.276
     - 0.500 (fs_low_cold)
     - 
     - 0.134 (sf_high_hot)
     - 
     - write margin 0.5004 V at fs_low_cold is 4.38 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 74
     - 0.42/0.25
     - 0.47/0.2
     - 0.47/0.15
     - 23.276
     - 0.532 (fs_low_cold)
     - 
     - 0.110 (sf_high_hot)
     - 
     - read margin 0.1105 V at sf_high_hot is 3.96 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 75
     - 0.42/0.25
     - 0.47/0.25
     - 0.42/0.15
     - 23.276
     - 0.500 (fs_low_cold)
     - 
     - 0.100 (sf_high_hot)
     - 
     - read margin 0.1003 V at sf_high_hot is 3.60 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 76
     - 0.42/0.25
     - 0.47/0.25
     - 0.47/0.15
     - 23.276
     - 0.532 (fs_low_cold)
     - 
     - 0.077 (sf_high_hot)
     - 
     - read margin 0.0771 V at sf_high_hot is 2.77 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 77
     - 0.47/0.15
     - 0.42/0.25
     - 0.42/0.15
     - 23.276
     - 0.424 (fs_low_cold)
     - 
     - 0.130 (sf_high_hot)
     - 
     - write margin 0.4242 V at fs_low_cold is 4.27 deviations of 29.3 mV above 0.27 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 78
     - 0.47/0.2
     - 0.42/0.25
     - 0.42/0.15
     - 23.276
     - 0.475 (fs_low_cold)
     - 
     - 0.104 (sf_high_hot)
     - 
     - read margin 0.1037 V at sf_high_hot is 3.72 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 79
     - 0.47/0.25
     - 0.42/0.15
     - 0.42/0.15
     - 23.276
     - 0.511 (fs_low_hot)
     - 
     - 0.155 (sf_high_hot)
     - 
     - write margin 0.5107 V at fs_low_hot is 5.28 deviations above 0.27 V at the lower bound of the deviation of 10 samples, under 6, so the other 30 were not run
   * - 80
     - 0.47/0.25
     - 0.42/0.2
     - 0.42/0.15
     - 23.276
     - 0.510 (fs_low_hot)
     - 
     - 0.117 (sf_high_hot)
     - 
     - read margin 0.1172 V at sf_high_hot is 4.21 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 81
     - 0.47/0.25
     - 0.42/0.25
     - 0.42/0.15
     - 23.276
     - 0.507 (fs_low_hot)
     - 
     - 0.086 (sf_high_hot)
     - 
     - read margin 0.08556 V at sf_high_hot is 3.07 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 82
     - 0.42/0.15
     - 0.42/0.15
     - 0.57/0.15
     - 23.349
     - 0.523 (fs_low_hot)
     - 
     - 0.111 (sf_high_hot)
     - 
     - read margin 0.1109 V at sf_high_hot is 3.98 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 83
     - 0.42/0.15
     - 0.42/0.2
     - 0.57/0.15
     - 23.349
     - 0.521 (fs_low_hot)
     - 
     - 0.083 (sf_high_hot)
     - 
     - read margin 0.08314 V at sf_high_hot is 2.98 deviations of 22.6 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 84
     - 0.42/0.15
     - 0.47/0.15
     - 0.57/0.15
     - 23.349
     - 0.516 (fs_low_hot)
     - 7.75
     - 0.134 (sf_high_hot)
     - 4.90
     - read margin 0.1337 V at sf_high_hot is 4.90 deviations above 0 V, under 6
   * - 85
     - 0.42/0.15
     - 0.47/0.2
     - 0.57/0.15
     - 23.349
     - 0.513 (fs_low_hot)
     - 
     - 0.104 (sf_high_hot)
     - 
     - read margin 0.1044 V at sf_high_hot is 3.83 deviations of 22.2 mV above 0 V, under 0.75 of 6, so it was not sampled (1 of 9 points run)
   * - 86
     - 0.42/0.15
     - 0.52/0.15
     - 0.57/0.15
     - 23.349
     - 0.511 (fs_low_hot)
     - 7.55
     - 0.154 (sf_high_hot)
     - 6.29
     - chosen: meets every criterion on 40 samples and on 300 more
