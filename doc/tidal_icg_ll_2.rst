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

The sizes were chosen by the study in doc/leakage_study.rst, section tidal_icg_ll_2, against the worst state of sg13g2_lgcp_1 at tt and ss, 27 C and 125 C. At ss, 1.08 V and 27 C most of what the cell leaks is gate current of devices that are on, and every stack or longer device on the output stage or the CLK pMOS costs more there than it saves in off current at 125 C, where the cell has room. The output inverter and the NAND2's CLK pMOS are therefore single devices at L = 0.13 um, sized for the delay limit at the nine compare points and for GCLK's slew at 0.3 pF. The cb to cbb inverter was added after the study, and its sizes are not from it.

Layout
------

The cell is 18 sites wide, 8.64 by 3.78 um (32.66 um2 in the figures of ``signoff run signoff/central.toml``), in three diffusion islands: the output inverter and the NAND2, the CLK and cb inverters, and the latch. The NAND2's CLK devices face the CLK inverter, so that CLK runs on Metal1 alone, and s crosses the clock inverters on Metal2 above the p diffusions. The pins are Metal1 pads: CLK on the CLK inverter's gate, E on the input stage's E gate, and GCLK on its strap at the left edge.
