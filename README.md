# serac-cells

serac-cells is a Python library that draws analog layout on IHP SG13G2 with klayout.db, and the blocks built with it. The primitives are an A B B A differential pair with a dummy at each end, a binary unit array placed common-centroid, a side-by-side rppd pair, an interdigitated rppd load pair with a dummy segment at each end, a tail mirror that places its unit halves and reference halves in a 2D common-centroid grid, a row of multi-finger inverter halves, and closed guard rings (ptap, and ntap in NWell for PMOS). A small router joins them with Metal2 straps and Metal3 columns on a track grid and routes the two nets of a matched pair as mirror images. Devices are the kit's own SG13_dev PCells, loaded from `$PDK_ROOT`.

The first block is a 10-bit Cartesian LO phase rotator with a CML-to-CMOS comparator, for phased-array receivers. This release holds its four polarity-selector cells (`selector_w1`, `selector_w2`, `selector_w4` and the -1 cell `selector_x`), its tail array (`tail_array`, the unit tails of both axes with their replica reference, `doc/tail_array.rst`), its output loads (`loads`, `doc/loads.rst`), its code drivers (`code_drivers`, the skewed inverters that make S and SB of every code bit cross above mid-rail, `doc/code_drivers.rst`) and the rotator core that places them all with a common-mode sense for the tail array's replica (`rotator_core`, `doc/rotator_core.rst`), drawn and signed off in DRC, LVS and extraction, and the rotator's code table with the quantisation study and the weighted-sum model (`doc/code_table.rst`, `doc/quantisation.rst`), checked in ngspice on the schematic summing core `rotator_sum` (the selector cells of both axes on the loads) with ideal tails. The first schematic run of `rotator_core` at tt is in `doc/rotator_core.rst` too. The output amplitude of the summing core with the tail array, the loads and a stated wiring estimate is in `doc/output_amplitude.rst`. The phase and dc benches run the extracted core in the sign-off: every table code at 2 GHz at the five corners and over 40 mismatch samples, and the output common mode over 343 of the 961 valid code pairs at the five corners (`doc/core_benches.rst`). The comparator `cml2cmos` (split-biased push-pull stages with a duty loop on each side, `doc/cml2cmos.rst`) is drawn with its own MIM capacitor and rhigh resistor-row primitives and signed off in DRC, LVS and extraction, and the sign-off runs its duty bench on the extracted netlist at the five corners, over 40 mismatch samples and at the 8 points of the operating range. What is not built yet is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | installs the Python packages the library imports, then draws every layout into `build/gds/` (with the generator's record beside each GDS) and renders every schematic netlist into `build/netlists/` |
| `make check` | builds as above, extracts the cells with `signoff extract`, runs the tests (pytest) and the coupling check beside `signoff run signoff/rotator.toml`, two jobs at a time |

Builds in separate clones or output folders can run at the same time, as the sign-off's fault check does. The kit's PCell library is imported through a private temporary folder of its own, the tests keep their folders under `build/pytest/`, and the GDS is written without time stamps, so the same sources give the same bytes.

`make check-layout` runs our own layout check alone (guard rings and mirror-image routing, see `doc/selector.rst`, the ntap rings of the code drivers' PMOS, see `doc/code_drivers.rst`, the centroids of the tail mirror measured on its drawn gates, see `doc/tail_array.rst`, the segments of the load pair, see `doc/loads.rst`, the cells placed whole in the rotator core, see `doc/rotator_core.rst`, and the comparator's two mirrored sides with their capacitors, see `doc/cml2cmos.rst`). `make sign-test` runs the sign test of the code table alone on the summing core, and `make tables` writes the generated code table (`serac/rotator/code_table.csv`) and the quantisation study (`doc/quantisation.csv` and its plot) again. `make coupling` reads the extracted netlists (`signoff extract`, into `build/extracted/`) and holds the input-to-output coupling of every selector cell and of each axis of the core to its budget. `make pictures` draws the layout pictures of the core's and the comparator's notes again. `make decks` writes the core's sign-off decks (`benches/phase.sp`, `benches/dc.sp`) again from the code table. `make mc` runs the 500-sample form of the phase bench's mismatch rows, `make dc-full` the dc bench over all 961 valid code pairs (the sign-off runs 343 of them), and `make phase-rc` the phase bench at tt on the rc extraction of the core. `make startup` runs the comparator's start-up cases (a 1 us supply ramp and both extreme states of the duty loops) on its schematic, and `make startup-extracted` runs them at tt on its extracted netlist. None of these runs in CI. CI runs `.ci/run`, which checks that the tools are there, prints `signoff/pending` and calls `make check`.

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
