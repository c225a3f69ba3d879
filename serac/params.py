"""Parameter sets of the cells, shared by the layout generators and the schematic templates."""

import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name, root=ROOT):
    path = os.path.join(root, "cells", f"{name}.toml")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def cell_params(family, cell_name, root=ROOT):
    data = load(family, root)
    for entry in data["cell"]:
        if entry["name"] == cell_name:
            merged = {key: value for key, value in data.items() if key != "cell"}
            merged["cell"] = dict(entry)
            return merged
    raise KeyError(f"{family} has no cell {cell_name!r}")
