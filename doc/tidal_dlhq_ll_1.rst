tidal_dlhq_ll_1
===============

tidal_dlhq_ll_1 is a latch that is transparent while GATE is high and holds Q while GATE is low. It takes the place of sg13g2_dlhq_1 where standby leakage matters.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - data
   * - GATE
     - input
     - Q follows D while GATE is high
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - rails on Metal1

Circuit
-------

GATE is buffered by two inverters into gb and g. The input clocked inverter drives the storage node s with the complement of D while GATE is high. The forward inverter gives sb, and the feedback clocked inverter drives s from sb while GATE is low. The output inverter drives Q from s. The schematic is cells/tidal_dlhq_ll_1/tidal_dlhq_ll_1.sch.

.. list-table::
   :header-rows: 1

   * - Stage
     - nMOS (W x L, um)
     - pMOS (W x L, um)
   * - GATE to gb
     - two in series, 0.48 x 0.13
     - 0.15 x 0.30
   * - gb to g
     - two in series, 0.15 x 0.13
     - 0.23 x 0.13
   * - input clocked inverter, D to s
     - D 0.15 x 0.13, g 0.15 x 0.13
     - D 0.72 x 0.30, gb 0.45 x 0.30
   * - forward inverter, s to sb
     - two in series, 0.15 x 0.13
     - 0.15 x 0.30
   * - feedback clocked inverter, sb to s
     - sb 0.15 x 0.13, gb 0.15 x 0.13
     - sb 0.15 x 0.30, g 0.15 x 0.30
   * - output inverter, s to Q
     - 0.40 x 0.13
     - 0.39 x 0.13

The cell was sized against all six of its states (GATE high with either D, and GATE low with either D and either stored value) at tt 1.2 V and ss 1.08 V, each at 27 C and 125 C, and against the kit latch's worst state at each point. That sizing study was run outside the library on the schematic netlist. The figures on the extracted netlist are in the section Leakage below.

At ss 1.08 V and 27 C the kit latch leaks about 34 pW in its worst state, and most of what this cell leaks there is gate tunnelling through devices that are on. Gate area therefore costs leakage at that corner, while off current dominates at 125 C. The binding point is ss 1.08 V and 27 C with GATE high and D low. This sets the choices that depart from a long pMOS and a stacked nMOS in every static inverter:

* The input clocked inverter keeps its pMOS stack at L = 0.30 um. These two devices carry the largest part of the gate current in the binding state and set the Q-falling arcs.
* The gb to g inverter is on the clock path, and its pMOS keeps L = 0.13 um, as the device rules allow where the delay limit needs it. In the study, a longer one leaked more in the binding state, through its larger gate area, and slowed the GATE arcs.
* The output inverter is a single nMOS and a pMOS of L = 0.13 um. Its pMOS is off in the binding state and its nMOS is off while Q is high, which includes the worst state at ss 1.08 V and 125 C. In the study, no stacked output stage met the delay limit together with the leakage limit.

The GATE to gb pMOS is on no arc to Q, since the falling GATE edge only closes the latch, so it is drawn at L = 0.30 um like the other off-path pMOS. Every other static inverter has a stacked nMOS pull-down. In the clocked inverters, a stack whose clock device is on leaves its data device alone against the full supply. These cases and their open questions are rows 10 to 18 of the design review.

The output stage is weaker than that of sg13g2_dlhq_1 (pMOS 0.39 um against 1.12 um), so the delay ratio grows with the load. compare_dlhq_ll_1 measures it at 1.5 times the kit's GATE to Q rise at 0.001 pF and 2.6 times at 0.3 pF at tt and 27 C (doc/datasheet.rst), past the delay limit of 2.0.

Leakage
-------

``tclsh tidal.tcl leak -temp 27,125 tidal_dlhq_ll_1`` solves every state of the cell and of sg13g2_dlhq_1 as a DC operating point of their extracted netlists, in one deck for each corner and temperature (doc/characterisation.rst, section Leakage). The table gives the leakage in pW of each state at the four points, from that command at commit c82ce51.

