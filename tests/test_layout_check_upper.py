"""Layout check on MIM capacitors, the stack above Metal4 and rhigh resistor rows, in synthetic cells."""

import json
import re

import klayout.db as db
import pytest

from serac import layout_check, pcells
from serac.primitives.guard_ring import draw_ring
from serac.tech import LAYERS

STEP = 0.005  # one grid step, um

# A stand-in for the kit's cmim left of the axis (layer, x0, y0, x1, y1 in um): the MIM box on
# its Metal5 bottom plate, the TopMetal1 top plate on a Vmim cut, and each plate brought down
# to its own Metal3 pad, the top plate through a Metal5 island.
CAPACITOR = [
    ("MIM", -9.0, 0.0, -5.0, 4.0),
    ("Metal5", -9.6, -0.6, -4.4, 4.6),
    ("Vmim", -7.21, 1.79, -6.79, 2.21),
    ("TopMetal1", -8.8, 0.2, -5.2, 3.8),
    ("TopMetal1", -5.2, 1.18, -1.6, 2.82),
    ("Metal5", -3.2, 1.0, -1.6, 3.0),
    ("TopVia1", -2.61, 1.79, -2.19, 2.21),
    ("Via4", -2.495, 2.405, -2.305, 2.595),
    ("Metal4", -2.9, 1.2, -1.9, 2.8),
    ("Via3", -2.495, 1.405, -2.305, 1.595),
    ("Metal3", -2.9, 1.2, -1.9, 2.8),
    ("Via4", -7.095, -0.495, -6.905, -0.305),
    ("Metal4", -7.5, -3.0, -6.5, -0.2),
    ("Via3", -7.095, -2.695, -6.905, -2.505),
    ("Metal3", -7.5, -3.0, -6.5, -2.2),
]
CAPACITOR_LABELS = {"PA": (-2.4, 2.5), "NA": (-7.0, -2.6), "PB": (2.4, 2.5), "NB": (7.0, -2.6)}
CAPACITOR_LAYERS = {layer_name for layer_name, *_ in CAPACITOR}


def insert(cell, shapes):
    for layer_name, *box in shapes:
        cell.shapes(cell.layout().layer(*LAYERS[layer_name])).insert(db.DBox(*box))


def add_labels(cell, labels):
    for text, (x, y) in labels.items():
        cell.shapes(cell.layout().layer(*LAYERS["Metal3.text"])).insert(db.DText(text, db.DTrans(x, y)))


def write(folder, layout, top, instances, matched, crossovers=(), ports=()):
    layout.write(str(folder / f"{top.name}.gds"))
    record = {"cell": top.name, "axis": 0.0, "instances": instances, "matched": matched,
              "crossovers": list(crossovers), "ports": sorted(ports), "gds": f"{top.name}.gds"}
    path = folder / f"{top.name}.json"
    path.write_text(json.dumps(record))
    return path


def findings(path):
    return layout_check.check_record(str(path))[1]


def layers_of(found):
    """The layers that the match findings name."""
    return {re.search(r" on (\w+)(?: at |$)", message).group(1) for rule, message in found if rule == "match"}


def capacitor_cell(layout, name, moved=None):
    """The stand-in capacitor as cell NAME; MOVED shifts its first shape on that layer one step in x."""
    cell = layout.create_cell(name)
    shapes = list(CAPACITOR)
    if moved is not None:
        index = next(index for index, (layer_name, *_) in enumerate(shapes) if layer_name == moved)
        layer_name, x0, y0, x1, y1 = shapes[index]
        shapes[index] = (layer_name, x0 + STEP, y0, x1 + STEP, y1)
    insert(cell, shapes)
    return cell


