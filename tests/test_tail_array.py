"""Tail array: the computed 2D pattern, and its placement measured on the drawn gates."""

import json
import os

import klayout.db as db
import pytest

from serac import coupling, layout_check, params
from serac.build import draw_layout
from serac.cells import tail_array
from serac.layout_check import Finger, judge_placement
from serac.placement import PlacementError, tail_grid
from serac.tech import LAYERS

GROUPS = [("TI0", "TQ0", 1), ("TI1", "TQ1", 2), ("TI2", "TQ2", 4), ("TI3A", "TQ3A", 4), ("TI3B", "TQ3B", 4),
          ("TIX", "TQX", 1)]


def cells_of(grid, net):
    return [(row, column) for row, line in enumerate(grid) for column, name in enumerate(line) if name == net]


# the computed pattern
@pytest.mark.parametrize("rows", [4, 8, 16])
def test_grid_is_point_symmetric_and_mirrored(rows):
    grid = tail_grid(GROUPS, rows, "REFD")
    count, columns = len(grid), len(grid[0])
    assert count == rows and columns % 2 == 1
    for i_net, q_net, units in GROUPS:
        i_cells, q_cells = cells_of(grid, i_net), cells_of(grid, q_net)
        assert len(i_cells) == len(q_cells) == 2 * units
        assert sorted((count - 1 - r, columns - 1 - c) for r, c in i_cells) == sorted(i_cells)
        assert sorted((r, columns - 1 - c) for r, c in i_cells) == sorted(q_cells)
    middle = columns // 2
    assert cells_of(grid, "REFD") == [(rows // 2 - 1, middle), (rows // 2, middle)]
    assert sum(name is None for line in grid for name in line) == rows - 2


def test_grid_spreads_the_large_groups_over_both_block_rows():
    grid = tail_grid(GROUPS, 8, "REFD")
    for net in ("TI2", "TI3A", "TI3B"):
        assert len({min(row, 7 - row) for row, _ in cells_of(grid, net)}) >= 2, net


@pytest.mark.parametrize("groups, rows", [
    (GROUPS, 6), (GROUPS, 0), ([], 8), ([("TI0", "TQ0", 0)], 4), ([("TI0", "TQ0", 1.5)], 4),
    ([("TI0", "TQ0", 3)], 4),
])
def test_bad_grids_are_refused(groups, rows):
    with pytest.raises(PlacementError):
        tail_grid(groups, rows, "REFD")


# the placement judgement on its own
def square(groups, spacing=100):
    """Fingers on a 4 by 4 grid: GROUPS gives a group name for each (row, column)."""
    return [Finger(column * spacing, row * spacing, name) for (row, column), name in groups.items()]


def balanced():
    names = {}
    for row in range(4):
        for column in range(4):
            names[(row, column)] = "VSS" if row in (0, 3) or column in (0, 3) else "A"
    names[(1, 1)], names[(2, 2)] = "B", "B"
    names[(1, 2)], names[(2, 1)] = "C", "C"
    return names


def test_balanced_placement_passes():
    assert judge_placement(square(balanced()), [["B", "C"]], 150) == []


@pytest.mark.parametrize("offset, fails", [(1, False), (2, True), (-1, False), (-2, True)])
def test_centroid_limit_is_one_unit(offset, fails):
    fingers = square(balanced())
    moved = next(f for f in fingers if f.group == "B")
    moved.x += 2 * offset   # two fingers in B, so the centroid moves by OFFSET
    found = [message for rule, message in judge_placement(fingers, [], 150) if "group B" in message]
    assert bool(found) == fails


@pytest.mark.parametrize("pair", [["B", "C"], ["C", "B"]])
def test_unmirrored_pair_fails_in_both_orders(pair):
    # both groups centred on one row, B outside and C inside, so neither mirrors the other
    fingers = [Finger(0, 0, "B"), Finger(100, 0, "C"), Finger(200, 0, "C"), Finger(300, 0, "B")]
    found = judge_placement(fingers, [pair], 150)
    assert not any("is centred" in message for _, message in found)
    assert any("no mirror image" in message for _, message in found)


def test_pair_with_a_missing_finger_fails():
    fingers = [f for f in square(balanced()) if not (f.group == "C" and f.x == 100)]
    found = judge_placement(fingers, [["B", "C"]], 150)
    assert any("no mirror image" in message and "2 against 1" in message for _, message in found)


@pytest.mark.parametrize("pair", [["B", "D"], ["D", "B"]])
def test_pair_with_an_absent_twin_fails(pair):
    found = judge_placement(square(balanced()), [pair], 150)
    assert ("centroid", "B has no twin: D has no fingers in the mirror") in found


@pytest.mark.parametrize("fingers", [[], [Finger(0, 0, "VSS"), Finger(100, 0, "VSS")]])
def test_empty_or_dummy_mirror_fails(fingers):
    assert judge_placement(fingers, [], 0) != []


# placement measured on drawn layouts
def draw(folder, grid=None):
    options = {} if grid is None else {"grid": grid}
    draw_layout("tail_array", "tail_array", str(folder), **options)
    return folder / "tail_array.json"


def placement_findings(record):
    return [message for rule, message in layout_check.check_record(str(record))[1] if rule == "centroid"]


@pytest.fixture(scope="module")
def grid():
    return tail_array.grid_of(params.cell_params("tail_array", "tail_array"))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("tail_array"))


def test_drawn_array_passes_the_layout_check(drawn):
    assert layout_check.check_record(str(drawn))[1] == []


def test_drawn_array_has_every_half(drawn):
    layout = db.Layout()
    layout.read(str(drawn.with_suffix(".gds")))
    top = layout.top_cell()
    mirror = next(inst for inst in top.each_inst() if inst.cell.name.endswith("__mirror"))
    groups = {}
    for finger in layout_check.mirror_fingers(layout, top, mirror):
        groups[finger.group] = groups.get(finger.group, 0) + 1
    p = params.cell_params("tail_array", "tail_array")
    fingers = p["tail"]["fingers"]
    for group in p["group"]:
        for axis in "IQ":
            assert groups[f"T{axis}{group['suffix']}"] == 2 * group["units"] * fingers
    unlabelled = [name for name in groups if name.startswith("unlabelled")]
    assert len(unlabelled) == 1 and groups[unlabelled[0]] == 2 * p["reference"]["fingers"]


def copy_of(grid):
    return [list(row) for row in grid]


def test_swapped_halves_fail(grid, tmp_path):
    tampered = copy_of(grid)
    # two I halves of different groups trade places in the bottom row
    first, second = 0, next(c for c, net in enumerate(tampered[0]) if net and net != tampered[0][0] and net[1] == "I")
    tampered[0][first], tampered[0][second] = tampered[0][second], tampered[0][first]
    found = placement_findings(draw(tmp_path, tampered))
    assert any(f"group {grid[0][first]} " in message for message in found)
    assert any(f"group {grid[0][second]} " in message for message in found)


def test_reference_half_shifted_one_row_fails(grid, tmp_path):
    tampered = copy_of(grid)
    rows, middle = len(grid), len(grid[0]) // 2
    low = rows // 2 - 1
    assert tampered[low][middle] == "REFD" and tampered[low - 1][middle] is None
    tampered[low - 1][middle], tampered[low][middle] = "REFD", None
    found = placement_findings(draw(tmp_path, tampered))
    assert any(message.startswith("tail_array__mirror: group unlabelled") for message in found)


def test_unmirrored_i_halves_fail_the_mirror_only(grid, tmp_path):
    # two I groups trade a half and its point image, so both stay centred but their Q twins no
    # longer mirror them
    tampered = copy_of(grid)
    rows, columns = len(grid), len(grid[0])
    first = tampered[0][0]
    column = next(c for c in range(columns // 2) if tampered[0][c] != first)
    second = tampered[0][column]
    for row, col in ((0, 0), (rows - 1, columns - 1)):
        tampered[row][col] = second
    for row, col in ((0, column), (rows - 1, columns - 1 - column)):
        tampered[row][col] = first
    found = placement_findings(draw(tmp_path, tampered))
    assert not any("is centred" in message for message in found)
    assert any(f"T{'Q'}{first[2:]} is no mirror image of {first}" in message for message in found)


def test_one_i_half_moved_fails(grid, tmp_path):
    tampered = copy_of(grid)
    middle = len(grid[0]) // 2
    net = tampered[0][middle - 1]
    tampered[0][middle], tampered[0][middle - 1] = net, None
    found = placement_findings(draw(tmp_path, tampered))
    assert any(f"group {net} " in message for message in found)
    assert any(f"is no mirror image of {net}" in message for message in found)


def test_deleted_mirror_ring_fails(drawn, tmp_path):
    for ending in (".json", ".gds"):
        (tmp_path / f"tail_array{ending}").write_bytes(drawn.with_suffix(ending).read_bytes())
    gds = str(tmp_path / "tail_array.gds")
    layout = db.Layout()
    layout.read(gds)
    layout.delete_cell(layout.cell("tail_array__mirror_ring").cell_index())
    layout.write(gds)
    found = layout_check.check_record(str(tmp_path / "tail_array.json"))[1]
    assert any(rule == "rings" and message.startswith("tail_array__mirror at") for rule, message in found)


def test_finger_without_diffusion_is_refused(tmp_path):
    # a gate that covers its whole Activ has no drain to trace
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bare")
    mirror = layout.create_cell("bare__mirror")
    mirror.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 1, 1))
    mirror.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.DBox(-0.2, -0.2, 1.2, 1.2))
    top.insert(db.CellInstArray(mirror.cell_index(), db.Trans()))
    instance = next(top.each_inst())
    with pytest.raises(layout_check.InputError):
        layout_check.mirror_fingers(layout, top, instance)


