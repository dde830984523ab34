Datasheet
=========

Every cell of the library stands beside its nearest kit cell, measured in the same bench on the extracted netlists of both. The figures of tidal_dlhq_ll_1 below were taken from the sign-off run ``signoff run signoff/central.toml`` in the CI run of commit 36871f5 on a fresh clone (the benches compare_dlhq_ll_1 and hold_dlhq_ll_1, their run logs and spec/values.csv). The areas are those of the LEF abstract of tidal_dlhq_ll_1 and of the kit's Liberty for sg13g2_dlhq_1. The hold tables and max_capacitance are those of the committed Liberty (views/lib, from ``tclsh tidal.tcl char`` at commit a8a664c) beside the kit's Liberty of the same corner.

tidal_dlhq_ll_1 beside sg13g2_dlhq_1
------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - tidal_dlhq_ll_1
     - sg13g2_dlhq_1
     - Ratio
     - Limit
   * - area (um2)
     -
     - 34.47
     - 30.84
     - 1.12
     -
   * - max_capacitance of Q (pF)
     - tt and ss
     - 0.3
     - 0.3
     -
     -
   * - worst-state leakage (pW)
     - tt 27 C
     - 170.9
     - 410.1
     - 0.417
     - 0.5
   * - worst-state leakage (pW)
     - tt 125 C
     - 6979
     - 16063
     - 0.434
     - 0.5
   * - worst-state leakage (pW)
     - ss 27 C
     - 13.96
     - 31.73
     - 0.440
     - 0.5
   * - worst-state leakage (pW)
     - ss 125 C
     - 969.1
     - 2103
     - 0.461
     - 0.5
   * - worst arc delay (ps)
     - tt 27 C
     - 853.2
     - 467.3
     - 1.83
     - 2.0
   * - worst arc delay (ps)
     - tt 125 C
     - 787.4
     - 427.6
     - 1.84
     - 2.0
   * - worst arc delay (ps)
     - ss 27 C
     - 510.3
     - 282.9
     - 1.80
     - 2.0
   * - worst arc delay (ps)
     - ss 125 C
     - 1291
     - 693.9
     - 1.86
     - 2.0
   * - hold_excess_ns
     - tt 27 C
     - -0.001
     -
     -
     - 0.1 (stretch)
   * - hold_excess_ns
     - tt 125 C
     - -0.041
     -
     -
     - 0.1 (stretch)
   * - hold_excess_ns
     - ss 27 C
     - 0.048
     -
     -
     - 0.1 (stretch)
   * - hold_excess_ns
     - ss 125 C
     - -0.012
     -
     -
     - 0.1 (stretch)

The worst state of the latch is GATE high with D low at tt and 27 C, D and GATE high at ss and 27 C, and D high with GATE and Q low at 125 C. The kit latch's worst state is D high, GATE and Q low at every point. The worst delay ratio is D to Q rise at the lightest load, at the slowest input slew (2.5074 ns) at tt and at ss and 125 C, and at the fastest (0.0186 ns) at ss and 27 C. The cell meets both locked limits at all four points. It misses the stretch rows of leakage (0.2) and delay (1.2), and meets the stretch row of hold (0.1 ns) at all four points.

At tt and 27 C the four arcs compare as follows at the lightest and heaviest load, both at an input slew of 0.0186 ns.

.. list-table::
   :header-rows: 1

   * - Arc
     - 0.001 pF (ps)
     - 0.001 pF, kit (ps)
     - 0.3 pF (ps)
     - 0.3 pF, kit (ps)
   * - D to Q rise
     - 301.4
     - 175.8
     - 1287
     - 1005
   * - D to Q fall
     - 259.1
     - 152.7
     - 1172
     - 816.6
   * - GATE to Q rise
     - 243.4
     - 159.7
     - 1230
     - 988.9
   * - GATE to Q fall
     - 244.8
     - 171.4
     - 1158
     - 835.3

Hold
----

hold_excess_ns is the largest amount by which the cell's hold exceeds the kit latch's, over both D edges at the four pairs of the first and last slew of the constraint index, with both latches in the same transients (hold_dlhq_ll_1, doc/characterisation.rst). A negative figure means that the cell closes before the kit latch in every case.

The Liberty gives the hold of D against falling GATE over the whole 4 by 4 table. Rows are the D slew and columns the GATE slew, both in ns, and each entry is this cell's hold over the kit latch's, in ns.

