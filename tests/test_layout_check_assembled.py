"""Layout check on assembled cells: whole generated cells placed in a test top cell, with their records beside it."""

import json
import shutil

import klayout.db as db
import pytest

from serac import build, layout_check, params
from serac.build import draw_layout
from serac.cells import tail_array
from serac.layout_check import Finger, Segment, judge_placement, judge_segments
from serac.tech import LAYERS

UNIT = 0.001
OFFSET = 6.0      # um from the axis to the axis of each selector copy
STEP = 0.005      # one grid step


@pytest.fixture(scope="session")
def parts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("parts")
    draw_layout("selector", "selector_w1", str(folder))
    draw_layout("tail_array", "tail_array", str(folder))
    draw_layout("loads", "loads", str(folder))
    return folder


def pins(layout, name):
    """The Metal3.text labels drawn in cell NAME itself, {text: (x, y)} in database units."""
    cell = layout.cell(name)
    shapes = cell.shapes(layout.layer(*LAYERS["Metal3.text"]))
    return {shape.text_string: (shape.text_pos.x, shape.text_pos.y) for shape in shapes.each() if shape.is_text()}


def at(trans, point):
    """POINT (database units) of a placed cell, in um in the top cell."""
    placed = trans * db.Point(*point)
    return placed.x * UNIT, placed.y * UNIT


class Core:
    """An assembled test cell under construction: placed cells, wiring, labels and its record."""

    def __init__(self, folder, parts, names, cell="core"):
        self.folder, self.cell = folder, cell
        self.layout = db.Layout()
        self.layout.dbu = UNIT
        for name in names:
            self.layout.read(str(parts / f"{name}.gds"))
            shutil.copy(parts / f"{name}.json", folder / f"{name}.json")
        self.top = self.layout.create_cell(cell)
        self.record = {"cell": cell, "axis": 0.0, "instances": [], "matched": [], "nets": {}, "crossovers": [],
                       "ports": [], "gds": f"{cell}.gds"}

    def place(self, name, trans):
        self.top.insert(db.CellInstArray(self.layout.cell(name).cell_index(), trans))
        entry = next((entry for entry in self.record["instances"] if entry["name"] == name), None)
        if entry is None:
            self.record["instances"].append({"name": name, "kind": "cell", "placements": 1})
        else:
            entry["placements"] += 1

    def box(self, layer_name, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer_name])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS["Metal3.text"])).insert(db.DText(text, db.DTrans(x, y)))
        self.record["ports"].append(text)

    def probe(self, text, x, y):
        self.record["nets"][text] = [round(x, 4), round(y, 4)]

    def write(self):
        self.layout.write(str(self.folder / f"{self.cell}.gds"))
        path = self.folder / f"{self.cell}.json"
        path.write_text(json.dumps(self.record, indent=1))
        return path


def findings(path):
    return layout_check.check_record(str(path))[1]


def rules(path):
    return sorted({rule for rule, _ in findings(path)})


def messages(path, rule):
    return [message for found_rule, message in findings(path) if found_rule == rule]


# two selector_w1 copies, the Q copy the mirror image of the I copy about x = 0
def selector_core(folder, parts, shift=0.0):
    """The I copy left of the axis and the Q copy (M90) right of it, SHIFT um further right.

    Inputs and selects are ports, the tails are named by nets points, and OUTP and OUTN of the
    two copies are joined by a Metal2 bus above the cells, so each is its own mirror image.
    Ground is joined by a Metal2 strap below the cells.
    """
    core = Core(folder, parts, ["selector_w1"])
    left = db.Trans(-round(OFFSET / UNIT), 0)
    right = db.Trans(db.Trans.M90, round((OFFSET + shift) / UNIT), 0)
    core.place("selector_w1", left)
    core.place("selector_w1", right)
    sub = pins(core.layout, "selector_w1")

    for side, trans in (("I", left), ("Q", right)):
        core.label(f"{side}P", *at(trans, sub["INP"]))
        core.label(f"{side}N", *at(trans, sub["INN"]))
        core.label(f"S{side}", *at(trans, sub["S"]))
        core.label(f"SB{side}", *at(trans, sub["SB"]))
        core.probe(f"T{side}", *at(trans, sub["TAIL"]))

    # output buses, drawn from the I copy's pins and their reflections
    for net, height in (("OUTP", 18.0), ("OUTN", 18.96)):
        x, y = at(left, sub[net])
        for column in (x, -x):
            core.box("Metal3", column - 0.1, y - 0.1, column + 0.1, height + 0.1)
            core.box("Via2", column - 0.095, height - 0.095, column + 0.095, height + 0.095)
        core.box("Metal2", x - 0.1, height - 0.1, -x + 0.1, height + 0.1)
        core.label(net, x, y)

    # ground
    x, y = at(left, sub["VSS"])
    for column in (x, -x):
        core.box("Metal3", column - 0.1, -1.6, column + 0.1, y + 0.1)
        core.box("Via2", column - 0.095, -1.595, column + 0.095, -1.405)
    core.box("Metal2", x - 0.1, -1.6, -x + 0.1, -1.4)
    core.label("VSS", x, y)

    core.record["matched"] = [["IP", "QP"], ["IN", "QN"], ["SI", "SQ"], ["SBI", "SBQ"], ["TI", "TQ"],
                              ["OUTP", "OUTP"], ["OUTN", "OUTN"]]
    return core


