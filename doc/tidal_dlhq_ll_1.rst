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
     - 0.15 x 0.13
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

The cell was sized against all six of its states (GATE high with either D, and GATE low with either D and either stored value) at tt 1.2 V and ss 1.08 V, each at 27 C and 125 C, and against the kit latch's worst state at each point. The study was run outside the library. The library's own ``leak`` command and the compare_dlhq_ll_1 bench, which will give the figures on the extracted netlist, are on signoff/pending, so no leakage or delay figure is quoted here.

At ss 1.08 V and 27 C the kit latch leaks about 34 pW in its worst state, and most of what this cell leaks there is gate tunnelling through devices that are on. Gate area therefore costs leakage at that corner, while off current dominates at 125 C. This sets three choices:

* The input clocked inverter keeps its pMOS stack at L = 0.30 um. These two devices are the largest part of the leakage in the binding state (GATE high, D low, ss, 27 C) and the limit on the Q-falling arcs.
* The two GATE buffer inverters are on the clock path, and their pMOS keep L = 0.13 um, as the device rules allow where the delay limit needs it. In the study, a longer gb to g pull-up leaked more in the binding state, through its larger gate area, and slowed the GATE arcs.
* The output pull-down is a single device. It is off only while Q is high, and those states are not near the worst. In the study, no stack of two met the delay limit together with the leakage limit.

Every other static inverter has a stacked nMOS pull-down and a pMOS of L = 0.30 um.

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
