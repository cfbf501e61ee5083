# obmove

obmove moves your own 1.8 V SKY130 standard cells from the PDK's 2.72 um hd row onto a 4.07 um thick-oxide row for 5 V, with the devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` at L >= 0.5 um. obmove is a Python package that reads and writes Magic `.mag` files and drives Magic, KLayout and ngspice in batch. Today it retargets, exports and characterises cells, places and routes a test block of them, and runs the first part of the sizing loop against mismatch: the Monte Carlo and the regression that name the devices setting tgff_1's worst-case delay. The second part of the sizing loop and the remaining cells and benches of the plan are not built yet, and each of them is a row of `signoff/pending`.

The repository holds the tool and two libraries built with it.

| Library | Row template | Site | Supply | State |
|---|---|---|---|---|
| `obm_lv`, the source cells | `templates/lv272.toml` | the PDK's `unithd`, 0.46 um | 1.80 V | inv_1, tie, tap, fill_1, fill_2, tgff_1 and pufbit_1 drawn and in layout sign-off, with Liberty at tt and ss, routed in the block `idcap` |
| `obm_hv`, the product | `templates/hv407.toml` | `obm_hv`, 0.48 um, in `lef/obm_hv_site.lef` | 5.00 V | inv_1, tie, tap, fill_1, fill_2, tgff_1 and pufbit_1 retargeted and in layout sign-off, with Liberty at tt and ss, routed in the block `idcap` |

The plan of every cell, view and check that is not built yet stands in `signoff/pending`.

## Tools you need

obmove runs on a machine that has these tools on its PATH and the PDK under `$PDK_ROOT`.

| Tool | Used for |
|---|---|
| OpenSTA (`sta`), Icarus Verilog, Yosys | reading the Liberty and Verilog views in the unit tests |
| OpenROAD, and OpenROAD-flow-scripts' flow folder in `$FLOW_HOME` | placing, routing and timing the block `idcap`, with sky130hd's KLayout layer map and RC rules from the flow folder |
| `signoff` | the project's sign-off of every library |
| Magic | drawing, GDS and LEF export, DRC counts while you draw |
| Netgen | LVS, through `signoff` |
| KLayout and its Python module | the implant step of the export, and DRC through `signoff` |
| ngspice | characterisation and benches |
| Python 3.11 | obmove itself |
| the SKY130 PDK `sky130A`, in `$PDK_ROOT` | devices, rules, the hd cells that the source row abuts |

The first `make` creates a Python environment in `build/venv` and fetches the Python packages that obmove imports (numpy, scipy, statsmodels, matplotlib, klayout, liberty-parser and pytest) from the Python package registry, so that run needs network access. Later runs reuse the environment until `pyproject.toml` changes.

## Building and signing off

Run these commands from the repository's root.

