"""The rhigh resistor row: the divider's computed order, and the drawn row traced head by head."""

from fractions import Fraction
from itertools import permutations

import klayout.db as db
import numpy as np
import pytest

from serac import draw, pcells
from serac.placement import DIVIDER_ROLES, PlacementError, divider_error_terms, divider_pattern
from serac.primitives.guard_ring import METAL_WIDTH as RING_METAL
from serac.primitives.guard_ring import draw_ring
from serac.primitives.resistor_row import draw_resistor_row
from serac.router import RoutingError
from serac.tech import RULES, TRACK_PITCH, WIRE_WIDTH

SUPPLY = 1.2
NAIVE = ["RS1", "RS2", "RD1", "RD2", "RD3", "RD4"]
ENDS = {"RS1": ("LO", "SEN"), "RS2": ("VDD", "SEN"), "RD1": ("VDD", "REF"),
        "RD2": ("REF", "DA"), "RD3": ("DA", "DB"), "RD4": ("DB", "VSS")}
SIZES = [(1.0, 29.4), (0.5, 7.35)]


# exact nodal analysis of the divider
def divider_nodes(order, gradient, curvature=0.0):
    """Node voltages with LO at VDD/2, each unit at R (1 + g x + h x^2) from its slot in ORDER."""
    middle = (len(order) - 1) / 2
    resistance = {role: 1.0 + gradient * (index - middle) + curvature * (index - middle) ** 2
                  for index, role in enumerate(order)}
    fixed = {"LO": SUPPLY / 2, "VDD": SUPPLY, "VSS": 0.0}
    unknown = ["SEN", "REF", "DA", "DB"]
    matrix = np.zeros((4, 4))
    source = np.zeros(4)
    for role, (first, second) in ENDS.items():
        conductance = 1.0 / resistance[role]
        for node, other in ((first, second), (second, first)):
            if node not in unknown:
                continue
            row = unknown.index(node)
            matrix[row, row] += conductance
            if other in unknown:
                matrix[row, unknown.index(other)] -= conductance
            else:
                source[row] += conductance * fixed[other]
    return dict(zip(unknown, np.linalg.solve(matrix, source)))


def divider_error(order, gradient, curvature=0.0):
    nodes = divider_nodes(order, gradient, curvature)
    return nodes["SEN"] - nodes["REF"]


def test_nodal_analysis_gives_the_nominal_nodes():
    nodes = divider_nodes(NAIVE, 0.0)
    for name, value in (("SEN", 0.9), ("REF", 0.9), ("DA", 0.6), ("DB", 0.3)):
        assert nodes[name] == pytest.approx(value, abs=1e-12)


def test_pattern_is_a_permutation_of_the_roles():
    pattern = divider_pattern()
    assert sorted(pattern) == sorted(DIVIDER_ROLES)
    assert len(pattern) == 6


def far_better(first, second, gradient):
    """Whether order FIRST leaves under a thousandth of the error of order SECOND."""
    return abs(divider_error(first, gradient)) < abs(divider_error(second, gradient)) / 1000


@pytest.mark.parametrize("gradient", [1e-3, -1e-3])
def test_pattern_cancels_a_linear_gradient(gradient):
    pattern = divider_pattern()
    chosen, naive = abs(divider_error(pattern, gradient)), abs(divider_error(NAIVE, gradient))
    shown = f"chosen {chosen:.3e} V, naive {naive:.3e} V"
    # the naive order keeps the first-order error, g VDD / 2; the chosen one only g squared
    assert naive == pytest.approx(abs(gradient) * SUPPLY / 2, rel=0.01), shown
    assert far_better(pattern, NAIVE, gradient), shown
    assert not far_better(NAIVE, pattern, gradient), shown


def test_first_and_second_order_terms_match_nodal_analysis():
    step = 1e-4
    for order in permutations(DIVIDER_ROLES):
        terms = divider_error_terms(order)
        plus, minus = divider_error(order, step), divider_error(order, -step)
        slope = (plus - minus) / (2 * step) / SUPPLY
        bend = (plus + minus) / (2 * step ** 2) / SUPPLY
        assert slope == pytest.approx(float(terms["linear"]), abs=1e-6), order
        assert bend == pytest.approx(float(terms["quadratic"]), abs=1e-3), order
        bowl = (divider_error(order, 0.0, step) - divider_error(order, 0.0, -step)) / (2 * step) / SUPPLY
        assert bowl == pytest.approx(float(terms["curvature"]), abs=1e-6), order


def test_the_naive_order_has_the_textbook_slope():
    # 2 x0 - 2 x1 + 3 x2 - x3 - x4 - x5 over 16, slots -2.5 to 2.5
    assert divider_error_terms(NAIVE)["linear"] == Fraction(-1, 2)


