Device leakage study
====================

The device study gives the off current and the gate current of sg13_lv_nmos and sg13_lv_pmos against gate length at the tt, ss and ff corners, at 27 C and 125 C. The cells take their gate lengths and stacks from it. It is run as ``tclsh tidal.tcl leak -devices -corner tt,ss,ff -temp 27,125``, and either option can name fewer corners or temperatures.

Method
------

One ngspice run is made for each corner and temperature, in build/leak/devices/CORNER_TEMP, with one thread. The deck loads the kit's model section of the corner (cornerMOSlv.lib mos_tt, mos_ss or mos_ff) and sets VDD to 1.2 V at tt, 1.08 V at ss and 1.32 V at ff. Every device of the run is in the one deck with its own drain, gate, source and body sources, and the deck is solved as a DC operating point. gmin is 1e-15 S and abstol 1e-16 A, because the default gmin of 1e-12 S adds about 1 pA per junction.

Every device is 1 um wide with one finger, and each is placed at L = 0.13, 0.18, 0.25, 0.30, 0.35 and 0.50 um. The body is at the source rail. A pMOS takes the other rail on every terminal.

.. list-table::
   :header-rows: 1

   * - Quantity
     - nMOS bias
     - Current read
     - Unit
   * - off current of one device
     - drain at VDD, gate, source and body at 0
     - drain source
     - pA per um of width
   * - off current of two devices in series
     - as above, with both gates at 0 and the middle node left to the solver
     - drain source
     - pA per um of width
   * - gate current of the off device
     - drain at VDD, gate, source and body at 0
     - gate source
     - pA per um of width
   * - gate current of the on device
     - gate at VDD, drain, source and body at 0
     - gate source
     - pA per um2 of gate (W x L)

The off current is the whole current of the drain source, so it holds the drain junction and the tunnelling from drain to gate as well as the channel current. The gate current of the off device is that tunnelling alone. Every current is taken in the direction from the high rail to the low one. A value that is missing, printed twice, not a number, or flowing towards the high rail stops the command, so no table holds a silent zero.

The command prints one table for each device and quantity, with the corners and temperatures as columns, and writes the same text to build/leak/devices/tables.rst. The first line names the command that made them. The six runs of the full command take about 3 s together.

The off current is checked by a second method in tests/study.test. The operating point of the 0.13 um nMOS and the 0.30 um pMOS at tt and 27 C must agree within 2 % with a DC sweep of the drain voltage of the same devices, read at VDD, in a deck and reader written separately.

Results
-------

Off current
~~~~~~~~~~~

.. table:: nMOS off current of one device (pA per um of width). Made by ``tclsh tidal.tcl leak -devices -corner tt,ss,ff -temp 27,125`` at commit c82ce51.

   ======  =======  ========  =======  ========  =======  ========
   L (um)  tt 27 C  tt 125 C  ss 27 C  ss 125 C  ff 27 C  ff 125 C
   ======  =======  ========  =======  ========  =======  ========
     0.13     26.4      1587     1.30       176      188      7118
     0.18     57.6      3949     4.34       608      384     16720
     0.25      116      7563     11.6      1408      724     30267
     0.30      154      9539     17.2      1916      924     37013
     0.35      185     10972     22.5      2328     1075     41481
     0.50      243     13069     34.6      3084     1314     46524
   ======  =======  ========  =======  ========  =======  ========

.. table:: pMOS off current of one device (pA per um of width). Made by ``tclsh tidal.tcl leak -devices -corner tt,ss,ff -temp 27,125`` at commit c82ce51.

   ======  =======  ========  =======  ========  =======  ========
   L (um)  tt 27 C  tt 125 C  ss 27 C  ss 125 C  ff 27 C  ff 125 C
   ======  =======  ========  =======  ========  =======  ========
     0.13     46.3      2611     2.61       390      500     15084
     0.18     17.2      1281     2.01       335      122      5163
     0.25     9.97       873     1.59       293     58.9      2999
     0.30     8.04       748     1.41       271     45.1      2439
     0.35     6.90       666     1.28       255     37.6      2105
     0.50     5.15       527     1.03       221     27.0      1574
   ======  =======  ========  =======  ========  =======  ========