def test_record_names_the_mirror_and_its_pairs(drawn):
    record = json.loads(drawn.read_text())
    kinds = {entry["role"]: entry["kind"] for entry in record["instances"]}
    assert kinds["mirror"] == "mirror" and kinds["mirror_ring"] == "ring"
    assert ["TI3A", "TQ3A"] in record["matched"] and len(record["matched"]) == 6


# wiring capacitance of the twin tail nets, read from extracted netlists
def netlist(capacitors):
    lines = [".subckt twins TI0 TQ0 TI1 TQ1 VSS"]
    lines += [f"C{index} {first} {second} {value}" for index, (first, second, value) in enumerate(capacitors)]
    return coupling.read_netlist("\n".join(lines + [".ends", ""]))


@pytest.mark.parametrize("q_value, fails", [("99.1f", False), ("98.9f", True), ("100.9f", False), ("101.1f", True)])
def test_twin_limit_is_one_percent_either_way(q_value, fails):
    found = coupling.judge_twins(netlist([("TI0", "VSS", "100f"), ("TQ0", "VSS", q_value)]), [["TI0", "TQ0"]])
    assert found.passed != fails


@pytest.mark.parametrize("order", [0, 1])
def test_worst_twin_pair_is_named_in_either_order(order):
    pairs = [["TI0", "TQ0"], ["TI1", "TQ1"]]
    capacitors = [("TI0", "VSS", "100f"), ("TQ0", "VSS", "97f"), ("TI1", "VSS", "100f"), ("TQ1", "VSS", "95f")]
    found = coupling.judge_twins(netlist(capacitors), pairs[order:] + pairs[:order])
    assert not found.passed and found.failures[0].startswith("TI1/TQ1 differ by 5.00%")


