tidal_icg_ll_2
==============

tidal_icg_ll_2 is an integrated clock gate for rising-edge clocks. A latch that is transparent while CLK is low holds E, and GCLK follows CLK while the latched enable is high and stays low otherwise, so GCLK never carries a shortened pulse. It takes the place of sg13g2_lgcp_1 where standby leakage matters, with the same function and load range. The kit cell calls its enable GATE.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock
   * - E
     - input
     - enable, sampled while CLK is low
   * - GCLK
     - output
     - CLK and the latched enable, up to 0.3 pF
   * - VDD, VSS
     - supply
     - rails on Metal1

Circuit
-------

CLK is inverted into cb, and cb into cbb, as sg13g2_lgcp_1 clocks its latch with CLKB and CLKBB. The input clocked inverter drives the storage net sb from E while CLK is low, through a pMOS stack gated by E and cbb and an nMOS stack gated by cb and E. The forward inverter gives s, the latched enable, and the feedback clocked inverter drives sb from s while CLK is high, through a pMOS stack gated by cb and s and an nMOS stack gated by cbb and s. CLK itself drives only the cb inverter and the NAND2. A NAND2 of CLK and s drives nc, with its CLK devices next to nc, and the output inverter drives GCLK from nc. The schematic is cells/tidal_icg_ll_2/tidal_icg_ll_2.sch.

.. list-table::
   :header-rows: 1

   * - Stage
     - nMOS (W x L, um)
     - pMOS (W x L, um)
   * - CLK to cb
     - 0.50 x 0.13
     - 0.30 x 0.30
   * - cb to cbb
     - 0.20 x 0.13
     - 0.30 x 0.13
   * - input clocked inverter, E to sb
     - cb 0.25 x 0.13, E 0.25 x 0.13
     - E 0.30 x 0.13, cbb 0.30 x 0.13
   * - forward inverter, sb to s
     - two in series, 0.25 x 0.13
     - 0.30 x 0.13
   * - feedback clocked inverter, s to sb
     - cbb 0.15 x 0.13, s 0.15 x 0.13
     - cb 0.15 x 0.30, s 0.15 x 0.30
   * - NAND2, CLK and s to nc
     - two in series, 0.50 x 0.13
     - CLK 0.60 x 0.13, s 0.15 x 0.30
   * - output inverter, nc to GCLK
     - 0.60 x 0.13
     - 1.00 x 0.13

The CLK to GCLK arcs pass the NAND2 and the output inverter alone. A rising CLK pulls nc down through the NAND2's nMOS stack, whose s device is already on, and a falling CLK pulls nc up through the CLK pMOS. The s pMOS of the NAND2 only holds nc high while CLK is high and the enable is latched low, so it is long and narrow. The latch closes as CLK rises, on cb and cbb alone: the cb-gated nMOS of the input stage shuts out a rising E one inverter after CLK and the cbb-gated pMOS a falling E two inverters after, while the feedback nMOS turns on with cbb. No latch device is gated by CLK.

The sizes were chosen by the study in doc/leakage_study.rst, section tidal_icg_ll_2, against the worst state of sg13g2_lgcp_1 at tt and ss, 27 C and 125 C. At ss, 1.08 V and 27 C most of what the cell leaks is gate current of devices that are on, and every stack or longer device on the output stage or the CLK pMOS costs more there than it saves in off current at 125 C, where the cell has room. The output inverter and the NAND2's CLK pMOS are therefore single devices at L = 0.13 um, sized for the delay limit at the nine compare points and for GCLK's slew at 0.3 pF. Every candidate of the study carries the cb to cbb inverter at these sizes, which the study does not vary. The CLK inverter's 0.50 um nMOS was set on the extracted cell, where a 0.30 um one let cb fall too late for the hold of a rising E at a slow CLK edge (doc/leakage_study.rst, section tidal_icg_ll_2).

Leakage
-------