.. table:: nMOS off current of two devices in series (pA per um of width). Made by ``tclsh tidal.tcl leak -devices -corner tt,ss,ff -temp 27,125`` at commit c82ce51.

   ======  =======  ========  =======  ========  =======  ========
   L (um)  tt 27 C  tt 125 C  ss 27 C  ss 125 C  ff 27 C  ff 125 C
   ======  =======  ========  =======  ========  =======  ========
     0.13     6.21       362    0.426      42.8     41.5      1571
     0.18     13.2       917     1.12       148     84.6      3778
     0.25     27.8      1864     2.94       359      168      7294
     0.30     38.3      2453     4.49       509      224      9335
     0.35     47.5      2916     6.01       637      270     10840
     0.50     67.0      3720     9.83       899      356     13087
   ======  =======  ========  =======  ========  =======  ========

.. table:: pMOS off current of two devices in series (pA per um of width). Made by ``tclsh tidal.tcl leak -devices -corner tt,ss,ff -temp 27,125`` at commit c82ce51.

   ======  =======  ========  =======  ========  =======  ========
   L (um)  tt 27 C  tt 125 C  ss 27 C  ss 125 C  ff 27 C  ff 125 C
   ======  =======  ========  =======  ========  =======  ========
     0.13     12.8       892    0.871       199      129      4578
     0.18     7.39       610    0.941       204     50.0      2217
     0.25     5.09       476    0.853       194     29.2      1474
     0.30     4.34       425    0.789       186     23.7      1248
     0.35     3.86       390    0.735       179     20.5      1104
     0.50     3.07       326    0.623       163     15.7       861
   ======  =======  ========  =======  ========  =======  ========

Gate current
~~~~~~~~~~~~

.. table:: nMOS gate current of the on device (pA per um2 of gate). Made by ``tclsh tidal.tcl leak -devices -corner tt,ss,ff -temp 27,125`` at commit c82ce51.

   ======  =======  ========  =======  ========  =======  ========
   L (um)  tt 27 C  tt 125 C  ss 27 C  ss 125 C  ff 27 C  ff 125 C
   ======  =======  ========  =======  ========  =======  ========
     0.13      229       370     27.6      43.0     1676      2781
     0.18      379       651     48.3      80.9     2625      4587
     0.25      473       839     62.1       109     3161      5692
     0.30      502       902     66.7       119     3309      6025
     0.35      517       937     69.4       125     3378      6195
     0.50      530       973     72.4       132     3409      6328
   ======  =======  ========  =======  ========  =======  ========

.. table:: pMOS gate current of the on device (pA per um2 of gate). Made by ``tclsh tidal.tcl leak -devices -corner tt,ss,ff -temp 27,125`` at commit c82ce51.

   ======  =======  ========  =======  ========  =======  ========
   L (um)  tt 27 C  tt 125 C  ss 27 C  ss 125 C  ff 27 C  ff 125 C
   ======  =======  ========  =======  ========  =======  ========
     0.13      121       190     25.5      39.1      542       875
     0.18      108       167     22.6      33.9      481       771
     0.25     98.0       150     20.5      30.4      429       683
     0.30     93.8       143     19.8      29.0      407       645
     0.35     91.0       138     19.3      28.1      390       618
     0.50     86.0       129     18.5      26.5      361       568
   ======  =======  ========  =======  ========  =======  ========

