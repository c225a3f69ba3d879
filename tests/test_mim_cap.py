"""MIM capacitor: plate nets traced from the pads, exit rules on the drawn shapes, and refusals."""

import klayout.db as db
import pytest

from serac import draw, pcells
from serac.primitives.mim_cap import EDGES, LARGEST_SIDE, MimRecord, draw_mim
from serac.router import RoutingError, pad_length
from serac.tech import RULES, TRACK_PITCH, WIRE_WIDTH, dbu

SIDES = (5.77, 7.07, 15.28)
OPPOSITE = {"south": "north", "north": "south", "west": "east", "east": "west"}
CHAIN = ["Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "Vmim", "MIM"]
STEP = 5  # database units, one grid step

LAYOUTS = []


def new_layout():
    layout = pcells.new_layout()
    LAYOUTS.append(layout)  # a cell lives only as long as its layout
    return layout


def capacitor(side=5.77, top_exit=("south", 0.0), bottom_exit=("north", 0.0), name="cap"):
    return draw_mim(new_layout(), name, side, "PLUS", "MINUS", top_exit, bottom_exit)


def region(cell, name):
    return draw.region(cell, name).merged()


def plate_half(side, name):
    """Half width of the kit PCell's shape on NAME, measured on a PCell of its own."""
    device = pcells.device(new_layout(), "cmim", w=f"{side}u", l=f"{side}u")
    return draw.region(device, name).bbox().width() / 2 * 0.001


def trace(cell):
    """Nets of the cell with every layer of CHAIN joined to the next, so MIM and Metal5 stay apart."""
    layout = cell.layout()
    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: netlister.make_layer(draw.layer(layout, name), name) for name in CHAIN}
    for name in CHAIN:
        netlister.connect(layers[name])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        netlister.connect(layers[lower], layers[upper])
    netlister.extract_netlist()
    return netlister, layers


def net_at(netlister, layers, exit):
    net = netlister.probe_net(layers["Metal3"], db.DPoint(exit["x"], exit["y"]))
    assert net is not None, f"no Metal3 under the pad of {exit['net']}"
    return net


def shapes(netlister, layers, net, name):
    return netlister.shapes_of_net(net, layers[name], True)


# plates traced from the pads

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("edge", EDGES)
def test_each_pad_reaches_its_own_plate(side, edge):
    for bottom_exit in ((OPPOSITE[edge], TRACK_PITCH), (edge, 2 * TRACK_PITCH)):
        cell, record = capacitor(side, (edge, -TRACK_PITCH), bottom_exit)
        netlister, layers = trace(cell)
        top, bottom = record.exits
        assert (top["net"], bottom["net"]) == ("PLUS", "MINUS")
        top_net, bottom_net = net_at(netlister, layers, top), net_at(netlister, layers, bottom)
        mim = region(cell, "MIM")

        assert not (shapes(netlister, layers, top_net, "TopMetal1") & mim).is_empty()
        assert not (shapes(netlister, layers, bottom_net, "Metal5") & mim).is_empty()
        assert top_net.cluster_id != bottom_net.cluster_id
        assert (shapes(netlister, layers, bottom_net, "TopMetal1")).is_empty()
        assert (shapes(netlister, layers, bottom_net, "MIM")).is_empty()
        assert (shapes(netlister, layers, top_net, "Metal5") & mim).is_empty()


# exit geometry against the rules used

