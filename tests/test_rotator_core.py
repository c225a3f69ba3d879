"""The rotator core: its floorplan, its supply junctions and its coupling against that of its cells."""

import json
import os
import shutil

import klayout.db as db
import pytest

from serac import build, coupling, params, pcells
from serac.cells import rotator_core
from serac.router import RoutingError
from serac.tech import LAYERS

EXTRACTED = os.path.join(params.ROOT, "build", "extracted")
CUT_CURRENT = 0.4e-3     # A, average DC current of one Via3 cut in the kit's technology LEF
BLOCK_CURRENT = 2.0e-3   # A, 32 unit currents of 62.5 uA through the loads


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rotator_core")
    path = build.draw_layout("rotator_core", "rotator_core", str(folder))
    layout = db.Layout()
    layout.read(path)
    with open(folder / "rotator_core.json", encoding="utf-8") as handle:
        record = json.load(handle)
    return layout, layout.cell("rotator_core"), record


def _placements(top):
    found = {}
    for instance in top.each_inst():
        trans = instance.trans
        found.setdefault(instance.cell.name, []).append((trans.disp.x, trans.disp.y, trans.is_mirror()))
    return found


# floorplan
def test_q_side_is_the_mirror_of_the_i_side(drawn):
    _, top, record = drawn
    placements = _placements(top)
    for entry in record["instances"]:
        assert len(placements[entry["name"]]) == entry["placements"], entry["name"]
    for name in ("selector_w1", "selector_w2", "selector_w4", "selector_x"):
        left = sorted((-x, y) for x, y, mirrored in placements[name] if not mirrored and x < 0)
        right = sorted((x, y) for x, y, mirrored in placements[name] if mirrored and x > 0)
        assert left and left == right, name
    for name in ("tail_array", "loads", "code_drivers"):
        assert [x for x, _, _ in placements[name]] == [0], name


def test_selectors_in_the_order_of_the_parameter_set(drawn):
    _, _, record = drawn
    order = params.cell_params("rotator_core", "rotator_core")["floorplan"]["order"]
    xs = [record["floorplan"][suffix] for suffix in order]
    assert xs == sorted(xs, reverse=True) and xs[0] < 0


def test_every_port_labelled_once(drawn):
    layout, top, record = drawn
    index = layout.find_layer(*LAYERS["Metal3.text"])
    texts = [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(record["ports"])
    assert record["ports"] == ["IP", "IN", "QP", "QN", "DI0", "DI1", "DI2", "DI3", "DI4", "DQ0", "DQ1", "DQ2",
                               "DQ3", "DQ4", "IBIAS", "OUTP", "OUTN", "VDD", "VSS"]


def test_drawing_inside_the_boundary(drawn):
    layout, top, record = drawn
    box = top.bbox()
    x0, y0, x1, y1 = (round(value / layout.dbu) for value in record["boundary"])
    assert x0 <= box.left and box.right <= x1 and y0 <= box.bottom and box.top <= y1


# supply junctions on the path of the load current
def _cuts_in(layout, top, x0, y0, x1, y1):
    index = layout.find_layer(*LAYERS["Via3"])
    window = db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
    return (db.Region(top.begin_shapes_rec(index)) & window).count()


def test_supply_junctions_carry_the_block_current(drawn):
    layout, top, record = drawn
    strap = params.cell_params("rotator_core", "rotator_core")["supply"]["strap_width"]
    junctions = {}
    for net, supply in record["supply"].items():
        x = supply["frame"]
        for y in supply["straps"]:
            for side in (-1, 1):
                junctions[f"{net} frame at ({side * x:.2f}, {y:.2f})"] = (side * x - 1, y - strap / 2,
                                                                          side * x + 1, y + strap / 2)
    loads_top = max(supply["straps"][1] for net, supply in record["supply"].items() if net == "VDD")
    junctions["VDD into the loads"] = (-1.0, loads_top - strap / 2, 1.0, loads_top + strap / 2)
    for name, box in junctions.items():
        assert _cuts_in(layout, top, *box) * CUT_CURRENT >= 2 * BLOCK_CURRENT, name


# the parameter set
def _root_with(tmp_path, order):
    for folder in ("cells", "templates"):
        shutil.copytree(os.path.join(params.ROOT, folder), tmp_path / folder)
    path = tmp_path / "cells" / "rotator_core.toml"
    text = path.read_text().replace('order = ["3A", "2", "3B", "1", "0", "X"]', f"order = {json.dumps(order)}")
    path.write_text(text)
    return str(tmp_path)


@pytest.mark.parametrize("order", [["3A", "2", "3B", "1", "0"], ["3A", "2", "3B", "1", "0", "X", "X"],
                                   ["3A", "2", "3B", "1", "0", "Y"]])
def test_floorplan_must_name_every_cell_once(tmp_path, order):
    root = _root_with(tmp_path, order)
    with pytest.raises(RoutingError, match="every selector cell once"):
        rotator_core.build(pcells.new_layout(), "rotator_core", root)


# coupling: the core's figure against the sum of its cells' own
def _netlist(name):
    path = os.path.join(EXTRACTED, f"{name}.spice")
    if not os.path.isfile(path):
        pytest.fail(f"no extracted netlist {path}; run make extracted")
    return coupling.joined(coupling.read_netlist_file(path))


def test_core_coupling_is_that_of_its_cells():
    # The shields keep the bus out of it, so each axis of the core must show what its six
    # cells show on their own, within half of it: a factor of 2 or a sign is caught.
    order = params.cell_params("rotator_core", "rotator_core")["floorplan"]["order"]
    cells = sum(coupling.differential_coupling(_netlist(rotator_core.SELECTORS[suffix][0]))[0] for suffix in order)
    core = _netlist("rotator_core")
    for _, positive, negative in coupling.AXES:
        figure = coupling.differential_coupling(core, (positive, negative))[0]
        print(f"{positive}/{negative}: core {figure * 1e15:.4f} fF, its cells {cells * 1e15:.4f} fF")
        assert abs(figure - cells) <= 0.5 * abs(cells)
        assert abs(figure) <= coupling.CORE_BUDGET


def test_output_wiring_balance_comes_from_the_cells():
    # The lines and the loads' junction are symmetric between OUTP and OUTN, so whatever
    # the core adds to its cells' own output wiring must be the same on both, within 1 fF.
    order = params.cell_params("rotator_core", "rotator_core")["floorplan"]["order"]
    placed = [rotator_core.SELECTORS[suffix][0] for suffix in order] * 2 + ["loads"]
    core = _netlist("rotator_core")
    added = {}
    for net in ("OUTP", "OUTN"):
        own = coupling.net_capacitance(core, net)
        cells = sum(coupling.net_capacitance(_netlist(name), net) for name in placed)
        added[net] = own - cells
        print(f"{net}: {own * 1e15:.1f} fF in the core, {cells * 1e15:.1f} fF in its cells, "
              f"{added[net] * 1e15:.1f} fF added")
    print(f"OUTP to OUTN: {core.capacitance('OUTP', 'OUTN') * 1e15:.1f} fF")
    assert min(added.values()) > 0
    assert abs(added["OUTP"] - added["OUTN"]) <= 1e-15