.. table:: nMOS gate current of the off device (pA per um of width). Made by ``tclsh tidal.tcl leak -devices -corner tt,ss,ff -temp 27,125`` at commit c82ce51.

   ======  =======  ========  =======  ========  =======  ========
   L (um)  tt 27 C  tt 125 C  ss 27 C  ss 125 C  ff 27 C  ff 125 C
   ======  =======  ========  =======  ========  =======  ========
     0.13     1.10      2.44    0.185     0.410     6.08      13.6
     0.18     1.10      2.44    0.185     0.410     6.08      13.6
     0.25     1.10      2.44    0.185     0.410     6.08      13.6
     0.30     1.10      2.44    0.185     0.410     6.08      13.6
     0.35     1.10      2.44    0.185     0.410     6.08      13.6
     0.50     1.10      2.44    0.185     0.410     6.08      13.6
   ======  =======  ========  =======  ========  =======  ========

.. table:: pMOS gate current of the off device (pA per um of width). Made by ``tclsh tidal.tcl leak -devices -corner tt,ss,ff -temp 27,125`` at commit c82ce51.

   ======  =======  ========  =======  ========  =======  ========
   L (um)  tt 27 C  tt 125 C  ss 27 C  ss 125 C  ff 27 C  ff 125 C
   ======  =======  ========  =======  ========  =======  ========
     0.13    0.871      1.65    0.194     0.366     3.76      7.13
     0.18    0.871      1.65    0.194     0.366     3.76      7.13
     0.25    0.871      1.65    0.194     0.366     3.76      7.13
     0.30    0.871      1.65    0.194     0.366     3.76      7.13
     0.35    0.871      1.65    0.194     0.366     3.76      7.13
     0.50    0.871      1.65    0.194     0.366     3.76      7.13
   ======  =======  ========  =======  ========  =======  ========

Findings
--------

The tt columns agree with the first sweep in the architecture's section Devices and leakage at every length that the sweep has, within its rounding, for one device and for the stack of two 0.13 um nMOS (6.21 pA at 27 C and 362 pA at 125 C). The sweep has no 0.30 um point.

The nMOS off current grows with length at every corner and temperature, for one device and for two in series, as the architecture states. From 0.13 um to 0.50 um it rises from 26.4 to 243 pA at tt and 27 C, from 1.30 to 34.6 pA at ss and 27 C, and from 7118 to 46524 pA at ff and 125 C. The gate current of the off device is the same at every length, because it flows through the gate to drain overlap, so the growth is in the channel.

The pMOS off current of one device falls with length at every corner and temperature, as the architecture states, but the fall is much weaker at ss. From 0.13 um to 0.50 um it falls from 46.3 to 5.15 pA at tt and 27 C, and only from 2.61 to 1.03 pA at ss and 27 C and from 390 to 221 pA at ss and 125 C. Two pMOS in series do not fall with length at ss. At 0.18 um they leak more than at 0.13 um (0.941 against 0.871 pA at 27 C, 204 against 199 pA at 125 C), and they fall only from 0.18 um up.

The architecture gives the gate current of an on device at ss and 27 C as about 17 to 19 pA per um2. The pMOS table agrees for long devices (19.8 pA per um2 at 0.30 um, 18.5 at 0.50 um) but gives 25.5 pA per um2 at 0.13 um. The nMOS table disagrees. It gives 27.6 pA per um2 at 0.13 um, and the figure grows with length to 72.4 pA per um2 at 0.50 um. The claim that gate current dominates at ss and 27 C holds. An on nMOS of 1 by 0.13 um draws 27.6 pA per um2 on its 0.13 um2 of gate, which is more than the 1.30 pA that the same device leaks when off, and the gate current of the off device is part of the off current there (0.185 of the 1.30 pA of the 0.13 um nMOS).

tidal_dlhq_ll_1
---------------