def capacitor_pair(folder, name="caps", shift=0.0, moved=None, placed=("cap_p", "cap_n"), crossovers=()):
    """Two stand-in capacitors as mirror images about the axis, cap_n right of it, and the record.

    SHIFT moves the whole of cap_n in x (um) and MOVED one of its shapes; PLACED names the cells
    drawn, while the record always lists both.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    placements = {"cap_p": db.DTrans(), "cap_n": db.DTrans(db.DTrans.M90, shift, 0.0)}
    for cell_name in placed:
        cell = capacitor_cell(layout, cell_name, moved if cell_name == "cap_n" else None)
        top.insert(db.DCellInstArray(cell.cell_index(), placements[cell_name]))
    add_labels(top, CAPACITOR_LABELS)
    instances = [{"name": "cap_p", "kind": "capacitor"}, {"name": "cap_n", "kind": "capacitor"}]
    return write(folder, layout, top, instances, [["PA", "PB"], ["NA", "NB"]], crossovers, CAPACITOR_LABELS)


# capacitors
def test_mirrored_capacitors_pass(tmp_path):
    assert findings(capacitor_pair(tmp_path)) == []


@pytest.mark.parametrize("shift", [STEP, -STEP], ids=["outwards", "inwards"])
def test_capacitor_one_grid_step_off_fails(tmp_path, shift):
    found = findings(capacitor_pair(tmp_path, shift=shift))
    assert found and all(rule == "match" for rule, _ in found)
    assert layers_of(found) == CAPACITOR_LAYERS


@pytest.mark.parametrize("layer_name", sorted(CAPACITOR_LAYERS))
def test_capacitor_with_one_shape_off_fails_on_that_layer(tmp_path, layer_name):
    found = findings(capacitor_pair(tmp_path, moved=layer_name))
    assert found and all(rule == "match" for rule, _ in found)
    assert layers_of(found) == {layer_name}


def test_capacitor_under_a_crossover_box_is_still_compared(tmp_path):
    # the box and its reflection cover both capacitors, which would excuse Metal3 and Metal4
    found = findings(capacitor_pair(tmp_path, shift=STEP, crossovers=[[-10.0, -3.5, -1.0, 5.0]]))
    assert layers_of(found) == CAPACITOR_LAYERS


def test_missing_capacitor_fails(tmp_path):
    found = findings(capacitor_pair(tmp_path, placed=("cap_p",)))
    assert ("instances", "instance cap_n is missing") in found


def test_capacitors_of_a_placed_cell_are_compared(tmp_path):
    # the pair drawn as its own cell, with its own record, and placed once in a top cell whose
    # crossover box would excuse Metal3 and Metal4
    block = capacitor_pair(tmp_path, name="caps", shift=STEP)
    layout = db.Layout()
    layout.read(str(block.with_suffix(".gds")))
    top = layout.create_cell("duo")
    top.insert(db.DCellInstArray(layout.cell("caps").cell_index(), db.DTrans()))
    add_labels(top, CAPACITOR_LABELS)
    path = write(tmp_path, layout, top, [{"name": "caps", "kind": "cell"}], [["PA", "PB"], ["NA", "NB"]],
                 [[-10.0, -3.5, -1.0, 5.0]], CAPACITOR_LABELS)
    assert layers_of(findings(path)) == CAPACITOR_LAYERS


# the stack above Metal4
def tower(x):
    """From a Metal3 pad at x (um) up to a TopMetal1 piece."""
    return [("Metal3", x - 0.5, -0.5, x + 0.5, 0.5), ("Via3", x - 0.095, -0.095, x + 0.095, 0.095),
            ("Metal4", x - 0.5, -0.5, x + 0.5, 0.5), ("Via4", x - 0.095, -0.095, x + 0.095, 0.095),
            ("Metal5", x - 0.5, -0.5, x + 0.5, 0.5), ("TopVia1", x - 0.21, -0.21, x + 0.21, 0.21),
            ("TopMetal1", x - 1.0, -1.0, x + 1.0, 5.0)]


# two towers whose TopMetal1 meets only through a Vmim cut each onto one MIM box, over a
# Metal5 bottom plate brought down to its own Metal3 pad at (0, -3)
PLATE_JOIN = tower(-3.0) + tower(3.0) + [
    ("Vmim", -3.21, 3.79, -2.79, 4.21), ("Vmim", 2.79, 3.79, 3.21, 4.21), ("MIM", -3.5, 3.0, 3.5, 5.0),
    ("Metal5", -4.1, 2.4, 4.1, 5.6), ("Via4", -0.095, 2.505, 0.095, 2.695),
    ("Metal4", -0.5, -3.5, 0.5, 3.0), ("Via3", -0.095, -3.095, 0.095, -2.905), ("Metal3", -0.5, -3.5, 0.5, -2.5)]


def plate_nets(without=None):
    """The nets under the Metal3 pads of PLATE_JOIN, drawn without the shapes of layer WITHOUT."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("join")
    insert(top, [shape for shape in PLATE_JOIN if shape[0] != without])
    nets = layout_check.Nets(layout, top)
    return [nets.at(x, y).cluster_id for x, y in ((-3000, 0), (3000, 0), (0, -3000))]


