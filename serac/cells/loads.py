"""The rotator's output loads: the interdigitated rppd load pair in its own ring.

VDD leaves at the top edge on the axis and OUTP and OUTN at the bottom edge on mirrored
columns, where the output bus of the core passes.  Two grounded Metal3 columns run over the
ring's sides from edge to edge and tie it, and VSS leaves at the bottom edge with them.
"""

from serac import draw, params
from serac.cells import place_in_ring
from serac.primitives.guard_ring import METAL_WIDTH as RING_METAL
from serac.primitives.rppd_pair import draw_load_pair, load_pattern
from serac.router import STRAP_END, Router
from serac.tech import TRACK_PITCH

EDGE = 0.60           # from the ring to the cell edge, where the ports are
OUTPUT_COLUMN = 3     # OUTP and OUTN leave this many track pitches from the axis
PORTS = ["OUTP", "OUTN", "VDD", "VSS"]


def build(layout, name, root=params.ROOT, pattern=None):
    """Draw loads cell NAME into LAYOUT and return (top cell, record dict).

    PATTERN replaces the computed order of the segments, so that a test can draw a tampered one.
    """
    p = params.cell_params("loads", name, root)
    load = p["load"]
    pattern = pattern if pattern is not None else load_pattern(load["segments"])

    top = layout.create_cell(name)
    router = Router(top)
    record = {"cell": name, "axis": 0.0, "instances": [], "matched": [["OUTP", "OUTN"]], "crossovers": [],
              "ports": PORTS}
    pair, row = draw_load_pair(layout, f"{name}__pair", load["w"], load["l"], pattern, "OUTP", "OUTN", "VDD",
                               OUTPUT_COLUMN * TRACK_PITCH)
    place_in_ring(layout, top, record, "loads", pair, row)
    x0, y0, x1, y1 = row.boundary
    cell_bottom = y0 - RING_METAL - EDGE
    cell_top = y1 + RING_METAL + EDGE

    # ports: outputs and the supply run on to the edges
    pins = {}
    for exit_ in row.exits:
        if exit_["end"] > exit_["start"]:
            router.strap_m3(exit_["net"], exit_["x"], exit_["end"] - STRAP_END, cell_top - STRAP_END, width=2.0)
            pins[exit_["net"]] = (exit_["x"], cell_top - 0.2)
        else:
            router.strap_m3(exit_["net"], exit_["x"], cell_bottom + STRAP_END, exit_["end"] + STRAP_END, width=1.0)
            pins[exit_["net"]] = (exit_["x"], cell_bottom + 0.2)

    # grounded columns over the ring's sides, tied to it at the middle of each side
    for x in (x0 - RING_METAL / 2, x1 + RING_METAL / 2):
        router.strap_m3("VSS", x, cell_bottom + STRAP_END, cell_top - STRAP_END, width=0.5)
        router.via_stack("VSS", x, (y0 + y1) / 2, "Metal1", "Metal3")
    pins["VSS"] = (x0 - RING_METAL / 2, cell_bottom + 0.2)

    for net, (x, y) in pins.items():
        draw.label(top, "Metal3", net, x, y)
    width = x1 + RING_METAL + EDGE
    record["boundary"] = [round(value, 3) for value in (-width, cell_bottom, width, cell_top)]
    record["pattern"] = row.pattern
    return top, record
