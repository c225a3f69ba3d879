"""Layout check on the generated selector cells, on faults made from them and on synthetic cells."""

import json
import os
import shutil

import klayout.db as db
import pytest

from serac import layout_check
from serac.build import draw_layout
from serac.cells.selector import COLUMN
from serac.primitives.guard_ring import draw_ntap_ring, draw_ring
from serac.tech import LAYERS, PARASITICS, TRACK_PITCH

CELLS = ["selector_w1", "selector_w2", "selector_w4", "selector_x"]


@pytest.fixture(scope="session")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in CELLS:
        draw_layout("selector", name, str(folder))
    return folder


def copy_cell(generated, name, folder):
    for ending in (".json", ".gds"):
        shutil.copy(generated / f"{name}{ending}", folder / f"{name}{ending}")
    return folder / f"{name}.json"


def edit_gds(record_path, change):
    gds = str(record_path.with_suffix(".gds"))
    layout = db.Layout()
    layout.read(gds)
    change(layout, layout.top_cell())
    layout.write(gds)


def edit_record(record_path, change):
    record = json.loads(record_path.read_text())
    change(record)
    record_path.write_text(json.dumps(record))


def findings(record_path):
    return layout_check.check_record(str(record_path))[1]


def messages(record_path, rule):
    return [message for found_rule, message in findings(record_path) if found_rule == rule]