compare_icg_ll_2 solves every state of the cell and of sg13g2_lgcp_1 as a DC operating point of their extracted netlists, in one deck for each corner and temperature, with every net that has a level set by ``.nodeset`` (sb, s, cb, cbb, nc and GCLK, and the kit cell's net1, int_GATE, CLKB, CLKBB, net3 and GCLK). A state is named by CLK, E and GCLK, which with CLK high shows the latched enable. The table gives the leakage in pW of each state in the central sign-off of the CI run of commit 903141c. The kit cell's states are those of the same inputs, with GATE for E.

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
   * - !CLK&!E&!GCLK
     - 170.2
     - 363.0
     - 6512
     - 12576
     - 13.71
     - 33.10
     - 775.9
     - 1592
   * - !CLK&E&!GCLK
     - 180.5
     - 363.8
     - 6826
     - 13424
     - 13.95
     - 29.80
     - 867.6
     - 1844
   * - CLK&!E&!GCLK
     - 152.4
     - 367.3
     - 5938
     - 13112
     - 11.85
     - 30.96
     - 744.8
     - 1636
   * - CLK&!E&GCLK
     - 155.3
     - 436.9
     - 5065
     - 16597
     - 14.05
     - 35.41
     - 673.0
     - 2118
   * - CLK&E&!GCLK
     - 157.0
     - 384.2
     - 6214
     - 13956
     - 11.76
     - 30.47
     - 765.5
     - 1712
   * - CLK&E&GCLK
     - 143.7
     - 400.2
     - 4486
     - 14541
     - 13.40
     - 32.56
     - 624.1
     - 1910
   * - worst-state ratio
     - 0.413
     -
     - 0.411
     -
     - 0.397
     -
     - 0.410
     -

The kit cell is worst in CLK&!E&GCLK at every point, with its output nMOS, both NAND2 pMOS and the CLKBB-gated pMOS of its input stage off. The cell is worst in !CLK&E&!GCLK at tt 27 C, tt 125 C and ss 125 C, where its 1.00 um output pMOS is off, and in CLK&!E&GCLK at ss 27 C, where gate current of the on devices decides. The binding point is tt and 27 C, with 0.413 against the limit of 0.5. The Liberty's leakage_power entries come from ``tclsh tidal.tcl char`` by the same method at the Liberty's own temperatures (25 C at tt and 125 C at ss), and the leakcheck bench reran them within 0.032 % at tt and 0.007 % at ss in the same run.

Timing
------

The Liberty of both corners comes from ``tclsh tidal.tcl char -corner tt,ss tidal_icg_ll_2`` on the extracted netlist, committed in views/lib at commit ca597af. Its CLK to GCLK delays stand beside the kit's Liberty of sg13g2_lgcp_1 as follows, in ps.

.. list-table::
   :header-rows: 1

   * - Arc, input slew and load
     - tt, this cell
     - tt, sg13g2_lgcp_1
     - ss, this cell
     - ss, sg13g2_lgcp_1
   * - CLK to GCLK rise, 0.0186 ns, 0.001 pF
     - 63.4
     - 75.1
     - 101.6
     - 112.9
   * - CLK to GCLK fall, 0.0186 ns, 0.001 pF
     - 57.6
     - 61.0
     - 88.4
     - 90.5
   * - CLK to GCLK rise, 0.174 ns, 0.039 pF
     - 240.4
     - 240.6
     - 354.8
     - 353.4
   * - CLK to GCLK fall, 0.174 ns, 0.039 pF
     - 226.3
     - 214.2
     - 339.0
     - 317.0
   * - CLK to GCLK rise, 0.0186 ns, 0.3 pF
     - 990.7
     - 909.6
     - 1553
     - 1418
   * - CLK to GCLK fall, 0.0186 ns, 0.3 pF
     - 884.9
     - 729.3
     - 1476
     - 1203

GCLK's slew stays inside the slew index up to 0.3 pF at both corners, so both Liberty files carry a max_capacitance of 0.3 pF, as the kit's do. Setup and hold of E are taken against rising CLK by the clock gate's criterion (doc/characterisation.rst, section Clock gate). Over the whole 4 by 4 table at tt and ss the hold of either E edge is earlier than the kit cell's and the setup later (doc/datasheet.rst). The shortest CLK high pulse at the fastest slew is 0.064 ns at tt and 0.101 ns at ss, against the kit's 0.230 and 0.362 ns, and the shortest CLK low pulse 0.361 ns at tt and 0.601 ns at ss, against the kit's 0.102 and 0.160 ns, because the latch reopens through cb's 0.30 by 0.30 um pull-up. At the slowest slew both are the 4.18 ns ramp itself.

Layout
------

The cell is 18 sites wide, 8.64 by 3.78 um (32.66 um2 in the figures of ``signoff run signoff/central.toml``), in three diffusion islands: the output inverter and the NAND2, the CLK and cb inverters, and the latch. The NAND2's CLK devices face the CLK inverter, so that CLK runs on Metal1 alone, and s crosses the clock inverters on Metal2 above the p diffusions. The pins are Metal1 pads: CLK on the CLK inverter's gate, E on the input stage's E gate, and GCLK on its strap at the left edge.
