"""Router: spacing refusal, grid columns, via pads and mirror-image pairs."""

import klayout.db as db
import pytest

from serac import draw, pcells
from serac.router import Grid, Router, RoutingError
from serac.tech import RULES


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


def test_crossing_layers_do_not_clash():
    router = Router(new_cell())
    router.strap_m2("A", 0.0, -1.0, 1.0)
    router.strap_m3("B", 0.0, -1.0, 1.0)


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