def test_net_through_vmim_and_mim_is_one_net():
    left, right, bottom = plate_nets()
    assert left == right
    assert bottom != left


def test_kit_cmim_plates_are_two_nets():
    layout = pcells.new_layout()
    device = pcells.device(layout, "cmim", w="5.77u", l="5.77u")
    top = layout.create_cell("kit_cap")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    nets = layout_check.Nets(layout, top)
    # the MIM box spans (0, 0; 5.77, 5.77) um, and the Metal5 plate reaches 0.6 um beyond it
    plus = nets.at(2885, 2885, "MIM").cluster_id
    assert nets.at(2885, 2885, "TopMetal1").cluster_id == plus
    assert nets.at(-300, -300, "Metal5").cluster_id != plus


@pytest.mark.parametrize("without", ["MIM", "Vmim", "TopVia1", "Via4"])
def test_net_without_a_layer_of_the_stack_falls_apart(without):
    left, right, bottom = plate_nets(without)
    assert len({left, right, bottom}) == 3


def test_upper_wiring_inside_a_crossover_box_is_compared_exactly(tmp_path):
    # B's TopMetal1 one step longer than the mirror of A's, inside a box that covers both
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("upper")
    left = tower(-3.0)
    right = [(name, -x1, y0, -x0, y1) for name, x0, y0, x1, y1 in left]
    right[-1] = ("TopMetal1", 2.0, -1.0, 4.0, 5.0 + STEP)
    insert(top, left + right)
    labels = {"A": (-3.0, 0.0), "B": (3.0, 0.0)}
    add_labels(top, labels)
    path = write(tmp_path, layout, top, [], [["A", "B"]], [[-6.0, -2.0, -0.5, 6.0]], labels)
    found = findings(path)
    assert layers_of(found) == {"TopMetal1"}
    assert all(rule == "match" for rule, _ in found)


# rhigh resistor rows
BARS = (-5.0, -4.0, -3.0)  # dummy, unit, dummy
RING_INNER = (-5.8, -0.6, -2.2, 4.6)


def row_cell(layout, name, head_shift=0.0):
    """A row of three rhigh bars left of the axis; HEAD_SHIFT moves the unit's top Metal1 head in x."""
    cell = layout.create_cell(name)
    for x in BARS:
        shift = head_shift if x == BARS[1] else 0.0
        insert(cell, [("GatPoly", x - 0.25, 0.0, x + 0.25, 4.0), ("PolyRes", x - 0.3, 0.6, x + 0.3, 3.4),
                      ("Cont", x - 0.08, 0.12, x + 0.08, 0.28), ("Cont", x - 0.08, 3.72, x + 0.08, 3.88),
                      ("Metal1", x - 0.2, 0.05, x + 0.2, 0.35),
                      ("Metal1", x - 0.2 + shift, 3.65, x + 0.2 + shift, 3.95)])
    return cell


