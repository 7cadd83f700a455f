# ILKA

ILKA is a domino standard-cell library for SKY130 and the test structures that compare the clock-delayed dual keeper with a conventional keeper and with high-speed domino. The cells are footed domino gates with an output inverter, drawn double height on pairs of 2.72 um kit rows. Each view is generated from source by the Python package `ilka`.

The schematic of each cell is written with Hdl21 and sky130-hdl21. The layout is generated from a text stick diagram through a rule table into Magic. The two paths are independent, and LVS compares them. Each drawn cell is characterised with ngspice on its extracted netlist at four corners into Liberty, and its Verilog model takes its specify values from the Liberty tables. The shuttle macro, a routed block with delay chains of each keeper style, an addressable array and corner references, is generated as a structural netlist and placed and routed with OpenROAD-flow-scripts.

## Requirements

The tools below must be installed on the machine. The versions are those found on the build machine.

| tool | version | used for |
|---|---|---|
| Magic | 8.3.629 | layout, LEF and extraction |
| Netgen | 1.5.321 | LVS |
| KLayout | 0.30.8 | the PDK's DRC deck |
| ngspice | 45 | benches and characterisation |
| OpenROAD-flow-scripts | OpenROAD 26Q2, in `$FLOW_HOME` | place and route of the shuttle macro |
| Yosys | 0.69 | synthesis in the flow and Liberty reading |
| sky130A PDK | in `$PDK_ROOT`, with `PDK=sky130A` | models, rule decks and kit cells |
| `signoff` | 1.6c | sign-off of the library |

Python 3.11 or 3.12 with the venv module is needed to create the virtual environments, as Hdl21 7.0.0 accepts Python 3.7 to 3.12 and `ilka` 3.11 and newer. `make` takes the first of `python3.12`, `python3.11` and `python3` on the `PATH` that is such a Python and uses it for both environments, and stops with a message when none is. `make PYTHON=/path/to/python`, or `PYTHON` in the environment, overrides the choice. Hdl21 7.0.0 and sky130-hdl21 7.0.0 are installed from PyPI into `.venv-hdl21`, and pytest into `.venv`. On a new machine `.ci/run` installs the Debian packages that provide the shared libraries of these tools, runs `make test` and prints the pending list.

The `signoff` command is installed on the machine and is configured by the project in `signoff/ilka.toml`. The last line of its output is the verdict, and the library is signed off only when that line is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item stands on the pending list `signoff/pending`, which also holds the cells, faults, benches and shuttle parts that are not built yet.

## Building

| command | action |
|---|---|
| `make` | Builds every view into `build/`: the schematic `build/spice/ilka.spice` with Hdl21 in `.venv-hdl21`, the layouts from `cells/*.stick` into `build/mag`, the LEF `build/lef/ilka.lef` with Magic, the extracted netlists with `signoff extract`, the Liberty files `build/lib/ilka__CORNER.lib` with ngspice, the Verilog models `build/verilog/ilka.v` and the shuttle macro (`make shuttle`). Each step prints its time, and `build/lib/characterise.txt` gives the transient analyses and core-seconds of each cell and corner. |
| `make test` | Builds the views and the Liberty and Verilog models, runs pytest, runs the project's own abutment array through the PDK's KLayout deck (`make abutment`) and its hvtp.4 check of the written GDS (`make hvtp`), then `signoff run signoff/ilka.toml`, which also runs the specification benches at the four corners and plants the faults of `tests/faults/`. |
| `make shuttle` | Writes the shuttle netlist `build/shuttle/shuttle.v` with `python -m ilka.shuttle` and runs OpenROAD-flow-scripts in `$FLOW_HOME` on `shuttle/config.mk` through routing to `build/shuttle/results/sky130hd/shuttle/base/6_final.gds`. Every output of the flow stays under `build/shuttle/`. |
| `make shuttle-sta` | Runs OpenSTA (`shuttle/sta.tcl`) on the routed shuttle at tt_025C_1v80 and ss_100C_1v60 and writes `build/shuttle/sta_CORNER.txt`. |
| `make sizing` | Sweeps the keeper length of each schematic on a grid of its own against the hold-level bench at the four corners, runs the half-keeper fault at the chosen length and writes `runs/sizing/keepers.txt` (doc/cells.rst). It is not part of `make test`. |
| `make update` | Copies the rebuilt schematic, LEF, Liberty and Verilog over the committed `spice/ilka.spice`, `lef/ilka.lef`, `lib/` and `verilog/ilka.v`, which `signoff` holds equal to the rebuilt ones. |