| Command | What it does |
|---|---|
| `make` | builds every view that exists and signs it off |
| `make check` | the test command: unit tests, the characteriser's reference on the PDK's own hd cells, the characterisation, routed block and sign-off of `obm_lv` and of `obm_hv`, the benches, then the pending list |
| `make unit` | the unit tests alone |
| `make draw-lv` | runs the drawing scripts `cells/lv/draw_*.py`, which overwrite the `.mag` files they draw |
| `make export-lv` | writes the GDS and LEF of the `obm_lv` cells into `build/gds/lv/` and `build/lef/lv/` |
| `make char-reference` | extracts the PDK's inv_1, buf_2 and dfxtp_1 as `signoff/char_reference.toml` does, into `build/extracted/reference/`, and characterises them with `obmove char` into `build/lib/reference/` |
| `make signoff-reference` | runs `signoff run signoff/char_reference.toml`, which holds those tables to the PDK's own Liberty, and prints the median error of each table |
| `make extract-lv` | exports the `obm_lv` cells and extracts them and the PDK's dfxtp_1 with `signoff extract` into `build/extracted/` |
| `make char-lv` | extracts the `obm_lv` cells and characterises them with `obmove char` into `build/lib/lv/` |
| `make signoff-lv` | exports and characterises the `obm_lv` cells, routes the block and runs `signoff run signoff/obm_lv.toml` |
| `make lef-lv` | copies the rebuilt LEF into the committed `lef/lv/` |
| `make lib-lv` | copies the rebuilt Liberty into the committed `lib/lv/` and regenerates the `specify` blocks of the Verilog models |
| `make retarget-hv` | moves the source cells named in `HV_CELLS` onto the hv407 row, into `build/mag/hv/` |
| `make export-hv` | retargets the `obm_hv` cells and writes their GDS and LEF into `build/gds/hv/` and `build/lef/hv/` |
| `make extract-hv` | exports the `obm_hv` cells and extracts them with `signoff extract` into `build/extracted/` |
| `make char-hv` | extracts the `obm_hv` cells and characterises them with `obmove char` into `build/lib/hv/` |
| `make signoff-hv` | retargets, exports and characterises the `obm_hv` cells, routes the block and runs `signoff run signoff/obm_hv.toml` |
| `make lef-hv` | copies the rebuilt LEF into the committed `lef/hv/` |
| `make lib-hv` | copies the rebuilt `obm_hv` Liberty into `lib/hv/`, regenerates the `specify` blocks and writes `sizing/tgff_1.toml` |
| `make block-lv` | places and routes the block `idcap` of `obm_lv` into `build/block/obm_lv/`, writes its GDS, checks it against `block/obm_lv/idcap.v` and times it at tt and ss (`doc/block.rst`) |
| `make block-hv` | the same for `obm_hv`, into `build/block/obm_hv/` |
| `make block-netlists` | rewrites the committed netlists `block/obm_lv/idcap.v` and `block/obm_hv/idcap.v` with `block/write_idcap.py` |
| `make size` | extracts the `obm_hv` cells and runs `obmove size` on `obm_hv__tgff_1`: 40 dies at tt and ss, the regression of each edge, the objective and the cross-check with Liberty, into `build/size/tgff_1/` (`doc/sizing.rst`) |
| `make size-full` | the same with 300 dies a corner, into `build/full/size/tgff_1/`; not part of CI |
| `make benches` | the check of the PDK's mismatch sigma for the latch NMOS of pufbit_1 against 40 drawn dies, the CLK capacitance cross-check and the second simulation of the pin energies of tgff_1 in both libraries, and the comparison of tgff_1 with the PDK's dfxtp_1 |
| `make pending` | prints `signoff/pending` |
| `make clean` | removes `build/`, the Python environment included |

A recipe that fails leaves no target behind, so the next `make` runs it again and fails in the same place until you mend the cause.

### Settings

You set these on the command line, as in `make check JOBS=2`.

| Variable | Default | Meaning |
|---|---|---|
| `JOBS` | the number of cores that `nproc` reports | ngspice runs that `obmove char` and the benches start at once, each on one thread. On a shared machine, set it to the cores you may use. |
| `PYTHON` | `python3.11` | the Python that creates `build/venv` |

### Running obmove by hand

The Makefile calls obmove for you. To run it yourself, call the command that the Python environment installs, `build/venv/bin/obmove`, after a first `make unit` has created it. `obmove` alone is not on your PATH. `build/venv/bin/obmove --help` lists the commands `export`, `retarget`, `char` and `size`, and `build/venv/bin/obmove COMMAND --help` gives the options of each. When a command cannot run, it prints a line that starts with `COMMAND: FAILED:`, or `COMMAND CELL: FAILED:` for one cell, names the file, option or cell at fault, and exits with status 1.

### Magic's DRC count

`make export-lv`, `make export-hv` and `make retarget-hv` print a Magic full DRC count for each cell, for example `Magic full DRC count 3 (designer feedback, not sign-off)` for `obm_lv__inv_1`. Magic checks the cell alone, without the tap cells that a placed row has. A lone logic cell therefore shows the tap rules nwell.4 (an n-well without an n-tap) and LU.2 and LU.3 (diffusion farther than 15 um from a tap). An `obm_hv` cell whose p-diffusion lies at the 0.15 um keep-out also shows diff/tap.17 (n-well enclosure of MV p-diffusion), because its n-well ends at the cell side, where a neighbour's n-well continues it in a row. The count is the number of error areas that Magic reports, so a signed-off cell can show a count above zero. The count helps you while you draw, and no test or check reads it. Sign-off is `signoff run`, whose drc and abutment checks judge the cell alone and beside its neighbours.

### Time

CI runs `.ci/run`, which calls `make check`. On a clean clone `make check` took 30 minutes on two cores of a shared host in the last run, and 33 and 39 minutes in two earlier runs. The last run spent 7.9 minutes in the sizing Monte Carlo, 6.4 minutes in the characterisation of the two libraries and under a minute in the routing of both blocks. `doc/results.rst` gives the time of each stage and the command that measured it.

## Sign-off

`signoff` is the project's sign-off. The last line of `signoff run` gives the verdict.