.. list-table:: Rising D, tt
   :header-rows: 1

   * - D slew
     - GATE 0.0186
     - GATE 0.51636
     - GATE 1.263
     - GATE 2.5074
   * - 0.0186
     - -0.175 / -0.095
     - -0.088 / -0.063
     - -0.034 / -0.043
     - 0.015 / -0.020
   * - 0.51636
     - -0.359 / -0.209
     - -0.276 / -0.173
     - -0.230 / -0.154
     - -0.180 / -0.129
   * - 1.263
     - -0.520 / -0.286
     - -0.442 / -0.245
     - -0.398 / -0.227
     - -0.348 / -0.202
   * - 2.5074
     - -0.706 / -0.369
     - -0.614 / -0.322
     - -0.585 / -0.301
     - -0.557 / -0.277

.. list-table:: Falling D, tt
   :header-rows: 1

   * - D slew
     - GATE 0.0186
     - GATE 0.51636
     - GATE 1.263
     - GATE 2.5074
   * - 0.0186
     - -0.090 / -0.037
     - 0.038 / 0.080
     - 0.118 / 0.150
     - 0.198 / 0.229
   * - 0.51636
     - -0.250 / -0.147
     - -0.110 / -0.025
     - -0.030 / 0.048
     - 0.050 / 0.127
   * - 1.263
     - -0.350 / -0.212
     - -0.210 / -0.085
     - -0.116 / -0.008
     - -0.038 / 0.072
   * - 2.5074
     - -0.439 / -0.274
     - -0.283 / -0.144
     - -0.193 / -0.061
     - -0.108 / 0.021

.. list-table:: Rising D, ss
   :header-rows: 1

   * - D slew
     - GATE 0.0186
     - GATE 0.51636
     - GATE 1.263
     - GATE 2.5074
   * - 0.0186
     - -0.290 / -0.147
     - -0.167 / -0.100
     - -0.084 / -0.071
     - -0.009 / -0.039
   * - 0.51636
     - -0.503 / -0.304
     - -0.403 / -0.252
     - -0.322 / -0.225
     - -0.239 / -0.192
   * - 1.263
     - -0.755 / -0.418
     - -0.642 / -0.360
     - -0.578 / -0.332
     - -0.505 / -0.298
   * - 2.5074
     - -1.074 / -0.542
     - -0.934 / -0.479
     - -0.889 / -0.448
     - -0.809 / -0.416

.. list-table:: Falling D, ss
   :header-rows: 1

   * - D slew
     - GATE 0.0186
     - GATE 0.51636
     - GATE 1.263
     - GATE 2.5074
   * - 0.0186
     - -0.150 / -0.061
     - 0.023 / 0.095
     - 0.153 / 0.199
     - 0.273 / 0.309
   * - 0.51636
     - -0.334 / -0.212
     - -0.164 / -0.051
     - -0.034 / 0.059
     - 0.089 / 0.168
   * - 1.263
     - -0.501 / -0.315
     - -0.300 / -0.150
     - -0.173 / -0.038
     - -0.046 / 0.078
   * - 2.5074
     - -0.623 / -0.417
     - -0.430 / -0.245
     - -0.286 / -0.131
     - -0.156 / -0.012

The largest excess in the Liberty is 0.035 ns at tt and 0.030 ns at ss for a rising D, with the fastest D slew and the slowest GATE slew, and -0.031 ns at tt and -0.036 ns at ss for a falling D. The hold bench's figures are not the Liberty's. It finds both latches' holds by the library's criterion on their extracted netlists, and the kit latch's hold found there differs from the kit's Liberty by up to about 30 ps (0.009 ns against -0.020 ns for a rising D with the fastest D and the slowest GATE slew at tt and 27 C).

Setup
-----

The D inverter that gives the latch its hold also delays a rising D on its way to the storage net, so the setup window moved later. Over the whole 4 by 4 setup table of the committed Liberty against the kit's, the largest excess is 0.395 ns at tt and 0.591 ns at ss for a rising D, and 0.181 ns at tt and 0.252 ns at ss for a falling D, each with the slowest D slew and the fastest GATE slew. The first latch's Liberty (commit d04e992) had -0.088 and -0.169 ns for a rising D and 0.326 and 0.391 ns for a falling D. The specification has no setup row. A faster D inverter was tried in the sizing study (candidate wide_inverter in doc/leakage_study.rst) and left out for its leakage at ss and 27 C.


tidal_icg_ll_2 beside sg13g2_lgcp_1
-----------------------------------

