"""Closed ptap guard ring around one primitive: Activ, pSD, a row of contacts and Metal1."""

from serac import draw
from serac.tech import RULES

# the contact row sits in 0.07 um of Metal1 (M1.c1 only asks it at ends) and 0.12 um of Activ
METAL_WIDTH = RULES["Cnt.a"] + 2 * 0.07
ACTIVE_WIDTH = RULES["Cnt.a"] + 2 * 0.12


def draw_ring(layout, name, inner):
    """Cell NAME with a ring whose Metal1 starts at the box INNER (x0, y0, x1, y1, in um)."""
    cell = layout.create_cell(name)
    x0, y0, x1, y1 = inner
    margin = (ACTIVE_WIDTH - METAL_WIDTH) / 2
    a0, b0 = x0 - METAL_WIDTH - margin, y0 - METAL_WIDTH - margin
    a1, b1 = x1 + METAL_WIDTH + margin, y1 + METAL_WIDTH + margin
    inner_active = (x0 + margin, y0 + margin, x1 - margin, y1 - margin)
    enclosure = RULES["pSD.c1"]

    def frame(name_, outer, inner_):
        ox0, oy0, ox1, oy1 = outer
        ix0, iy0, ix1, iy1 = inner_
        draw.box(cell, name_, ox0, oy0, ox1, iy0)
        draw.box(cell, name_, ox0, iy1, ox1, oy1)
        draw.box(cell, name_, ox0, iy0, ix0, iy1)
        draw.box(cell, name_, ix1, iy0, ox1, iy1)

    frame("Activ", (a0, b0, a1, b1), inner_active)
    frame("pSD", (a0 - enclosure, b0 - enclosure, a1 + enclosure, b1 + enclosure),
          (inner_active[0] + enclosure, inner_active[1] + enclosure,
           inner_active[2] - enclosure, inner_active[3] - enclosure))
    frame("Metal1", (x0 - METAL_WIDTH, y0 - METAL_WIDTH, x1 + METAL_WIDTH, y1 + METAL_WIDTH), inner)

    # contacts along the centre line of each side, corners left to the horizontal sides
    centre = METAL_WIDTH / 2
    draw.contacts(cell, x0 - 0.22, x1 + 0.22, y0 - centre)
    draw.contacts(cell, x0 - 0.22, x1 + 0.22, y1 + centre)
    draw.contacts(cell, y0 + 0.12, y1 - 0.12, x0 - centre, vertical=True)
    draw.contacts(cell, y0 + 0.12, y1 - 0.12, x1 + centre, vertical=True)
    return cell, (a0 - enclosure, b0 - enclosure, a1 + enclosure, b1 + enclosure)