@pytest.mark.parametrize("edge", EDGES)
def test_exit_shapes_keep_the_rules_and_no_more(edge):
    cell, _ = capacitor(7.07, (edge, 0.0), (OPPOSITE[edge], 0.0))
    top_metal, metal5 = region(cell, "TopMetal1"), region(cell, "Metal5")
    top_via, mim = region(cell, "TopVia1"), region(cell, "MIM")

    # each check is clean at the rule and finds the shape one grid step past it
    checks = [
        (lambda d: top_metal.width_check(d), RULES["TM1.a"]),
        (lambda d: metal5.space_check(d), RULES["Mn.f"]),
        (lambda d: metal5.enclosing_check(top_via, d), RULES["TV1.c"]),
        (lambda d: top_metal.enclosing_check(top_via, d), RULES["TV1.d"]),
    ]
    for check, rule in checks:
        assert check(dbu(rule)).is_empty(), rule
        assert not check(dbu(rule) + STEP).is_empty(), rule

    assert top_via.count() == 1 and (top_via & mim).is_empty()
    assert top_via.width_check(dbu(RULES["TV1.a"])).is_empty()
    assert top_via.bbox().width() == top_via.bbox().height() == dbu(RULES["TV1.a"])
    for via, below, above in (("Via4", "Metal4", "Metal5"), ("Via3", "Metal3", "Metal4")):
        cuts = region(cell, via)
        assert cuts.count() == 2
        assert all(cut.bbox().width() == dbu(RULES["Vn.a"]) for cut in cuts.each())
        for metal in (below, above):
            assert region(cell, metal).enclosing_check(cuts, dbu(RULES["Vn.c"])).is_empty(), (via, metal)


def test_metal3_pads_are_wire_wide_and_centred_on_their_via3():
    cell, record = capacitor(5.77, ("west", 0.96), ("east", -0.48))
    pads, cuts = region(cell, "Metal3"), region(cell, "Via3")
    assert pads.count() == 2
    for exit in record.exits:
        point = db.Point(dbu(exit["x"]), dbu(exit["y"]))
        pad = [p.bbox() for p in pads.each() if p.bbox().contains(point)]
        cut = [c.bbox() for c in cuts.each() if c.bbox().contains(point)]
        assert len(pad) == 1 and len(cut) == 1
        assert pad[0].center() == point and cut[0].center() == point
        assert pad[0].width() == dbu(WIRE_WIDTH) and pad[0].height() > pad[0].width()
        assert pad[0].area() * 1e-6 >= RULES["Mn.d"] - 1e-9
        assert pad[0].width() * (pad[0].height() - STEP) * 1e-6 < RULES["Mn.d"]


# record

def test_record_and_pad_positions():
    cell, record = capacitor(15.28, ("south", 3 * TRACK_PITCH), ("north", -2 * TRACK_PITCH), name="c_ref")
    assert isinstance(record, MimRecord)
    assert (record.cell, record.kind, record.side, record.nets) == ("c_ref", "capacitor", 15.28, ["PLUS", "MINUS"])
    outline = cell.dbbox()
    assert record.boundary == pytest.approx((outline.left, outline.bottom, outline.right, outline.top), abs=1e-9)
    assert [e["layer"] for e in record.exits] == ["Metal3", "Metal3"]
    top, bottom = record.exits
    assert top["x"] == 3 * TRACK_PITCH and bottom["x"] == -2 * TRACK_PITCH
    # the top pad lies beyond the MIM, the bottom plate and the island's space; the bottom pad in the margin
    half = 15.28 / 2
    assert top["y"] == pytest.approx(-(half + RULES["MIM.c"] + RULES["Mn.f"] + RULES["TV1.c"] + RULES["TV1.a"] / 2))
    assert bottom["y"] == pytest.approx(half + RULES["MIM.c"] / 2)
    mim = draw.region(cell, "MIM").bbox()
    assert mim.center() == db.Point(0, 0)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("edge", EDGES)
def test_pads_are_on_the_grid(side, edge):
    _, record = capacitor(side, (edge, 0.035), (OPPOSITE[edge], -0.965))
    for exit in record.exits:
        for value in (exit["x"], exit["y"]):
            assert abs(value / 0.005 - round(value / 0.005)) < 1e-6, (edge, value)
    along = "x" if edge in ("south", "north") else "y"
    assert (record.exits[0][along], record.exits[1][along]) == (0.035, -0.965)


# refusals