The first latch met the leakage limit but not as a drop-in for sg13g2_dlhq_1. In the CI run of d04e992 its delay_ratio was 2.63 to 2.71, with GATE to Q rise at 0.3 pF the worst arc, because its output pMOS was 0.39 um wide against the kit's 1.12 um. Q's rising slew left the slew index above 0.141 pF at ss, so its Liberty allowed half the kit's load. A rising D was shut out by g, two slow inverters after GATE, so hold_dlhq_ll_1 on its extracted netlist gave hold_excess_ns of 0.97, 1.13, 1.32 and 1.35 ns at tt 27 C, tt 125 C, ss 27 C and ss 125 C (``signoff sim signoff/central.toml hold_dlhq_ll_1`` at commit b4a7ad4).

The redesign inverts D first, as the kit latch does, so that gb shuts a rising D out one inverter after GATE and both D edges pass an extra inverter before the storage net. The candidates below share that circuit (doc/tidal_dlhq_ll_1.rst, section Circuit) and differ in the sizes of the input stage, the GATE buffer, the forward inverter, the D inverter and the output stage. Each is a schematic netlist in cells/tidal_dlhq_ll_1/study, and ``make study`` runs compare_dlhq_ll_1 and hold_dlhq_ll_1 on it beside the kit latch's schematic, at tt and ss, 27 C and 125 C. The figures below come from ``make study`` at commit eff91c9, and for wide_inverter from ``make study STUDY=wide_inverter`` at commit b7a8e3d. They carry no wiring, so they read lower delays than the extracted cell.

.. list-table:: Candidates (W/L in um)
   :header-rows: 1

   * - Candidate
     - Input stage pMOS
     - GATE buffer nMOS
     - Forward pMOS
     - D inverter
     - Output pMOS
   * - long_input
     - 0.80/0.30
     - two of 0.30 in series
     - 0.40/0.13
     - 0.20 stack, 0.30/0.30
     - 0.84
   * - short_input
     - 0.50/0.13
     - two of 0.30 in series
     - 0.40/0.13
     - 0.20 stack, 0.30/0.30
     - 0.84
   * - long_forward
     - 0.45/0.13
     - 0.30 and 0.25
     - 0.35/0.30
     - 0.20 stack, 0.30/0.30
     - 0.75
   * - narrow_output
     - 0.45/0.13
     - 0.30 and 0.25
     - 0.50/0.13
     - 0.20 stack, 0.30/0.30
     - 0.75
   * - wide_output
     - 0.45/0.13
     - 0.30 and 0.25
     - 0.50/0.13
     - 0.20 stack, 0.30/0.30
     - 0.95
   * - chosen
     - 0.45/0.13
     - 0.30 and 0.25
     - 0.50/0.13
     - 0.20 stack, 0.40/0.30
     - 0.95
   * - wide_inverter
     - 0.45/0.13
     - 0.30 and 0.25
     - 0.50/0.13
     - 0.30 stack, 0.40/0.30
     - 0.95

.. list-table:: Figures of the candidates' schematic netlists
   :header-rows: 1

   * - Candidate
     - leak_ratio, tt 27 C, tt 125 C, ss 27 C, ss 125 C
     - delay_ratio, same points
     - worst arc
     - hold_excess_ns (ns), same points
     - Q rise slew at 0.3 pF, ss 125 C (ns)
   * - long_input
     - 0.432, 0.335, **0.633**, 0.451
     - **2.47, 2.66, 2.41, 2.53**
     - D to Q fall, lightest load
     - -0.05, -0.13, 0.06, -0.04
     - 2.47
   * - short_input
     - 0.392, 0.375, 0.429, 0.401
     - 1.95, **2.18**, 1.69, 1.86
     - GATE to Q fall, slowest slew, lightest load
     - -0.03, -0.035, 0.04, -0.055
     - 2.47
   * - long_forward
     - 0.392, 0.392, 0.404, 0.405
     - **2.06, 2.18**, 1.96, **2.07**
     - D to Q fall, fastest slew, lightest load
     - -0.065, -0.07, -0.07, -0.10
     - **2.76**
   * - narrow_output
     - 0.388, 0.392, 0.425, 0.405
     - 1.55, 1.74, 1.54, 1.62
     - D to Q, slowest slew, lightest load
     - -0.055, -0.06, -0.06, -0.09
     - **2.76**
   * - wide_output
     - 0.410, 0.429, 0.449, 0.446
     - 1.57, 1.75, 1.55, 1.62
     - D to Q, lightest load
     - -0.055, -0.065, -0.06, -0.09
     - 2.19
   * - chosen
     - 0.418, 0.435, 0.454, 0.461
     - 1.63, 1.64, 1.57, 1.67
     - D to Q rise, slowest slew, lightest load
     - -0.051, -0.058, -0.04, -0.07
     - 2.19
   * - wide_inverter
     - 0.429, 0.435, 0.477, 0.461
     - 1.52, 1.60, 1.51, 1.54
     - D to Q, lightest load
     - -0.05, -0.06, -0.05, -0.08
     - 2.19