def row_pair(folder, kind="resistor_row", rings=("p", "n"), grounded=True, head_shift=0.0):
    """Two mirrored rows with their unit's top heads on P and N, each row in the ring RINGS names.

    The rings are tied to VSS through a Metal2 strap under their bottom sides, unless GROUNDED is
    false; HEAD_SHIFT moves a head of the row right of the axis.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rows")
    instances = []
    for side, code in (("p", db.DTrans.R0), ("n", db.DTrans.M90)):
        row = row_cell(layout, f"row_{side}", head_shift if side == "n" else 0.0)
        top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(code, 0.0, 0.0)))
        instances.append({"name": f"row_{side}", "kind": kind})
        if side in rings:
            ring, _ = draw_ring(layout, f"row_{side}_ring", RING_INNER)
            top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(code, 0.0, 0.0)))
            instances.append({"name": f"row_{side}_ring", "kind": "ring"})

    # unit heads to P and N, rings to VSS
    exit_route = [("Via1", -4.095, 3.705, -3.905, 3.895), ("Metal2", -4.1, 3.7, -3.9, 6.2),
                  ("Via2", -4.095, 5.905, -3.905, 6.095), ("Metal3", -4.1, 5.8, -3.9, 6.2)]
    ground = [("Metal2", -4.1, -0.85, 4.1, -0.65), ("Via2", -0.095, -0.845, 0.095, -0.655),
              ("Metal3", -0.1, -0.85, 0.1, -0.65)]
    if grounded:
        ground += [("Via1", -4.095, -0.845, -3.905, -0.655), ("Via1", 3.905, -0.845, 4.095, -0.655)]
    insert(top, exit_route + [(name, -x1, y0, -x0, y1) for name, x0, y0, x1, y1 in exit_route] + ground)
    labels = {"P": (-4.0, 6.0), "N": (4.0, 6.0), "VSS": (0.0, -0.75)}
    add_labels(top, labels)
    return write(folder, layout, top, instances, [["P", "N"]], ports=labels)


def test_resistor_rows_in_their_rings_pass(tmp_path):
    assert findings(row_pair(tmp_path)) == []


def test_resistor_row_without_a_ring_fails(tmp_path):
    found = findings(row_pair(tmp_path, rings=("p",)))
    assert len(found) == 1
    rule, message = found[0]
    assert rule == "rings" and message.startswith("row_n at") and "in no closed ptap ring" in message


def test_resistor_row_ring_off_ground_fails(tmp_path):
    found = findings(row_pair(tmp_path, grounded=False))
    assert sorted(found) == [("rings", "the ring Metal1 around row_n is not on VSS"),
                             ("rings", "the ring Metal1 around row_p is not on VSS")]


@pytest.mark.parametrize("kind, exempt", [("resistor_row", True), ("ring", False)])
def test_resistor_row_is_exempt_from_the_mirror_rule(tmp_path, kind, exempt):
    # a head one step off inside the row passes as a resistor row, and fails where the row's
    # box is no exempt box
    found = findings(row_pair(tmp_path, kind=kind, head_shift=STEP))
    if exempt:
        assert found == []
    else:
        assert found and layers_of(found) == {"Metal1"}


def test_resistor_row_is_not_measured(tmp_path):
    # the rows lie off the axis, which passes as kind resistor_row (test_resistor_rows_in_their_rings_pass)
    # and fails the segment measurement of kind resistors
    assert any(rule == "segments" for rule, _ in findings(row_pair(tmp_path, kind="resistors")))


# records
@pytest.mark.parametrize("kind", ["capacitor", "resistor_row"])
def test_record_with_a_new_kind_loads(tmp_path, kind):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps({"cell": "cell", "axis": 0.0, "instances": [{"name": "part", "kind": kind}],
                                "matched": [], "crossovers": [], "ports": [], "gds": "cell.gds"}))
    assert layout_check.load_record(str(path))["instances"][0]["kind"] == kind


@pytest.mark.parametrize("kind", ["capacitors", "resistor-row", "Capacitor", "", None, 3])
def test_record_with_a_garbled_kind_is_refused(tmp_path, kind):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps({"cell": "cell", "axis": 0.0, "instances": [{"name": "part", "kind": kind}],
                                "matched": [], "crossovers": [], "ports": [], "gds": "cell.gds"}))
    with pytest.raises(layout_check.InputError, match="has kind"):
        layout_check.load_record(str(path))
