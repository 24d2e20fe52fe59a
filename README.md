# drape-solve

drape-solve is a cell library for the IHP SG13G2 PDK and the C++ tool, drape, that draws it. drape reads a cell's transistor netlist, takes every width, spacing, enclosure and extension value from the PDK's own KLayout rule deck, places and routes the cell by solving constraint models with the OR-Tools CP-SAT solver, and writes GDS, LEF and a JSON report. The library holds power-clocked adiabatic cells from the paper "Energy-saving Design Based on Latched Pass-transistor Adiabatic Logic" (PAL and LPAL), a domino buffer, and the static CMOS cells that a row needs. Every cell is judged by the installed `signoff` command.

At present drape draws the PAL and LPAL inverters, the LPAL AND2 and the LPAL XOR2 in both clock phases (`drape_pal_inv_vpc`, `drape_pal_inv_vpcb`, `drape_lpal_inv_vpc`, `drape_lpal_inv_vpcb`, `drape_lpal_and2_vpc`, `drape_lpal_and2_vpcb`, `drape_lpal_xor2_vpc` and `drape_lpal_xor2_vpcb`), the footed domino buffer `drape_domino_buf`, the CMOS inverter `drape_inv_1` and buffer `drape_buf_1`, the tie cells `drape_tiehi` and `drape_tielo`, the tap cell `drape_tap` and the fill cells `drape_fill_1` and `drape_fill_2`, the cells of `cells/library.toml`. Every one of them but the XOR2 is routed on GatPoly and Metal1. Where those layers cannot route a cell, as in both XOR2 phases, drape adds vertical Metal2 strips on the block's 0.48 um Metal2 grid. Every signal pin offers two Via1 landings on that grid. OpenROAD places and routes these cells in the `allcells` block, whose GDS signoff judges, and in the `dense` test block, which holds at least ten of each two-input cell. Every cell of the first release is drawn. The `chain8` block, the characterisation and the energy study are not built yet and are listed as open items (see below). The user guide in `doc/` describes the tool, the cells, the blocks and the sign-off.

## Requirements

You need the following on the machine. None of them is part of this project.

