# serac-cells

serac-cells is a Python library that draws analog layout on IHP SG13G2 with klayout.db, and the blocks built with it. The primitives are an A B B A differential pair with a dummy at each end, a binary unit array placed common-centroid, a side-by-side rppd pair, an interdigitated rppd load pair with a dummy segment at each end, a tail mirror that places its unit halves and reference halves in a 2D common-centroid grid, a row of multi-finger inverter halves, MIM capacitors and rhigh resistor rows brought down to Metal3, and closed guard rings (ptap, and ntap in NWell for PMOS). A small router joins them with Metal2 straps and Metal3 columns on a track grid and routes the two nets of a matched pair as mirror images. Devices are the kit's own SG13_dev PCells, loaded from `$PDK_ROOT`.

The first block is a 10-bit Cartesian LO phase rotator with a CML-to-CMOS comparator, for phased-array receivers. Its cells and studies are below. "Signed off" means DRC, LVS and extraction in `signoff run`; a row's open items are in `signoff/pending`.

| Cell or study | What it is | State | Notes |
|---|---|---|---|
| `selector_w1`, `selector_w2`, `selector_w4` | polarity-selector cells of weight 1, 2 and 4: a tail switch steers the current into the straight or the crossed pair | drawn, signed off, coupling held to its budget | `doc/selector.rst` |
| `selector_x` | the -1 cell, with the dump pair that keeps every code's current the same | drawn, signed off, coupling held to its budget | `doc/selector.rst` |
| `tail_array` | the unit tails of both axes and their replica reference, common-centroid | drawn, signed off, benched in DC; listed miss `tail_mismatch_nominal` | `doc/tail_array.rst`, `doc/tail_bias.rst` |
| `loads` | the interdigitated rppd load pair | drawn, signed off | `doc/loads.rst` |
| `code_drivers` | the skewed inverters that make S and SB of every code bit | drawn, signed off, benched | `doc/code_drivers.rst` |
| `rotator_core` | the selector cells, tail array, loads and code drivers placed as one core, with a common-mode sense for the replica | drawn, signed off; the phase bench runs every table code at the five corners and over 40 samples, the dc bench every one of the 961 code pairs at the five corners in warm-started sweeps; listed misses `output_amplitude`, `offset_fit_weight_errors`, `offset_against_coupling` | `doc/rotator_core.rst`, `doc/core_benches.rst` |
| `cml2cmos` | the comparator: four split-biased push-pull stages a side, the first twice as wide, with a duty loop on each side | drawn, signed off on its rc extraction; the duty bench runs at the five corners, over 40 samples and at the 8 points of the operating range; `make core-drive` drives it from the extracted core; listed misses `comparator_supply_step`, `comparator_settling`, `comparator_core_drive`, `comparator_input_balance`, `comparator_input_transient`, `comparator_input_below_schematic`, `layout_check_inside_rows` | `doc/cml2cmos.rst` |
| `phase_rotator` | the whole block, the core with the comparator beside its loads | not built | |
| `rotator_sum` | the summing core in schematic, the selector cells of both axes on the loads with ideal tails | schematic, benched (the sign test) | `doc/code_table.rst` |
| code table | the 32 codes chosen from the weighted-sum model, generated and committed with its generator | built, checked in ngspice against the model | `doc/code_table.rst` |
| quantisation | max abs(IPE) against the amplitude window for M = 10 and N = 5 | built | `doc/quantisation.rst` |
| output amplitude | the summing core's amplitude and bandwidth with the tail array, the loads and a wiring estimate | benched; listed miss `output_amplitude` | `doc/output_amplitude.rst` |
| 961-code constellation, I/Q mismatch, PSRR hand estimate, crossings | the characterisation studies | not built | |

## Commands