The figures of the clock gate come from the central sign-off of the CI run of commit 903141c on a fresh clone (the benches compare_icg_ll_2 and hold_icg_ll_2, their run logs and spec/values.csv). The area is that of the LEF abstract of tidal_icg_ll_2 and of the kit's Liberty for sg13g2_lgcp_1. The constraint tables and pulse widths are those of the committed Liberty (views/lib, from ``tclsh tidal.tcl char`` at commit 1afba54, committed at ca597af) beside the kit's Liberty of the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - tidal_icg_ll_2
     - sg13g2_lgcp_1
     - Ratio
     - Limit
   * - area (um2)
     -
     - 32.66
     - 27.22
     - 1.20
     - 1.5 (stretch)
   * - max_capacitance of GCLK (pF)
     - tt and ss
     - 0.3
     - 0.3
     -
     -
   * - worst-state leakage (pW)
     - tt 27 C
     - 180.5
     - 436.9
     - 0.413
     - 0.5
   * - worst-state leakage (pW)
     - tt 125 C
     - 6826
     - 16597
     - 0.411
     - 0.5
   * - worst-state leakage (pW)
     - ss 27 C
     - 14.05
     - 35.41
     - 0.397
     - 0.5
   * - worst-state leakage (pW)
     - ss 125 C
     - 867.6
     - 2118
     - 0.410
     - 0.5
   * - worst arc delay (ps)
     - tt 27 C
     - 885.4
     - 715.5
     - 1.24
     - 2.0
   * - worst arc delay (ps)
     - tt 125 C
     - 966.6
     - 781.2
     - 1.24
     - 2.0
   * - worst arc delay (ps)
     - ss 27 C
     - 1407
     - 1129
     - 1.25
     - 2.0
   * - worst arc delay (ps)
     - ss 125 C
     - 1475
     - 1185
     - 1.24
     - 2.0
   * - hold_excess_ns
     - tt 27 C
     - -0.006
     -
     -
     - 0.1 (stretch)
   * - hold_excess_ns
     - tt 125 C
     - 0.020
     -
     -
     - 0.1 (stretch)
   * - hold_excess_ns
     - ss 27 C
     - 0.025
     -
     -
     - 0.1 (stretch)
   * - hold_excess_ns
     - ss 125 C
     - -0.015
     -
     -
     - 0.1 (stretch)

The worst state of the clock gate is !CLK&E&!GCLK at tt 27 C, tt 125 C and ss 125 C, and CLK&!E&GCLK at ss 27 C. The kit cell's worst state is CLK&!GATE&GCLK at every point. The worst delay ratio is CLK to GCLK fall at the fastest input slew (0.0186 ns) and the heaviest load (0.3 pF) at all four points. The cell meets both locked limits at all four points. It misses the stretch rows of leakage (0.2) and delay (1.2), and meets those of hold (0.1 ns) and area, whose sign-off figure is the bounding box with the wells, 40.04 um2 against 40.82 um2.

At tt and 27 C the two arcs compare as follows at the lightest and heaviest load, both at an input slew of 0.0186 ns.

.. list-table::
   :header-rows: 1

   * - Arc
     - 0.001 pF (ps)
     - 0.001 pF, kit (ps)
     - 0.3 pF (ps)
     - 0.3 pF, kit (ps)
   * - CLK to GCLK rise
     - 63.4
     - 64.6
     - 991.0
     - 894.3
   * - CLK to GCLK fall
     - 57.6
     - 53.4
     - 885.4
     - 715.5

Hold of the clock gate
----------------------

hold_excess_ns is the largest amount by which the cell's hold of E exceeds the kit cell's, over both E edges at the four pairs of the first and last slew of the constraint index, with both clock gates in the same transients and judged by whether GCLK gives the full pulse or none (hold_icg_ll_2, doc/characterisation.rst). The largest excess is always a rising E: of 0.0186 ns against a CLK edge of 0.0186 ns at tt 27 C and ss 125 C, of 2.5074 ns against 0.0186 ns at tt 125 C, and of 0.0186 ns against 2.5074 ns at ss 27 C (0.130 against 0.105 ns).

The Liberty gives the hold of E against rising CLK over the whole 4 by 4 table. Rows are the E slew and columns the CLK slew, both in ns, and each entry is this cell's hold over the kit cell's, in ns.

.. list-table:: Rising E, tt
   :header-rows: 1

   * - E slew
     - CLK 0.0186
     - CLK 0.51636
     - CLK 1.263
     - CLK 2.5074
   * - 0.0186
     - -0.052 / -0.037
     - -0.016 / -0.013
     - -0.031 / -0.006
     - -0.086 / -0.008
   * - 0.51636
     - -0.190 / -0.150
     - -0.140 / -0.103
     - -0.150 / -0.089
     - -0.206 / -0.089
   * - 1.263
     - -0.290 / -0.228
     - -0.224 / -0.174
     - -0.236 / -0.159
     - -0.283 / -0.154
   * - 2.5074
     - -0.376 / -0.311
     - -0.314 / -0.259
     - -0.322 / -0.239
     - -0.368 / -0.238

