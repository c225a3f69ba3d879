"""The rppd load pair: its pattern, its layout check and its resistance against a hand calculation."""

import json
import os

import klayout.db as db
import pytest

from serac import bench, build, layout_check, measure, params, resistance
from serac.layout_check import Segment, judge_segments
from serac.placement import PlacementError, centroid
from serac.primitives.rppd_pair import load_pattern
from serac.tech import LAYERS

UNIT_CURRENT = 62.5e-6
LOAD_CURRENT = 16 * UNIT_CURRENT
SUPPLY = 1.2


# the computed pattern
@pytest.mark.parametrize("segments", [2, 4, 6])
def test_pattern_is_common_centroid(segments):
    pattern = load_pattern(segments)
    assert pattern.count("A") == pattern.count("B") == segments
    assert pattern == pattern[::-1]
    assert centroid(pattern, "A") == centroid(pattern, "B") == 0


def test_two_segments_give_abba():
    assert load_pattern(2) == ["A", "B", "B", "A"]


@pytest.mark.parametrize("segments", [0, 1, 3, -2])
def test_uncentrable_counts_are_refused(segments):
    with pytest.raises(PlacementError):
        load_pattern(segments)


# the judgement on its own
def row(pattern, pitch=1000, size=(2000, 7400), sizes=None):
    """Segments along x: 'A' to OUTP, 'B' to OUTN, 'D' a dummy, centred on x = 0."""
    nets = {"A": ("OUTP", "VDD"), "B": ("OUTN", "VDD"), "D": ("VSS", "VSS")}
    sizes = sizes or {}
    start = -(len(pattern) - 1) * pitch / 2
    return [Segment(start + index * pitch, 0, *sizes.get(index, size), nets[role])
            for index, role in enumerate(pattern)]


MATCHED = [["OUTP", "OUTN"]]


def test_abba_with_dummies_passes():
    assert judge_segments(row("DABBAD"), MATCHED, 0) == []


@pytest.mark.parametrize("pattern, load", [("DAABBD", "OUTP/VDD"), ("DABABD", "OUTP/VDD"), ("DBBAAD", "OUTN/VDD")])
def test_off_centre_loads_fail(pattern, load):
    found = judge_segments(row(pattern), MATCHED, 0)
    assert any(message.startswith(f"load {load} ") for _, message in found)


@pytest.mark.parametrize("index, load", [(1, "OUTP/VDD"), (2, "OUTN/VDD")])
@pytest.mark.parametrize("shift, passes", [(2, True), (4, False)])
def test_centroid_tolerance_is_one_unit(index, load, shift, passes):
    # one of two segments moved by SHIFT database units moves its load's centroid by half of it
    segments = row("DABBAD")
    segments[index].x += shift
    found = [message for _, message in judge_segments(segments, MATCHED, 0) if message.startswith(f"load {load} ")]
    assert (found == []) is passes, found


@pytest.mark.parametrize("pattern, side", [("ABBAD", "left"), ("DABBA", "right"), ("ABBA", "left")])
def test_a_row_without_an_end_dummy_fails(pattern, side):
    found = judge_segments(row(pattern), MATCHED, 0)
    assert any(f"ends on the {side}" in message for _, message in found)


@pytest.mark.parametrize("index", [1, 2])
def test_twins_of_unequal_size_fail_in_either_order(index):
    found = judge_segments(row("DABBAD", sizes={index: (2000, 7600), 5 - index: (2000, 7600)}), MATCHED, 0)
    assert any("differ in their segments" in message for _, message in found)


@pytest.mark.parametrize("pattern", ["DAAAAD", "DBBBBD"])
def test_a_load_without_its_twin_fails(pattern):
    found = judge_segments(row(pattern), MATCHED, 0)
    assert any("has no twin" in message for _, message in found)


def test_row_off_the_axis_fails():
    found = judge_segments(row("DABBAD"), MATCHED, 2)
    assert any("off the axis" in message for _, message in found)


@pytest.mark.parametrize("segments", [[], row("DD")])
def test_empty_or_dummy_rows_fail(segments):
    assert judge_segments(segments, MATCHED, 0) != []


# the pair measured on drawn layouts
def draw(folder, pattern=None):
    options = {} if pattern is None else {"pattern": pattern}
    build.draw_layout("loads", "loads", str(folder), **options)
    return folder / "loads.json"


def segment_findings(record):
    return [message for rule, message in layout_check.check_record(str(record))[1] if rule == "segments"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("loads"))


def test_drawn_loads_pass_the_layout_check(drawn):
    assert layout_check.check_record(str(drawn))[1] == []