def test_mirrored_selectors_pass(parts, tmp_path):
    path = selector_core(tmp_path, parts).write()
    assert findings(path) == []


def test_mirrored_selectors_pass_from_the_command_line(parts, tmp_path, capsys):
    path = selector_core(tmp_path, parts).write()
    assert layout_check.main([str(path)]) == 0
    assert "core: PASS" in capsys.readouterr().out


def test_q_copy_shifted_one_grid_step_fails(parts, tmp_path):
    path = selector_core(tmp_path, parts, shift=STEP).write()
    found = findings(path)
    assert found and {rule for rule, _ in found} == {"match"}
    for pair in ("IP/QP", "IN/QN", "TI/TQ"):
        assert any(message.startswith(f"{pair} are no mirror images on Metal3") for _, message in found), pair


def test_q_copy_shifted_back_one_grid_step_fails(parts, tmp_path):
    path = selector_core(tmp_path, parts, shift=-STEP).write()
    assert any(message.startswith("IP/QP are no mirror images on Metal3") for message in messages(path, "match"))


def test_one_sided_metal2_on_a_self_matched_net_fails(parts, tmp_path):
    core = selector_core(tmp_path, parts)
    x = at(db.Trans(-round(OFFSET / UNIT), 0), pins(core.layout, "selector_w1")["OUTP"])[0]
    # a Metal2 spur off the I end of the OUTP bus, outside every cell
    core.box("Metal2", x - 2.0, 17.9, x + 0.1, 18.1)
    found = findings(core.write())
    assert [rule for rule, _ in found] == ["match"]
    assert found[0][1].startswith("OUTP is not its own mirror image on Metal2 at (")


def test_self_matched_net_differs_inside_a_reflected_box(parts, tmp_path):
    # the spur lies inside a crossover box, so only the comparison with its reflection sees it
    core = selector_core(tmp_path, parts)
    x = at(db.Trans(-round(OFFSET / UNIT), 0), pins(core.layout, "selector_w1")["OUTP"])[0]
    core.box("Metal2", x - 2.0, 17.9, x + 0.1, 18.1)
    core.record["crossovers"] = [[round(x - 2.5, 3), 17.5, round(x + 0.5, 3), 18.5]]
    found = messages(core.write(), "match")
    assert found and all(message.startswith("OUTP inside crossover ") for message in found)
    assert any("and in its reflection differs by" in message and "in capacitance" in message for message in found)


@pytest.mark.parametrize("said, placed", [(3, 2), (2, 1), (1, 2), (2, 3)],
                         ids=["one too few", "once of two", "no count", "one too many"])
def test_wrong_number_of_placements_fails(parts, tmp_path, said, placed):
    core = selector_core(tmp_path, parts)
    if placed == 3:
        core.place("selector_w1", db.Trans(0, round(-40 / UNIT)))
    if placed == 1:
        core.top.erase(max(core.top.each_inst(), key=lambda instance: instance.bbox().left))
    core.record["instances"][0]["placements"] = said
    if said == 1:
        del core.record["instances"][0]["placements"]
    found = messages(core.write(), "instances")
    if said == 1:
        assert found == [f"instance selector_w1 is placed {placed} times"]
    elif placed == 1:
        assert found == [f"instance selector_w1 is placed once, the record says {said}"]
    else:
        assert found == [f"instance selector_w1 is placed {placed} times, the record says {said}"]


