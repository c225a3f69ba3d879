"""Draws every layout into build/gds with its record, and renders every schematic netlist."""

import argparse
import json
import os
import sys

import jinja2
import klayout.db as db

from serac import params, pcells
from serac.cells import cml2cmos, code_drivers, loads, rotator_core, selector, tail_array

LAYOUTS = {"selector": selector.build, "tail_array": tail_array.build, "loads": loads.build,
           "code_drivers": code_drivers.build, "rotator_core": rotator_core.build, "cml2cmos": cml2cmos.build}
# cells with a schematic and no layout yet
SCHEMATICS = ()


def cells_of(family, root=params.ROOT):
    return [entry["name"] for entry in params.load(family, root)["cell"]]


def draw_layout(family, name, out_dir, root=params.ROOT, **options):
    """Draw cell NAME of FAMILY into OUT_DIR with its record; OPTIONS go to the generator."""
    layout = pcells.new_layout()
    top, record = LAYOUTS[family](layout, name, root, **options)
    os.makedirs(out_dir, exist_ok=True)
    gds = os.path.join(out_dir, f"{name}.gds")
    # write the top cell and what it instantiates, nothing left over
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.select_cell(top.cell_index())
    # no time stamps, so that the same sources give the same bytes
    options.gds2_write_timestamps = False
    layout.write(gds, options)
    record["gds"] = f"{name}.gds"
    with open(os.path.join(out_dir, f"{name}.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return gds


def render_netlist(family, name, out_dir, root=params.ROOT):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(os.path.join(root, "templates")),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template(f"{family}.spice.j2")
    text = template.render(p=params.cell_params(family, name, root))
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlists", default="build/netlists")
    parser.add_argument("--only", nargs="*", help="cell names")
    args = parser.parse_args(argv)
    for family in LAYOUTS:
        for name in cells_of(family):
            if args.only and name not in args.only:
                continue
            print(draw_layout(family, name, args.gds))
            print(render_netlist(family, name, args.netlists))
    for family in SCHEMATICS:
        for name in cells_of(family):
            if not args.only or name in args.only:
                print(render_netlist(family, name, args.netlists))
    return 0


if __name__ == "__main__":
    sys.exit(main())