def test_coupling_between_twins_counts_for_both():
    found = coupling.judge_twins(netlist([("TI0", "TQ0", "50f"), ("TI0", "VSS", "10f"), ("TQ0", "VSS", "10f")]),
                                 [["TI0", "TQ0"]])
    assert found.passed and coupling.net_capacitance(netlist([("TI0", "TQ0", "50f")]), "TI0") == pytest.approx(50e-15)


@pytest.mark.parametrize("capacitors, pairs", [
    ([("TI0", "VSS", "1f")], [["TI0", "TQ5"]]),     # a net the netlist does not have
    ([("TI0", "VSS", "1f")], [["TI1", "TQ1"]]),     # twins with no capacitance
    ([("TI0", "VSS", "1f")], []),                   # nothing to compare
])
def test_twin_inputs_that_cannot_be_judged_fail(capacitors, pairs):
    with pytest.raises(coupling.CouplingError):
        coupling.judge_twins(netlist(capacitors), pairs)


def test_garbled_netlist_is_refused():
    with pytest.raises(coupling.CouplingError):
        coupling.read_netlist(".subckt twins TI0 TQ0\nC0 TI0 TQ0 lots\n.ends\n")


def test_extracted_twins_carry_equal_wiring():
    # the netlist that `make extracted` writes for the sign-off
    path = os.path.join(params.ROOT, "build", "extracted", "tail_array.spice")
    extracted = coupling.read_netlist_file(path)
    record = json.loads(open(os.path.join(params.ROOT, "build", "gds", "tail_array.json")).read())
    found = coupling.judge_twins(extracted, record["matched"])
    print(found)
    assert found.passed, str(found)


def test_documented_grid_is_the_computed_one():
    text = open(os.path.join(params.ROOT, "doc", "tail_array.rst")).read()
    grid = tail_array.grid_of(params.cell_params("tail_array", "tail_array"))
    block = "\n".join("   " + line for line in tail_array.grid_text(grid).splitlines())
    assert block in text