def test_primitives_of_a_placed_cell_count_at_every_placement(parts, tmp_path):
    core = selector_core(tmp_path, parts)
    path = core.write()
    layout, top = layout_check.read_gds(str(path.with_suffix(".gds")), "core")
    primitives, found = layout_check.primitives_of(core.record, layout, top, str(tmp_path))
    assert found == []
    names = [placed.name for placed in primitives]
    assert names == sorted(f"selector_w1 #{number}/selector_w1__{role}"
                           for number in (1, 2) for role in ("pair_a", "pair_b", "switches"))
    # the I copy is numbered first, and each Q box is the reflection of its I twin
    boxes = {placed.name: placed.box for placed in primitives}
    mirror = db.Trans(db.Trans.M90, 0, 0)
    for role in ("pair_a", "pair_b", "switches"):
        first, second = boxes[f"selector_w1 #1/selector_w1__{role}"], boxes[f"selector_w1 #2/selector_w1__{role}"]
        assert first.right < 0 < second.left and first.transformed(mirror) == second


def test_deleted_ring_inside_a_placed_cell_fails(parts, tmp_path):
    core = selector_core(tmp_path, parts)
    core.layout.delete_cell(core.layout.cell("selector_w1__pair_a_ring").cell_index())
    found = findings(core.write())
    assert ("instances", "selector_w1: instance selector_w1__pair_a_ring is missing") in found
    rings = sorted(message for rule, message in found if rule == "rings")
    assert len(rings) == 2
    assert rings[0].startswith("selector_w1 #1/selector_w1__pair_a at") and "in no closed ptap ring" in rings[0]
    assert rings[1].startswith("selector_w1 #2/selector_w1__pair_a at") and "in no closed ptap ring" in rings[1]


def test_ring_of_one_copy_off_ground_fails(parts, tmp_path):
    # without the ground strap only the labelled I copy's rings are on VSS
    core = selector_core(tmp_path, parts)
    strap = core.layout.layer(*LAYERS["Metal2"])
    for shape in [shape for shape in core.top.shapes(strap).each() if shape.dbox.top < 0]:
        core.top.shapes(strap).erase(shape)
    found = findings(core.write())
    assert sorted(message for rule, message in found if rule == "rings") == [
        f"the ring Metal1 around selector_w1 #2/selector_w1__{role} is not on VSS"
        for role in ("pair_a", "pair_b", "switches")]


def test_missing_sub_record_fails(parts, tmp_path):
    core = selector_core(tmp_path, parts)
    path = core.write()
    (tmp_path / "selector_w1.json").unlink()
    found = findings(path)
    assert ("inputs", f"cannot read record {tmp_path / 'selector_w1.json'}: "
                      f"[Errno 2] No such file or directory: '{tmp_path / 'selector_w1.json'}'") in found
    assert layout_check.main([str(path)]) != 0


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"cell": "selector_w1"', '"cell": "selector_w2"'),
    lambda text: text.replace('"kind": "pair"', '"kind": "pairs"', 1),
], ids=["truncated", "another cell", "unknown kind"])
def test_garbled_sub_record_fails(parts, tmp_path, garble):
    path = selector_core(tmp_path, parts).write()
    sub = tmp_path / "selector_w1.json"
    text = sub.read_text()
    assert garble(text) != text
    sub.write_text(garble(text))
    assert "inputs" in rules(path)


def test_sub_record_without_the_folder_fails(parts, tmp_path):
    core = selector_core(tmp_path, parts)
    path = core.write()
    layout, top = layout_check.read_gds(str(path.with_suffix(".gds")), "core")
    found = layout_check.check_cell(core.record, layout, top)
    assert ("inputs", "no folder to read the record of the placed cell selector_w1 from") in found


def test_nets_point_on_no_metal3_fails(parts, tmp_path):
    core = selector_core(tmp_path, parts)
    core.probe("TQ", 30.0, 30.0)
    found = findings(core.write())
    assert ("labels", "nets point TQ at (30.000, 30.000) um is over no Metal3") in found
    assert ("match", "TI/TQ cannot be compared without a name for both") in found


def test_two_names_on_one_net_fail(parts, tmp_path):
    core = selector_core(tmp_path, parts)
    core.probe("TQ", *core.record["nets"]["TI"])
    found = findings(core.write())
    assert ("labels", "names TI, TQ are on one net") in found