Figures in bold miss a locked limit (leak_ratio 0.5, delay_ratio 2.0) or put Q's slew past the end of the slew index (2.5074 ns), so that max_capacitance would fall short of the kit's 0.3 pF. Every candidate's hold is within the stretch row's 0.1 ns of the kit latch's, so the D inverter alone removed the excess of the first latch.

The choice follows from four findings:

* An input stage whose pMOS stack is at L = 0.30 um (long_input) must be about 0.8 um wide for the D and GATE arcs, and both devices are on while D and GATE are high, so together they draw about 9.5 pA of gate current at ss and 27 C (0.48 um2 at 19.8 pA per um2) and misses the leakage limit there (0.633). At L = 0.13 um, 0.45 to 0.50 um devices give the drive at a quarter of the gate area. In D&!GATE&!Q, the worst state at 125 C, dn is low and the short gb pMOS blocks alone, so it costs more off current at 125 C than a long device would. The figures at 125 C stay within the limit, while ss and 27 C decides.
* A stacked GATE buffer nMOS (short_input) raises the buffer's trip point, so GATE to Q fall at the slowest GATE slew is the worst arc, past the limit at tt 125 C (2.18), and each stack draws gate current in every state with GATE or gb high. Single devices at L = 0.13 um follow the rule for clock-path devices.
* The forward inverter now drives the output stage. With a 0.35/0.30 um pMOS (long_forward) D to Q fall misses the delay limit at three points, so its pMOS is at L = 0.13 um as part of the output stage.
* A 0.75 um output pMOS (narrow_output, long_forward) meets the delay limit, but Q's rising slew at 0.3 pF and ss 125 C is 2.76 ns, past the index. At 0.95 um it is 2.19 ns, which leaves room for the wiring of the layout.

The chosen candidate is wide_output with the D inverter's pMOS at 0.40 um in place of 0.30 um. That moves the worst arc from D to Q fall at the slowest slew (1.75 at tt 125 C) to D to Q rise (1.67) for 0.005 to 0.015 more leak_ratio. wide_inverter shows the next step. A D inverter stack of 0.30 um speeds a rising D and brings delay_ratio to 1.60, but in the states with D high it adds gate current, and leak_ratio at ss 27 C rises to 0.477, which would leave no room for the extracted cell. The chosen sizes were kept, and the rising-D setup that the slower D inverter costs is given in doc/datasheet.rst.

On the extracted netlist the chosen cell gives leak_ratio 0.417, 0.434, 0.440 and 0.461, delay_ratio 1.83, 1.84, 1.80 and 1.86, with D to Q rise at the lightest load the worst arc, and hold_excess_ns -0.001, -0.041, 0.048 and -0.012 ns at tt 27 C, tt 125 C, ss 27 C and ss 125 C (the central sign-off of the CI run of 36871f5). Q's rising slew at 0.3 pF and ss 125 C is 2.19 ns, and both Liberty files carry a max_capacitance of 0.3 pF (views/lib at commit a8a664c). The wiring took about 0.2 of the delay ratio's margin, and the binding leakage point is ss 125 C.

