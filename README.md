# tidalclock

tidalclock is a library of clocking cells for IHP SG13G2 that abut and route with sg13g2_stdcell: low-standby-leakage latches, clock gates and clock muxes, and a double-height energy-recovering flip-flop clocked by a sinusoidal power-clock. Each cell is an xschem schematic on the kit's sg13_lv_nmos and sg13_lv_pmos symbols and a Magic Tcl script that draws its layout on a row template read from the kit's own cells.

The first cell, tidal_dlhq_ll_1, is drawn, passes the drawn checks of the sign-off, and has Liberty and Verilog views that the sign-off's logic, liberty and arcs checks pass at tt and ss (doc/tidal_dlhq_ll_1.rst, doc/characterisation.rst). It is a drop-in for sg13g2_dlhq_1: its worst-state leakage is at most 0.46 of the kit latch's and its worst arc delay at most 1.86 times the kit latch's over the nine compare points, within the specification's 0.5 and 2.0, its Liberty allows the kit's 0.3 pF, and its hold is within 0.05 ns of the kit latch's (doc/datasheet.rst, doc/leakage_study.rst). The second, tidal_icg_ll_2, is a clock gate that takes the place of sg13g2_lgcp_1 in the same way (doc/tidal_icg_ll_2.rst): its worst-state leakage is at most 0.413 of the kit cell's and its worst arc delay at most 1.25 times the kit cell's over the nine points, its Liberty allows 0.3 pF, and its hold of E is within 0.025 ns of the kit cell's in the hold bench, while its setup is up to 0.54 ns later in the Liberty. Every CI run places and routes both cells beside kit cells in the central block through OpenROAD-flow-scripts, where the sign-off's routed check passes (doc/block.rst), and block teams take the library through the map files in views/flow/ (section Blocks). The cells, figures and faults that are not built yet or not met are listed in signoff/pending.

## Set-up

The library needs Tcl with tcllib and make, the kit ihp-sg13g2 in the folder that PDK_ROOT names, and for the block OpenROAD-flow-scripts in the folder that FLOW_HOME names:

    apt-get install -y tcl tcllib make
    export PDK_ROOT=/opt/pdk
    export FLOW_HOME=/opt/orfs/flow

The locked specification, signoff/central.limits.toml and signoff/tidalclock.limits.toml, is copied unchanged from the lock in the shared folder beside the project (shared/lock/signoff/). `signoff lock` compares the copies with that folder, and reports not applicable in a clone that has no shared folder beside it. A new lock is copied in with

    rsync -rl --exclude pending ../shared/lock/ .

## Tools

| tool | version used | use |
|---|---|---|
| xschem | 3.4.7 | schematics, netlists for LVS |
| Magic | 8.3.629 | layout scripts, GDS, LEF, extraction |
| KLayout | 0.30.8 | the kit's DRC deck, run by `signoff` |
| ngspice | 45 | characterisation and benches |
| iverilog | 13.0 | the Verilog models, in the sign-off's logic check and the tests |
| OpenSTA | sta 3.1.0 | reading back the Liberty |
| Yosys | 0.69 | reading back the Liberty |
| OpenROAD | 26Q2 | the block that routes the row cells |
| OpenROAD-flow-scripts | the machine's copy in FLOW_HOME, which carries no version | the block's flow, platform ihp-sg13g2 |
| netgen | 1.5.321 | LVS, run by `signoff` |
| tclsh | 8.6.16 | the library's commands and tests |
| tcllib | 2.0 (Debian 2.0+dfsg) | json for sign-off reports |
| signoff | 1.6c | the sign-off |

`signoff` is a tool that the library needs: it is the project's sign-off, and it judges what the commands below build. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on signoff/pending.

Debian 13 does not serve Magic, OpenROAD or OpenSTA, which must be on PATH. Where xschem, netgen, ngspice, KLayout, iverilog or Yosys are missing, .ci/run installs Debian's packages, which are the nearest served versions (xschem 3.4.4, netgen-lvs 1.5.133, ngspice 44.2, iverilog 12.0, yosys 0.52).

## Commands

Every command runs from the project root and writes under build/, except `views` and `template -write`, which rewrite committed files.