def test_pattern_wins_over_its_mirror_image_only_by_the_tie_break():
    pattern = divider_pattern()
    mirrored = pattern[::-1]
    assert divider_error_terms(mirrored)["linear"] == 0
    assert abs(divider_error_terms(mirrored)["quadratic"]) == abs(divider_error_terms(pattern)["quadratic"])
    indices = [DIVIDER_ROLES.index(role) for role in pattern]
    assert indices < [DIVIDER_ROLES.index(role) for role in mirrored]


def test_pattern_has_the_least_terms_among_the_cancelling_orders():
    pattern = divider_pattern()
    cancelling = [order for order in permutations(DIVIDER_ROLES) if divider_error_terms(order)["linear"] == 0]
    assert tuple(pattern) in cancelling
    least = min(abs(divider_error_terms(order)["quadratic"]) for order in cancelling)
    assert abs(divider_error_terms(pattern)["quadratic"]) == least
    flattest = min(abs(divider_error_terms(order)["curvature"]) for order in cancelling)
    assert abs(divider_error_terms(pattern)["curvature"]) == flattest


@pytest.mark.parametrize("order", [NAIVE[:5], NAIVE + ["RD1"], ["RS1", "RS1", "RD1", "RD2", "RD3", "RD4"],
                                   ["RS1", "RS2", "RD1", "RD2", "RD3", "RX"], None, "RS1"])
def test_garbled_orders_are_refused(order):
    with pytest.raises(PlacementError):
        divider_error_terms(order)


# the drawn row, traced
def unit_list(count):
    """Units whose nets repeat apart along the row, with a head on VSS and a series node a side."""
    bottom = ["A", "B", "A", "VSS", "C", "B", "D", "A", "E", "C"]
    top = ["P", "Q", "R", "P", "Q", "S", "R", "T", "P", "U"]
    return list(zip(bottom[:count], top[:count]))


def unit_centres(w, l, units):
    """Centres of the units, left to right, measured on a row drawn without exits."""
    layout = pcells.new_layout()
    cell, _ = draw_resistor_row(layout, "probe", w, l, units, {})
    bodies = sorted(polygon.bbox().center().x for polygon in draw.region(cell, "PolyRes").each())
    return [x * layout.dbu for x in bodies[1:-1]]


def exits_for(units, centres):
    """An exit under the first head of every net but the series nodes B and Q and the ring's VSS."""
    exits = {}
    for centre, unit in zip(centres, units):
        for net in unit:
            if net not in ("B", "Q", "VSS"):
                exits.setdefault(net, round(centre, 3))
    return exits


def in_ring(w, l, units, exits, mirror=False, name="row"):
    layout = pcells.new_layout()
    row, record = draw_resistor_row(layout, name, w, l, units, exits, mirror=mirror)
    ring, _ = draw_ring(layout, name + "_ring", record.boundary)
    top = layout.create_cell(name + "_top")
    for cell in (row, ring):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return layout, top, row, ring, record


CHAIN = ["poly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]


def trace(layout, top):
    """A probe for the net at a point, on a flattened copy, so that every net lives in one circuit."""
    layout = layout.dup()
    top_name = top.name
    top = layout.cell(top_name)
    top.flatten(-1, True)
    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlister.make_layer(draw.layer(layout, name), name)
              for name in ["GatPoly", "PolyRes", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]}
    layers["poly"] = layers["GatPoly"] - layers["PolyRes"]
    netlister.register(layers["poly"], "poly")
    for name in CHAIN:
        netlister.connect(layers[name])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        netlister.connect(layers[lower], layers[upper])
    netlister.extract_netlist()

    def net_at(name, x, y):
        net = netlister.probe_net(layers[name], db.DPoint(x, y))
        assert net is not None, f"nothing on {name} at ({x:.3f}, {y:.3f})"
        assert net.circuit().name == top_name
        return net.cluster_id

    return net_at


