Characterisation
================

``tclsh tidal.tcl char -corner tt,ss CELL`` gives each cell its Liberty and Verilog timing from the netlist that ``signoff extract`` writes, which is the netlist that the sign-off simulates again. One ngspice session runs for each cell and corner, in build/char/CELL/CORNER, with one thread. The sessions of a cell's two corners run side by side, and as many sessions run at once as the machine has cores.

The deck loads the kit's model sections for the corner (cornerMOSlv.lib mos_tt or mos_ss, the typical resistor and capacitor sections and the diode section of the corner), sets ``.temp`` and ``.param vdd`` from the locked limits file, and instantiates the cell with a source on each input and a capacitor on the output. ``char`` drives the session through a pipe. For each transient it sets the load with ``alterparam`` and ``reset``, replaces the input waveforms with ``alter``, runs ``tran`` and the ``meas`` statements, and has ngspice print one line for the point. The whole exchange is kept in session.log beside the deck, and the commands alone in commands.txt, so that ``ngspice -p DECK < commands.txt`` replays the run.

The reader takes a point only when its line is there once and every expected value on it is a number. A missing line, a non-numeric value, an extra value, a session that ends early, or a solver error stops ``char`` with the point named. Nothing is written to build/lib or build/verilog unless every cell and corner finished.

Thresholds and waveforms
------------------------

The thresholds are the kit's: delay at 50 % of the swing, slew from 20 % to 80 %, and slew_derate_from_library 1.0. Inputs are straight ramps whose 20 % to 80 % time is the table's slew, so a ramp lasts slew / 0.6. Overlapping ramps on one input are added and clipped to the rails, so that a pulse narrower than its ramps is a triangle.

Tables
------