| command | action |
|---|---|
| `tclsh tidal.tcl build CELL` | netlists the schematic to build/cdl and draws the layout to build/gds, build/mag and build/lef |
| `tclsh tidal.tcl check CELL` | `signoff extract` for the cell, then the drawn checks of signoff/central.toml; prints the cell's items and exits with the sign-off's status |
| `tclsh tidal.tcl char -corner tt,ss CELL` | characterises the netlist that `signoff extract` wrote to build/extracted, in one ngspice session per cell and corner, and writes the Liberty to build/lib and the Verilog to build/verilog |
| `tclsh tidal.tcl views CELL` | copies the cell's LEF and Verilog and the Liberty files from build/ into views/ |
| `tclsh tidal.tcl leak -temp 27,125 CELL` | leakage of the cell and of its nearest kit cell in every stored and input state, each state a DC operating point of the extracted netlists, at tt and ss (`-corner`) and at each temperature asked for; prints a table with the worst-state ratio and writes it to build/leak/CELL |
| `tclsh tidal.tcl leak -check LIB` | reruns every leakage_power entry of a Liberty file in its own ngspice run, at the file's corner and temperature, and fails when any entry is more than 10 % from its rerun; with `-figure` it prints worst_error_pct and leaves the verdict to the sign-off's row leakage_recheck |
| `tclsh tidal.tcl leak -devices` | the device study of doc/leakage_study.rst: off current and gate current of sg13_lv_nmos and sg13_lv_pmos against length at tt, ss and ff, 27 C and 125 C |
| `tclsh tidal.tcl hold -temp 27,125 CELL` | hold of a latch or a clock gate and of its nearest kit cell, both searched in the same transients, at the four pairs of the first and last constraint slew and for both data edges (D against falling GATE, E against rising CLK), at tt and ss (`-corner`) and each temperature asked for; prints both holds of each case, the cell's less the kit cell's, and the largest of these, which is negative when the cell's hold is earlier in every case, and writes the table to build/hold/CELL. With `-figure -netlist FILE -header FILE -dir DIR` it runs once at the header's temperature and supply and prints hold_excess_ns and each case's holds for the sign-off's benches hold_dlhq_ll_1 and hold_icg_ll_2 |
| `tclsh tidal.tcl cells [-neighbours]` | lists the drawn cells, or their nearest kit cells |
| `tclsh tidal.tcl template [-write]` | prints the row template read from sg13g2_inv_1, sg13g2_fill_1 and sg13g2_dlhq_1; -write rewrites magic/row.tcl |
| `tclsh tidal.tcl block` | runs OpenROAD-flow-scripts on the central block (block/central/config.mk) from a clean build/block/central, one make call a step (synth, floorplan, place, cts, route, finish), each step's time printed, then OpenSTA on the routed netlist at tt; prints and writes build/block/central/report.txt: areas, counts, buffered latch outputs, leakage and total power, worst slacks and the Liberty sum of leakage |
| `tclsh tidal.tcl block -twin` | the same for the kit twin (block/central/twin.mk) in build/block/twin, after `block`; fails unless the twin holds as many kit latches and clock gates as the block holds of the library's |
| `tclsh tidal.tcl erclock` | not built yet; it stops with a message |

CELL may be `all`, the drawn cells, which are the cells of the library that have a layout script. A cell that is not in the library, an unknown option, an unset PDK_ROOT or a kit other than ihp-sg13g2 (`-kit NAME` before the command) stops a command with a message and exit status 1. `build` removes the cell's old outputs first, so a failed build leaves none of them.

The committed views are changed only by `make views` (or `tclsh tidal.tcl views`), which is run after `make char` when a cell's layout or timing has changed, and its diff is committed with the change. CI never runs it, so the sign-off's rebuilt check compares the committed views with the ones that CI has just built.

## Blocks

