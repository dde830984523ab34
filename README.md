# tidalclock

tidalclock is a library of clocking cells for IHP SG13G2 that abut and route with sg13g2_stdcell: low-standby-leakage latches, clock gates and clock muxes, and a double-height energy-recovering flip-flop clocked by a sinusoidal power-clock. Each cell is an xschem schematic on the kit's sg13_lv_nmos and sg13_lv_pmos symbols and a Magic Tcl script that draws its layout on a row template read from the kit's own cells.

The first cell, tidal_dlhq_ll_1, is drawn, passes the drawn checks of the sign-off, and has Liberty and Verilog views that the sign-off's logic, liberty and arcs checks pass at tt and ss (doc/tidal_dlhq_ll_1.rst, doc/characterisation.rst). The cells, figures and faults that are not built yet are listed in signoff/pending.

## Set-up

The kit is ihp-sg13g2 under PDK_ROOT, and the library needs Tcl with tcllib:

    apt-get install -y tcl tcllib
    export PDK_ROOT=/opt/pdk

The locked specification in signoff/*.limits.toml is a copy of the project's shared lock, committed unchanged. `signoff lock` compares the two.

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
| netgen | 1.5.321 | LVS, run by `signoff` |
| tclsh | 8.6.16 | the library's commands and tests |
| tcllib | 2.0 (Debian 2.0+dfsg) | json for sign-off reports |
| signoff | 1.6c | the sign-off |

`signoff` is a tool that the library needs: it is the project's sign-off, and it judges what the commands below build. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on signoff/pending.

Debian 13 does not serve Magic, OpenROAD or OpenSTA, which must be on PATH. Where xschem, netgen, ngspice, KLayout, iverilog or Yosys are missing, .ci/run installs Debian's packages, which are the nearest served versions (xschem 3.4.4, netgen-lvs 1.5.133, ngspice 44.2, iverilog 12.0, yosys 0.52).

## Commands

Every command runs from the project root. The commands write under build/, and `build` and `char` also write the committed views under views/.

| command | action |
|---|---|
| `tclsh tidal.tcl build CELL` | netlists the schematic to build/cdl, draws the layout to build/gds and build/mag, writes build/lef and views/lef |
| `tclsh tidal.tcl check CELL` | `signoff extract` for the cell and the drawn checks of signoff/central.toml, with the cell's items |
| `tclsh tidal.tcl template [-write]` | prints the row template read from sg13g2_inv_1, sg13g2_fill_1 and sg13g2_dlhq_1; -write rewrites magic/row.tcl |
| `tclsh tidal.tcl char -corner tt,ss CELL` | characterises the netlist that `signoff extract` wrote to build/extracted, in one ngspice session per cell and corner, and writes the Liberty to views/lib and build/lib and the Verilog to views/verilog and build/verilog |
| `tclsh tidal.tcl leak`, `erclock`, `block` | not built yet; they stop with a message |

CELL may be `all`, the cells that have a layout script. A cell that is not in the library, an unset PDK_ROOT or a kit other than ihp-sg13g2 (`-kit NAME` before the command) stops a command with a message and exit status 1.

## Tests

    make test

runs these stages in order and stops at the first that fails:

1. the tcltest suite in tests/,
2. `tclsh tidal.tcl build` for every drawn cell,
3. `signoff extract signoff/central.toml` for the same cells,
4. `tclsh tidal.tcl char -corner tt,ss` for the same cells,
5. `signoff run signoff/central.toml`, whole,
6. `signoff run signoff/tidalclock.toml`, whole.

Each stage prints its time. `make` alone builds the cells. CI runs .ci/run, which installs what is missing and calls `make test`.

## Layout

| path | content |
|---|---|
| cells/CELL/ | schematic, symbol and layout script of each cell |
| magic/ | the Magic side: row template reader, generated row constants (magic/row.tcl), layout helpers |
| lib/tidal/ | the Tcl package behind tidal.tcl |
| views/lef/ | LEF written by `build`, committed |
| views/lib/ | Liberty for tt and ss written by `char`, committed |
| views/verilog/ | Verilog models written by `char`, committed |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | tcltest files, inputs written for them in tests/cases, planted faults in tests/faults |
| doc/ | design review, cell notes |
