Design review
=============

Three reviewers worked through the architecture before any cell was drawn and found nine failing cases, rows 1 to 9, each fixed in the design. The sizing of tidal_dlhq_ll_1 departs from the cell-circuit rule of a stacked nMOS and a long pMOS in every static inverter, so it was given to one more reviewer, who saw only the requirements and the sizing plan. Rows 10 to 18 are that reviewer's cases. The table keeps every row with the test or run that covers it, or says that the part it concerns is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A flip-flop whose transmission gates follow D directly is a latch while PC is high. D falling 0.5 ns after the PC peak at 200 MHz connects X_B to PC and flips the NOR latch, or strands X high and blocks the next capture, so the function check fails on the clean cell.
     - high
     - A select latch on VDD, transparent only while X and X_B are both low, drives the transmission gates, and each buffer node has an nMOS to VSS while its gate is off.
     - Not built yet: tidal_erff_2 and its tests (D toggled with PC held high, D moved 0.5 ns after the peak, the erclock sweep of the D edge) are on signoff/pending.
   * - 2
     - With the kit's xschemrc, xschem writes the netlist to $PWD/simulations and comments out the top cell's ``.subckt`` line, so LVS and extraction find no cell.
     - high
     - ``build`` netlists with ``top_is_subckt`` set, into build/cdl, and fails unless the netlist holds ``.subckt CELL`` with the symbol's port order. Both settings go in one ``--tcl`` option, because xschem keeps only the last one given.
     - tests/netlist.test (the real xschem run, and the commented, reordered and truncated netlists in tests/cases); every ``tclsh tidal.tcl build``.
   * - 3
     - Follow-pin rails drawn for tidal_dh rows as if they were single rows put VDD where the double-height cells and the rows have VSS.
     - high
     - The follow-pin rails come from the CoreSite rows alone.
     - Not built yet. The central block is built and routed (doc/block.rst), but it has no tidal_dh row until tidal_erff_2 is drawn, so its rail test is on signoff/pending as library:block:metal1_rails.
   * - 4
     - A constraint searched for by a 10 % growth of clock-to-output delay has no output edge when a latch closes, misses a shortened clock gate pulse, and a coarse bracket near zero still works 30 % short of the value.
     - high
     - A criterion for each kind of cell (stored value and glitch for latches, full or no pulse for clock gates, pushout for the flip-flop), a search seeded from the neighbouring point, and a bracket of at most 0.2 ps or 5 % of the value.
     - tests/char.test (planted glitches of 9.5 and 10.5 % and pushouts of 9.5 and 10.5 % through ngspice with the library's own measurements, the search's bracket just past and at its limit); the arcs check of ``signoff run signoff/central.toml`` at tt and ss, which simulated each setup, hold and pulse width table of tidal_dlhq_ll_1 at one grid point and found the cell working just past the stated value and disturbed 30 % short of it. The clock gate's criterion (full pulse or none) is held to planted waveforms in tests/clockgate.test (a shortened pulse, glitches of 9.5 and 10.5 %, pushouts of 9 and 11 %, and a sag of a hundredth of the swing just past 90 %, which passes), and its hold of a falling E at the fastest slews to a sweep of E in 2 ps steps in tests/sim_clock_gate.test. The arcs check of the CI run of 903141c simulated each setup, hold and pulse width table of tidal_icg_ll_2 except its CLK high width, which no input sequence of the sign-off shows, and for which tests/sim_clock_gate.test stands in. The flip-flop's criterion comes with its cell.
   * - 5
     - Leakage read 100 ns after a write sequence is the single-device value, about four times too high, because the middle node of an off stack settles over microseconds.
     - high
     - Leakage is solved as a DC operating point with the state set by ``.nodeset``, gmin 1e-15 S and abstol 1e-16 A, and one state of each cell is also run as a long transient.
     - tests/sim_leak.test, sim-leak-1 to sim-leak-4: a hold state with both inputs low at tt and 27 C and a transparent state with both inputs high at ss and 27 C, of tidal_dlhq_ll_1 and of sg13g2_dlhq_1, written by the inputs and held to 10 ms with Gear integration. The current moves by less than 1 % from 1 ms to 10 ms, and the operating point is within 2 % of it. The leakcheck bench holds leakage_recheck (0.028 % at tt and 0.007 % at ss in the CI run of 36871f5), and it catches leakage_halved.
   * - 6
     - The characterisation of the whole library on two cores exceeded the hour given to CI, and the central cells were judged only at the end.
     - high
     - CI signs off the central configuration first and stops on a failure, then the whole library. Characterisation is budgeted in transients per cell and corner.
     - ``make test`` runs signoff/central.toml before signoff/tidalclock.toml and prints each stage's time. ``char`` prints the transients and seconds of each cell and corner, and tests/char.test fails when a recipe's budget passes 400 transients (tidal_dlhq_ll_1: at most 352, 229 at tt and 235 at ss in the run that made the committed Liberty at commit a8a664c).
   * - 7
     - sg13g2_lgcp_1 leaks most with CLK, GATE and GCLK high, where the output nMOS and the NAND2's CLK pMOS are off. A clock gate treated for standby alone misses the leakage limit.
     - medium
     - Every cell is sized against its worst state. The clock gate's output nMOS is a stack of two at twice the width.
     - For tidal_dlhq_ll_1, compare_dlhq_ll_1 sets the cell's worst state against the kit latch's: 0.417, 0.434, 0.440 and 0.461 at tt 27 C, tt 125 C, ss 27 C and ss 125 C in the CI run of 36871f5 (doc/datasheet.rst). For tidal_icg_ll_2, compare_icg_ll_2 gives 0.413, 0.411, 0.397 and 0.410 at the same points in the CI run of 903141c. The output nMOS is single at 0.60 um: the sizing study (doc/leakage_study.rst, section tidal_icg_ll_2) found a stack of two at twice the width at 0.583 at ss and 27 C, past the limit, and no gain at 125 C, where the cell is worst with GCLK low and its output pMOS off.
   * - 8
     - The planted faults patch scripts and schematics, but sign-off judges build/gds and build/cdl, which nothing rebuilt in the copy. stack_min_length had no target, since the latch's long pMOS were single.
     - medium
     - Each fault entry carries ``build = "tclsh tidal.tcl build CELL"``. The clocked inverters' pMOS stacks are drawn at L = 0.3 um, and the fault shortens one of them.
     - The faults check of signoff/central.toml and signoff/tidalclock.toml: stack_min_length is caught by lvs of tidal_dlhq_ll_1, and icg_clk_e_swap, which swaps CLK and E in the schematic and the layout alike, by logic of tidal_icg_ll_2 (CI run of 903141c).
   * - 9
     - The stretch area of tidal_ckmux2_8 against sg13g2_mux2_2 alone leaves too little room for a drive-8 output stage.
     - low
     - The drive-8 cells are compared with the kit's pair (sg13g2_mux2_2 or sg13g2_lgcp_1 with sg13g2_buf_8).
     - Not built yet: the drive-8 cells and their rows are on signoff/pending.
   * - 10
     - The output pMOS of tidal_dlhq_ll_1 is off in the cell's binding state (ss, 27 C, GATE high, D low) and is single at L = 0.13 um, where the device rules ask for a stack at twice the width.
     - high
     - Kept single and short, and widened to 0.95 um (nMOS 0.55 um) for the delay limit and the slew index. Since the redesign the output inverter is driven by the forward inverter, not by the storage net, so its gate area no longer loads the input stage. A stacked output stage was not tried in the sizing study (doc/leakage_study.rst, section tidal_dlhq_ll_1).
     - compare_dlhq_ll_1 in the CI run of 36871f5: leak_ratio is at most 0.461 and delay_ratio at most 1.86 at the four points, with D to Q rise at the lightest load the worst arc, so both locked limits are met.
   * - 11
     - The GATE to gb pMOS drives no arc to Q, since the falling GATE edge only closes the latch, so the clock-path reason for L = 0.13 um does not hold for it.
     - high
     - Drawn at L = 0.30 um.
     - lvs of tidal_dlhq_ll_1 in ``signoff run signoff/central.toml`` holds the layout to the schematic's 0.15 x 0.30 um.
   * - 12
     - The gb to g pMOS is off in the opaque states, which are the worst at 125 C, and only L = 0.30 um was tried against L = 0.13 um, not a stack at twice the width.
     - medium
     - The GATE buffer's devices are single and short under the rule for clock-path devices, now with 0.40 um pMOS for the hold. The sizing study tried stacked nMOS in the buffer (candidates long_input and short_input), which cost gate current in every state with the stack on. A stacked gb to g pMOS was not tried.
     - The sizing study in doc/leakage_study.rst, section tidal_dlhq_ll_1 (``make study``), and the per-state table of ``leak`` in doc/tidal_dlhq_ll_1.rst, section Leakage: the states with GATE low, where the gb to g pMOS is off, are the worst at 125 C (D&!GATE&!Q, 0.434 at tt and 0.461 at ss of the kit's worst state).
   * - 13
     - The output pull-up is a third of the kit latch's. Estimated from the kit's Liberty slope, the GATE to Q rise ratio passes 2.0 above about 30 fF at ss, and Q's slew reaches the largest Liberty slew at about 0.14 pF.
     - medium
     - The compare bench states its load and slew, and the Liberty's max_capacitance is set from the slew limit, not copied from the kit.
     - ``char`` sets max_capacitance from the slew tables; char-maxcap-1 to char-maxcap-5 in tests/char.test. With the 0.95 um pull-up Q's slew stays inside the index up to 0.3 pF at tt and ss, so both Liberty files carry 0.3 pF, as the kit's do (views/lib at commit a8a664c). compare_dlhq_ll_1 measures a GATE to Q rise ratio of 1.24 at 0.3 pF and 0.0186 ns at tt and 27 C in the CI run of 36871f5.
   * - 14
     - The plan's breakdown of the binding state named the output nMOS's gate current as off current and left out the GATE to gb pMOS, which is off there.
     - medium
     - The cell notes quote no breakdown. ``leak`` prints the totals of every state.
     - ``leak`` prints the total of every state (doc/tidal_dlhq_ll_1.rst, section Leakage).
   * - 15
     - The plan said that the states with Q high are not near the worst, with no numbers. At ss and 125 C the worst state of the cell has Q high, with the output nMOS off.
     - low
     - The cell notes name the binding point (ss, 27 C), where the Q-high states are well below the worst, and state that the output nMOS is off in the worst state at ss and 125 C.
     - ``tclsh tidal.tcl leak -temp 27,125 tidal_dlhq_ll_1`` at commit c82ce51: at ss and 125 C the worst state is D&GATE&Q (418 pW), with Q high. At ss and 27 C the Q-high states draw 4.2 to 8.5 pW against 13.34 pW in the worst state.
   * - 16
     - In a clocked inverter whose clock device is on, the data device is off alone, so the stack does not cut that path.
     - low
     - Accepted, since the clocked inverters are two-device stacks by design, and recorded in the cell notes.
     - The per-state table of ``leak`` in doc/tidal_dlhq_ll_1.rst, section Leakage.
   * - 17
     - The wiring capacitance in the sizing study was an estimate, and the worst delay ratio left a margin of about 0.2 under the limit.
     - low
     - The widths of the input clocked inverter stay parameters of the layout script, so they can follow the bench.
     - The sizing study of the redesign ran on schematic netlists, without wiring. For the chosen sizes it gave a delay ratio of at most 1.67, and compare_dlhq_ll_1 on the extracted netlist gives at most 1.86 in the CI run of 36871f5, so the wiring took about 0.2 of the margin and the limit of 2.0 holds. The sizes stay parameters of the layout script.
   * - 18
     - A DC operating point of a bistable cell lands in either stored state unless it is forced, in this cell and in the kit latch alike.
     - low
     - ``.nodeset`` on the storage nets of both cells, as the leakage method requires, and a check of Q in each state.
     - The nodesets of ``leak``, of ``char``'s leakage and of compare_dlhq_ll_1, each of which fails when a copy's Q leaves its level (leak-23 in tests/leak.test, compare-14 in tests/sim_compare.test). compare-22 holds the bench's states to those of ``leak`` within 1 %.

Review of the characteriser
---------------------------

The characteriser departs from the architecture in how it drives ngspice (through a pipe, since each search chooses its next transient from the last result), so its plan was given with the requirements alone to one more reviewer, who ran the kit latch in ngspice where a case needed numbers. Rows 19 to 28 are that reviewer's cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Setup and hold bend with slew, and a timing tool draws a straight line between index points. With constraint slews of 0.0186, 0.3294 and 2.5074 ns, the kit latch's setup for a rising D read 25 ps low at 1.263 ns, and 45 ps low at ss.
     - high
     - The constraint tables take the kit's index of 0.0186, 0.51636, 1.263 and 2.5074 ns, 4 by 4. The recipe's budget is 338 transients, within 400.
     - The recipe of tidal_dlhq_ll_1; char-budget-1 in tests/char.test; the arcs check at tt and ss.
   * - 20
     - The value written is the passing end of the bracket, and the boundary moves by about 1 ps with the time step, so a figure found with a coarse step can fail at a finer one.
     - medium
     - Not changed. The transient options are the sign-off's own (reltol 1e-3, trtol 0.15, chgtol 1e-16), and the sign-off tests each constraint at least 2 ps and 5 % beyond the stated value.
     - The arcs check at tt and ss.
   * - 21
     - A constraint under about 0.67 ps lies within the 0.2 ps bracket of the point 30 % short of it, where the cell may still work.
     - low
     - Not changed. The sign-off's disturbed point lies at least 2 ps and a tenth of the cell's delay short of the value, beyond the bracket.
     - The arcs check at tt and ss.
   * - 22
     - At the slowest pulse slew the search ends at a pulse narrower than its own ramps, which never reaches the rail, so the figure depends on the cell's switching threshold and on how ramps overlap.
     - medium
     - No pulse width is written shorter than the ramp of its slew (slew / 0.6, 4.18 ns at 2.5074 ns).
     - char-pulses-3 in tests/char.test.
   * - 23
     - The deck in build/char holds no loop, so it cannot reproduce a figure on its own, and nothing bounds a transient that stops making progress.
     - medium
     - Every command sent to ngspice is kept in commands.txt beside the deck, so ``ngspice -p DECK < commands.txt`` replays the run. A transient that never ends is not bounded by ``char``, whose limits are counts, and fails when the CI run's time ends.
     - Not tested. The replay file is written by every run.
   * - 24
     - The setup criterion did not apply the glitch limit, so a Q that crosses in time and then falls back by 10.5 % of the swing passed.
     - low
     - A setup case also fails when Q, once within 10 % of its new level, falls back by more than 10 % of the swing.
     - char-planted-8 and char-planted-9 in tests/char.test.
   * - 25
     - The settle check accepted a 2 % residual, which shortens the next delay by up to 2.6 % and uses half of the sign-off's tolerance.
     - low
     - Each event must settle to within 0.5 % of the swing. The storage node itself is not checked, only Q.
     - Every table point of ``char``; the recipe's settle time grew to 2 ns and 80 ns per pF to meet it at ss.
   * - 26
     - max_capacitance set for each corner on its own lets the typical corner allow loads that the slow corner refuses.
     - low
     - Each output carries the least max_capacitance of the corners in every Liberty file.
     - The committed Liberty files.
   * - 27
     - The architecture asks for short windows around each edge and secant steps on the pushout. The table transients are long runs of thirteen events, and the searches halve alone.
     - low
     - Open. The budget is held by count. The run that made the committed Liberty took 253 s at tt and 256 s at ss, one core each.
     - The transient counts that ``char`` prints.
   * - 28
     - After a transient that ngspice aborted, a later measurement can still print a number, and a PWL with times out of order draws only a warning.
     - low
     - Any solver error in a point's exchange stops ``char`` with the point named, including aborted runs, a timestep too small, PWL times that do not increase, an unloaded circuit and a missing node or source. PWL times are rounded to 1 fs before duplicates are dropped.
     - char-session-1 to char-session-7 in tests/char.test.

Second review of the plan and review of its changes
---------------------------------------------------

The architecture's own review (Design review of the architecture, sections Second review, Review of the second turn's changes and Found by simulation before drawing) found nine more cases after the first. Rows 29 to 37 carry them in this library's words, with what covers each here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A Liberty with setup and hold of D alone has no check between RESET_B and the closing GATE edge of tidal_dlhrq_ll_1, and flags no clock pulse too short for a slow low-leakage cell.
     - high
     - Recovery and removal of RESET_B against the closing GATE edge, and min_pulse_width for GATE, GATE_N, CLK (high and low), PC (high and low) and RESET_B, each found by its cell kind's criterion and counted in the 400-transient budget.
     - The GATE pulse width of tidal_dlhq_ll_1 is in its Liberty at tt and ss (char-pulses-1 to char-pulses-3 in tests/char.test) and is simulated again by the arcs check of ``signoff run signoff/central.toml``. The CLK high and CLK low widths of tidal_icg_ll_2 are in its Liberty on CLK; the arcs check simulates the low one, and tests/sim_clock_gate.test stands in for the high one. Not built yet for the other pins: the pending rows of tidal_dlhrq_ll_1, tidal_dllq_ll_1 and tidal_erff_2 state the widths and the recovery and removal that each must carry.
   * - 30
     - The select latch of tidal_erff_2 swings its NOR on VDD in every PC cycle, and that energy is never recovered, so the cell can use more than it saves while the energy row against PC alone passes.
     - medium
     - erclock also reports the VDD energy and the ratio of the cell's PC and VDD energy to the clock and VDD energy of sg13g2_dfrbpq_1 at the same frequency, data and load, held by the stretch row erff_total_energy_stretch. The locked energy row stands.
     - Not built yet: tidal_erff_2, erclock and the stretch row are on signoff/pending.
   * - 31
     - A delay ratio taken at one heavy load hides a cell whose internal delay is twice the kit's.
     - medium
     - compare_CELL measures every arc at the first, middle and last input slew and load of the kit neighbour's tables and reports the largest ratio over the nine points, as the locked delay rows now state.
     - compare_dlhq_ll_1 reports the largest ratio over the nine points (1.80 to 1.86, at the lightest load, in the CI run of 36871f5). compare-12 and compare-13 in tests/sim_compare.test run the bench's own control block on stand-in cells with the worst ratio at the heaviest and at the lightest load. The other compare benches come with their cells.
   * - 32
     - Output stages at the kit's strength, made low-leakage by stacking, miss the leakage limit at ss and 27 C, where gate current of on devices dominates.
     - high
     - Output stages are sized by the delay limit at the nine points and by the slew index. A stack is used only where its gate current costs less than the off current it saves, and the leakage is compared with the kit's worst state at each of the four points.
     - compare_dlhq_ll_1 at the four points in the CI run of 36871f5: leak_ratio at most 0.461 (ss 125 C) and delay_ratio at most 1.86 with a single 0.95 um pMOS and 0.55 um nMOS at L = 0.13 um, so both locked limits are met.
   * - 33
     - Recovery judged by the stored value and glitch alone accepts a storage node that resolves late, so Q rises after an unbounded time.
     - medium
     - Recovery also requires the RESET_B to Q delay to be at most 10 % over its value with an early release.
     - Not built yet: tidal_dlhrq_ll_1 is on signoff/pending, with the criterion in its reason.
   * - 34
     - The flip-flop has a pulse width for PC high but none for PC low, while the select latch reloads D only while PC is low.
     - medium
     - min_pulse_width for PC low, with D changed just before PC falls.
     - Not built yet: tidal_erff_2 is on signoff/pending.
   * - 35
     - A total energy ratio taken with an ideal square wave into the kit flip-flop's CLK leaves out the C V2 of its clock pin, and reads 10 to 19 % high.
     - low
     - The kit flip-flop's CLK is driven by sg13g2_buf_2, and the pin's share of the buffer's energy is counted and checked once against the pin capacitance times V2.
     - Not built yet: erclock is on signoff/pending.
   * - 36
     - A minimum pulse width on GCLK, an output that no bench can drive.
     - low
     - Both widths of the clock gate go on CLK, as in sg13g2_lgcp_1.
     - views/lib gives tidal_icg_ll_2 one min_pulse_width group on CLK, with the high width as rise_constraint and the low width as fall_constraint, and none on GCLK (clockgate-liberty-4 in tests/liberty.test). The arcs check of the CI run of 903141c simulated the low width at tt and ss; the high width it does not drive, and tests/sim_clock_gate.test stands in.
   * - 37
     - With its enable NOR skewed by long pull-ups, the flip-flop's select latch never opens at ss from 200 MHz, because the NOR cannot recharge while PC is low.
     - high
     - The NOR has L = 0.13 um pull-ups and switches near 0.45 to 0.5 V.
     - Not built yet: tidal_erff_2, its logic check and the erclock frequency sweep are on signoff/pending.