def test_nets_point_off_its_label_fails(parts, tmp_path):
    core = selector_core(tmp_path, parts)
    core.probe("IP", *core.record["nets"]["TI"])
    found = messages(core.write(), "labels")
    assert "the label and the nets point of IP are on 2 separate nets" in found


def test_matched_net_without_a_name_fails(parts, tmp_path):
    core = selector_core(tmp_path, parts)
    del core.record["nets"]["TQ"]
    found = findings(core.write())
    assert ("labels", "no label on Metal3.text in the top cell and no nets point for TQ") in found


def test_port_named_by_a_point_alone_fails(parts, tmp_path):
    core = selector_core(tmp_path, parts)
    core.record["ports"].append("TI")
    found = messages(core.write(), "labels")
    assert found == ["no label TI on Metal3.text in the top cell"]


def test_label_inside_a_placed_cell_names_no_net(parts, tmp_path):
    # both copies carry their own TAIL label, but the core names neither of its tail nets
    core = selector_core(tmp_path, parts)
    core.record["nets"] = {}
    core.record["matched"][4] = ["TAIL", "TAIL"]
    path = core.write()
    found = findings(path)
    assert ("labels", "no label on Metal3.text in the top cell and no nets point for TAIL") in found
    assert ("match", "TAIL cannot be compared with its mirror image without a name for it") in found
    layout, top = layout_check.read_gds(str(path.with_suffix(".gds")), "core")
    named, _, _ = layout_check.name_nets(core.record, layout, top, layout_check.Nets(layout, top))
    assert "TAIL" not in named and "S" not in named and "INP" not in named


# the tail array and the loads placed whole: mirror fingers and segments named by the core
TAIL_NETS = ["TI0", "TI1", "TI2", "TI3A", "TI3B", "TIX", "TQ0", "TQ1", "TQ2", "TQ3A", "TQ3B", "TQX"]


def renamed(net):
    return "X" + net[1:]


def tail_core(folder, parts, probes=True):
    """tail_array placed once on the axis; its tail nets named XI0 ... by nets points, its ground by a label."""
    core = Core(folder, parts, ["tail_array"])
    trans = db.Trans(0, round(5.0 / UNIT))
    core.place("tail_array", trans)
    sub = pins(core.layout, "tail_array")
    core.label("VSS", *at(trans, sub["VSS"]))
    if probes:
        for net in TAIL_NETS:
            core.probe(renamed(net), *at(trans, sub[net]))
    core.record["matched"] = [[renamed(i), renamed(q)] for i, q in zip(TAIL_NETS[:6], TAIL_NETS[6:])]
    return core


@pytest.fixture(scope="module")
def tampered_tail(tmp_path_factory):
    """tail_array drawn with one I half moved to the dummy cell beside it, with its record."""
    folder = tmp_path_factory.mktemp("tampered_tail")
    grid = [list(row) for row in tail_array.grid_of(params.cell_params("tail_array", "tail_array"))]
    middle = len(grid[0]) // 2
    net = grid[0][middle - 1]
    grid[0][middle], grid[0][middle - 1] = net, None
    draw_layout("tail_array", "tail_array", str(folder), grid=grid)
    return folder, net


def test_placed_tail_array_passes(parts, tmp_path):
    assert findings(tail_core(tmp_path, parts).write()) == []


def test_placed_tail_array_groups_take_the_core_names(parts, tmp_path):
    core = tail_core(tmp_path, parts)
    path = core.write()
    layout, top = layout_check.read_gds(str(path.with_suffix(".gds")), "core")
    nets = layout_check.Nets(layout, top)
    _, names, _ = layout_check.name_nets(core.record, layout, top, nets)
    primitives, _ = layout_check.primitives_of(core.record, layout, top, str(tmp_path))
    mirror = next(placed for placed in primitives if placed.kind == "mirror")
    assert mirror.name == "tail_array/tail_array__mirror"
    groups = {finger.group for finger in layout_check.mirror_fingers(layout, top, mirror.box, nets, names)}
    assert {renamed(net) for net in TAIL_NETS} | {"VSS"} < groups
    assert not groups & set(TAIL_NETS)


def test_tampered_tail_array_fails_in_the_core(tampered_tail, tmp_path):
    folder, net = tampered_tail
    found = findings(tail_core(tmp_path, folder).write())
    centroid = [message for rule, message in found if rule == "centroid"]
    assert any(message.startswith(f"tail_array/tail_array__mirror: group {renamed(net)} ") for message in centroid)
    assert any(f"is no mirror image of {renamed(net)}" in message for message in centroid)