Both commands create the virtual environments they need on a new machine.

## Repository

| folder | contents |
|---|---|
| `ilka/` | the Python package that builds the views |
| `cells/` | one stick diagram for each drawn cell |
| `spice/` | schematic netlist of the library |
| `lef/` | LEF with the `ilkadbl` site and the cells |
| `lib/` | Liberty at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 |
| `verilog/` | Verilog models of the cells |
| `benches/` | ngspice decks of the specification rows, run by `signoff run` at the four corners |
| `runs/` | short reports of runs quoted in `doc/` |
| `shuttle/` | flow configuration, constraints and power-grid scripts of the shuttle macro |
| `signoff/` | sign-off configuration and the pending list |
| `tests/` | pytest tests, with inputs written here in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` and fault patches in `tests/faults/` |
| `doc/` | reference manual in reStructuredText |

## Cells

The output X is low while CLK is low (precharge) and takes the function of the inputs while CLK is high (evaluation). Inputs must be low or rising while CLK is high. Ports follow the kit: inputs A0 to A15 (or A1, A2, B1), clock CLK, output X, and supplies VPWR, VGND, VPB and VNB.

| cell | function in evaluation | keeper | status |
|---|---|---|---|
| ilka_dor8_ck_1 | A0 or ... or A7 | conventional | drawn |
| ilka_dor8_dk_1 | A0 or ... or A7 | clock-delayed dual | drawn |
| ilka_dao21_dk_1 | (A1 and A2) or B1 | clock-delayed dual | drawn |
| ilka_dor8_hs_1 | A0 or ... or A7 | high-speed domino | not built yet |
| ilka_dor16_ck_1 | A0 or ... or A15 | conventional | not built yet |
| ilka_dor16_dk_1 | A0 or ... or A15 | clock-delayed dual | not built yet |
| ilka_dor8_dk_2 | A0 or ... or A7, twice the output drive | clock-delayed dual | not built yet |
| ilka_dao21_ck_1 | (A1 and A2) or B1 | conventional | not built yet |
| ilka_dor8_dkw_1 | as ilka_dor8_dk_1, keepers 1.5 times as wide | clock-delayed dual | not built yet |
| ilka_dor8_dkww_1 | as ilka_dor8_dk_1, keepers twice as wide | clock-delayed dual | not built yet |

The cells that are not built yet stand on the pending list.

## Areas

ilka_dor8_ck_1 is 8 sites wide (3.68 by 5.44 um, 20.02 um2) and ilka_dor8_dk_1 is 11 sites wide (5.06 by 5.44 um, 27.53 um2). The kit's static 8-input OR (two nor4_1 and one nand2_1) takes 16.27 um2, so the cells are 1.23 and 1.69 times its area, against the specification's limit of 1.5 times (24.4 um2) for ilka_dor8_dk_1. That limit stands on the pending list with the rules that stop a 9-site drawing (doc/template.rst). ilka_dao21_dk_1 is 10 sites wide (4.60 by 5.44 um, 25.02 um2), 3.33 times the kit's a21o_1 (7.51 um2). The figures are the outline areas of `signoff run signoff/ilka.toml` (check lvs).

## Shuttle macro

The shuttle macro `ilka_shuttle` holds late-input and clock-edge chains of 16 cells for each keeper style, an addressable array with one instance of every drawn cell, and three kit inverter rings as corner references. `ilka/shuttle.py` writes its netlist, and OpenROAD-flow-scripts places and routes it with the ILKA views (doc/shuttle.rst).