.. list-table::
   :header-rows: 1

   * - Liberty item
     - Points
     - Method
   * - delay and slew
     - 7 input slews (0.0186 to 2.5074 ns) by 7 loads (0.001 to 0.3 pF)
     - one transient for each point, which makes every arc's rising and falling output
   * - internal power
     - the same points, and the 7 slews for an input's own power
     - energy from VDD over each event's window, less the standing current, and less the load's CV2 on a rising output, with D's own power while GATE is low from transients of its own, below
   * - pin capacitance
     - slew 0.0966 ns, load 0.001 pF
     - charge over swing, rising and falling apart, the mean over the events of the table transient
   * - setup and hold
     - 4 data slews by 4 clock slews (0.0186, 0.51636, 1.263 and 2.5074 ns, the kit's constraint index), load 0.001 pF
     - a search per kind of cell, below
   * - min_pulse_width
     - the fastest and slowest slew, load 0.001 pF
     - a search per kind of cell, below, and never less than the ramp of the slew
   * - leakage_power
     - every stored state and input vector, at the corner's temperature
     - a DC operating point, below, and cell_leakage_power the mean of the states
   * - max_capacitance
     - derived from the slew tables
     - the largest load at which no output slew passes the last slew of the index, at most the recipe's value, and the least of the corners in every Liberty file

Each event of a table transient must have settled to within 0.5 % of the swing before the next one. The recipe's settle time (a fixed time and a time per pF of load) sets the gaps, and a point that does not settle stops ``char``.

D's power while GATE is low is measured in one transient for each slew and edge, at the first load. Each starts from the DC operating point of the open latch with D at its old level; GATE then falls, and D moves one gap later. The nets inside the input stage float once GATE is low, so in the table transient they keep what the earlier events left, and the operating point sets them instead. At ngspice's default step each edge's charge was off by 0.2 to 0.3 fJ, so these transients take steps of at most 1/50 of the input ramp. Q must still be within 0.5 % of the stored level at the end.

At the first slew the rise plus fall of D with GATE low is 4.796 fJ at tt and 3.888 fJ at ss, where the sign-off's arcs check simulates 4.785 fJ and 3.881 fJ (the CI run of 36871f5). Most of it is the D inverter's own switching. The first latch, whose D drove the input stage directly, had an entry of 0.279 fJ at tt against the arcs check's 0.2797 fJ, where the D edges of the table transient had given 0.1221 fJ, because each edge of D coupled about 3 fJ into VDD and the opposite edge took it back. tests/sim_char.test holds char's transients and the committed entries at tt and ss to within 5 % of a run from the same operating point in steps of 1/200 of the ramp, whose charge is summed over every step.

Leakage
-------

Each state is solved as a DC operating point, because the middle node of an off stack charges through picoamperes and needs microseconds to settle. A transient read after 100 ns gives about four times the settled leakage. Every state is a copy of the cell with its own supply and input sources, the inputs at the rails, and the storage nets set by ``.nodeset`` on the net names that ``signoff extract`` keeps (the recipe's leakage nodes). All copies are solved in one operating point with gmin 1e-15 S and abstol 1e-16 A, well below the currents measured, in a run of its own in build/char/CELL/CORNER/leakage. The leakage of a state is the power drawn from VDD and from every input source. A copy whose output is more than 10 % of the swing from the state's level has lost its state, and stops ``char``.

``tclsh tidal.tcl leak -check LIB`` reruns each entry of a Liberty file in an ngspice run of its own, at the file's nom_voltage and nom_temperature, and fails when any entry is more than 10 % from its rerun. The sign-off runs it as the bench leakcheck on the extracted netlist and header that it supplies, where it prints worst_error_pct for the row leakage_recheck. tests/sim_leak.test holds one state of tidal_dlhq_ll_1 and of sg13g2_dlhq_1 to a transient run to 1 ms with Gear integration (the trapezoidal rule rings by microamperes once the steps grow long): the current moves by less than 1 % from 100 us to 1 ms, and the operating point is within 2 % of it.

Searches
--------

A latch works in a setup case when Q ends at the value that D had before GATE fell, its D to Q delay is at most 10 % over its settled value, and Q, once within 10 % of its new level, never falls back by more than 10 % of the swing. It works in a hold case when Q ends at the stored value and never moves more than 10 % of the swing away from it. A GATE pulse works when Q ends at the new value with a GATE to Q delay at most 10 % over that of a long pulse.

One transient holds four cycles, one for each search (setup and hold, D rising and falling), so the four searches of a table point step together. A wide GATE pulse after each pulse cycle, and the reopening GATE after each constraint cycle, pass D again, so that a case that failed leaves the next cycle its starting state. The first transient of each point puts every case far from its limit and gives the settled delays. Each search starts from the result of the neighbouring table point, in snake order over the table, doubles its step until the result changes, and then halves the bracket until it is at most 0.2 ps or 5 % of the value, whichever is larger. The value written is the passing end of the bracket.

Clock gate
----------

The clock gate's latch is transparent while CLK is low and closes on rising CLK, and its tables and searches run on the latch's machinery with the clock's levels turned over. The table transient gives the CLK to GCLK arc with E high, CLK's own power with E low (when "!E") and E's own power with CLK low (when "!CLK"). E's power with CLK high (when "CLK") comes from transients of its own, started from the open latch and stepped as finely as those of D with GATE low. OpenSTA weighs each internal power entry by the probability of its when, so every CLK edge is counted once, on the GCLK arc when it moves GCLK and under !E when it does not, and every E edge once, under !CLK or CLK.

A case works when GCLK gives the full pulse or none. A full pulse ends the CLK-high phase within 10 % of VDD, has a CLK to GCLK delay at most 10 % over the settled one, and once within 5 % of VDD never falls back past 10 % before CLK falls. The fall back is watched from the 5 % crossing, because at the 10 % crossing itself a sag of a millivolt, solver noise on a slow edge, would fail a clean pulse. No pulse means that GCLK's highest point over the cycle stays within 10 % of the swing above VSS. Setup with E rising and hold with E falling must give the full pulse, and setup with E falling and hold with E rising none. The four cases share one transient a round, as the latch's do, and give setup_rising and hold_rising of E.

Both pulse widths go on CLK. Its rise_constraint is the shortest CLK high pulse after which GCLK, with E high, reaches 90 % of the swing, with its rise and its fall each at most 10 % later than those of a long pulse. Its fall_constraint is the shortest CLK low pulse after which the next rising CLK gives the full pulse for an E that rose while CLK was high, and none for one that fell. The six cases, three at each pulse slew, share one transient a round, and a wide CLK low phase after each case lets the latch take E again. The sign-off's arcs check does not simulate the CLK high width, since no state is stored by it, so tests/sim_clock_gate.test stands in, requiring at tt and 25 C with E high that CLK high pulses of the Liberty's width and of 5 % more at the fastest pulse slew pass this criterion and one at 0.7 of the width fail it.

The criterion is full_pulse and no_pulse in the namespace tidal::char::clock_gate, with case_measures and case_works for one case and constraint_measures and verdicts for the four of a table point. tests/clockgate.test holds them to planted waveforms played through ngspice, and tests/sim_clock_gate.test holds the hold of a falling E at the fastest slews to a sweep of E in 2 ps steps. The middle nets of the latch's stacks float while CLK is high and keep, for microseconds, what the last change of the latch left on them, so a constraint depends on the cycle before it. The sweep therefore runs the cycle that precedes the case in char's sequence.

Hold bench
----------

``tclsh tidal.tcl hold CELL`` compares the hold of a latch or a clock gate with that of its nearest kit cell (sg13g2_dlhq_1 for tidal_dlhq_ll_1) on the extracted netlists. There are eight cases, the four pairs of the first and last constraint slew (0.0186 and 2.5074 ns) for a rising and for a falling D. A case is named by its D edge and the index of each slew, 1 for the first and 2 for the last, so rise_d1_g2 is a rising D of 0.0186 ns against a GATE edge of 2.5074 ns. One deck holds a copy of each cell for every case. The two copies of a case share one GATE source, each copy has a D source of its own, and Q carries the recipe's first load. The bench connects the cells by their pins and the port order of their ``.subckt`` lines alone, never by inner nets.

The criterion and the search are the characteriser's. A case works when Q ends at the level that D had before GATE fell and never moves more than 10 % of the swing away from it. The hold is the least time from the 50 % point of the falling GATE edge to that of the D edge at which the case works, positive when D changes after GATE. GATE falls at the same time in every copy, late enough that every ramp starts after 0.1 ns, and the transient stops the recipe's settle time after the last edge. In the first transient every D edge is as far after GATE as the characteriser puts it (2 ns plus both ramps), and every case must work there. The 16 searches then start at the recipe's guess and step together, one transient a round, each to the passing end of a bracket of at most 0.2 ps or 5 % of the value. A search that leaves that far window on either side, or is still open after the recipe's most_steps rounds, stops the command with the search named, and no figure is printed.

A clock gate is compared the same way, E against the rising CLK edge (sg13g2_lgcp_1 for tidal_icg_ll_2), and its cases keep the names, with d for the E slew and g for the CLK slew. The kit cell's enable pin is GATE, which the recipe's leakage kit_pins names, so the bench drives it from the copy's E source. CLK rises once in each case and stays high until the transient ends, so a late E cannot hide behind a falling CLK. With E falling after CLK, a case works when GCLK gives the whole pulse: it ends within 10 % of the swing of VDD, its CLK to GCLK rise delay is at most 10 % over its delay in the first transient, and once within 5 % of VDD it never falls back past 10 %, as char judges it. With E rising after CLK, a case works when GCLK gives no pulse, its highest point staying within 10 % of the swing of VSS.

The excess of a case is the cell's hold less the kit cell's, and hold_excess_ns is the largest excess of the eight cases. It is the plain largest difference, so it is negative when the cell's hold is earlier than the kit cell's in every case. The sign-off runs the bench as hold_dlhq_ll_1 and hold_icg_ll_2 on the netlist and header that it supplies, at the header's temperature and supply, and reads hold_excess_ns and, for each case, hold_CASE_ns and kit_hold_CASE_ns.

tests/sim_hold.test checks the bench by a second method at tt and 27 C. For the case of D 0.0186 ns against GATE 2.5074 ns, with both D edges, one transient holds copies of both latches with the D edge moved in 5 ps steps around the bench's holds, judged by the same criterion in a deck and reader of the test's own. Each latch's hold from the sweep, and the difference of the two, must agree with the bench within a step and the bench's bracket. tests/sim_hold_icg.test does the same for the clock gates at E 0.0186 ns against CLK 2.5074 ns. Its transient writes out every GCLK waveform, which the test judges in Tcl, and a copy of each clock gate with E falling far after CLK gives the settled delay.

Budget
------

The cost is counted in transients. A recipe's budget is its table points, two transients at each slew for D with GATE low (E with CLK high) and, for each constraint point and the pulse search, one reference transient and the recipe's most_steps. It must stay at most 400 for each cell and corner, which a unit test holds, and ``char`` stops when a run takes more than its recipe allows.

The run of ``tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1`` that made the committed Liberty, at commit a8a664c, took 229 transients in 282 s at tt and 235 transients in 268 s at ss, against a budget of 352. The run of ``tclsh tidal.tcl char -corner tt,ss tidal_icg_ll_2`` that made its committed Liberty, at commit 1afba54, took 208 transients in 189 s at tt and 226 in 215 s at ss, against a budget of 352.

The hold bench takes one reference transient and at most the recipe's most_steps rounds, 17 transients for tidal_dlhq_ll_1. Each of its transients simulates 16 latches. In ``signoff sim signoff/central.toml hold_dlhq_ll_1 -j 2`` on the first latch, at tt and ss and at 27 C and 125 C with two runs side by side, a run took 12 to 14 transients in 136 to 171 s. In the central sign-off of the CI run of 36871f5 on the redesigned latch a run took 13 or 14 transients in 338 to 393 s, with the other benches and checks sharing the cores. The clock gate's recipe allows the same 17. On the schematic netlist of the clock gate's first sizing, with ``tclsh tidal.tcl hold`` at tt and ss and at 27 C and 125 C and two runs side by side, a run took 13 or 14 transients in 131 to 134 s. In the central sign-off of the CI run of 903141c on the extracted clock gate a run of hold_icg_ll_2 took 12 or 13 transients in 106 to 131 s.

Recipe
------

cells/CELL/CELL.char.tcl is a list of keys and values. Lines that start with # are comments.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - kind
     - latch or clock_gate (the kinds of the later cells are added with them)
   * - pins, storage, clock, data, output
     - the pins in port order with their direction, the Liberty storage group, and the roles of the pins
   * - arcs
     - the delay arcs with their timing_type and timing_sense
   * - slews, loads, constraint_slews, pulse_slews
     - the table indices, in ns and pF
   * - max_capacitance
     - the most the output may be given
   * - settle
     - base_ns and per_pf_ns, the time an event is given to settle
   * - search
     - resolution_ps, fraction, first_step_ps, most_steps, pushout, glitch, guess_ps
   * - leakage
     - nodes, the nets of the extracted cell that have a level in every state and the level each takes (a pin or its complement, such as !Q or GATE), and kit_nodes, the same for the nearest kit cell. The storage nets alone leave the operating point to gmin stepping, which drops every nodeset

Views
-----

build/lib/tidalclock_tt.lib and tidalclock_ss.lib are whole libraries, with the area taken from the LEF in build/lef. build/verilog/CELL.v is a behavioural model with a specify block. Its delays are the typical corner's table entries at input slew 0.174 ns and the second load, its ``$setuphold`` values the larger of the rise and fall constraint interpolated at 0.174 ns on both axes, and its ``$width`` the pulse width interpolated at 0.174 ns. Every one of these files says on its first line which command wrote it, and ``tclsh tidal.tcl views`` copies them into views/ for a commit.
