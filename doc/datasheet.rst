Datasheet
=========

Every cell of the library stands beside its nearest kit cell, measured in the same bench on the extracted netlists of both. The figures below were taken from the sign-off run ``signoff run signoff/central.toml`` in the CI run of commit 437b8a7 on a fresh clone (the bench compare_dlhq_ll_1, its run logs and spec/values.csv). The areas are those of the LEF abstract of tidal_dlhq_ll_1 and of the kit's Liberty for sg13g2_dlhq_1.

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
     - 29.03
     - 30.84
     - 0.94
     -
   * - worst-state leakage (pW)
     - tt 27 C
     - 113.1
     - 410.1
     - 0.276
     - 0.5
   * - worst-state leakage (pW)
     - tt 125 C
     - 2957
     - 16063
     - 0.184
     - 0.5
   * - worst-state leakage (pW)
     - ss 27 C
     - 13.34
     - 31.73
     - 0.420
     - 0.5
   * - worst-state leakage (pW)
     - ss 125 C
     - 418.0
     - 2103
     - 0.199
     - 0.5
   * - worst arc delay (ps)
     - tt 27 C
     - 2600
     - 988.8
     - 2.63
     - 2.0
   * - worst arc delay (ps)
     - tt 125 C
     - 2679
     - 1019
     - 2.63
     - 2.0
   * - worst arc delay (ps)
     - ss 27 C
     - 4204
     - 1554
     - 2.71
     - 2.0
   * - worst arc delay (ps)
     - ss 125 C
     - 4160
     - 1550
     - 2.68
     - 2.0

The worst state of the latch is GATE high with D low at 27 C, D high with GATE and Q low at tt 125 C, and GATE high with D high at ss 125 C. The kit latch's worst state is D high, GATE low and Q low at every point. The worst delay ratio is GATE to Q rise at an input slew of 0.0186 ns and a load of 0.3 pF at all four points. The cell meets the leakage limit and misses the delay limit, which stays on signoff/pending.

The delay ratio grows with the load, because the output pMOS is 0.39 um wide against 1.12 um in the kit latch. At tt and 27 C the four arcs compare as follows at the lightest and heaviest load, both at an input slew of 0.0186 ns.

.. list-table::
   :header-rows: 1

   * - Arc
     - 0.001 pF (ps)
     - 0.001 pF, kit (ps)
     - 0.3 pF (ps)
     - 0.3 pF, kit (ps)
   * - D to Q rise
     - 152.4
     - 175.8
     - 2513
     - 1005
   * - D to Q fall
     - 201.7
     - 152.8
     - 1549
     - 816.6
   * - GATE to Q rise
     - 239.8
     - 159.7
     - 2600
     - 988.8
   * - GATE to Q fall
     - 219.8
     - 171.4
     - 1567
     - 835.3
