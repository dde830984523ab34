The central block
=================

The central block is where the library meets a block team's flow. Its RTL, block/central/central.v, is written as a block team would write it, with no cell of the library named in it: the latches are inferred, and the library's latch map (views/flow/cells_latch.v) turns them into tidal_dlhq_ll_1 during synthesis. ``tclsh tidal.tcl block`` runs OpenROAD-flow-scripts from $FLOW_HOME for the ihp-sg13g2 platform with block/central/config.mk, in build/block/central, and ``make test`` runs it after ``char`` and before the central sign-off. The routed check of signoff/central.toml and, until the library block exists, of signoff/tidalclock.toml reads its final database and GDS.

The figures below are those of the CI run of commit 15f7ee3 on a fresh clone (build/block/central/report.txt, which ``tclsh tidal.tcl block`` writes), and for the twin those of ``make block-twin`` run in the same clone after that CI run (build/block/twin/report.txt). Power, leakage and slack are OpenSTA's, on the routed netlist with the flow's extracted parasitics at tt (the platform's typical Liberty at 1.2 V and 25 C, and views/lib/tidalclock_tt.lib at 1.2 V and 27 C), with the constraints of block/central/central.sdc and OpenSTA's default activities, since no activity is set.

Design
------

.. list-table::
   :header-rows: 1

   * - Signals
     - Use
   * - load, d[3:0], ql[3:0]
     - four latches that take d while load is high, as the architecture gives for tidal_dlhq_ll_1
   * - clk, a[7:0], b[7:0], y[7:0]
     - a two-phase pipeline on clk: a and b are taken while clk is high (16 latches), their 16-bit product while clk is low (16 latches), and the product folded to 8 bits while clk is high again (8 latches)

The latches open while clk is low become tidal_dlhq_ll_1 behind a kit sg13g2_inv_1, since the library's latch for that phase, tidal_dllq_ll_1, is not drawn yet. The other central cells join the block with their own issues: tidal_icg_ll_2 through an OPENROAD_CLKGATE instance and the library's clock-gate map, tidal_ckmux2_4 on clk_a, clk_b and clk_sel, and tidal_erff_2 on pc. clk and load are clocks of 5 ns, asynchronous to each other, with inputs and outputs constrained at 1 ns against their clock.

The configuration fixes the flow's thread count at 2 (NUM_CORES), so that every machine runs the same flow, and names the kit's fill cells only. Synthesis gave 597 cells (44 tidal_dlhq_ll_1 and 553 kit cells, of which 16 are the inverters of the low-phase latches). The floorplan asks for 35 % utilisation at aspect ratio 1: the die is 179.2 um square (32118 um2) and the core 20073 um2. After placement, clock-tree synthesis and repair the block holds 694 cells of 7963 um2, 40 % of the core. Detailed routing ended with 0 violations, and the sign-off's routed check passed with 4780 devices matched in LVS and no KLayout DRC marker.

.. image:: block.png
   :alt: the routed central block

The picture is the flow's own, final_routing.webp.png of the finish step, made smaller by ``make block-picture``.

The flow's time
---------------

``tclsh tidal.tcl block`` prints each step's time. In the CI run of commit 15f7ee3 on eight cores: synth 10 s, floorplan 12 s, place 19 s, cts 14 s, route 346 s and finish 18 s, 419 s in all (421 s for the stage with the block test). More than half of the route step is pin access, which the flow runs twice, once for global and once for detailed routing (99 s and 90 s in that run).

Beside the twin
---------------

The twin, block/central/twin.mk, is the same RTL and constraints with the platform's own maps, which give sg13g2_dlhq_1 for the high-phase latches and sg13g2_dllrq_1 (its reset tied high) for the low-phase ones, and with OPENROAD_CLKGATE defined through VERILOG_DEFINES so that a clock gate would be sg13g2_lgcp_1. ``make block-twin`` fails unless the twin holds as many kit latches and clock gates as the block holds of the library's; it held 44 latches and 0 clock gates against 44 and 0. The block's 16 gate inverters stand against the twin's 16 sg13g2_tiehi cells on RESET_B. The twin's flow took 576 s (route 510 s) in that run, with the machine otherwise idle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Block
     - Twin
     - Block / twin
   * - die area (um2)
     - 32118
     - 31163
     - 1.031
   * - cell area after the flow (um2)
     - 7963
     - 7753
     - 1.027
   * - cells
     - 694
     - 685
     -
   * - latches
     - 44 tidal_dlhq_ll_1
     - 28 sg13g2_dlhq_1, 16 sg13g2_dllrq_1
     -
   * - latch outputs that the flow buffered
     - 28 of 44
     - 28 of 44
     -
   * - worst setup slack (ns)
     - 0.000
     - 0.000
     -
   * - worst setup slack to an output (ns)
     - 2.574
     - 2.706
     -
   * - worst hold slack (ns)
     - 0.516
     - 0.325
     -
   * - leakage (nW)
     - 95.5
     - 105.2
     - 0.908
   * - total power (uW)
     - 1098
     - 1402
     - 0.783

The worst setup slack is 0 in both, because the paths into the latches borrow time from the open phase; the slack to an output port is the setup figure that says how much room the block has. The cells that the flow adds are port buffers, clock-tree buffers and repair buffers; a latch output counts as buffered when a kit buffer loads its net.

The block leaks 9.2 % less than its twin. Its 44 latches leak 6.5 nW against the kit latches' 16.6 nW in OpenSTA's report (the sequential group), 0.39 of them, but the 553 kit logic cells and the clock-tree buffers leak about 89 nW in both, so the whole block gains little. The block's leakage is compared once with a second method: the sum of each cell's cell_leakage_power over the routed netlist's counts is 94.6 nW, 1.0 % below OpenSTA's 95.5 nW, which weighs each Liberty's state-dependent entries by its default state probabilities (routed-5 in tests/routed.test holds the two within 5 %, and routed-6 sums the netlist again).

The total power is not a like-for-like figure. OpenSTA gives the latches' sequential group 170 uW in the block and 505 uW in the twin, most of it the internal power of GATE, and it weighs each internal_power entry of an input pin by the probability of its ``when`` condition, an entry without one at 1. The kit's Liberty gives GATE one entry under ``!D * !Q`` and one with no condition, with the same values, so OpenSTA counts 1.25 times its per-edge energy. The library's Liberty gives GATE two entries, under ``!D&!Q`` and ``D&Q`` (a GATE edge with D unlike Q moves Q, and that energy is in the GATE to Q arc), so OpenSTA counts 0.5 times. Per edge the library's GATE energies are 4.4 fJ rising and 5.8 fJ falling at an input slew of 0.0186 ns against the kit's 8.3 and 14.8 fJ. The Liberty's GATE entries do not cover the states with D unlike Q, and that is left to the characteriser; until then the block's total power against the twin's is read with this weighting in mind.

CI time
-------

The block stage runs the flow with its own two threads whatever the machine has. The whole .ci/run of commit 15f7ee3 on a fresh clone took 1455 s on eight cores, of which the block stage took 421 s, and that of commit 093bfab held to two cores (``taskset -c 0,1``) took 2000 s, of which the block stage took 444 s, against the 60 minutes that the specification gives CI.
