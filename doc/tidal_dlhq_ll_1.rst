tidal_dlhq_ll_1
===============

tidal_dlhq_ll_1 is a latch that is transparent while GATE is high and holds Q while GATE is low. It takes the place of sg13g2_dlhq_1 where standby leakage matters, with the same pins, function, load range and hold.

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
     - stored value, up to 0.3 pF
   * - VDD, VSS
     - supply
     - rails on Metal1

Circuit
-------

GATE is buffered by two inverters into gb and g, and D is inverted into dn, as in the kit latch. The input clocked inverter drives the storage net sb from dn while GATE is high. The forward inverter gives s, the feedback clocked inverter drives sb from s while GATE is low, and the output inverter drives Q from s. So sb follows D and s its complement. The schematic is cells/tidal_dlhq_ll_1/tidal_dlhq_ll_1.sch.

.. list-table::
   :header-rows: 1

   * - Stage
     - nMOS (W x L, um)
     - pMOS (W x L, um)
   * - GATE to gb
     - 0.30 x 0.13
     - 0.40 x 0.13
   * - gb to g
     - 0.25 x 0.13
     - 0.40 x 0.13
   * - D inverter, D to dn
     - two in series, 0.20 x 0.13
     - 0.40 x 0.30
   * - input clocked inverter, dn to sb
     - g 0.30 x 0.13, dn 0.30 x 0.13
     - dn 0.45 x 0.13, gb 0.45 x 0.13
   * - forward inverter, sb to s
     - two in series, 0.35 x 0.13
     - 0.50 x 0.13
   * - feedback clocked inverter, s to sb
     - gb 0.15 x 0.13, s 0.15 x 0.13
     - s 0.15 x 0.30, g 0.15 x 0.30
   * - output inverter, s to Q
     - 0.55 x 0.13
     - 0.95 x 0.13

A rising D reaches sb through the input stage's pMOS, which gb shuts off one inverter after GATE falls. A falling D reaches sb through its nMOS, which g shuts off one inverter later. Both edges pass the D inverter first, so the latch closes before a late D arrives, as the kit latch does. GATE to Q rise passes gb, sb, s and Q. GATE to Q fall passes gb, g, sb, s and Q. D to Q passes dn, sb, s and Q.

The sizes were chosen by the study in doc/leakage_study.rst, section tidal_dlhq_ll_1, against the worst state of sg13g2_dlhq_1 at tt and ss, 27 C and 125 C. Most of what the latch leaks at ss, 1.08 V and 27 C is gate current of devices that are on, so every on device is paid for in gate area at that point, while off current dominates at 125 C. This sets the departures from a stacked nMOS and a long pMOS in every static inverter:

* The input clocked inverter's pMOS stack is at L = 0.13 um. At L = 0.30 um it needs about 0.8 um per device for the D and GATE arcs, and both devices are on while D and GATE are high. The short stack costs off current at 125 C, most in D&!GATE&!Q, where dn is low and the gb pMOS blocks alone, but ss and 27 C decides.
* The GATE buffer's devices are at L = 0.13 um. The GATE to gb pMOS is on no arc to Q, but it shuts a rising D out when GATE falls, so it sets the hold. Its nMOS are single devices, under the rule for clock-path devices. A stack of two 0.30 um devices draws more gate current in every state with the stack on than it saves while off, and its higher trip point made GATE to Q at the slowest GATE slew the worst arc.
* The forward inverter drives the output inverter's gates and is on every arc to Q, so its pMOS is at L = 0.13 um. Its nMOS is a stack of two.
* The output inverter is a single pair at L = 0.13 um. The 0.95 um pMOS keeps Q's rising slew inside the Liberty's slew index at 0.3 pF at ss.

The D inverter keeps a stacked nMOS and a 0.30 um pMOS. The feedback clocked inverter keeps its pMOS stack at L = 0.30 um, and it is the stack of long devices that the planted fault stack_min_length shortens. In a clocked inverter whose clock device is on, the data device is off alone, so the stack does not cut that path.

Leakage
-------