| Last line | Meaning |
|---|---|
| `SIGNOFF PASS` | every check passed. Only this is signed off. |
| `SIGNOFF OPEN` | everything that failed is a row of `signoff/pending`. It is not signed off. |
| `SIGNOFF FAIL` | a check failed that is not pending. CI fails. |

A row of `signoff/pending` whose key starts with a library name (`obm_lv:routed`) is an item that `signoff` runs and finds failing. A row that starts with `plan:` is a cell, view, bench, fault or step of the plan that is not built yet. No release is cut while the list holds a row.

## Drawing a source cell

You draw a source cell in Magic on the lv272 row and save it as `cells/lv/obm_lv__NAME.mag`, or you write a drawing script `cells/lv/draw_NAME.py` that writes the `.mag` with the helpers in `cells/lv/drawing.py`, as tgff_1 and pufbit_1 do. You commit the script and its `.mag` together. Beside it you write a schematic, `NAME.spice`, by hand, and a functional Verilog model, `NAME.v`. `doc/templates.rst` gives the row's rails, pin columns, device bands, implant bands and keep-outs, and `doc/cells.rst` describes the cells.

The export writes the GDS with Magic and then widens the implants, the NPC and the HVTP band to the cell sides with KLayout. The signed-off layout of a cell is its GDS in `build/gds/lv/`, not the `.mag`.

## Moving a cell to the 5 V row

`build/venv/bin/obmove retarget --rules rules/lv272_to_hv407.toml cells/lv/obm_lv__NAME.mag` writes `build/mag/hv/obm_hv__NAME.mag`, and `make retarget-hv` runs it on every cell of `HV_CELLS`. It maps the devices to the thick-oxide models, stretches the cell to the 4.07 um row and compacts it in x under the target rules, and it never writes the source. It writes the chain of rules that sets each cell's width to `build/retarget/obm_hv__NAME.path.txt`, and `--explain` prints it too, so you can see why a cell is as wide as it is. `doc/retarget.rst` describes the three steps, the rule table and the messages. You write the hv schematic `cells/hv/obm_hv__NAME.spice` by hand with the widths that the rule table gives, and add the cell to `HV_CELLS` in the Makefile, to `HV_CHAR_NAMES` as well when `obmove char` characterises it, and to `signoff/obm_hv.toml`.

## Repository

| Path | Contents |
|---|---|
| `obmove/` | the package: `mag.py`, `template.py`, `magic.py`, `folders.py`, `retarget/`, `char/`, `sizing/` (the Monte Carlo, search, regression and Liberty cross-check of `obmove size`), `puf.py` and `release.py` (the balance and reset-release benches of pufbit_1, which `signoff` runs), `block/` (the GDS, instance check and timing of the routed block), `cli.py`, `tcl/` |
| `block/` | the block `idcap`: its netlist generator and netlists, the flow files of both libraries, the platform writer, the OpenROAD scripts of place and route and of timing, and the SDC |
| `cells/lv/` | source layouts, their drawing scripts, schematics and Verilog models |
| `cells/hv/` | target schematics and Verilog models; the target layouts are built |
| `templates/`, `rules/` | row templates and the retarget rule table |
| `lef/lv/`, `lef/hv/` | committed LEF views, rebuilt and compared by `signoff`, and the `obm_hv` site |
| `lib/lv/`, `lib/hv/` | committed Liberty of `obm_lv` at tt_025C_1v80 and ss_100C_1v60 and of `obm_hv` at tt_025C_5v00 and ss_100C_4v50, written by `obmove char` |
| `sizing/` | the limits of the sizing loop, `tgff_1.toml`, written by `benches/tgff_limits.py`, and the Monte Carlo bench settings `tgff_1.bench.toml` |
| `benches/` | the project's own benches: `clk_capacitance.py`, `flop_energy.py`, `flop_comparison.py`, `flop_liberty_check.py` (the leakage and slow-D hold of tgff_1 against a second simulation, which `signoff` runs), `tgff_limits.py`, `reference_errors.py`, the cause study `pufbit_causes.py`, the designer's estimate `pufbit_nodes.py` and the study `reference_inv_1.py` |
| `signoff/` | sign-off configurations, among them `char_reference.toml` for the characteriser, and the pending list |
| `tests/` | unit tests, `cases/` (the project's own inputs), `fixtures/` (files taken from elsewhere), `faults/` (planted test bugs) |
| `doc/` | templates, the retargeter, characterisation, sizing, cells, the routed block, results and the design review |