# synthetic cells
def write_cell(folder, name, shapes, labels, matched, crossovers=()):
    """A top cell of bare boxes (layer, x0, y0, x1, y1 in um) and labels {text: (x, y)}, with its record."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer_name, *box in shapes:
        top.shapes(layout.layer(*LAYERS[layer_name])).insert(db.DBox(*box))
    for text, (x, y) in labels.items():
        top.shapes(layout.layer(*LAYERS["Metal3.text"])).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(folder / f"{name}.gds"))
    record = {"cell": name, "axis": 0.0, "instances": [], "matched": matched, "crossovers": list(crossovers),
              "ports": sorted(labels), "gds": f"{name}.gds"}
    path = folder / f"{name}.json"
    path.write_text(json.dumps(record))
    return path


def mirrored(box):
    layer_name, x0, y0, x1, y1 = box
    return (layer_name, -x1, y0, -x0, y1)


def transposed(box, dx, dy):
    layer_name, x0, y0, x1, y1 = box
    return (layer_name, y0 + dx, x0 + dy, y1 + dx, x1 + dy)


L_ROUTE = [("Metal2", -5.1, -0.1, -1.9, 0.1),
           ("Via2", -2.095, -0.095, -1.905, 0.095),
           ("Metal3", -2.1, -0.1, -1.9, 4.0)]


# generated cells
@pytest.mark.parametrize("name", CELLS)
def test_generated_cell_passes(generated, name):
    assert findings(generated / f"{name}.json") == []


def test_folder_of_passing_cells_exits_zero(tmp_path, capsys):
    write_cell(tmp_path, "mirror_route", L_ROUTE + [mirrored(box) for box in L_ROUTE],
               {"A": (-2.0, 3.8), "B": (2.0, 3.8)}, [["A", "B"]])
    assert layout_check.main([str(tmp_path)]) == 0
    assert "mirror_route: PASS" in capsys.readouterr().out


def test_folder_prints_a_verdict_per_cell(generated, capsys):
    layout_check.main([str(generated)])
    lines = capsys.readouterr().out.splitlines()
    for name in CELLS:
        assert sum(line.startswith(f"{name}: PASS") or line.startswith(f"{name}: FAIL") for line in lines) == 1


def test_empty_folder_fails(tmp_path, capsys):
    assert layout_check.main([str(tmp_path)]) != 0
    assert "no records" in capsys.readouterr().out


# faults drawn from a generated cell
def test_deleted_ring_fails(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)
    edit_gds(record, lambda layout, top: layout.delete_cell(layout.cell("selector_w1__pair_a_ring").cell_index()))
    found = findings(record)
    assert ("instances", "instance selector_w1__pair_a_ring is missing") in found
    assert any(rule == "rings" and message.startswith("selector_w1__pair_a at") for rule, message in found)


def test_open_ring_fails(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)

    def open_ring(layout, top):
        shapes = layout.cell("selector_w1__pair_b_ring").shapes(layout.layer(*LAYERS["Activ"]))
        shapes.erase(min(shapes.each(), key=lambda shape: shape.box.left))

    edit_gds(record, open_ring)
    found = messages(record, "rings")
    assert len(found) == 1 and found[0].startswith("selector_w1__pair_b at") and "in no closed ptap ring" in found[0]


def test_flattened_copy_fails(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)
    edit_gds(record, lambda layout, top: top.flatten(-1, True))
    found = messages(record, "instances")
    assert "instance selector_w1__pair_a is missing" in found
    assert any("Activ shapes in the top cell itself" in message for message in found)


def test_renamed_subcells_fail(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)

    def rename(layout, top):
        for index in list(top.each_child_cell()):
            layout.cell(index).name += "_v2"

    edit_gds(record, rename)
    found = messages(record, "instances")
    assert "instance selector_w1__pair_b is missing" in found
    assert "extra instance selector_w1__pair_b_v2, not in the record" in found


def test_shifted_trunk_fails(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)

    def shift(layout, top):
        # move the INN trunk one track outwards between pair A and pair B, joined by two jogs
        index = layout.layer(*LAYERS["Metal3"])
        x = COLUMN["INN"] * TRACK_PITCH
        trunk = next(shape for shape in top.shapes(index).each()
                     if abs(shape.dbox.center().x - x) < 1e-6 and shape.dbox.height() > 5)
        boxes = {inst.cell.name: inst.dbbox() for inst in top.each_inst()}
        low = boxes["selector_w1__pair_a"].top + 0.3
        high = boxes["selector_w1__pair_b"].bottom - 0.3
        old = trunk.dbox
        trunk.delete()
        for box in (db.DBox(old.left, old.bottom, old.right, low + 0.1),
                    db.DBox(old.left, high - 0.1, old.right, old.top),
                    db.DBox(old.left + TRACK_PITCH, low - 0.1, old.right + TRACK_PITCH, high + 0.1),
                    db.DBox(old.left, low - 0.1, old.right + TRACK_PITCH, low + 0.1),
                    db.DBox(old.left, high - 0.1, old.right + TRACK_PITCH, high + 0.1)):
            top.shapes(index).insert(box)

    edit_gds(record, shift)
    found = findings(record)
    assert found and all(rule == "match" for rule, _ in found)
    assert any("INP/INN are no mirror images on Metal3" in message for _, message in found)


def test_ring_off_ground_fails(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)
    edit_gds(record, lambda layout, top: top.shapes(layout.layer(*LAYERS["Via1"])).clear())
    assert "the ring Metal1 around selector_w1__pair_a is not on VSS" in messages(record, "rings")


@pytest.mark.parametrize("port", ["INN", "TAIL", "VSS"])
def test_missing_port_label_fails(generated, tmp_path, port):
    record = copy_cell(generated, "selector_w1", tmp_path)

    def remove(layout, top):
        shapes = top.shapes(layout.layer(*LAYERS["Metal3.text"]))
        for shape in list(shapes.each()):
            if shape.text_string == port:
                shapes.erase(shape)

    edit_gds(record, remove)
    assert f"no label {port} on Metal3.text in the top cell" in messages(record, "labels")


def test_extra_instance_fails(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)

    def add(layout, top):
        stray = layout.create_cell("stray")
        stray.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
        top.insert(db.DCellInstArray(stray.cell_index(), db.DTrans(20.0, 0.0)))

    edit_gds(record, add)
    assert messages(record, "instances") == ["extra instance stray, not in the record"]


def test_second_placement_fails(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)

    def add(layout, top):
        pair = layout.cell("selector_w1__pair_a")
        top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(40.0, 0.0)))

    edit_gds(record, add)
    assert "instance selector_w1__pair_a is placed 2 times" in messages(record, "instances")


def test_placements_count_of_one_judges_as_without(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)
    edit_record(record, lambda data: [entry.update(placements=1) for entry in data["instances"]])
    assert findings(record) == []


def test_primitive_placed_as_often_as_recorded_is_judged_at_each_placement(generated, tmp_path):
    # a second copy of pair A and its ring far to the right: the count agrees, and the copy's
    # ring is judged on its own, where nothing ties it to ground
    record = copy_cell(generated, "selector_w1", tmp_path)

    def add(layout, top):
        for name in ("selector_w1__pair_a", "selector_w1__pair_a_ring"):
            top.insert(db.DCellInstArray(layout.cell(name).cell_index(), db.DTrans(40.0, 0.0)))

    def count(record_data):
        for entry in record_data["instances"]:
            if entry["name"] in ("selector_w1__pair_a", "selector_w1__pair_a_ring"):
                entry["placements"] = 2

    edit_gds(record, add)
    edit_record(record, count)
    assert findings(record) == [("rings", "the ring Metal1 around selector_w1__pair_a #2 is not on VSS")]


def test_ring_around_two_pairs_fails(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)

    def share(layout, top):
        boxes = {inst.cell.name: inst.dbbox() for inst in top.each_inst()}
        inner = boxes["selector_w1__pair_a"] + boxes["selector_w1__pair_b"]
        for name in ("selector_w1__pair_a_ring", "selector_w1__pair_b_ring"):
            layout.delete_cell(layout.cell(name).cell_index())
        ring, _ = draw_ring(layout, "selector_w1__shared_ring", (inner.left, inner.bottom, inner.right, inner.top))
        top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))

    def rename(record_data):
        kept = [entry for entry in record_data["instances"]
                if entry["name"] not in ("selector_w1__pair_a_ring", "selector_w1__pair_b_ring")]
        record_data["instances"] = kept + [{"name": "selector_w1__shared_ring", "kind": "ring"}]

    edit_gds(record, share)
    edit_record(record, rename)
    found = messages(record, "rings")
    assert sorted(found) == ["the innermost ring around selector_w1__pair_a also encloses selector_w1__pair_b",
                             "the innermost ring around selector_w1__pair_b also encloses selector_w1__pair_a"]
    assert messages(record, "instances") == []


# unreadable inputs
@pytest.mark.parametrize("kind", ["no cells", "zero bytes"])
def test_empty_gds_fails(generated, tmp_path, kind):
    record = copy_cell(generated, "selector_w1", tmp_path)
    gds = tmp_path / "selector_w1.gds"
    if kind == "no cells":
        layout = db.Layout()
        layout.write(str(gds))
    else:
        gds.write_bytes(b"")
    assert [rule for rule, _ in findings(record)] == ["inputs"]


def test_missing_record_fails(tmp_path, capsys):
    path = tmp_path / "selector_w1.json"
    assert [rule for rule, _ in findings(path)] == ["inputs"]
    assert layout_check.main([str(path)]) != 0
    assert "selector_w1: FAIL" in capsys.readouterr().out


def test_missing_gds_fails(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)
    os.remove(tmp_path / "selector_w1.gds")
    assert [message for _, message in findings(record)] == [f"no GDS {tmp_path / 'selector_w1.gds'}"]


def test_wrong_top_cell_fails(generated, tmp_path):
    record = copy_cell(generated, "selector_w1", tmp_path)
    shutil.copy(generated / "selector_w2.gds", tmp_path / "selector_w1.gds")
    assert [rule for rule, _ in findings(record)] == ["inputs"]


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: "[]",
    lambda text: text.replace('"matched"', '"matches"'),
    lambda text: text.replace('"kind": "pair"', '"kind": "pairs"', 1),
    lambda text: text.replace('"axis": 0.0', '"axis": "centre"'),
], ids=["truncated", "not an object", "no matched key", "unknown kind", "axis not a number"])
def test_garbled_record_fails(generated, tmp_path, garble):
    record = copy_cell(generated, "selector_w1", tmp_path)
    text = json.dumps(json.loads(record.read_text()), indent=1)
    garbled = garble(text)
    assert garbled != text
    record.write_text(garbled)
    assert [rule for rule, _ in findings(record)] == ["inputs"]


# matched routes in synthetic cells
def test_mirrored_route_passes(tmp_path):
    record = write_cell(tmp_path, "mirror_route", L_ROUTE + [mirrored(box) for box in L_ROUTE],
                        {"A": (-2.0, 3.8), "B": (2.0, 3.8)}, [["A", "B"]])
    assert findings(record) == []


def test_route_against_its_transpose_fails(tmp_path):
    # equal lengths on every layer, so only the mirror XOR can tell the two nets apart
    record = write_cell(tmp_path, "transposed_route", L_ROUTE + [transposed(box, 2.0, 7.0) for box in L_ROUTE],
                        {"A": (-2.0, 3.8), "B": (5.8, 5.0)}, [["A", "B"]])
    found = findings(record)
    assert found and all(rule == "match" and "no mirror images" in message for rule, message in found)
    for layer_name in ("Metal2", "Metal3"):
        assert any(f"on {layer_name} at" in message for _, message in found)


def strap_estimate(width, length):
    metal = PARASITICS["Metal3"]
    capacitance = metal["area_af"] * width * length + metal["fringe_af"] * 2 * (width + length)
    resistance = metal["sheet_ohm"] * (length / width + width / length)
    return capacitance, resistance


def difference(a, b):
    return abs(a - b) / max(a, b)


# (width, length) of the second strap against a 0.2 um by 20 um first strap
STRAPS = {
    "resistance inside": ((0.2, 19.02), "resistance", False),
    "resistance past": ((0.2, 18.98), "resistance", True),
    "capacitance inside": ((0.21, 21.0), "capacitance", False),
    "capacitance past": ((0.2105, 21.05), "capacitance", True),
}


@pytest.mark.parametrize("larger_first", [True, False], ids=["larger first", "larger second"])
@pytest.mark.parametrize("case", list(STRAPS))
def test_five_percent_compare(tmp_path, case, larger_first):
    (width, length), quantity, past = STRAPS[case]
    reference = strap_estimate(0.2, 20.0)
    other = strap_estimate(width, length)
    worst = difference(reference[0], other[0]), difference(reference[1], other[1])
    worst = worst[0] if quantity == "capacitance" else worst[1]
    assert (0.05 < worst < 0.055) if past else (0.045 < worst < 0.05)

    straps = [(0.2, 20.0), (width, length)]
    if not larger_first:
        straps.reverse()
    (width_a, length_a), (width_b, length_b) = straps
    shapes = [("Metal3", -3.0 - width_a, 0.0, -3.0, length_a), ("Metal3", 3.0, 0.0, 3.0 + width_b, length_b)]
    labels = {"A": (-3.0 - width_a / 2, 1.0), "B": (3.0 + width_b / 2, 1.0)}
    record = write_cell(tmp_path, "straps", shapes, labels, [["A", "B"]], crossovers=[[-10.0, -1.0, 10.0, 25.0]])
    found = findings(record)
    if past:
        assert any(rule == "match" and f"in {quantity}" in message for rule, message in found)
    else:
        assert found == []


def test_one_sided_crossover_box_exempts_both_sides(tmp_path):
    # B takes its Metal2 strap 0.48 um higher than the mirror of A, with the same lengths, inside
    # a crossover box recorded on A's side only; the box's reflection covers B's jog
    moved = [("Metal2", 1.9, 0.38, 5.1, 0.58), ("Via2", 1.905, 0.385, 2.095, 0.575), ("Metal3", 1.9, -0.1, 2.1, 4.0)]
    record = write_cell(tmp_path, "one_sided", L_ROUTE + moved, {"A": (-2.0, 3.8), "B": (2.0, 3.8)}, [["A", "B"]],
                        crossovers=[[-5.5, -0.5, -1.5, 1.0]])
    assert findings(record) == []


def test_difference_outside_a_crossover_box_still_fails(tmp_path):
    moved = [("Metal2", 1.9, 0.38, 5.1, 0.58), ("Via2", 1.905, 0.385, 2.095, 0.575), ("Metal3", 1.9, -0.1, 2.1, 4.0)]
    record = write_cell(tmp_path, "too_small", L_ROUTE + moved, {"A": (-2.0, 3.8), "B": (2.0, 3.8)}, [["A", "B"]],
                        crossovers=[[-5.5, -0.5, -3.0, 1.0]])
    assert any("no mirror images on Metal2" in message for _, message in findings(record))


def test_wiring_estimate_against_a_hand_calculation():
    # a Metal2 strap of 0.2 um by 10 um with one Via1: 2 um2 x 18.18 aF/um2 + 20.4 um x 34.798 aF/um
    # is 746.2 aF, and 50.02 squares (L/W + W/L) of 0.088 ohm plus 9 ohm of via is 13.40 ohm
    unit = 0.001
    shapes = {name: db.Region() for name in layout_check.WIRING}
    shapes["Metal2"].insert(db.Box(0, 0, 10000, 200))
    shapes["Via1"].insert(db.Box(0, 0, 190, 190))
    capacitance, resistance = layout_check.wiring_estimate(shapes, unit)
    assert capacitance == pytest.approx(746.24, abs=0.05)
    assert resistance == pytest.approx(0.088 * (10.2 ** 2 / 2.0 - 2) + 9.0, rel=1e-9)
    assert resistance == pytest.approx(13.40, abs=0.01)


# the code drivers: NMOS rows in ptap rings, PMOS rows in ntap rings tied to VDD
DRIVERS = "code_drivers"


@pytest.fixture(scope="session")
def drivers_generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drivers_gds")
    draw_layout("code_drivers", DRIVERS, str(folder))
    return folder


def test_code_drivers_pass(drivers_generated):
    record = json.loads((drivers_generated / f"{DRIVERS}.json").read_text())
    assert sorted(entry["kind"] for entry in record["instances"]).count("pmos") == 2
    assert findings(drivers_generated / f"{DRIVERS}.json") == []


def test_deleted_ntap_ring_fails(drivers_generated, tmp_path):
    record = copy_cell(drivers_generated, DRIVERS, tmp_path)
    edit_gds(record, lambda layout, top: layout.delete_cell(layout.cell(f"{DRIVERS}__pmos_i_ring").cell_index()))
    found = findings(record)
    assert ("instances", f"instance {DRIVERS}__pmos_i_ring is missing") in found
    rings = [message for rule, message in found if rule == "ntap_rings"]
    assert len(rings) == 1 and rings[0].startswith(f"{DRIVERS}__pmos_i at") and "in no closed ntap ring" in rings[0]


def test_open_ntap_ring_fails(drivers_generated, tmp_path):
    record = copy_cell(drivers_generated, DRIVERS, tmp_path)

    def open_ring(layout, top):
        # the outer side, because the side on the axis is shared with the Q ring
        shapes = layout.cell(f"{DRIVERS}__pmos_i_ring").shapes(layout.layer(*LAYERS["Activ"]))
        shapes.erase(min(shapes.each(), key=lambda shape: shape.box.left))

    edit_gds(record, open_ring)
    found = findings(record)
    assert [rule for rule, _ in found] == ["ntap_rings"]
    assert found[0][1].startswith(f"{DRIVERS}__pmos_i at") and "in no closed ntap ring" in found[0][1]


def test_ptap_ring_around_pmos_fails(drivers_generated, tmp_path):
    # the ntap ring swapped for a ptap ring of the same size: closed and grounded, but no well tie
    record = copy_cell(drivers_generated, DRIVERS, tmp_path)

    def swap(layout, top):
        ring = layout.cell(f"{DRIVERS}__pmos_q_ring")
        for name in ("nSD", "NWell"):
            ring.shapes(layout.layer(*LAYERS[name])).clear()
        activ = db.Region(ring.shapes(layout.layer(*LAYERS["Activ"])))
        ring.shapes(layout.layer(*LAYERS["pSD"])).insert(activ.sized(30))

    edit_gds(record, swap)
    found = messages(record, "ntap_rings")
    assert any(message.startswith(f"{DRIVERS}__pmos_q at") and "in no closed ntap ring" in message
               for message in found)


def test_ntap_ring_off_vdd_fails(drivers_generated, tmp_path):
    record = copy_cell(drivers_generated, DRIVERS, tmp_path)

    def cut(layout, top):
        # the VDD via stack is the only one in the top cell above the rows' middle
        shapes = top.shapes(layout.layer(*LAYERS["Via1"]))
        middle = top.dbbox().center().y
        for shape in [shape for shape in shapes.each() if shape.dbox.center().y > middle]:
            shapes.erase(shape)

    edit_gds(record, cut)
    found = messages(record, "ntap_rings")
    assert sorted(found) == [f"the ntap ring Metal1 around {DRIVERS}__pmos_i is not on VDD",
                             f"the ntap ring Metal1 around {DRIVERS}__pmos_q is not on VDD"]
    assert messages(record, "rings") == []


def test_ntap_ring_around_both_axes_fails(drivers_generated, tmp_path):
    record = copy_cell(drivers_generated, DRIVERS, tmp_path)

    def share(layout, top):
        boxes = {inst.cell.name: inst.dbbox() for inst in top.each_inst()}
        inner = boxes[f"{DRIVERS}__pmos_i"] + boxes[f"{DRIVERS}__pmos_q"]
        for side in ("i", "q"):
            layout.delete_cell(layout.cell(f"{DRIVERS}__pmos_{side}_ring").cell_index())
        ring, _ = draw_ntap_ring(layout, f"{DRIVERS}__shared_ring",
                                 (inner.left - 0.5, inner.bottom - 0.5, inner.right + 0.5, inner.top + 0.5))
        top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))

    def rename(record_data):
        kept = [entry for entry in record_data["instances"] if not entry["name"].endswith(("pmos_i_ring", "pmos_q_ring"))]
        record_data["instances"] = kept + [{"name": f"{DRIVERS}__shared_ring", "kind": "ring"}]

    edit_gds(record, share)
    edit_record(record, rename)
    found = messages(record, "ntap_rings")
    assert f"the innermost ntap ring around {DRIVERS}__pmos_i also encloses {DRIVERS}__pmos_q" in found
    assert f"the innermost ntap ring around {DRIVERS}__pmos_q also encloses {DRIVERS}__pmos_i" in found
