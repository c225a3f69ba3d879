"""Cells of the rotator, each drawn from a parameter set that its schematic template reads too."""

import klayout.db as db

from serac.primitives.guard_ring import draw_ring
from serac.tech import dbu


def place_in_ring(layout, top, record, role, cell, row, bottom=None):
    """Insert primitive CELL and a ring of its own, the ring's outer edge at BOTTOM (um).

    Without BOTTOM the primitive stays where it was drawn. Both instances go into RECORD.
    Returns the primitive's vertical shift and the top of the ring's outer edge.
    """
    ring, outer = draw_ring(layout, f"{cell.name}_ring", row.boundary)
    shift = 0.0 if bottom is None else bottom - outer[1]
    for placed in (cell, ring):
        top.insert(db.CellInstArray(placed.cell_index(), db.Trans(0, dbu(shift))))
    record["instances"].append({"name": cell.name, "kind": row.kind, "role": role, "ring": ring.name})
    record["instances"].append({"name": ring.name, "kind": "ring", "role": f"{role}_ring"})
    return shift, outer[3] + shift