Review of the leakage work
--------------------------

The leakage method as built departs from the architecture in three places: ``char`` takes the Liberty's leakage from an operating-point run of its own beside the transient session, ``leak -check`` has a ``-figure`` form for the sign-off's bench, and CI has a stage of simulation tests between extraction and characterisation. The plan as built was given with the requirements and the architecture to one more reviewer, who worked the cases below by reading and hand calculation. Rows 38 to 47 are that reviewer's cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The Liberty of a corner holds every cell of the library, while the leakcheck bench gives the recheck a netlist of the cells that it names. A recheck that skipped a cell missing from the netlist would pass a halved entry of that cell.
     - high
     - The recheck fails, never skips, on a cell of the Liberty that has no recipe or no subcircuit in the netlist. The bench names every cell of the Liberty, and its cell list grows with the library.
     - leak-21 in tests/leak.test (a netlist without tidal_icg_ll_2 fails) and leak-29 (a cell of the Liberty without a recipe fails). The leakcheck bench of both configurations names tidal_dlhq_ll_1 and tidal_icg_ll_2, and reran every entry of both within 0.032 % at tt and 0.007 % at ss in the CI run of 903141c. Each cell drawn later must be added to it, or the bench stops.
   * - 39
     - compare_dlhq_ll_1 is a deck apart from ``leak``. If the operating point lost the nodesets, two hold-state copies would land in one state and the worst state would go unseen.
     - high
     - The deck checks each copy's Q and prints an error that voids the run when a state is lost. Its delay copies also start from a set state, because the operating point otherwise fell back to gmin stepping, which drops every nodeset.
     - compare-14 in tests/sim_compare.test (stand-ins that lose their state void the run), and compare-22 (every state of both cells within 1 % of ``leak`` at tt and 25 C).
   * - 40
     - The sign-off's own leakage items could run at a gmin that adds about 1 pA per junction and fail a correct Liberty at tt.
     - medium
     - None needed. The sign-off compares each state at its configured gmin and at 1e-15 S.
     - The arcs check of ``signoff run signoff/central.toml`` in the CI run of 36871f5: 44 of 44 items passed at tt and ss, including the leakage items and the mean.
   * - 41
     - An error in the inputs' share of the power (a source left out, a sign slip) would be shared by ``leak``, ``char``, the recheck and the bench, and the kit Liberty test is too loose to see it.
     - medium
     - A hand calculation on resistors, and the long transient in a state with both inputs high. A check that the currents of every source sum to zero was not added.
     - leak-22 in tests/leak.test (1, 2 and 4 TOhm from D, GATE and VDD to VSS give 2.52 pW with the inputs high and 0.36 pW with them low, within 0.5 %); sim-leak-3 and sim-leak-4 in tests/sim_leak.test (D&GATE&Q at ss and 27 C).
   * - 42
     - The recheck reran only the entries that it found, so a Liberty missing a state, or with a wrong cell_leakage_power, passed. A recheck that read the characteriser's logs instead of simulating would also catch a halved entry.
     - medium
     - Every state of the recipe must have exactly one entry, and cell_leakage_power is compared with the mean of the entries as one more row of the recheck.
     - leak-20 (a state left out and a state given twice fail); sim-leak-9 (a halved cell_leakage_power fails as the mean row); sim-leak-10 (the latch with every device twice as wide fails the recheck of the committed Liberty).
   * - 43
     - A loose tolerance on the kit latch's delays against its Liberty would pass a bench with rise and fall swapped, since the two edges differ by little at light loads.
     - medium
     - Every point is held to 20 %, and the 0.3 pF points, where the kit's rise is 17 to 23 % above its fall, to 8 %. The ramps' 20 % to 80 % time is the table's slew.
     - compare-20 and compare-21 in tests/sim_compare.test: doubled and halved delays miss all 36 points, and swapped edges miss all four arcs.
   * - 44
     - The patch of leakage_halved carries the entry's value, so a Liberty characterised again stops the patch from applying, at the end of a CI run.
     - low
     - Kept as a patch, as every planted fault is. A unit test applies every patch to the tree as it stands, so a stale patch fails in the first stage and is written again with the new value.
     - inventory-faults-1 in tests/inventory.test.
   * - 45
     - The simulation tests need the extracted netlists, which the unit stage does not have, and a test that skipped without them would pass having judged nothing.
     - low
     - The unit stage leaves out tests/sim_*.test, and a later stage runs them after extraction. A missing netlist or a missing signoff fails a test.
     - The Makefile's unit and simtest targets; in the CI run of 437b8a7 the unit stage ran 218 tests and the simulation stage 32.
   * - 46
     - The 11 % and 9 % cases scaled the committed entry, not its rerun, so they passed only while the committed value was within about 0.9 % of the rerun.
     - low
     - The cases take the rerun from a first recheck and write 1.11 and 1.09 times it.
     - sim-leak-7 in tests/sim_leak.test. The simulation stage took 112 s in the CI run of 437b8a7.
   * - 47
     - The plan named no datasheet table, no reason for the cells' lengths and no on-device gate current at every corner.
     - low
     - doc/datasheet.rst holds the latch beside the kit latch, and doc/leakage_study.rst gives the lengths with their reasons and the on-device gate current per um2 at tt, ss and ff, 27 C and 125 C.
     - doc/datasheet.rst (the CI run of 36871f5); doc/leakage_study.rst (``tclsh tidal.tcl leak -devices`` at commit c82ce51).

