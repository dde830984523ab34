The central block
=================

The central block is where the library meets a block team's flow. Its RTL, block/central/central.v, is written as a block team would write it, with no cell of the library named in it: the latches are inferred, and the library's latch map (views/flow/cells_latch.v) turns them into tidal_dlhq_ll_1 during synthesis. ``tclsh tidal.tcl block`` runs OpenROAD-flow-scripts from $FLOW_HOME for the ihp-sg13g2 platform with block/central/config.mk, in build/block/central, and ``make test`` runs it after ``char`` and before the central sign-off. The routed check of signoff/central.toml and, until the library block exists, of signoff/tidalclock.toml reads its final database and GDS.

The figures below are those of the CI run of commit 903141c on a fresh clone (build/block/central/report.txt, which ``tclsh tidal.tcl block`` writes), and for the twin those of ``make block-twin`` run in the same clone after that CI run (build/block/twin/report.txt). Power, leakage and slack are OpenSTA's, on the routed netlist with the flow's extracted parasitics at tt (the platform's typical Liberty at 1.2 V and 25 C, and views/lib/tidalclock_tt.lib at 1.2 V and 27 C), with the constraints of block/central/central.sdc and OpenSTA's default activities, since no activity is set.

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
   * - clk, en, rst_n, q[3:0]
     - a 4-bit counter of four flip-flops with reset, clocked by clk through one OPENROAD_CLKGATE instance while en is high, which the library's clock-gate map (views/flow/cells_clkgate.v) turns into tidal_icg_ll_2

The latches open while clk is low become tidal_dlhq_ll_1 behind a kit sg13g2_inv_1, since the library's latch for that phase, tidal_dllq_ll_1, is not drawn yet. The other central cells join the block with their own issues: tidal_ckmux2_4 on clk_a, clk_b and clk_sel, and tidal_erff_2 on pc. clk and load are clocks of 5 ns, asynchronous to each other, with inputs and outputs constrained at 1 ns against their clock, en, rst_n and q against clk.

The configuration fixes the flow's thread count at 2 (NUM_CORES), so that every machine runs the same flow, and names the kit's fill cells only. Synthesis gave 617 cells (44 tidal_dlhq_ll_1, one tidal_icg_ll_2, four sg13g2_dfrbpq_1 and 568 other kit cells, of which 16 are the inverters of the low-phase latches). The floorplan asks for 35 % utilisation at aspect ratio 1: the die is 181.2 um square (32826 um2) and the core 20960 um2. After placement, clock-tree synthesis and repair the block holds 723 cells of 8466 um2, 40 % of the core. Detailed routing ended with 0 violations, and the sign-off's routed check passed with 5013 devices matched in LVS and no KLayout DRC marker.

.. image:: block.png
   :alt: the routed central block

The picture is the flow's own, final_routing.webp.png of the finish step, made smaller by ``make block-picture``.

The flow's time
---------------

``tclsh tidal.tcl block`` prints each step's time. In the CI run of commit 903141c on eight cores: synth 13 s, floorplan 12 s, place 18 s, cts 9 s, route 371 s and finish 15 s, 438 s in all (441 s for the stage with the block test). About half of the route step is pin access, which the flow runs twice, once for global and once for detailed routing (85 s and 92 s in that run).

Beside the twin
---------------

The twin, block/central/twin.mk, is the same RTL and constraints with the platform's own maps, which give sg13g2_dlhq_1 for the high-phase latches and sg13g2_dllrq_1 (its reset tied high) for the low-phase ones, and with OPENROAD_CLKGATE defined through VERILOG_DEFINES so that the clock gate is sg13g2_lgcp_1. ``make block-twin`` fails unless the twin holds as many kit latches and clock gates as the block holds of the library's; it held 44 latches and one clock gate against 44 and one, each gate with the four flip-flops behind it. The block's 16 gate inverters stand against the twin's 16 sg13g2_tiehi cells on RESET_B. The twin's flow took 455 s (route 391 s) in that clone after the CI run, with the machine otherwise idle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Block
     - Twin
     - Block / twin
   * - die area (um2)
     - 32826
     - 31853
     - 1.031
   * - cell area after the flow (um2)
     - 8466
     - 8161
     - 1.037
   * - cells
     - 723
     - 704
     -
   * - latches
     - 44 tidal_dlhq_ll_1
     - 28 sg13g2_dlhq_1, 16 sg13g2_dllrq_1
     -
   * - clock gates
     - 1 tidal_icg_ll_2
     - 1 sg13g2_lgcp_1
     -
   * - latch outputs that the flow buffered
     - 30 of 44
     - 29 of 44
     -
   * - worst setup slack (ns)
     - 0.000
     - 0.000
     -
   * - worst setup slack to an output (ns)
     - 2.574
     - 2.707
     -
   * - worst hold slack (ns)
     - 0.284
     - 0.289
     -
   * - leakage (nW)
     - 105.1
     - 113.2
     - 0.928
   * - total power (uW)
     - 1229
     - 1524
     - 0.806

The worst setup slack is 0 in both, because the paths into the latches borrow time from the open phase; the slack to an output port is the setup figure that says how much room the block has. The cells that the flow adds are port buffers, clock-tree buffers and repair buffers; a latch output counts as buffered when a kit buffer loads its net.

The block leaks 7.2 % less than its twin. Its 44 latches and the four flip-flops leak 8.3 nW against 18.5 nW in the twin in OpenSTA's report (the sequential group), 0.45 of them, but the kit logic cells and the clock-tree buffers, with the clock gate among them, leak 96.8 nW in the block and 94.7 nW in the twin, so the whole block gains little. The block's leakage is compared once with a second method: the sum of each cell's cell_leakage_power over the routed netlist's counts is 104.2 nW, 0.9 % below OpenSTA's 105.1 nW, which weighs each Liberty's state-dependent entries by its default state probabilities (routed-5 in tests/routed.test holds the two within 5 %, and routed-6 sums the netlist again).

The total power is not a like-for-like figure. OpenSTA gives the sequential group 188 uW in the block and 521 uW in the twin, most of it the internal power of the latches' GATE, and it weighs each internal_power entry of an input pin by the probability of its ``when`` condition, an entry without one at 1. The kit's Liberty gives GATE one entry under ``!D * !Q`` and one with no condition, with the same values, so OpenSTA counts 1.25 times its per-edge energy. The library's Liberty gives the latch's GATE two entries, under ``!D&!Q`` and ``D&Q`` (a GATE edge with D unlike Q moves Q, and that energy is in the GATE to Q arc), so OpenSTA counts 0.5 times. Per edge the library's GATE energies are 4.4 fJ rising and 5.8 fJ falling at an input slew of 0.0186 ns against the kit's 8.3 and 14.8 fJ. The latch's GATE entries do not cover the states with D unlike Q, and that is left to the characteriser; until then the block's total power against the twin's is read with this weighting in mind. The clock gate's entries are chosen so that every edge is counted once: CLK's own power under ``!E``, E's under ``!CLK`` and ``CLK`` (doc/characterisation.rst, section Clock gate).

CI time
-------

The block stage runs the flow with its own two threads whatever the machine has. The whole .ci/run of commit 903141c on a fresh clone took 1767 s on eight cores, of which the block stage took 441 s. That of commit 093bfab, before the clock gate, held to two cores (``taskset -c 0,1``) took 2000 s, of which the block stage took 444 s, against the 60 minutes that the specification gives CI.
