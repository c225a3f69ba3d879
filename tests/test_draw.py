"""Drawing helpers: contact rows keep the kit's cut size and space wherever their span falls."""

import itertools

import klayout.db as db
import pytest

from serac import draw
from serac.tech import RULES, dbu


def cuts(start, end, vertical=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    count = draw.contacts(cell, start, end, 0.5, vertical=vertical)
    boxes = sorted((shape.bbox() for shape in cell.shapes(draw.layer(layout, "Cont")).each()),
                   key=lambda box: (box.bottom, box.left) if vertical else (box.left, box.bottom))
    assert len(boxes) == count
    return boxes


@pytest.mark.parametrize("vertical", [False, True])
def test_cuts_keep_size_and_space_off_the_grid(vertical):
    # spans that start and end on every nanometre, which once gave 0.155 um cuts or 0.175 um spaces
    for start, end in itertools.product([x * 0.001 for x in range(10)], [1.0 + x * 0.001 for x in range(30)]):
        boxes = cuts(start, end, vertical)
        sizes = {(box.width(), box.height()) for box in boxes}
        assert sizes == {(dbu(RULES["Cnt.a"]), dbu(RULES["Cnt.a"]))}, (start, end, sizes)
        lows = [box.bottom if vertical else box.left for box in boxes]
        highs = [box.top if vertical else box.right for box in boxes]
        assert all(b - a >= dbu(RULES["Cnt.b"]) for a, b in zip(highs, lows[1:])), (start, end)
        assert lows[0] >= dbu(start) and highs[-1] <= dbu(end), (start, end)
        assert all(value % draw.GRID == 0 for value in lows + highs), (start, end)


def test_cuts_fill_the_span():
    # 1.0 um holds three cuts of 0.16 um at 0.18 um, 0.84 um in all, centred with 0.08 um each side
    assert [box.left for box in cuts(0.0, 1.0)] == [80, 420, 760]