def test_drawn_loads_trace_to_their_nets(drawn):
    record = json.loads(drawn.read_text())
    layout, top = layout_check.read_gds(str(drawn.with_suffix(".gds")), record["cell"])
    pair = next(instance for instance in top.each_inst() if instance.cell.name == "loads__pair")
    segments = sorted(layout_check.resistor_segments(layout, top, pair), key=lambda s: s.x)
    assert [s.nets for s in segments] == [("VSS", "VSS"), ("OUTP", "VDD"), ("OUTN", "VDD"), ("OUTN", "VDD"),
                                          ("OUTP", "VDD"), ("VSS", "VSS")]
    load = params.load("loads")["load"]
    assert {(s.width, s.length) for s in segments} == {(round(load["w"] * 1000), round(load["l"] * 1000))}


@pytest.mark.parametrize("pattern", [["A", "A", "B", "B"], ["A", "B", "A", "B"]])
def test_tampered_pattern_fails(tmp_path, pattern):
    found = segment_findings(draw(tmp_path, pattern))
    assert any(message.startswith("loads__pair: load OUTP/VDD ") for message in found), found


def test_deleted_ring_fails(drawn, tmp_path):
    for ending in (".json", ".gds"):
        (tmp_path / f"loads{ending}").write_bytes(drawn.with_suffix(ending).read_bytes())
    gds = str(tmp_path / "loads.gds")
    layout = db.Layout()
    layout.read(gds)
    layout.delete_cell(layout.cell("loads__pair_ring").cell_index())
    layout.write(gds)
    found = layout_check.check_record(str(tmp_path / "loads.json"))[1]
    assert any(rule == "rings" and message.startswith("loads__pair at") for rule, message in found)


def test_segment_without_a_head_is_refused():
    # a body with no poly beyond it has nothing to trace
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bare")
    pair = layout.create_cell("bare__pair")
    pair.shapes(layout.layer(*LAYERS["PolyRes"])).insert(db.DBox(0, 0, 1, 5))
    pair.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.DBox(0, 0, 1, 5))
    top.insert(db.CellInstArray(pair.cell_index(), db.Trans()))
    instance = next(top.each_inst())
    with pytest.raises(layout_check.InputError):
        layout_check.resistor_segments(layout, top, instance)


# the resistance against a hand calculation
def test_load_resistance_by_hand(tmp_path):
    # The kit's sheet resistance and head resistance with the drawn size and segment count;
    # the segments of a load are in parallel.
    load = params.load("loads")["load"]
    netlist = build.render_netlist("loads", "loads", str(tmp_path))
    deck = bench.render("load_dc.sp.j2", str(tmp_path), netlist=os.path.basename(netlist), corner="res_typ",
                        current=f"{LOAD_CURRENT:g}", supply=SUPPLY)
    results = bench.run(deck, ["load_p", "load_n"])
    hand = resistance.load_by_hand(resistance.sheet_resistance(), resistance.head_resistance(), load["w"], load["l"],
                                   load["segments"])
    for name in ("load_p", "load_n"):
        judgement = resistance.judge_load(results[name], hand)
        print(f"{name}: {judgement}")
        assert judgement.passed, str(judgement)
    assert results["load_p"] == pytest.approx(results["load_n"], rel=1e-9)


def test_kit_values_read():
    assert resistance.sheet_resistance("res_typ") == 260.0
    assert resistance.sheet_resistance("res_bcs") == 234.0
    assert resistance.sheet_resistance("res_wcs") == 286.0
    assert resistance.head_resistance() == 35e-6


HAND = resistance.load_by_hand(260.0, 35e-6, 2.0, 7.4, 2)


@pytest.mark.parametrize("ratio, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False),
                                           (2.0, False), (0.5, False)])
def test_judgement_limits(ratio, passes):
    assert resistance.judge_load(HAND * ratio, HAND).passed is passes


def test_wrong_segment_count_fails():
    # the simulated load of two segments against a hand calculation of one, and the reverse
    single = resistance.load_by_hand(260.0, 35e-6, 2.0, 7.4, 1)
    assert not resistance.judge_load(HAND, single).passed
    assert not resistance.judge_load(single, HAND).passed


@pytest.mark.parametrize("value", [float("nan"), 0.0, -500.0, None, "497"])
def test_garbled_resistance_is_refused(value):
    with pytest.raises(measure.MeasureError):
        resistance.judge_load(value, HAND)
    with pytest.raises(measure.MeasureError):
        resistance.load_by_hand(260.0, 35e-6, 2.0, value, 2)


def test_missing_kit_files_are_refused(tmp_path):
    with pytest.raises(measure.MeasureError):
        resistance.sheet_resistance(models=str(tmp_path))
    (tmp_path / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rhigh = 1360\n.ENDL res_typ\n")
    with pytest.raises(measure.MeasureError):
        resistance.sheet_resistance(models=str(tmp_path))
    with pytest.raises(measure.MeasureError):
        resistance.sheet_resistance("res_missing", models=str(tmp_path))
    with pytest.raises(measure.MeasureError):
        resistance.head_resistance(models=str(tmp_path))