def test_tail_array_without_core_names_still_measured(tampered_tail, tmp_path):
    # without the nets points the groups are unlabelled, and the tail's own pairs still find the fault
    folder, _ = tampered_tail
    found = findings(tail_core(tmp_path, folder, probes=False).write())
    assert any(rule == "labels" and "no nets point" in message for rule, message in found)
    assert any(rule == "centroid" and "is no mirror image of unlabelled" in message for rule, message in found)


def loads_core(folder, parts):
    """loads placed once on the axis, its outputs and supply named XP, XN, VDD and VSS by labels."""
    core = Core(folder, parts, ["loads"])
    trans = db.Trans(0, round(-3.0 / UNIT))
    core.place("loads", trans)
    sub = pins(core.layout, "loads")
    for net, name in (("OUTP", "XP"), ("OUTN", "XN"), ("VDD", "VDD"), ("VSS", "VSS")):
        core.label(name, *at(trans, sub[net]))
    core.record["matched"] = [["XP", "XN"]]
    return core


@pytest.fixture(scope="module")
def tampered_loads(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tampered_loads")
    draw_layout("loads", "loads", str(folder), pattern=["A", "A", "B", "B"])
    return folder


def test_placed_loads_on_the_axis_pass(parts, tmp_path):
    assert findings(loads_core(tmp_path, parts).write()) == []


def test_tampered_loads_fail_in_the_core(tampered_loads, tmp_path):
    found = messages(loads_core(tmp_path, tampered_loads).write(), "segments")
    assert any(message.startswith("loads/loads__pair: load VDD/XP ") for message in found), found


def test_loads_one_step_off_the_axis_fail_the_mirror_rule(parts, tmp_path):
    # the row is still centred on the loads' own axis, so only the core's mirror rule sees it
    core = loads_core(tmp_path, parts)
    core.top.transform(db.Trans(round(STEP / UNIT), 0))
    found = findings(core.write())
    assert found and {rule for rule, _ in found} == {"match"}
    assert any(message.startswith("XP/XN are no mirror images on Metal3") for _, message in found)


def test_self_matched_outputs_inside_a_box_on_the_axis_pass(parts, tmp_path):
    # a box that is its own reflection leaves nothing to compare, and the loads' own pair
    # still measures the segments inside it
    core = loads_core(tmp_path, parts)
    core.record["matched"] = [["XP", "XP"], ["XN", "XN"]]
    box = core.top.dbbox()
    core.record["crossovers"] = [[round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)]]
    assert box.left == -box.right
    assert findings(core.write()) == []


def test_self_matched_outputs_of_tampered_loads_still_fail_their_segments(tampered_loads, tmp_path):
    core = loads_core(tmp_path, tampered_loads)
    core.record["matched"] = [["XP", "XP"], ["XN", "XN"]]
    box = core.top.dbbox()
    core.record["crossovers"] = [[round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)]]
    found = findings(core.write())
    assert {rule for rule, _ in found} == {"segments"}


# judges on a net matched with itself
def test_self_pair_leaves_the_placement_judge_unchanged():
    fingers = [Finger(-150, 0, "VSS"), Finger(-50, 0, "A"), Finger(50, 0, "B"), Finger(150, 0, "VSS")]
    alone = judge_placement(fingers, [["A", "B"]], 0)
    for pair in (["A", "A"], ["C", "C"]):
        assert judge_placement(fingers, [["A", "B"], pair], 0) == alone


def test_self_pair_leaves_the_segment_judge_unchanged():
    row = [(-250, ("VSS", "VSS")), (-150, ("OUTP", "VDD")), (-50, ("OUTN", "VDD")), (50, ("OUTN", "VDD")),
           (150, ("OUTP", "VDD")), (250, ("VSS", "VSS"))]
    segments = [Segment(x, 0, 500, 20000, nets) for x, nets in row]
    assert judge_segments(segments, [["OUTP", "OUTP"], ["OUTN", "OUTN"]], 0) == []
    segments[2] = Segment(-50, 0, 500, 19000, ("OUTN", "VDD"))
    alone = judge_segments(segments, [["OUTP", "OUTN"]], 0)
    assert alone and judge_segments(segments, [["OUTP", "OUTN"], ["OUTP", "OUTP"], ["OUTN", "OUTN"]], 0) == alone