@pytest.mark.parametrize("side", [RULES["MIM.a"] - 0.005, RULES["MIM.a"] - 0.01, 5.772, 5.775, LARGEST_SIDE + 0.01,
                                  0.0, -5.77, float("nan"), "5.77", None, True])
def test_bad_sides_are_refused(side):
    with pytest.raises(ValueError):
        capacitor(side)


def test_side_at_mim_a_is_too_narrow_for_the_tab():
    with pytest.raises(ValueError, match="too narrow"):
        capacitor(RULES["MIM.a"])
    with pytest.raises(ValueError, match="MIM.a"):
        capacitor(RULES["MIM.a"] - 0.01)


def test_largest_side_is_drawn():
    _, record = capacitor(LARGEST_SIDE)
    assert record.side == LARGEST_SIDE


@pytest.mark.parametrize("exit", [("up", 0.0), ("South", 0.0), ("south",), "south", ("south", "0"),
                                  ("south", None), ("south", float("inf")), ("south", 0.0025), ("south", 0.0, 1)])
def test_garbled_exits_are_refused(exit):
    with pytest.raises(ValueError):
        capacitor(top_exit=exit)
    with pytest.raises(ValueError):
        capacitor(bottom_exit=exit)


@pytest.mark.parametrize("edge", EDGES)
def test_offsets_past_a_corner_are_refused(edge):
    side = 5.77
    # the top tab must stay on the PCell's TopMetal1, the bottom pads on its Metal5
    top_limit = round(plate_half(side, "TopMetal1") - RULES["TM1.a"] / 2, 3)
    bottom_limit = round(plate_half(side, "Metal5") - pad_length("Metal3", WIRE_WIDTH) / 2, 3)
    other = OPPOSITE[edge]
    for sign in (1, -1):
        capacitor(side, (edge, sign * top_limit), (other, 0.0))
        capacitor(side, (other, 0.0), (edge, sign * bottom_limit))
        with pytest.raises(ValueError, match="corner"):
            capacitor(side, (edge, sign * (top_limit + 0.005)), (other, 0.0))
        with pytest.raises(ValueError, match="corner"):
            capacitor(side, (other, 0.0), (edge, sign * (bottom_limit + 0.005)))


@pytest.mark.parametrize("edge", ["south", "north"])
def test_exits_on_one_edge_keep_their_columns_apart(edge):
    apart = WIRE_WIDTH + RULES["Mn.b"]
    for top, bottom in ((0.0, apart - 0.005), (apart - 0.005, 0.0), (-0.48, -0.48 - apart + 0.005)):
        with pytest.raises(RoutingError):
            capacitor(top_exit=(edge, top), bottom_exit=(edge, bottom))
    for top, bottom in ((0.0, apart), (apart, 0.0), (0.0, -TRACK_PITCH)):
        capacitor(top_exit=(edge, top), bottom_exit=(edge, bottom))


@pytest.mark.parametrize("edge", ["west", "east"])
def test_side_exits_at_one_offset_keep_apart(edge):
    cell, record = capacitor(top_exit=(edge, 0.0), bottom_exit=(edge, 0.0))
    top, bottom = record.exits
    assert abs(top["x"] - bottom["x"]) >= WIRE_WIDTH + RULES["Mn.b"]
    for name in ("Metal3", "Metal4"):
        assert region(cell, name).count() == 2
        assert region(cell, name).space_check(dbu(RULES["Mn.b"])).is_empty()


@pytest.mark.parametrize("nets", [("A", "A"), ("", "B"), ("A", " "), (None, "B"), ("A", 3)])
def test_bad_nets_are_refused(nets):
    with pytest.raises(ValueError):
        draw_mim(new_layout(), "cap", 5.77, *nets)


def test_a_taken_cell_name_is_refused():
    layout = new_layout()
    draw_mim(layout, "cap", 5.77, "A", "B")
    with pytest.raises(ValueError):
        draw_mim(layout, "cap", 7.07, "A", "B")
