Datasheet
=========

Every cell of the library stands beside its nearest kit cell, measured in the same bench on the extracted netlists of both. The figures below were taken from the sign-off run ``signoff run signoff/central.toml`` in the CI run of commit 36871f5 on a fresh clone (the benches compare_dlhq_ll_1 and hold_dlhq_ll_1, their run logs and spec/values.csv). The areas are those of the LEF abstract of tidal_dlhq_ll_1 and of the kit's Liberty for sg13g2_dlhq_1. The hold tables and max_capacitance are those of the committed Liberty (views/lib, from ``tclsh tidal.tcl char`` at commit a8a664c) beside the kit's Liberty of the same corner.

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