| item | where it is expected |
|---|---|
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`) |
| OR-Tools (C++) | `/opt/or-tools` |
| `signoff` | on `PATH` |
| OpenROAD | on `PATH`, used by the block flow |
| KLayout, Magic, netgen, ngspice | on `PATH`, used by `signoff` (KLayout by the block flow too) |
| Icarus Verilog (`iverilog`, `vvp`) | on `PATH`, used by the domino model bench |

Set `PDK=ihp-sg13g2` in every shell that runs a tool of the flow, because the machine's default `PDK` names another kit.

The libraries that the drape-solve architecture names (nlohmann-json, toml++ and Catch2) come from Debian's packages `nlohmann-json3-dev`, `libtomlplusplus-dev` and `catch2`. `make` installs them with apt when they are missing, and installs `cmake` and `g++` too if the machine has none.

## Set-up

From the repository root, run:

```
export PDK=ihp-sg13g2
make
make check
```

`make` installs what is missing, builds drape into `build/cmake/bin/drape` with CMake (OR-Tools is found through `CMAKE_PREFIX_PATH=/opt/or-tools`), writes the phase variants of the power-clocked schematics into `build/cells/`, and draws every cell into `build/gds/`, `build/lef/` and `build/drape/` (one JSON report per cell). It then places and routes the `allcells` block and the generated `dense` test block with OpenROAD into `build/block/`, as `doc/blocks.rst` describes, and draws a picture of every cell and block into `build/pictures/` with KLayout.

`make check` runs the Catch2 unit tests through ctest, one test per core, and the Python unit tests in `tests/unit/` (benches, block flow and tools), each printing its progress, then the review benches in `bench/review/` (`make review`, two short ngspice runs of an LPAL cell that holds while its inputs move), then the circuit benches (`make bench`, described in `doc/cells.rst`), then the drawing budget (`make budget`), then `signoff run signoff/drape.toml` on what `make` has just built, and `signoff run signoff/dense.toml --only routed` on the dense block. It fails when any of them fails.

CI runs `.ci/run` on a clean clone with an empty `HOME`. The script installs the Debian packages, runs `make` and `make check`, prints the time of each stage and then the pending list. Every step of `make check` prints its wall time as `step NAME: N s` (`tools/step.sh`), and `make budget` checks that the library's drawing units, read from the drape reports of the build, stay under 250. drape is compiled through `ccache` with each tree's root as its base, so that the copies that `signoff run` makes for its faults compile only what their patches change. The times of a run on two cores are on the Sign-off page.

The circuit benches need Python 3 with NumPy (Debian's `python3-numpy`, which `make` installs). `make bench` runs a reduced list of the chain bench on the schematics, the two-input gate bench, and the PAL and LPAL chains on the netlists that `signoff extract` writes, the LPAL chain at ff 125 °C with 1 fF and 5 fF and at tt. The gate bench also runs on the extracted AND2 and XOR2 in both phases between extracted LPAL inverters, at tt 25 °C, ss -40 °C and 125 °C and ff 125 °C with 1 fF, 5 fF and 0.1 pF (`make bench-gates-extracted`). A schematic case that an extracted bench runs at the same corner, load and phase is left to that bench, and the independent ngspice runs of each step share every core, one thread each. The standby hold bench runs on the extracted LPAL inverter as signoff's `hold` bench, and `make hold` runs it on the schematics. signoff also runs the domino buffer's bench (`bench/domino.sp`) and the tie cells' bench (`bench/ties.sp`) on the extracted cells, and `make domino` compares the domino buffer's keepers on the schematic. `make domino-model`, a step of `make bench`, compares the domino buffer's committed Verilog model in Icarus with the extracted cell where A falls while CLK is high (`doc/models.rst`). `make sizing` runs the whole sizing study, 847 ngspice runs, and rewrites `doc/sizing_table.rst`.

`make` also characterises the cells of `char/cells.toml` at the three locked corners with ngspice on the netlists that `signoff extract` writes (`make lib`, about 520 simulation points against a budget of 5,000), and writes each cell's Verilog model with `specify` delays from the typical Liberty (`make verilog`). `doc/models.rst` describes both views.

To measure how far drape reaches beyond the library, run `make reach`. It draws every netlist of `tests/cases/reach/` (cells of 12 to 30 devices that the library does not hold) into `build/reach/`, judges the drawn ones with `signoff run signoff/drape_reach.toml --only drc,lvs`, and prints a table of devices, sites, bound, Metal2 strips, units, wall time and result. A netlist that drape fails stays in the set with its row in `signoff/pending`.

To measure drape, run `make benchmark`. It draws every cell one at a time into `build/benchmark/` and prints a table of each cell's sites, bound, Metal2 shapes, stage statuses, deterministic units and wall seconds, which `doc/drape.rst` keeps with the run that made it.

## Committed views

Every tool writes only under `build/`. The LEF views in `lef/` are committed, and you refresh them on purpose with:

```
make views
```

which copies `build/lef/*.lef` into `lef/`, `build/lib/*.lib` into `lib/` and `build/verilog/*.v` into `verilog/`. Commit the refreshed views on their own. The `rebuilt` check of `signoff` compares every committed view with the one just built, so a change to drape, the template or a schematic fails CI until its views are refreshed.

The library's cells are listed once, in `cells/library.toml`, which the Makefile reads and `signoff/drape.toml` includes. To draw a single cell, for example after editing its schematic, run `make cell CELL=drape_inv_1`, and `make faultcell CELL=drape_inv_1` redraws it even when it is up to date. `doc/cells.rst` says how to add a cell.

## Layout

| path | contents |
|---|---|
| `src/` | drape sources: rule reader, netlist reader, template, placement, routing, drawing, GDS and LEF writers |
| `template/drape.toml` | the cell template (site, tracks, rails, rows) |
| `cells/` | cell schematics, one `.subckt` per file, and each cell's functional Verilog model |
| `lef/` | committed LEF views and the site LEF |
| `lib/`, `verilog/` | committed Liberty at each corner and Verilog models, written by the characteriser and `char/specify.py` |
| `char/` | the characteriser, its cell list, the Liberty writer and the Verilog `specify` writer |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `bench/` | the chain, sizing, hold, gate, domino and tie benches with their measurement code, `cores/` for the circuits that the sizing study compares, `review/` for the cases of the second design review |
| `block/` | the OpenROAD block flow, the block netlists and the KLayout script that writes the block GDS |
| `tools/` | the drawing table, budget, step timer and layout picture scripts |
| `tests/` | `unit/` (Catch2 and Python unittest), `cases/` (inputs written for the tests), `fixtures/` (files taken from elsewhere), `faults/` (planted fault patches) |
| `doc/` | the user guide in reStructuredText, with the design review table |
| `.ci/run` | the CI entry |
| `build/` | everything that is built, never committed |

## Sign-off and open items

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, the project's list of open items, with one reason per row. CI prints that list at the end of every run, and no release is cut while it holds a row.