A block team takes the library into its own OpenROAD-flow-scripts design for the ihp-sg13g2 platform with these lines of its config.mk, taken from block/central/config.mk (TIDAL_ROOT names the library's folder):

    export ADDITIONAL_LEFS = $(TIDAL_ROOT)/views/lef/tidal_dlhq_ll_1.lef \
        $(TIDAL_ROOT)/views/lef/tidal_icg_ll_2.lef
    export ADDITIONAL_GDS = $(TIDAL_ROOT)/build/gds/tidal_dlhq_ll_1.gds \
        $(TIDAL_ROOT)/build/gds/tidal_icg_ll_2.gds
    export ADDITIONAL_TYP_LIBS = $(TIDAL_ROOT)/views/lib/tidalclock_tt.lib
    export ADDITIONAL_SLOW_LIBS = $(TIDAL_ROOT)/views/lib/tidalclock_ss.lib
    override export LATCH_MAP_FILE = $(TIDAL_ROOT)/views/flow/cells_latch.v
    override export CLKGATE_MAP_FILE = $(TIDAL_ROOT)/views/flow/cells_clkgate.v
    export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

The platform has traps that fail silently:

- It builds its Liberty lists from ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, and ignores ADDITIONAL_LIBS. The library has Liberty for tt and ss only, so ADDITIONAL_FAST_LIBS stays empty; the flow's own steps read the typical list.
- It assigns LATCH_MAP_FILE and CLKGATE_MAP_FILE after it reads the design's configuration, so a map file set without `override` is replaced. A lost latch map turns every latch into the kit's sg13g2_dlhq_1 or sg13g2_dllrq_1. A lost clock-gate map removes the gate: the platform's map gives sg13g2_lgcp_1 only under `ifdef OPENROAD_CLKGATE`, which nothing in the flow defines, and a plain wire otherwise, so every flip-flop behind the gate is clocked on every cycle and neither timing nor LVS shows it.
- Decap cells among the fill cells broke M1.b in an earlier run of the flow (a sg13g2_decap_4 0.165 um from a via on a kit cell's edge pin, against 0.18 um), so FILL_CELLS names the kit's fill cells only.

The library's latch map gives tidal_dlhq_ll_1 for a latch open while its enable is high, and the same cell behind a kit sg13g2_inv_1 for one open while its enable is low, until tidal_dllq_ll_1 is drawn. Like the platform's map, it maps plain latches only. The clock-gate map instantiates tidal_icg_ll_2 with no `ifdef`. The central block gates clk for four kit flip-flops through one OPENROAD_CLKGATE instance. With the library's map the block holds one tidal_icg_ll_2 and its twin one sg13g2_lgcp_1, and the block report gives the latches and clock gates of the library and of the kit, with the flip-flops behind the gates. The GDS is the one that `tclsh tidal.tcl build` draws into build/gds; the library commits none. `tests/block.test` checks a configuration for ADDITIONAL_LIBS and for a map file set without `override` (`tidal::block::config_faults`), and doc/block.rst sets the central block beside its kit twin.

## Tests

    make test

stops with one line when PDK_ROOT is unset or holds no ihp-sg13g2, and otherwise runs these stages in order, stopping at the first that fails:

1. the tcltest suite in tests/, less the files named sim_*.test and routed.test,
2. `tclsh tidal.tcl build` for every drawn cell,
3. `signoff extract signoff/central.toml` for the same cells and their nearest kit cells,
4. the simulation tests, tests/sim_*.test, which run ngspice and `signoff sim` on the extracted netlists,
5. `tclsh tidal.tcl char -corner tt,ss` for the drawn cells,
6. `tclsh tidal.tcl block`, then the block test, tests/routed.test, on its routed netlist,
7. `signoff run signoff/central.toml`, whole,
8. `signoff run signoff/tidalclock.toml`, whole.

Each stage prints its time. `make` alone builds the cells, and every target takes its cells from `tclsh tidal.tcl cells`. CI runs .ci/run, which installs what is missing, calls `make test` and prints signoff/pending. `make study` runs compare_dlhq_ll_1 and hold_dlhq_ll_1 on the schematic netlist of each candidate of the latch's sizing study and of the chosen schematic, in copies of the project under build/study (doc/leakage_study.rst, section tidal_dlhq_ll_1), and `make study STUDY_CELL=tidal_icg_ll_2` does the same for the clock gate with compare_icg_ll_2 and hold_icg_ll_2; each takes about half an hour and is not part of the tests. `make block-twin` runs the block's kit twin after `make block` (doc/block.rst); it is not part of the tests either.

## Layout

| path | content |
|---|---|
| cells/CELL/ | schematic, symbol, layout script and recipe of each cell, and the candidate netlists of a cell's sizing study in study/ |
| block/central/ | the central block: RTL, SDC, the flow configuration and its kit twin's |
| views/flow/ | the Yosys map files that give block teams the library's latches and clock gate |
| magic/ | the Magic side: row template reader, generated row constants (magic/row.tcl), layout helpers |
| lib/tidal/ | the Tcl package behind tidal.tcl |
| views/lef/ | LEF from `build`, committed by `views` |
| views/lib/ | Liberty for tt and ss from `char`, committed by `views` |
| views/verilog/ | Verilog models from `char`, committed by `views` |
| benches/ | the sign-off's own SPICE benches, compare_dlhq_ll_1 and compare_icg_ll_2 |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | tcltest files, inputs written for them in tests/cases, planted faults in tests/faults |
| doc/ | design review, cell notes |