.. list-table::
   :header-rows: 1

   * - State
     - tt 27 C
     - tt 27 C, kit
     - tt 125 C
     - tt 125 C, kit
     - ss 27 C
     - ss 27 C, kit
     - ss 125 C
     - ss 125 C, kit
   * - !D&!GATE&!Q
     - 89.16
     - 341.4
     - 2736
     - 12250
     - 9.163
     - 28.38
     - 315.6
     - 1628
   * - !D&!GATE&Q
     - 68.34
     - 324.3
     - 2227
     - 11790
     - 8.48
     - 27.59
     - 347.2
     - 1370
   * - !D&GATE&!Q
     - 113.1
     - 371
     - 2270
     - 13360
     - 13.34
     - 30.66
     - 277.7
     - 1836
   * - D&!GATE&!Q
     - 71.25
     - 410.1
     - 2957
     - 16060
     - 5.213
     - 31.73
     - 326.3
     - 2103
   * - D&!GATE&Q
     - 45.69
     - 336.6
     - 2041
     - 12530
     - 4.216
     - 28.45
     - 309.1
     - 1544
   * - D&GATE&Q
     - 62.21
     - 354.5
     - 1931
     - 12990
     - 6.967
     - 30.77
     - 418
     - 1593
   * - worst-state ratio
     - 0.276
     -
     - 0.184
     -
     - 0.420
     -
     - 0.199
     -

The worst-state ratio is the cell's worst state over the kit latch's worst state, which is D&!GATE&!Q at every point. The binding point is ss 1.08 V and 27 C, where the cell's worst state is GATE high with D low. The Liberty's leakage_power entries come from the same method at the Liberty's own temperatures (25 C at tt and 125 C at ss).

Timing
------

The Liberty of both corners comes from ``tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1`` on the extracted netlist (doc/characterisation.rst). At input slew 0.174 ns and a load of 0.039 pF its delays stand beside the kit's Liberty of sg13g2_dlhq_1 as follows.

.. list-table::
   :header-rows: 1

   * - Arc
     - tt, this cell (ps)
     - tt, sg13g2_dlhq_1 (ps)
     - ss, this cell (ps)
     - ss, sg13g2_dlhq_1 (ps)
   * - D to Q rise
     - 523
     - 342
     - 826
     - 515
   * - D to Q fall
     - 494
     - 302
     - 764
     - 461
   * - GATE to Q rise
     - 634
     - 316
     - 995
     - 475
   * - GATE to Q fall
     - 535
     - 308
     - 821
     - 472

GATE to Q rise is 2.0 times the kit's figure at tt and 2.1 times at ss at this point, so the latch is at or past the delay limit of the specification before compare_dlhq_ll_1 has measured both cells on extracted netlists. The weak output stage also puts the rising output slew past the 2.5074 ns end of the slew index at 0.223 pF (tt) and 0.141 pF (ss), so both Liberty files carry a max_capacitance of 0.141 pF instead of the kit's 0.3 pF.

GATE reaches the storage loop through two small inverters, so the latch closes well after the 50 % point of the falling GATE edge. The hold time of a rising D is 0.20 ns at the fastest slews at tt and grows to 0.96 ns with a 2.5 ns GATE slew, where the kit's hold times are negative. A rising D may arrive up to 0.15 ns after GATE falls and still be stored. The minimum GATE pulse is 0.116 ns at tt and 0.171 ns at ss at the fastest slew, and the 4.18 ns ramp itself at the slowest.

Layout
------

The layout script cells/tidal_dlhq_ll_1/tidal_dlhq_ll_1.tcl draws three diffusion islands on the row template:

.. list-table::
   :header-rows: 1

   * - Island
     - Columns, left to right
   * - GATE buffer
     - gb, GATE stack, rails, gb stack, g
   * - clocked inverters
     - rails, D, first clock gate, s, second clock gate, sb gate, rails
   * - inverters
     - sb, forward stack, rails, output, Q

The clock gates of the two clocked inverters sit on either side of the shared s contact, each with g on one finger and gb on the other. gb crosses from the upper left finger to the lower right one as a poly Z, and g crosses in Metal1 over it. s leaves over the diffusions to a strap beyond the island and reaches the inverters' gates on a poly bar, and sb returns to its gate on a lower poly bar. Only Metal1 and poly are used, so the cell leaves Metal2 free for the router.

The cell is 16 sites wide, 7.68 by 3.78 um (29.03 um2 in the lvs figure of ``signoff run signoff/central.toml``), against 30.84 um2 for sg13g2_dlhq_1. The pins are Metal1 pads: D and GATE in the gap between the diffusions, Q on its strap at the right edge.