tidal_icg_ll_2
--------------

sg13g2_lgcp_1 leaks most with CLK, GATE and GCLK high, where its output nMOS and its NAND2's CLK pMOS are off, as the architecture says. The clock gate's own worst state is another one. GCLK is low in four of its six states, and there its output pMOS is off, so on the extracted cell the worst state is !CLK&E&!GCLK at tt 27 C, tt 125 C and ss 125 C, and CLK&!E&GCLK, with the output pMOS on, only at ss 27 C, 0.7 % above !CLK&E&!GCLK (doc/tidal_icg_ll_2.rst, section Leakage). The study therefore chooses the output stage and the NAND2's CLK pMOS against the kit's worst state at each of the four points, with the output pMOS and the output nMOS both in view, among a single device at L = 0.13 um, a stack and a longer pMOS. The candidates share the circuit of doc/tidal_icg_ll_2.rst, section Circuit, and differ from the chosen sizes as the table says. Each is a schematic netlist in cells/tidal_icg_ll_2/study, and ``make study STUDY_CELL=tidal_icg_ll_2`` runs compare_icg_ll_2 and hold_icg_ll_2 on it beside the kit's schematic of sg13g2_lgcp_1. The figures below come from that command at commit 1afba54 (the last four candidates at commit 903141c, whose candidates and benches are the same). They carry no wiring.

.. list-table:: Candidates, each against the chosen sizes (W/L in um)
   :header-rows: 1

   * - Candidate
     - Difference
   * - chosen
     - output inverter 1.00/0.13 pMOS and 0.60/0.13 nMOS, NAND2 CLK pMOS 0.60/0.13 and nMOS stack 0.50/0.13, CLK inverter nMOS 0.50/0.13, input stage and forward pMOS at L = 0.13 um
   * - narrow_output
     - output inverter 0.70 and 0.40, NAND2 CLK pMOS 0.45 and nMOS 0.40
   * - single_output
     - output inverter 0.95 and 0.55, NAND2 CLK pMOS 0.55
   * - wide_output
     - output inverter 1.05 and 0.65, NAND2 nMOS 0.55
   * - stacked_output
     - output nMOS a stack of two 1.10 devices, NAND2 nMOS 0.60
   * - long_output
     - output pMOS 1.40/0.30
   * - stacked_clock
     - NAND2 CLK pMOS a stack of two 1.20 devices
   * - long_clock
     - NAND2 CLK pMOS 1.00/0.30
   * - long_input
     - input stage and forward pMOS at L = 0.30 um
   * - narrow_clock_inverter
     - CLK inverter nMOS 0.30