| Command | What it does |
|---|---|
| `make` | installs the Python packages the library imports into a virtual environment, then draws every layout into `build/gds/` (with the generator's record beside each GDS) and renders every schematic netlist into `build/netlists/` |
| `make check` | builds as above, extracts the cells with `signoff extract`, runs the tests (pytest) and the coupling check beside `signoff run signoff/rotator.toml`, two jobs at a time |

`make` creates that environment in `build/venv` with the `python3` on `PATH`, or uses the active one (`VIRTUAL_ENV`) and creates none, and every target runs from it. This also works where `python3` refuses pip installs (PEP 668), as Debian's own does, once Debian's venv package (`python3-venv`) is installed, which `.ci/run` does when it is missing. `make clean` removes `build/venv` with the rest of `build/`.

Builds in separate clones or output folders can run at the same time, as the sign-off's fault check does. The kit's PCell library is imported through a private temporary folder of its own, the tests keep their folders under `build/pytest/`, and the GDS is written without time stamps, so the same sources give the same bytes.

`make check-layout` runs our own layout check alone (guard rings and mirror-image routing, see `doc/selector.rst`, the ntap rings of the code drivers' PMOS, see `doc/code_drivers.rst`, the centroids of the tail mirror measured on its drawn gates, see `doc/tail_array.rst`, the segments of the load pair, see `doc/loads.rst`, the cells placed whole in the rotator core, see `doc/rotator_core.rst`, and the comparator's two mirrored sides with their capacitors, see `doc/cml2cmos.rst`). `make sign-test` runs the sign test of the code table alone on the summing core, and `make tables` writes the generated code table (`serac/rotator/code_table.csv`) and the quantisation study (`doc/quantisation.csv` and its plot) again. `make coupling` reads the extracted netlists (`signoff extract`, into `build/extracted/`) and holds the input-to-output coupling of every selector cell and of each axis of the core to its budget. `make pictures` draws the layout pictures of the core's and the comparator's notes again. `make decks` writes the core's sign-off decks (`benches/phase.sp`, `benches/dc.sp`) again from the code table. `make mc` runs the 500-sample form of the phase bench's mismatch rows, and `make phase-rc` the phase bench at tt on the rc extraction of the core. `make startup` runs the comparator's start-up cases (a 1 us supply ramp and both extreme states of the duty loops) on its schematic, and `make startup-extracted` runs them at tt on its extracted netlist. `make core-drive` puts the extracted core straight on the extracted comparator at the smallest table entry at tt and at two extreme points of the operating range, and at two more entries at tt, 48 minutes to more than 100 minutes of one core a case (`doc/cml2cmos.rst`, Driven by the core). None of these runs in CI. CI runs `.ci/run`, which checks that the tools are there, prints `signoff/pending` and calls `make check`.

## Tools

The project needs the machine's EDA tools on `PATH`: ngspice, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`. `signoff` is the project's sign-off and is not part of this repository. It prints a verdict as its last line, and only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which CI accepts.

The Python packages are numpy, scipy, jinja2, pytest and klayout 0.30, all served from PyPI, and matplotlib for the quantisation plot, which only `make tables` installs. No named package was refused, so nothing stands in for one.

## Layout of the repository

| Path | Contents |
|---|---|
| `serac/` | the library: `tech.py` (layers, rules, parasitics), `pcells.py`, `primitives/`, `placement.py`, `router.py`, `cells/`, `rotator/` (codes, model, selection, IPE and DPE, the code table and the study, the offset fit, the core's sign-off decks and their post scripts), `comparator/` (the duty bench's post script, the loop's figures and the comparator's own benches), `layout_check.py`, `coupling.py`, `measure.py`, `bench.py`, `build.py`, `picture.py` |
| `cells/` | parameter sets, read by both the layout generators and the schematic templates |
| `templates/` | jinja2 SPICE templates of the schematics |
| `benches/` | ngspice decks: the core's sign-off decks (written by `serac/rotator/decks.py`, read by the post scripts `serac/rotator/phase_bench.py` and `dc_bench.py`), the comparator's duty bench `duty.sp` (read by `serac/comparator/duty.py`) and the jinja2 benches of the tests |
| `signoff/` | `rotator.toml`, the locked specification `rotator.limits.toml`, and `pending` |
| `tests/` | pytest, with `tests/cases/` for our own inputs, `tests/fixtures/` for outside files and `tests/faults/` for the planted faults |
| `doc/` | design notes (the selector cells, the code table, the quantisation study, the tail currents, the code drivers, the rotator core) and `design_review.rst` |
