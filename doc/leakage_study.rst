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

Lengths in the cells
--------------------

The first cell, tidal_dlhq_ll_1, uses the lengths below (tidal_dlhq_ll_1, section Circuit).

.. list-table::
   :header-rows: 1

   * - Devices
     - Length
     - Reason in the tables
   * - every nMOS, with off-paths as stacks of two (the output nMOS is single)
     - 0.13 um
     - The nMOS off current and the nMOS gate current of an on device are both least at 0.13 um at every point, so a longer nMOS gains in no state.
   * - pMOS in off-paths (the clocked inverters' stacks, the forward inverter, GATE to gb at 0.15 by 0.30 um)
     - 0.30 um
     - The pMOS off current at 0.30 um is below that at 0.13 um at every point, and lengths past 0.30 um gain less while the gate area grows.
   * - gb to g pMOS (clock path) and output pMOS
     - 0.13 um
     - These set the delay, and at ss and 27 C a longer pMOS costs more gate current when on than it saves when off.

A stack of two 0.13 um nMOS leaks 6.21 pA against 26.4 pA for one device at tt and 27 C, 362 against 1587 pA at tt and 125 C, 0.426 against 1.30 pA at ss and 27 C, and 42.8 against 176 pA at ss and 125 C. No single nMOS of any length comes near the stack, so nMOS off-paths are cut by stacking, never by length. The price is a second gate in the states where the stack is on, at 27.6 pA per um2 at ss and 27 C.

The off-path pMOS are drawn at 0.30 um. Against 0.13 um they leak 8.04 against 46.3 pA at tt and 27 C, 748 against 2611 pA at tt and 125 C, 1.41 against 2.61 pA at ss and 27 C, and 271 against 390 pA at ss and 125 C. At 0.50 um the off current is 5.15, 527, 1.03 and 221 pA at the same points, while the gate area of the device grows in proportion to its length and the gate current per um2 at ss and 27 C falls only from 19.8 to 18.5 pA. The GATE to gb pMOS is on no arc to Q, so it takes this length at no cost in delay. Note that at ss a stack of two short pMOS leaks less than one long one (0.871 pA for two 0.13 um devices against 1.41 pA for one 0.30 um device at 27 C, 199 against 271 pA at 125 C), while at tt the single 0.30 um device leaks less (8.04 against 12.8 pA at 27 C, 748 against 892 pA at 125 C).

The gb to g pMOS and the output pMOS keep L = 0.13 um for the delay of the GATE and Q arcs. For the same width, a 0.30 um pMOS has more than twice the gate area of a 0.13 um one at 19.8 against 25.5 pA per um2, so at ss and 27 C its extra gate current when on is larger than the off current it saves (1.41 against 2.61 pA per um). At 125 C the balance is reversed, since the off current saved (390 against 271 pA at ss) is far larger than the gate current of an on pMOS of either length (29.0 and 39.1 pA per um2 at 0.30 and 0.13 um).

Every figure here is for a device 1 um wide. The cells use widths down to 0.15 um, where the current per um can differ, so the cell's own leakage is measured on its extracted netlist by ``leak``.
