"""Common-centroid rows: patterns from group sizes, and centroids measured on the drawn layout."""

import klayout.db as db
import pytest

from serac.build import draw_layout
from serac.placement import PlacementError, centroid, common_centroid_row


@pytest.mark.parametrize("counts", [
    {"A": 2, "B": 2}, {"A": 4, "B": 4}, {"A": 8, "B": 8},
    {"A": 2, "B": 2, "D": 2}, {"one": 2, "two": 4, "four": 8},
])
def test_every_group_is_centred(counts):
    pattern = common_centroid_row(counts)
    assert len(pattern) == sum(counts.values())
    for name, count in counts.items():
        assert pattern.count(name) == count
        assert centroid(pattern, name) == 0.0


def test_pair_is_abba():
    assert common_centroid_row({"A": 2, "B": 2}) == ["A", "B", "B", "A"]


@pytest.mark.parametrize("counts", [{}, {"A": 1, "B": 2}, {"A": 2, "B": 0}, {"A": -2}])
def test_bad_counts_are_refused(counts):
    with pytest.raises(PlacementError):
        common_centroid_row(counts)


def test_centroid_of_missing_group_is_refused():
    with pytest.raises(PlacementError):
        centroid(["A", "A"], "B")


def test_an_offset_group_is_seen():
    assert centroid(["A", "B", "A", "B"], "A") == -0.5
    assert centroid(["A", "B", "A", "B"], "B") == 0.5


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {name: draw_layout("selector", name, str(folder))
            for name in ("selector_w1", "selector_w4", "selector_x")}


@pytest.mark.parametrize("name", ["selector_w1", "selector_w4", "selector_x"])
def test_drawn_rows_are_centred(drawn, name):
    """Island centres of every row, grouped by the pattern, average to the row's own centre."""
    import json
    import os

    layout = db.Layout()
    layout.read(drawn[name])
    record = json.load(open(os.path.join(os.path.dirname(drawn[name]), f"{name}.json")))
    rows = [entry for entry in record["instances"] if entry["kind"] in ("pair", "array") and entry["role"] != "midpoint"]
    assert rows
    for entry in rows:
        cell = layout.cell(entry["name"])
        centres = sorted(inst.bbox().center().x for inst in cell.each_inst())
        # the outermost islands are the dummies
        islands = centres[1:-1]
        row_centre = (centres[0] + centres[-1]) / 2
        groups = {}
        for x, group in zip(islands, _pattern_of(cell, len(islands), entry)):
            groups.setdefault(group, []).append(x)
        assert len(groups) >= 2
        for group, xs in groups.items():
            # exactly on the centre, to one database unit
            assert sum(xs) / len(xs) == pytest.approx(row_centre, abs=1), (entry["name"], group)


def _pattern_of(cell, count, entry):
    """Group of each island, told by the height of the Via1 on its gate, which is its gate strap."""
    layout = cell.layout()
    vias = [shape.bbox().center() for shape in db.Region(cell.shapes(layout.layer(19, 0))).each()]
    groups = []
    for inst in sorted(cell.each_inst(), key=lambda i: i.bbox().center().x)[1:-1]:
        x = inst.bbox().center().x
        gate = [point.y for point in vias if abs(point.x - x) <= 5]
        assert len(gate) == 1, (entry["name"], x, gate)
        groups.append(gate[0])
    assert len(groups) == count
    return groups