# records of assembled cells
def test_record_with_a_self_pair_and_placements_loads(parts, tmp_path):
    record = layout_check.load_record(selector_core(tmp_path, parts).write())
    assert ["OUTP", "OUTP"] in record["matched"] and record["instances"][0]["placements"] == 2


@pytest.mark.parametrize("garble", [
    lambda record: record["instances"][0].update(placements=0),
    lambda record: record["instances"][0].update(placements="2"),
    lambda record: record["instances"][0].update(placements=True),
    lambda record: record["instances"][0].update(placements=1.5),
    lambda record: record.update(nets=[["TI", 0.0, 0.0]]),
    lambda record: record["nets"].update(TI=[0.0, 0.0, 0.0]),
    lambda record: record["nets"].update(TI=["0", 0.0]),
    lambda record: record["instances"][0].update(kind="cells"),
], ids=["no placements", "placements text", "placements true", "placements fraction", "nets a list",
        "nets point of three", "nets point text", "unknown kind"])
def test_garbled_assembled_record_fails(parts, tmp_path, garble):
    path = selector_core(tmp_path, parts).write()
    record = json.loads(path.read_text())
    garble(record)
    path.write_text(json.dumps(record))
    assert rules(path) == ["inputs"]


# the rotator core as its generator draws it, edited in memory
@pytest.fixture(scope="session")
def core_drawn(tmp_path_factory):
    """Every cell of the build drawn into one folder, so that each placed cell's record is beside the core's."""
    folder = tmp_path_factory.mktemp("rotator_core")
    for family in build.LAYOUTS:
        for name in build.cells_of(family):
            build.draw_layout(family, name, str(folder))
    return folder


def core_copy(folder):
    record = layout_check.load_record(str(folder / "rotator_core.json"))
    layout, top = layout_check.read_gds(str(folder / "rotator_core.gds"), "rotator_core")
    return record, layout, top


def test_drawn_core_passes(core_drawn):
    assert findings(core_drawn / "rotator_core.json") == []


def test_drawn_core_measures_its_tail_mirror_by_its_own_names(core_drawn):
    record, layout, top = core_copy(core_drawn)
    primitives, found = layout_check.primitives_of(record, layout, top, str(core_drawn))
    assert found == []
    mirror = next(placed for placed in primitives if placed.kind == "mirror")
    nets = layout_check.Nets(layout, top)
    _, names, _ = layout_check.name_nets(record, layout, top, nets)
    groups = {finger.group for finger in layout_check.mirror_fingers(layout, top, mirror.box, nets, names)}
    tails = {net for pair in record["matched"] for net in pair if net.startswith("T")}
    assert len(tails) == 12 and tails | {"VSS"} < groups


@pytest.mark.parametrize("step", [STEP, -STEP], ids=["outwards", "inwards"])
def test_core_with_a_q_selector_one_grid_step_off_fails(core_drawn, step):
    record, layout, top = core_copy(core_drawn)
    # the Q copy of the weight-2 selector (selector_w2), the only one of its kind on that side
    instance = next(instance for instance in top.each_inst()
                    if instance.cell.name == "selector_w2" and instance.trans.is_mirror() and instance.trans.disp.x > 0)
    instance.transform(db.Trans(round(step / UNIT), 0))
    found = layout_check.check_cell(record, layout, top, str(core_drawn))
    assert found and {rule for rule, _ in found} == {"match"}
    assert any(message.startswith("TI1/TQ1 are no mirror images") for _, message in found)
    assert any(message.startswith("IP/QP are no mirror images") for _, message in found)


def test_core_with_the_outp_bus_on_one_side_fails(core_drawn):
    record, layout, top = core_copy(core_drawn)
    nets = layout_check.Nets(layout, top)
    named, _, _ = layout_check.name_nets(record, layout, top, nets)
    outp = nets.shapes(named["OUTP"], "Metal2")
    index = layout.layer(*LAYERS["Metal2"])
    shapes = top.shapes(index)
    lines = [shape for shape in shapes.each() if shape.is_box() and shape.box.left < 0 < shape.box.right
             and not (db.Region(shape.box) & outp).is_empty()]
    assert lines
    for shape in lines:
        box = shape.box
        shapes.erase(shape)
        shapes.insert(db.Box(box.left, box.bottom, 0, box.top))
    found = layout_check.check_cell(record, layout, top, str(core_drawn))
    assert any(rule == "match" and message.startswith("OUTP is not its own mirror image on Metal2")
               for rule, message in found)
