"""Router: spacing refusal, crossings, grid columns, via pads and mirror-image pairs."""

import klayout.db as db
import pytest

from serac import draw, pcells
from serac.layout_check import CUTS
from serac.router import Grid, Router, RoutingError
from serac.tech import RULES

VIA_LAYERS = [name for name, _, _ in CUTS]


LAYOUTS = []


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)  # a cell lives only as long as its layout
    return layout.create_cell("top")


def test_same_net_may_touch_and_other_nets_keep_their_space():
    router = Router(new_cell())
    router.strap_m2("A", 0.0, -1.0, 1.0)
    router.strap_m2("A", 0.2, -1.0, 1.0)
    space = RULES["Mn.b"]
    # just at the rule and just inside it
    router.strap_m2("B", 0.2 + 0.2 + space, -1.0, 1.0)
    with pytest.raises(RoutingError):
        router.strap_m2("C", -0.2 - space + 0.005, -1.0, 1.0)


def crossing_findings(router, straps):
    """What spoils the crossing of two STRAPS, each (layer, net, rect in um), in router.cell.

    A layer must hold exactly its own strap, both in the router's record and in the cell, and
    no via layer may have a cut where the straps overlap.
    """
    cell = router.cell
    findings = []
    asked = []
    for name, net, rect in straps:
        recorded = [(wire_net, wire_rect) for layer, wire_net, wire_rect in router.wires if layer == name]
        if recorded != [(net, rect)]:
            findings.append(f"{name} records {recorded}, not the strap of {net} alone")
        shape = db.Region(db.Box(*(draw.snap(value) for value in rect)))
        if not (draw.region(cell, name) ^ shape).is_empty():
            findings.append(f"{name} is not drawn as the strap of {net}")
        asked.append(shape)

    (_, first_net, _), (_, second_net, _) = straps
    crossing = asked[0] & asked[1]
    if crossing.is_empty():
        return findings + [f"{first_net} and {second_net} do not cross"]
    for name in VIA_LAYERS:
        cuts = draw.region(cell, name).overlapping(crossing)
        if not cuts.is_empty():
            findings.append(f"{name} at the crossing of {first_net} and {second_net}")
    return findings


def crossing_router():
    router = Router(new_cell())
    straps = [("Metal2", "A", router.strap_m2("A", 0.0, -1.0, 1.0)),
              ("Metal3", "B", router.strap_m3("B", 0.0, -1.0, 1.0))]
    return router, straps


def test_crossing_layers_do_not_clash():
    router, straps = crossing_router()
    assert straps == [("Metal2", "A", (-1.145, -0.1, 1.145, 0.1)),
                      ("Metal3", "B", (-0.1, -1.145, 0.1, 1.145))]
    assert crossing_findings(router, straps) == []


# a cut on the crossing's centre, and one that reaches one 5 nm grid step into its edge
@pytest.mark.parametrize("name", VIA_LAYERS)
@pytest.mark.parametrize("x", [0.0, 0.1 + RULES["Vn.a"] / 2 - 0.005])
def test_a_via_at_the_crossing_is_reported(name, x):
    router, straps = crossing_router()
    draw.centred(router.cell, name, x, 0.0, RULES["Vn.a"], RULES["Vn.a"])
    assert crossing_findings(router, straps) == [f"{name} at the crossing of A and B"]


def test_a_via_that_only_touches_the_crossing_is_not_counted():
    router, straps = crossing_router()
    draw.centred(router.cell, "Via2", 0.1 + RULES["Vn.a"] / 2, 0.0, RULES["Vn.a"], RULES["Vn.a"])
    assert crossing_findings(router, straps) == []


@pytest.mark.parametrize("net", ["A", "B"])
@pytest.mark.parametrize("stack", [False, True])
def test_a_refused_via_leaves_nothing_at_the_crossing(net, stack):
    router, straps = crossing_router()
    with pytest.raises(RoutingError):
        if stack:
            router.via_stack(net, 0.0, 0.0, "Metal1", "Metal3")
        else:
            router.via(net, "Via2", 0.0, 0.0)
    assert crossing_findings(router, straps) == []
    assert draw.region(router.cell, "Metal1").is_empty()


def test_straps_that_miss_or_change_net_or_shape_are_reported():
    router = Router(new_cell())
    straps = [("Metal2", "A", router.strap_m2("A", 0.0, -1.0, 1.0)),
              ("Metal3", "B", router.strap_m3("B", 2.0, -1.0, 1.0))]
    assert crossing_findings(router, straps) == ["A and B do not cross"]

    router = Router(new_cell())
    straps = [("Metal2", "A", router.strap_m2("A", 0.0, -1.0, 1.0)),
              ("Metal3", "B", router.strap_m3("A", 0.0, -1.0, 1.0))]
    assert crossing_findings(router, straps) == [
        f"Metal3 records {[('A', straps[1][2])]}, not the strap of B alone"]

    router, straps = crossing_router()
    draw.box(router.cell, "Metal3", 0.1, -0.1, 0.3, 0.1)
    assert crossing_findings(router, straps) == ["Metal3 is not drawn as the strap of B"]


def test_grid_columns_mirror_about_the_axis():
    grid = Grid(axis=0.0)
    assert grid.x(-3) == -grid.x(3)
    assert grid.column(grid.x(5)) == 5
    with pytest.raises(RoutingError):
        grid.column(0.1)


def test_via_pads_meet_area_and_enclosure():
    cell = new_cell()
    router = Router(cell)
    router.via_stack("A", 0.0, 0.0, "Metal1", "Metal3")
    for name, rule in (("Metal1", RULES["M1.d"]), ("Metal2", RULES["Mn.d"]), ("Metal3", RULES["Mn.d"])):
        pads = list(draw.region(cell, name).each())
        assert pads and all(p.area() * 1e-6 >= rule for p in pads), name
    assert draw.region(cell, "Via1").bbox().width() == 190


def test_pair_is_reflected():
    cell = new_cell()
    router = Router(cell)
    router.pair(("P", "N"), [("m3", -1.44, 0.0, 4.0), ("m2", 4.0, -1.44, -0.48), ("stack", -0.48, 4.0, "Metal2", "Metal3")])
    left = draw.region(cell, "Metal3") & db.Region(db.Box(-5000, -5000, 0, 5000))
    right = draw.region(cell, "Metal3") & db.Region(db.Box(0, -5000, 5000, 5000))
    assert (left.transformed(db.Trans(db.Trans.M90, 0, 0)) ^ right).is_empty()
    with pytest.raises(RoutingError):
        router.pair(("P", "N"), [("m5", 0.0, 0.0, 1.0)])


def test_wrong_kit_is_refused():
    with pytest.raises(pcells.KitError):
        pcells.kit_python_dir("nokit")