def heads(top):
    """(x, bottom head y, top head y) of every unit, dummies included, left to right."""
    layout = top.layout()
    bodies = sorted((polygon.bbox() for polygon in draw.region(top, "PolyRes").each()), key=lambda box: box.left)
    unit = layout.dbu
    return [(box.center().x * unit, box.bottom * unit - 0.2, box.top * unit + 0.2) for box in bodies]


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("count", range(4, 11))
@pytest.mark.parametrize("w, l", SIZES)
def test_every_head_reaches_its_own_net(w, l, count, mirror):
    units = unit_list(count)
    exits = exits_for(units, unit_centres(w, l, units))
    layout, top, _, _, record = in_ring(w, l, units, exits, mirror)
    net_at = trace(layout, top)
    x0, y0, x1, y1 = record.boundary

    # nets named through their exit stubs and the ring
    named = {"VSS": net_at("Metal1", x0 - RING_METAL / 2, (y0 + y1) / 2)}
    assert net_at("Metal1", x1 + RING_METAL / 2, (y0 + y1) / 2) == named["VSS"]
    assert {exit_["net"] for exit_ in record.exits} == set(exits)
    for exit_ in record.exits:
        inward = -0.05 if exit_["end"] > exit_["start"] else 0.05
        assert exit_["end"] in (y0, y1)
        named[exit_["net"]] = net_at("Metal3", exit_["x"], exit_["end"] + inward)

    # heads, left to right as drawn
    drawn = heads(top)
    assert len(drawn) == count + 2
    slots = [None, *units, None]
    if mirror:
        slots = slots[::-1]
    found = {}
    for (x, bottom_y, top_y), unit in zip(drawn, slots):
        bottom_net, top_net = net_at("poly", x, bottom_y), net_at("poly", x, top_y)
        if unit is None:
            assert bottom_net == top_net == named["VSS"], "a dummy is not tied to the ring"
            continue
        for net, traced in zip(unit, (bottom_net, top_net)):
            found.setdefault(net, set()).add(traced)

    # every net one traced net, its own, and no two nets shorted
    for net, traced in found.items():
        assert len(traced) == 1, f"the heads of {net} are split"
        if net in named:
            assert traced == {named[net]}, f"{net} does not reach its exit"
    clusters = [next(iter(traced)) for traced in found.values()]
    clusters += [named["VSS"]] if "VSS" not in found else []
    assert len(set(clusters)) == len(clusters), "two nets are shorted"

    assert record.kind == "resistor_row"
    assert record.pattern[0] == record.pattern[-1] == "dummy" and len(record.pattern) == count + 2
    assert record.nets == sorted({net for unit in units for net in unit})
    assert x0 == -x1


@pytest.mark.parametrize("count", [4, 7, 10])
@pytest.mark.parametrize("w, l", SIZES)
def test_mirror_draws_the_exact_mirror_image(w, l, count):
    units = unit_list(count)
    exits = exits_for(units, unit_centres(w, l, units))
    layout = pcells.new_layout()
    _, plain_record = draw_resistor_row(layout, "plain", w, l, units, exits)
    _, mirrored_record = draw_resistor_row(layout, "mirrored", w, l, units, exits, mirror=True)
    copy = layout.dup()
    plain_flat, mirrored_flat = copy.cell("plain"), copy.cell("mirrored")
    for cell in (plain_flat, mirrored_flat):
        cell.flatten(-1, True)
    compared = 0
    for index in copy.layer_indexes():
        expected = db.Region(plain_flat.shapes(index)).transformed(db.Trans(db.Trans.M90, 0, 0))
        actual = db.Region(mirrored_flat.shapes(index))
        assert (expected ^ actual).is_empty(), f"layer {copy.get_info(index)} differs"
        compared += not actual.is_empty()
    assert compared >= 10
    assert mirrored_record.boundary == plain_record.boundary
    assert sorted((e["net"], -e["x"]) for e in mirrored_record.exits) == sorted(
        (e["net"], e["x"]) for e in plain_record.exits)
    assert mirrored_record.pattern == plain_record.pattern[::-1]


@pytest.mark.parametrize("w, l", SIZES)
def test_ring_implant_keeps_its_space_to_the_units(w, l):
    units = unit_list(6)
    layout, _, row, ring, _ = in_ring(w, l, units, exits_for(units, unit_centres(w, l, units)))
    ring_implant = draw.region(ring, "pSD").merged()
    units_implant = (draw.region(row, "pSD") + draw.region(row, "nSD") + draw.region(row, "EXTBlock")).merged()
    assert not ring_implant.is_empty() and not units_implant.is_empty()
    assert ring_implant.separation_check(units_implant, round(0.31 / layout.dbu)).is_empty()
    assert (ring_implant & units_implant).is_empty()


# refusals
def test_a_net_on_both_edges_is_refused():
    with pytest.raises(RoutingError):
        draw_resistor_row(pcells.new_layout(), "row", 0.5, 7.35, [("A", "B"), ("B", "C")], {})