.. list-table:: Figures of the candidates' schematic netlists
   :header-rows: 1

   * - Candidate
     - leak_ratio, tt 27 C, tt 125 C, ss 27 C, ss 125 C
     - delay_ratio, same points
     - worst arc
     - hold_excess_ns (ns), same points
     - GCLK rise slew at 0.3 pF, ss 125 C (ns)
   * - chosen
     - 0.412, 0.411, 0.401, 0.410
     - 1.22, 1.22, 1.23, 1.23
     - CLK to GCLK fall, fastest slew, heaviest load
     - 0.040, 0.070, -0.007, -0.005
     - 2.08
   * - narrow_output
     - 0.339, 0.345, 0.328, 0.339
     - 1.82, 1.82, 1.86, 1.85
     - CLK to GCLK fall, fastest slew, heaviest load
     - 0.040, 0.070, -0.007, -0.005
     - **2.95**
   * - single_output
     - 0.400, 0.402, 0.390, 0.399
     - 1.34, 1.34, 1.35, 1.35
     - CLK to GCLK fall, fastest slew, heaviest load
     - 0.040, 0.070, -0.007, -0.005
     - 2.19
   * - wide_output
     - 0.430, 0.426, 0.421, 0.425
     - 1.13, 1.13, 1.14, 1.14
     - CLK to GCLK fall, fastest slew, heaviest load
     - 0.040, 0.070, -0.007, -0.005
     - 1.99
   * - stacked_output
     - **0.564**, 0.430, **0.583**, 0.425
     - 1.36, 1.38, 1.36, 1.38
     - CLK to GCLK fall, fastest slew, lightest load; CLK to GCLK fall, slowest slew, lightest load
     - 0.040, 0.070, -0.007, -0.005
     - 2.09
   * - long_output
     - 0.424, 0.308, **0.548**, 0.402
     - 1.81, 1.95, 1.62, 1.76
     - CLK to GCLK rise, fastest slew, heaviest load
     - 0.040, 0.070, -0.007, -0.005
     - **3.25**
   * - stacked_clock
     - 0.490, 0.415, **0.569**, 0.414
     - 1.25, 1.25, 1.26, 1.25
     - CLK to GCLK fall, fastest slew, heaviest load
     - 0.040, 0.070, -0.007, -0.005
     - 2.09
   * - long_clock
     - 0.463, 0.413, **0.507**, 0.413
     - 1.35, 1.43, 1.27, 1.35
     - CLK to GCLK fall, fastest slew, lightest load; CLK to GCLK fall, fastest slew, middle load
     - 0.040, 0.070, -0.007, -0.005
     - 2.08
   * - long_input
     - 0.396, 0.382, 0.436, 0.404
     - 1.22, 1.22, 1.23, 1.23
     - CLK to GCLK fall, fastest slew, heaviest load
     - -0.025, 0.050, -0.040, -0.040
     - 2.08
   * - narrow_clock_inverter
     - 0.398, 0.390, 0.384, 0.392
     - 1.22, 1.22, 1.23, 1.23
     - CLK to GCLK fall, fastest slew, heaviest load
     - 0.040, 0.070, 0.039, 0.000
     - 2.08

Figures in bold miss a locked limit (leak_ratio 0.5, delay_ratio 2.0) or put GCLK's rising slew past the end of the slew index (2.5074 ns). hold_excess_ns barely moves between candidates on the schematic, because it is set by the latch, which they share.

The choice follows from four findings:

