"""The comparator's layout: judged by the layout check as drawn, and with two planted faults."""

import os
import re

import klayout.db as db
import pytest

from serac import layout_check
from serac.build import draw_layout, render_netlist

NAME = "cml2cmos"
# the dummies of the rows, which the schematic does not hold and LVS drops as shorted: two
# islands in each side's pair, and two units at the ends of each of three resistor rows a side
DUMMIES = {"nmos": 2 * 2, "pmos": 0, "rhigh": 2 * 3 * 2, "cmim": 0}
KIT_DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rhigh": "rhigh", "cap_cmim": "cmim"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp(NAME)
    draw_layout(NAME, NAME, str(folder))
    return str(folder)


def load(folder):
    record = layout_check.load_record(os.path.join(folder, f"{NAME}.json"))
    layout, top = layout_check.read_gds(os.path.join(folder, f"{NAME}.gds"), NAME)
    return record, layout, top


def findings(folder, change=None):
    record, layout, top = load(folder)
    if change is not None:
        change(layout, top)
    return layout_check.check_cell(record, layout, top, folder)


def placements(top, name):
    return [instance for instance in top.each_inst() if instance.cell.name == name]


def test_drawn_cell_passes(drawn):
    assert findings(drawn) == []


@pytest.mark.parametrize("capacitor, pair", [("cs", "SENP/SENN"), ("cr", "REFP/REFN")])
@pytest.mark.parametrize("step", [(5, 0), (-5, 0), (0, 5)])
def test_filter_capacitor_of_one_side_shifted_by_a_grid_step(drawn, capacitor, pair, step):
    def shift(layout, top):
        mirrored = [instance for instance in placements(top, f"{NAME}__{capacitor}") if instance.trans.is_mirror()]
        assert len(mirrored) == 1
        mirrored[0].transform(db.Trans(*step))

    found = findings(drawn, shift)
    assert any(rule == "match" and message.startswith(f"{pair} are no mirror images") for rule, message in found), found


def without_one(name, placed):
    """A change to the drawn cell that deletes one placement of cell NAME, placed PLACED times."""
    def remove(layout, top):
        found = placements(top, f"{NAME}__{name}")
        assert len(found) == placed
        found[0].delete()
    return remove


@pytest.mark.parametrize("side", ["p", "n"])
def test_pmos_ring_of_one_side_left_out(drawn, side):
    found = findings(drawn, without_one(f"pmos_{side}_ring", 1))
    assert ("instances", f"instance {NAME}__pmos_{side}_ring is missing") in found
    assert any(rule == "ntap_rings" and f"{NAME}__pmos_{side} at" in message and "no closed ntap ring" in message
               for rule, message in found), found


def test_one_placement_of_a_shared_row_missing(drawn):
    found = findings(drawn, without_one("pair", 2))
    assert ("instances", f"instance {NAME}__pair is placed once, the record says 2") in found


def count_devices(layout, cell, counts, times=1):
    """Add the kit devices under CELL, each PCell placement counted once, into COUNTS."""
    for instance in cell.each_inst():
        child = instance.cell
        number = times * instance.size()
        if child.is_pcell_variant():
            name = child.pcell_declaration().name()
            counts[name] = counts.get(name, 0) + number
        else:
            count_devices(layout, child, counts, number)
    return counts


def test_schematic_holds_every_device_that_is_drawn(drawn, tmp_path):
    _, layout, top = load(drawn)
    drawn_counts = count_devices(layout, top, {})
    text = open(render_netlist(NAME, NAME, str(tmp_path))).read()
    schematic = {kind: 0 for kind in DUMMIES}
    for model, kind in KIT_DEVICES.items():
        schematic[kind] = len(re.findall(rf"^X\S+ .* {model} ", text, re.MULTILINE))
    print(f"\ndrawn {drawn_counts}, in the schematic {schematic}")
    assert set(drawn_counts) == set(DUMMIES)
    for kind, dummies in DUMMIES.items():
        assert drawn_counts[kind] - dummies == schematic[kind], kind


@pytest.mark.xfail(strict=True, reason="listed miss serac:miss:layout_check_inside_rows")
def test_strap_shifted_inside_one_sides_pmos_row(drawn):
    # the rows are exempt from the mirror rule, because a primitive may hold both nets of a pair;
    # side N's PMOS row is drawn apart from side P's (the bias diode and its leg differ), so a
    # change inside it alone is compared with nothing
    def shift(layout, top):
        row = layout.cell(f"{NAME}__pmos_n")
        metal2 = layout.find_layer(10, 0)
        shapes = list(row.shapes(metal2).each())
        assert shapes
        shapes[0].transform(db.Trans(0, 5))

    assert findings(drawn, shift) != []