@pytest.mark.parametrize("mirror", [False, True])
def test_vss_may_sit_on_both_edges_and_ties_to_the_ring(mirror):
    units = [("VSS", "A"), ("B", "VSS")]
    layout, top, _, _, record = in_ring(0.5, 7.35, units, {}, mirror)
    net_at = trace(layout, top)
    x0, y0, _, y1 = record.boundary
    ring = net_at("Metal1", x0 - RING_METAL / 2, (y0 + y1) / 2)
    (left, left_bottom, left_top), (right, right_bottom, right_top) = heads(top)[1:3]
    if mirror:
        left, right = right, left
    assert net_at("poly", left, left_bottom) == net_at("poly", right, right_top) == ring
    assert ring not in (net_at("poly", left, left_top), net_at("poly", right, right_bottom))


def test_the_same_nets_on_one_edge_each_are_drawn():
    _, record = draw_resistor_row(pcells.new_layout(), "row", 0.5, 7.35, [("A", "B"), ("A", "C")], {})
    assert record.nets == ["A", "B", "C"]


@pytest.mark.parametrize("exits", [{"Z": 0.0}, {"VSS": 0.0}])
def test_an_exit_without_a_strap_is_refused(exits):
    with pytest.raises(RoutingError):
        draw_resistor_row(pcells.new_layout(), "row", 0.5, 7.35, [("A", "B"), ("VSS", "C")], exits)


# two top exits: Metal3 0.20 wide and 0.21 apart is the least legal spacing
@pytest.mark.parametrize("first, second", [("B", "C"), ("C", "B")])
@pytest.mark.parametrize("distance, legal", [(0.41, True), (0.405, False)])
def test_exits_too_close_are_refused(first, second, distance, legal):
    units = [("A", "B"), ("A", "C")]
    exits = {first: -0.2, second: -0.2 + distance}
    assert WIRE_WIDTH + RULES["Mn.b"] == pytest.approx(0.41)
    if legal:
        _, record = draw_resistor_row(pcells.new_layout(), "row", 0.5, 7.35, units, exits)
        assert sorted(e["x"] for e in record.exits) == pytest.approx([-0.2, -0.2 + distance])
    else:
        with pytest.raises(RoutingError):
            draw_resistor_row(pcells.new_layout(), "row", 0.5, 7.35, units, exits)


def test_exits_on_opposite_edges_may_share_a_column():
    _, record = draw_resistor_row(pcells.new_layout(), "row", 0.5, 7.35, [("A", "B"), ("A", "C")],
                                  {"A": 0.0, "B": 0.0, "C": TRACK_PITCH})
    assert len(record.exits) == 3


@pytest.mark.parametrize("side", [-1.0, 1.0])
def test_an_exit_outside_the_row_is_refused(side):
    layout = pcells.new_layout()
    _, record = draw_resistor_row(layout, "row", 0.5, 7.35, [("A", "B")], {})
    edge = record.boundary[2]
    draw_resistor_row(layout, "inside", 0.5, 7.35, [("A", "B")], {"B": side * (edge - WIRE_WIDTH / 2)})
    with pytest.raises(RoutingError):
        draw_resistor_row(layout, "outside", 0.5, 7.35, [("A", "B")], {"B": side * (edge - WIRE_WIDTH / 2 + 0.01)})


@pytest.mark.parametrize("units", [[], "AB", [("A",)], [("A", "B", "C")], [("A", 3)], [("", "B")], None])
def test_garbled_units_are_refused(units):
    with pytest.raises(PlacementError):
        draw_resistor_row(pcells.new_layout(), "row", 0.5, 7.35, units, {})


@pytest.mark.parametrize("exits", [None, [("B", 0.0)], {"B": "0"}, {"B": None}, {"B": float("nan")}])
def test_garbled_exits_are_refused(exits):
    with pytest.raises((PlacementError, RoutingError)):
        draw_resistor_row(pcells.new_layout(), "row", 0.5, 7.35, [("A", "B")], exits)


@pytest.mark.parametrize("w, l", [(0, 7.35), (0.5, -1), ("0.5", 7.35), (0.5, None)])
def test_garbled_sizes_are_refused(w, l):
    with pytest.raises(PlacementError):
        draw_resistor_row(pcells.new_layout(), "row", w, l, [("A", "B")], {})


def test_a_wider_ring_moves_the_boundary_only_outwards():
    layout = pcells.new_layout()
    _, narrow = draw_resistor_row(layout, "narrow", 0.5, 7.35, [("A", "B")], {}, half_width=0.5)
    _, wide = draw_resistor_row(layout, "wide", 0.5, 7.35, [("A", "B")], {}, half_width=5.0)
    _, plain = draw_resistor_row(layout, "plain", 0.5, 7.35, [("A", "B")], {})
    assert narrow.boundary == plain.boundary
    assert wide.boundary == (-5.0, plain.boundary[1], 5.0, plain.boundary[3])