.. list-table:: Falling E, tt
   :header-rows: 1

   * - E slew
     - CLK 0.0186
     - CLK 0.51636
     - CLK 1.263
     - CLK 2.5074
   * - 0.0186
     - -0.110 / -0.020
     - 0.007 / 0.079
     - 0.058 / 0.130
     - 0.055 / 0.171
   * - 0.51636
     - -0.258 / -0.122
     - -0.138 / -0.012
     - -0.087 / 0.050
     - -0.075 / 0.104
   * - 1.263
     - -0.373 / -0.183
     - -0.280 / -0.074
     - -0.224 / -0.011
     - -0.207 / 0.052
   * - 2.5074
     - -0.504 / -0.241
     - -0.438 / -0.131
     - -0.381 / -0.067
     - -0.363 / -0.003

.. list-table:: Rising E, ss
   :header-rows: 1

   * - E slew
     - CLK 0.0186
     - CLK 0.51636
     - CLK 1.263
     - CLK 2.5074
   * - 0.0186
     - -0.095 / -0.062
     - -0.024 / -0.019
     - -0.014 / -0.002
     - -0.035 / 0.004
   * - 0.51636
     - -0.270 / -0.218
     - -0.200 / -0.147
     - -0.185 / -0.128
     - -0.200 / -0.117
   * - 1.263
     - -0.446 / -0.334
     - -0.345 / -0.252
     - -0.328 / -0.223
     - -0.344 / -0.204
   * - 2.5074
     - -0.613 / -0.461
     - -0.511 / -0.378
     - -0.487 / -0.345
     - -0.499 / -0.328

.. list-table:: Falling E, ss
   :header-rows: 1

   * - E slew
     - CLK 0.0186
     - CLK 0.51636
     - CLK 1.263
     - CLK 2.5074
   * - 0.0186
     - -0.170 / -0.030
     - -0.007 / 0.108
     - 0.102 / 0.190
     - 0.172 / 0.265
   * - 0.51636
     - -0.342 / -0.174
     - -0.182 / -0.023
     - -0.077 / 0.073
     - -0.002 / 0.162
   * - 1.263
     - -0.548 / -0.273
     - -0.383 / -0.124
     - -0.278 / -0.023
     - -0.188 / 0.075
   * - 2.5074
     - -0.734 / -0.365
     - -0.611 / -0.214
     - -0.510 / -0.112
     - -0.408 / -0.013

The cell's hold is earlier than the kit's in every entry of the four tables. The smallest margin is 0.003 ns at tt and 0.005 ns at ss for a rising E of 0.0186 ns against a CLK edge of 0.51636 ns. The hold bench's figures are not the Liberty's. It finds both cells' holds by the library's criterion on their extracted netlists, where the kit cell's hold differs from the kit's Liberty by up to 49 ps at tt 27 C and ss 125 C (-0.360 against -0.311 ns at tt and -0.510 against -0.461 ns at ss, for a rising E of 2.5074 ns against CLK of 0.0186 ns).

Setup of the clock gate
-----------------------

The latch that gives the hold also takes E later, so the setup window moved later. Over the whole 4 by 4 setup table of the committed Liberty against the kit's, the largest excess is 0.226 ns at tt and 0.348 ns at ss for a rising E, and 0.373 ns at tt and 0.535 ns at ss for a falling E, each with the slowest E and the slowest CLK slew. The specification has no setup row.

CLK pulse widths
----------------

The shortest CLK high pulse at the fastest slew is 0.064 ns at tt and 0.101 ns at ss, against the kit's 0.230 and 0.362 ns. The shortest CLK low pulse is 0.361 ns at tt and 0.601 ns at ss, against the kit's 0.102 and 0.160 ns: the latch reopens through cb's 0.30 by 0.30 um pull-up, which is long for its leakage while CLK is high and which the sizing study did not vary. At the slowest slew both are the 4.18 ns ramp itself. The sign-off's arcs check simulates the low width again. It does not simulate the high width, since no input sequence of its own shows it, and tests/sim_clock_gate.test stands in: with E high at tt, a pulse of the Liberty's width and one 5 % longer give GCLK's full pulse, and one at 0.7 of it does not.
