"""Closed guard rings around one primitive: Activ, an implant, a row of contacts and Metal1.

A ptap ring (pSD) ties the substrate around NMOS; an ntap ring (nSD) sits in an NWell that
covers it and everything inside it, and ties that well around PMOS.
"""

from serac import draw
from serac.tech import RULES

# the contact row sits in 0.07 um of Metal1 (M1.c1 only asks it at ends) and 0.12 um of Activ
METAL_WIDTH = RULES["Cnt.a"] + 2 * 0.07
ACTIVE_WIDTH = RULES["Cnt.a"] + 2 * 0.12


def _frame(cell, name, outer, inner):
    ox0, oy0, ox1, oy1 = outer
    ix0, iy0, ix1, iy1 = inner
    draw.box(cell, name, ox0, oy0, ox1, iy0)
    draw.box(cell, name, ox0, iy1, ox1, oy1)
    draw.box(cell, name, ox0, iy0, ix0, iy1)
    draw.box(cell, name, ix1, iy0, ox1, iy1)


def _draw(layout, name, inner, implant):
    """The ring's cell, and its outer and inner Activ edges; IMPLANT encloses the Activ by pSD.c1."""
    cell = layout.create_cell(name)
    x0, y0, x1, y1 = inner
    margin = (ACTIVE_WIDTH - METAL_WIDTH) / 2
    a0, b0 = x0 - METAL_WIDTH - margin, y0 - METAL_WIDTH - margin
    a1, b1 = x1 + METAL_WIDTH + margin, y1 + METAL_WIDTH + margin
    inner_active = (x0 + margin, y0 + margin, x1 - margin, y1 - margin)
    enclosure = RULES["pSD.c1"]

    _frame(cell, "Activ", (a0, b0, a1, b1), inner_active)
    _frame(cell, implant, (a0 - enclosure, b0 - enclosure, a1 + enclosure, b1 + enclosure),
           (inner_active[0] + enclosure, inner_active[1] + enclosure,
            inner_active[2] - enclosure, inner_active[3] - enclosure))
    _frame(cell, "Metal1", (x0 - METAL_WIDTH, y0 - METAL_WIDTH, x1 + METAL_WIDTH, y1 + METAL_WIDTH), inner)

    # contacts along the centre line of each side, corners left to the horizontal sides
    centre = METAL_WIDTH / 2
    draw.contacts(cell, x0 - 0.22, x1 + 0.22, y0 - centre)
    draw.contacts(cell, x0 - 0.22, x1 + 0.22, y1 + centre)
    draw.contacts(cell, y0 + 0.12, y1 - 0.12, x0 - centre, vertical=True)
    draw.contacts(cell, y0 + 0.12, y1 - 0.12, x1 + centre, vertical=True)
    return cell, (a0, b0, a1, b1), inner_active


def draw_ring(layout, name, inner):
    """Cell NAME with a ptap ring whose Metal1 starts at the box INNER (x0, y0, x1, y1, in um)."""
    cell, (a0, b0, a1, b1), _ = _draw(layout, name, inner, "pSD")
    enclosure = RULES["pSD.c1"]
    return cell, (a0 - enclosure, b0 - enclosure, a1 + enclosure, b1 + enclosure)


def draw_ntap_ring(layout, name, inner):
    """Cell NAME with an ntap ring whose Metal1 starts at INNER, in an NWell over the ring and all inside it.

    Returns the cell and the NWell's outer edge.
    """
    cell, (a0, b0, a1, b1), _ = _draw(layout, name, inner, "nSD")
    well = RULES["NW.e"]
    outer = (a0 - well, b0 - well, a1 + well, b1 + well)
    draw.box(cell, "NWell", *outer)
    return cell, outer