Review of the third turn's changes
----------------------------------

The architecture's review of its third turn (Design review of the architecture, section Review of the third turn's changes) found five cases in the plan for the latch's hold, the hold bench and the block. Rows 48 to 52 carry them in this library's words, with what covers each here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - tidal_dllq_ll_1 comes after the first release, while CI routes the block before the second group is built. A block that maps negative latches to it has no GDS for them, a block test of every row cell fails, or tidalclock.toml signs off cells that were never routed.
     - high
     - Two blocks. The central block serves signoff/central.toml after the central cells' char, and the library block serves signoff/tidalclock.toml after the second group's. Each block test takes its cells from the configuration that it serves.
     - The central block (block/central, doc/block.rst) runs after char and before the central sign-off, and the routed check of both configurations reads it until the library block exists. tests/routed.test fails when a row cell of signoff/central.toml or signoff/tidalclock.toml is neither in the routed netlist nor listed as library:block:CELL; tests/block.test plants the absent cell, the pending row and a stale row. The library block waits for the second group.
   * - 49
     - On two cores char runs at about 0.9 s a transient, not 0.2 s, so the central cells' char, the block and two sign-off runs that repeat each other reach the hour.
     - high
     - The budget is planned for two cores from measured figures, the whole CI run is timed on two cores at each landing that adds a cell or a block, hold searches drive both latches in the same transients, and tidalclock.toml drops the central cells once the second group has a cell.
     - ``char`` prints its transients and seconds (229 at tt and 235 at ss for the latch at commit a8a664c). hold_dlhq_ll_1 steps the searches of both latches and all eight cases together, one transient a round, and prints its count (12 to 14 a run, doc/characterisation.rst, section Hold bench). The whole .ci/run of commit 5612121 on a fresh clone took 1032 s on eight cores and 1670 s held to two (``taskset -c 0,1``), of which char took 300 and 277 s, the simulation tests 304 and 335 s, and the two sign-off runs 410 and 1035 s. With the central block, the whole .ci/run of commit 15f7ee3 on a fresh clone took 1455 s on eight cores (block stage 421 s), and that of commit 093bfab held to two cores took 2000 s: unit tests 21 s, simulation tests 302 s, char 265 s, block 444 s, and the two sign-off runs 430 and 535 s.
   * - 50
     - The kit latch's hold was quoted from the first row of its table only, and a test of the largest excess could pass with the two slew axes swapped, since the diagonal pairs agree either way.
     - medium
     - The whole 4 by 4 table of both edges is quoted. The excess came from a rising D, which the first latch shut out with g, two slow inverters after GATE, where the kit latch inverts D first and uses gate_b, one inverter after it. The redesign inverts D first too and speeds up the GATE buffer. The one-point check is made off the diagonal, and the test of the largest excess has tables that differ there.
     - hold-2 and hold-3 in tests/hold.test (off-diagonal tables, both orders); sim-hold-1 to sim-hold-4 in tests/sim_hold.test (a 5 ps sweep at D 0.0186 ns and GATE 2.5074 ns for both edges, which misses with the edges swapped). The whole tables of both latches are in doc/datasheet.rst. The clock gate has the same in hold-icg-9 in tests/hold_icg.test and sim-hold-icg-1 to sim-hold-icg-4 in tests/sim_hold_icg.test (E 0.0186 ns against CLK 2.5074 ns).
   * - 51
     - A hold search that ends without a bracket voids the whole compare run, so a stretch figure stops the locked leakage and delay rows.
     - medium
     - Hold is a bench of its own, hold_dlhq_ll_1, and a search that fails voids hold_excess_ns alone.
     - hold-11 to hold-14 in tests/hold.test: searches that never pass, always pass or do not converge stop the bench with the case named and no figure. compare_dlhq_ll_1 and hold_dlhq_ll_1 are separate benches in both configurations. hold-icg-12 to hold-icg-14 in tests/hold_icg.test hold the clock gate's bench, hold_icg_ll_2, to the same.
   * - 52
     - The platform's clock-gate map gives sg13g2_lgcp_1 only under ``ifdef OPENROAD_CLKGATE``, which nothing defines, and a wire otherwise, so a block whose map was replaced has no clock gate, and neither STA nor LVS sees it.
     - medium
     - The library's clock-gate map has no ``ifdef``, the twin defines OPENROAD_CLKGATE through VERILOG_DEFINES, ``make block-twin`` fails unless the counts of kit latches and clock gates equal the block's counts of the library's, and the README says that a lost override removes the gate.
     - views/flow/cells_clkgate.v instantiates tidal_icg_ll_2 with no ``ifdef`` (block-28 in tests/block.test; block-29 shows the platform's map giving a wire without the define and sg13g2_lgcp_1 with it). block/central/twin.mk sets ``VERILOG_DEFINES = -DOPENROAD_CLKGATE``, ``tclsh tidal.tcl block -twin`` (``make block-twin``) fails unless the twin's counts equal the block's (block-12: a latch more, a latch fewer, a gate missing and a gate too many), and tests/block.test fails a configuration that sets a map file without ``override`` (block-23). The README's section Blocks says that a lost override removes the gate. The central block's RTL gates clk for four flip-flops through one OPENROAD_CLKGATE instance. Through Yosys it gives one tidal_icg_ll_2 clocking the four sg13g2_dfrbpq_1 and the twin one sg13g2_lgcp_1 (block-35 and block-36), and in the CI run of 903141c the routed block held one tidal_icg_ll_2 with the four flip-flops behind it, and the routed check passed. block-37 has Yosys's clockgate pass take tidal_icg_ll_2 from views/lib/tidalclock_tt.lib.

Review of the latch's redesign
------------------------------

The redesign of tidal_dlhq_ll_1 departs from the architecture's rule of long pMOS in the clocked inverters and moves the planted fault stack_min_length to the feedback stack, so the plan of the change was given with the requirements and the architecture to one fresh reviewer. The reviewer rebuilt the planned schematic, ran decks of its own against the kit latch's netlist and reproduced the study's leakage and delay figures. No locked limit failed on the schematic. Rows 53 to 56 are the reviewer's cases. The reviewer found the closing-edge race, Q's slew at 0.3 pF, the hold at every slew pair and the target of stack_min_length sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - Without its nodesets the leakage deck solved every copy with Q high at 0 V, and ngspice reported no error. A nodeset on a net that the netlist lacks is only warned about, so a renamed net would leave its copies to the solver.
     - medium
     - The bench and ``leak`` already fail when a copy's Q leaves its level (row 18). ``leak``, like every batch run of ngspice in the library, now also fails when ngspice warns of a nodeset on a net that the netlist lacks, and a simulation test holds the bench's log free of that warning. The nets dn, gb and g keep the schematic's names in the netlist of ``signoff extract``.
     - leak-23 and leak-24 in tests/leak.test; compare-14 and compare-24 in tests/sim_compare.test.
   * - 54
     - The energy of D with GATE low depends on the level that earlier events left on the input stage's inner net between the dn and gb pMOS, from about 0.07 fJ to -0.12 fJ in the reviewer's runs, where the work order asks for agreement within 5 %.
     - medium
     - ``char`` measures D with GATE low in transients of its own that start from the open latch's operating point, as the sign-off's re-simulation does, so no history reaches the entry and no inner net needs a name.
     - The arcs check of the CI run of 36871f5: 4.796 fJ against 4.785 fJ in the sign-off's re-simulation at tt, 3.888 fJ against 3.881 fJ at ss. char-quiet-1 to char-quiet-3 in tests/char.test and tests/sim_char.test.
   * - 55
     - The D inverter that gives the hold delays a rising D, so the setup moves later by about as much as the hold moves earlier, and hold_excess_ns alone rewards the shift. The reviewer bisected a setup 0.40 ns later than the kit's at ss and 125 C.
     - low
     - The datasheet gives the setup excess over the kit's Liberty beside the hold. A faster D inverter was tried in the sizing study and left out for its leakage at ss and 27 C. The specification has no setup row, so the shift is recorded, not gated.
     - doc/datasheet.rst, section Setup (0.395 ns at tt and 0.591 ns at ss for a rising D, from the Liberty at commit a8a664c); candidate wide_inverter in doc/leakage_study.rst (leak_ratio 0.477 at ss and 27 C). Open: no bench holds the setup window.
   * - 56
     - The plan gave the short input stage pMOS stack as a stack at 125 C, but in D&!GATE&!Q, the worst state at 125 C, dn is low and the gb pMOS blocks alone, carrying about a fifth of the cell's leakage at tt and 125 C by the reviewer's count.
     - low
     - The cell notes and the study state the single-device case and that ss and 27 C decides the choice.
     - doc/tidal_dlhq_ll_1.rst, section Circuit; doc/leakage_study.rst, section tidal_dlhq_ll_1.

