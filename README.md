# Ovrail

Ovrail is a SKY130 standard-cell library for time-enclosed logic (TEL), drawn by a Python package from its own device PCells upwards. Every bit travels on a rail pair (X_T, X_F). Both rails are low in precharge, one rail rises first during evaluation and the order of arrival is the value, and both rails are high in post-charge. A delayed clock CKD closes the evaluation window, so a stopped clock leaves every combinational gate in precharge or post-charge whatever the data. Cells that hold data are designed as two identical branches that store complementary values, so their stopped-clock leakage does not depend on the data. The circuit style follows "SC-DDPL as a Countermeasure against Static Power Side-Channel Attacks" (section 3).

The cells are double height (5.44 um, two sky130_fd_sc_hd rows) on the site ovr_dh and are placed among hd cells by OpenROAD. The user guide in doc/ describes the template, the cells, the PCells and the flow.

## Requirements

- `signoff`, the project's sign-off tool, on PATH.
- OpenROAD, Magic, Netgen, KLayout, ngspice and Yosys on PATH.
- OpenROAD-flow-scripts in `$FLOW_HOME`.
- The sky130A PDK in `$PDK_ROOT/sky130A`.
- Python 3.11 (`python3`) with its venv module, and GNU make.

The Python packages (gdstk, ortools, z3-solver, numpy, pytest) are installed from PyPI into `.venv` by the build itself.

## Building and testing

On a fresh machine you run:

```
make
make test
```

`make` installs the Python packages into `.venv`, proves the rail functions of every logic cell with z3, synthesises every cell with CP-SAT (one process a cell, as many at once as the machine has cores), characterises every cell into Liberty at both corners of the specification (lib/, rebuilt into build/lib), draws the PCell grid, places and routes the routed block (blocks/tour) and runs `signoff run` on signoff/ovrail.toml and then on signoff/pcells.toml. `make test` does the same with the unit tests, which run beside the characterisation once the cells are built and extracted. The unit tests read the cells from build/ and synthesise only small circuits of their own, and ovr_dand2_1 once to show that a rebuild is byte-identical. The build keeps cell views and CP-SAT answers in build/cache (`$OVRAIL_CACHE`), keyed by the hash of their inputs, and the sign-off's fault entries share it. The rail-pair bench (`python -m ovrail.benches.pairs`) and the arrival-order bench (`python -m ovrail.benches.order`) run inside the library's sign-off.

`make datasheet` compares the cells with the nearest sky130_fd_sc_hd cells and writes doc/datasheet.md. It is not part of `make test`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, one row per item with its reason, and the command exits 0. `SIGNOFF FAIL` (exit 1) and `SIGNOFF ERROR` (exit 2) make `make` and `make test` fail. The full report of a run is in build/signoff/NAME/report.json.

## Drawing a device

The device PCells can be used on their own from Python in the project's environment:

```python
from ovrail import pcells
from ovrail.shapes import write_gds

shapes, model = pcells.fet("nfet_01v8", 1.0, l=0.15, nf=2)
write_gds([shapes.to_cell("my_nfet")], "my_nfet.gds")
```

`model` is the SPICE model that the drawn device extracts to (here sky130_fd_pr__nfet_01v8). A parameter past a rule raises `pcells.PCellError`, whose message names the rule and the value (`difftap.2: pfet W 0.41 um is below 0.42 um`). `pcells.tap`, `pcells.guard_ring` and `pcells.via_stack` work the same way.

The acceptance grid (signoff/pcells.toml) is drawn by `make pcells` and judged by `signoff run signoff/pcells.toml`. To score the PCells on random legal parameters, draw a set from a seed and run the sign-off on it:

```
.venv/bin/python -m ovrail.pcell_grid --random 40 --seed 1 --out build/pcells_random --config signoff/pcells_random.toml
signoff run signoff/pcells_random.toml
```

A random draw is a score and is not part of CI. Do not commit its configuration.

## Repository

| folder | contents |
|---|---|
| ovrail/ | the Python package (technology rules, PCells, placement and routing, drawing, views) |
| cells/ | hand-written CDL schematics and Verilog models, one of each per cell |
| lef/ | committed LEF abstracts, compared with the rebuilt ones |
| lib/ | committed Liberty files of both corners, written by ovrail.char |
| blocks/ | routed blocks (tour) with their netlists, flow configuration, SDC, tap and PDN scripts |
| signoff/ | sign-off configurations, the locked specification limits and the pending list |
| tests/ | pytest unit tests, with tests/cases (inputs written by the project), tests/fixtures (files from elsewhere) and tests/faults (deliberate fault patches) |
| doc/ | user guide, design review table, synthesis report and datasheet |

Everything that the build writes goes to build/, which is not committed.

## CI run times

CI runs `.ci/run`, which installs the system packages it needs, checks the tools and the PDK, and calls `make test` with a limit of 60 minutes for the whole run. It prints the time of each stage as it goes, the sign-off verdicts and signoff/pending.

The table gives two runs of `.ci/run` on clean clones of commit c145e36 on 2026-12-21, with five cells: one on the whole 8-core machine and one pinned to 2 cores with `taskset -c 0,1 .ci/run`. Each stage stands beside its budget on 2 cores. The characterisation runs beside the unit tests, so the two stages overlap, and the library's sign-off includes its five fault entries.

| stage | budget on 2 cores | 8 cores | 2 cores |
|---|---|---|---|
| install (system packages and .venv) | 2 min | 29 s | 35 s |
| build cells (CP-SAT synthesis) | 8 min | 207 s | 185 s |
| extract (signoff extract) | | 2 s | 4 s |
| characterise (Liberty, two corners) | 10 min | 313 s | 1,033 s |
| unit tests | 4 min | 141 s | 107 s |
| place and route (blocks/tour) | 4 min | 9 s | 11 s |
| sign-off of the library, faults included | 12 min | 290 s | 395 s |
| sign-off of the PCell grid | 1 min | 7 s | 14 s |
| whole CI run | 60 min | 857 s | 1,678 s |

Both runs end with SIGNOFF OPEN for the library and the PCell grid, with the same checks passing and the same items open. The characterisation takes most of the 2-core run, in the setup and hold tables of ovr_ddff_1, and is over its budget (signoff/pending, ci:characterise). The build stage waits on ovr_ddff_1, whose placement takes most of it on one core, and ovr_ddff_1 and ovr_conv_1 build in more than their deterministic limits plus one minute (signoff/pending, ci:build_cells). The PRESENT slices and their study are not built, so their stage is not in the table.