``tclsh tidal.tcl leak -temp 27,125 tidal_dlhq_ll_1`` solves every state of the cell and of sg13g2_dlhq_1 as a DC operating point of their extracted netlists, in one deck for each corner and temperature (doc/characterisation.rst, section Leakage). Every net with a level in the state is set by ``.nodeset`` (s, sb, dn, gb, g and Q, and the kit latch's qint, qint_b, Db, GATE_B, GATE_BB and Q), because with the storage nets alone the solver fell back to gmin stepping, which drops every nodeset, and copies holding Q high lost their state. The table gives the leakage in pW of each state at the four points, from that command at commit 36871f5.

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
     - 150.5
     - 341.4
     - 5744
     - 12250
     - 12.35
     - 28.38
     - 776.0
     - 1628
   * - !D&!GATE&Q
     - 152.1
     - 324.3
     - 5263
     - 11790
     - 13.63
     - 27.59
     - 565.0
     - 1370
   * - !D&GATE&!Q
     - 170.9
     - 371.0
     - 6454
     - 13360
     - 13.61
     - 30.66
     - 883.8
     - 1836
   * - D&!GATE&!Q
     - 168.1
     - 410.1
     - 6979
     - 16060
     - 12.74
     - 31.73
     - 969.1
     - 2103
   * - D&!GATE&Q
     - 144.7
     - 336.6
     - 5220
     - 12530
     - 13.03
     - 28.45
     - 644.7
     - 1544
   * - D&GATE&Q
     - 150.8
     - 354.5
     - 5223
     - 12990
     - 13.96
     - 30.77
     - 647.4
     - 1593
   * - worst-state ratio
     - 0.417
     -
     - 0.434
     -
     - 0.440
     -
     - 0.461
     -

The worst-state ratio is the cell's worst state over the kit latch's worst state, which is D&!GATE&!Q at every point. The cell's worst state is !D&GATE&!Q at tt 27 C, D&GATE&Q at ss 27 C and D&!GATE&!Q at 125 C. The binding point is now ss 1.08 V and 125 C, with 0.461 against the limit of 0.5. The Liberty's leakage_power entries come from the same method at the Liberty's own temperatures (25 C at tt and 125 C at ss).

Timing
------

The Liberty of both corners comes from ``tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1`` on the extracted netlist (doc/characterisation.rst), committed in views/lib at commit a8a664c. At input slew 0.174 ns and a load of 0.039 pF its delays stand beside the kit's Liberty of sg13g2_dlhq_1 as follows.

.. list-table::
   :header-rows: 1

   * - Arc
     - tt, this cell (ps)
     - tt, sg13g2_dlhq_1 (ps)
     - ss, this cell (ps)
     - ss, sg13g2_dlhq_1 (ps)
   * - D to Q rise
     - 510
     - 342
     - 790
     - 515
   * - D to Q fall
     - 447
     - 301
     - 692
     - 461
   * - GATE to Q rise
     - 446
     - 316
     - 691
     - 475
   * - GATE to Q fall
     - 434
     - 308
     - 683
     - 472

Q's slew stays inside the slew index up to 0.3 pF at both corners, so both Liberty files carry a max_capacitance of 0.3 pF, as the kit's do. The hold of D against falling GATE is within 0.035 ns of the kit latch's over the whole 4 by 4 table for a rising D (largest excess 0.035 ns at tt and 0.030 ns at ss, both with the fastest D slew and the slowest GATE slew), and earlier than the kit's everywhere for a falling D (doc/datasheet.rst). The minimum GATE pulse is 0.141 ns at tt and 0.231 ns at ss at the fastest slew, and the 4.18 ns ramp itself at the slowest.

Layout
------

The layout script cells/tidal_dlhq_ll_1/tidal_dlhq_ll_1.tcl draws four diffusion islands on the row template:

.. list-table::
   :header-rows: 1

   * - Island
     - Columns, left to right
   * - D inverter
     - rails, D stack, dn
   * - GATE buffer
     - gb, GATE, rails, gb, g
   * - clocked inverters
     - rails, dn, first clock gate, sb, second clock gate, s, rails
   * - inverters
     - s, forward stack, rails, output, Q

The clock gates of the two clocked inverters sit on either side of the shared sb contact, each with g on one finger and gb on the other. gb crosses from the upper left finger to the lower right one as a poly Z, and g crosses in Metal1 over it. sb leaves over the diffusions to a strap beyond the island and reaches the forward inverter's gate on a poly bar. s returns to the feedback gate on poly and reaches the output gate on Metal1. The GATE buffer's contact columns close every Metal1 lane between the D inverter and the clocked inverters, so dn crosses the buffer on Metal2 (0.21 um wide, at y = 1.625 to 1.835 um), from a Via1 on its strap to one on the pad of its gate. Every other connection is in Metal1 and poly.

The cell is 19 sites wide, 9.12 by 3.78 um (34.47 um2 in the lvs figure of ``signoff run signoff/central.toml``), against 30.84 um2 for sg13g2_dlhq_1. The pins are Metal1 pads: D on the D inverter's gate and GATE on the first buffer's, both below the Metal2 of dn, and Q on its strap at the right edge.