* The cell is worst with GCLK low, where the output pMOS (1.00 um at L = 0.13 um) is off, at three of the four points, while the states with the output nMOS and the NAND2's CLK pMOS off come below it. A stack or a longer device there therefore saves little where the cell is worst, and costs gate current at ss and 27 C in the states where it is on.
* A stacked output nMOS (stacked_output) or CLK pMOS (stacked_clock), each at twice the width, draws so much gate current at ss and 27 C that the cell misses the leakage limit there (0.583 and 0.569), and at 125 C neither gains anything, because the worst state there has GCLK low. A longer output pMOS (long_output) or CLK pMOS (long_clock) misses the limit at ss and 27 C as well (0.548 and 0.507), and the long output pMOS also puts GCLK's rising slew at 0.3 pF and ss 125 C past the slew index (3.25 ns).
* Single devices at L = 0.13 um trade leakage for delay smoothly, from narrow_output (leak_ratio at most 0.345, delay_ratio up to 1.86, GCLK's rising slew 2.95 ns past the index) through single_output and the chosen sizes to wide_output (at most 0.430 and 1.14). The chosen sizes keep the slew at 2.08 ns, which leaves room for the wiring, at a leak_ratio of at most 0.412.
* Longer pMOS in the input stage and the forward inverter (long_input) lower the leakage at 125 C but raise it at ss and 27 C (0.436) and lengthen the setup of E, so they stay at L = 0.13 um.

The clock inverters were set on the extracted cell, since on the schematic they barely move these figures (narrow_clock_inverter). In the first layout the latch was clocked by CLK itself and cb, and ``tclsh tidal.tcl char`` on the schematic of that circuit at commit 516c771 gave a setup of a falling E of 0.28 to 1.32 ns at tt, growing with the CLK slew, against -0.146 to 0.319 ns in the kit's Liberty, because the latch closed as soon as CLK passed the feedback nMOS's threshold. The latch is now clocked by cb and cbb, as the kit cell's is by CLKB and CLKBB. With a CLK inverter nMOS of 0.30 um, the central sign-off at commit 0ac5bfa gave hold_excess_ns from 0.03 to 0.165 ns over the four points, two of them past the stretch row's 0.1 ns, the worst a rising E of 0.0186 ns against CLK of 2.5074 ns at ss and 27 C (0.270 ns against the kit's 0.105 ns), since the wiring slowed cb's fall. A 0.50 um nMOS shuts the input stage out as early as the kit cell does, for about 0.01 of leak_ratio.

Lengths in the cells
--------------------

tidal_dlhq_ll_1 uses the lengths below (tidal_dlhq_ll_1, section Circuit).

.. list-table::
   :header-rows: 1

   * - Devices
     - Length
     - Reason in the tables
   * - every nMOS; the D inverter and the forward inverter pull down through stacks of two, the GATE buffer and the output inverter through single devices, and each clocked inverter through its clock and data devices in series
     - 0.13 um
     - The nMOS off current and the nMOS gate current of an on device are both least at 0.13 um at every point, so a longer nMOS gains in no state.
   * - the D inverter's pMOS and the feedback clocked inverter's pMOS stack
     - 0.30 um
     - The pMOS off current at 0.30 um is below that at 0.13 um at every point. In the chosen sizes these devices set no worst arc, so they take the length at little cost in delay.
   * - the GATE buffer's pMOS, the input clocked inverter's pMOS stack, the forward inverter's pMOS and the output pMOS
     - 0.13 um
     - These set the delay and the hold. At ss and 27 C a longer pMOS of the same drive costs more gate current when on than it saves when off (candidate long_input).

tidal_icg_ll_2 draws its CLK inverter's pMOS, the feedback clocked inverter's pMOS stack and the NAND2's s pMOS at L = 0.30 um, since none of them is on a CLK to GCLK arc, and every other device at 0.13 um (doc/tidal_icg_ll_2.rst, section Circuit). Its output inverter and the NAND2's CLK pMOS are single at 0.13 um for the reasons of the section tidal_icg_ll_2 above.

A stack of two 0.13 um nMOS leaks 6.21 pA against 26.4 pA for one device at tt and 27 C, 362 against 1587 pA at tt and 125 C, 0.426 against 1.30 pA at ss and 27 C, and 42.8 against 176 pA at ss and 125 C. The price is a second gate in the states where the stack is on, at 27.6 pA per um2 at ss and 27 C, which is why the clock-path and output devices stay single.

The long pMOS are drawn at 0.30 um. Against 0.13 um they leak 8.04 against 46.3 pA at tt and 27 C, 748 against 2611 pA at tt and 125 C, 1.41 against 2.61 pA at ss and 27 C, and 271 against 390 pA at ss and 125 C. At 0.50 um the off current is 5.15, 527, 1.03 and 221 pA at the same points, while the gate area of the device grows in proportion to its length and the gate current per um2 at ss and 27 C falls only from 19.8 to 18.5 pA. Note that at ss a stack of two short pMOS leaks less than one long one (0.871 pA for two 0.13 um devices against 1.41 pA for one 0.30 um device at 27 C, 199 against 271 pA at 125 C), while at tt the single 0.30 um device leaks less (8.04 against 12.8 pA at 27 C, 748 against 892 pA at 125 C).

Every figure here is for a device 1 um wide. The cells use widths down to 0.15 um, where the current per um can differ, so the cell's own leakage is measured on its extracted netlist by ``leak``.
