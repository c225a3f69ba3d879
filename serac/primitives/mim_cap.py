"""A square MIM capacitor (the kit's cmim) with both plates brought down to Metal3 pads.

The MIM's centre is the cell origin.  The top plate leaves on a TopMetal1 tab across the
bottom plate's edge to a TopVia1 on a Metal5 island, and the bottom plate drops through a
Via4 in its own margin around the MIM; each then goes down through Via4 and Via3 at that
point to a Metal3 pad.  Bad sizes, edges and offsets raise ValueError, and two exits whose
Metal3 columns would clash raise RoutingError.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from serac import draw, pcells
from serac.router import SPACE, Router, RoutingError, pad_length
from serac.tech import RULES, WIRE_WIDTH, dbu

EDGES = ("south", "north", "west", "east")
GRID = 0.005
EPSILON = 1e-6

TAB_WIDTH = RULES["TM1.a"]
ISLAND_SPACE = RULES["Mn.f"]  # taken for every size, as a plate may be over 10 um wide
ISLAND = RULES["TV1.a"] + 2 * RULES["TV1.c"]
TOP_VIA_REACH = ISLAND_SPACE + ISLAND / 2  # from the bottom plate's edge to the TopVia1 centre
TAB_END = RULES["TV1.a"] / 2 + RULES["TV1.d"]
TAB_OVERLAP = 0.50  # into the PCell's TopMetal1, so that tab and plate merge
VIA4_SIZE = RULES["Vn.a"]
PAD_LENGTH = pad_length("Metal3", WIRE_WIDTH)  # the Metal3 and Metal4 pads of a via stack
COLUMN_SPACE = WIRE_WIDTH + SPACE["Metal3"]

# Metal5 and TopMetal1 over 30 um wide need slits (Slt.c), which the PCell does not draw,
# so the bottom plate (side plus twice MIM.c) must stay within that width.
SLIT_FREE_WIDTH = 30.0
LARGEST_SIDE = SLIT_FREE_WIDTH - 2 * RULES["MIM.c"]


@dataclass
class MimRecord:
    cell: str
    side: float
    boundary: tuple  # x0, y0, x1, y1 in um, around every shape
    kind: str = "capacitor"
    exits: list = field(default_factory=list)  # dicts: net, x, y (Metal3 pad centre), layer
    nets: list = field(default_factory=list)    # top plate, bottom plate


def _on_grid(value, steps=1):
    count = value / (GRID * steps)
    return abs(count - round(count)) < EPSILON


def _check_side(side):
    if not isinstance(side, (int, float)) or isinstance(side, bool) or not math.isfinite(side):
        raise ValueError(f"side {side!r} is not a length in um")
    if side < RULES["MIM.a"] - EPSILON:
        raise ValueError(f"side {side} um is under MIM.a ({RULES['MIM.a']} um)")
    if side > LARGEST_SIDE + EPSILON:
        raise ValueError(f"side {side} um makes a bottom plate over {SLIT_FREE_WIDTH} um, which needs slits")
    if not _on_grid(side, 2):
        raise ValueError(f"side {side} um is not an even number of 5 nm steps, so its centre is off the grid")


def _check_exit(exit, plate):
    if not isinstance(exit, (tuple, list)) or len(exit) != 2:
        raise ValueError(f"the {plate} exit {exit!r} is not (edge, offset)")
    edge, offset = exit
    if edge not in EDGES:
        raise ValueError(f"the {plate} exit's edge {edge!r} is not one of {', '.join(EDGES)}")
    if not isinstance(offset, (int, float)) or isinstance(offset, bool) or not math.isfinite(offset):
        raise ValueError(f"the {plate} exit's offset {offset!r} is not a length in um")
    if not _on_grid(offset):
        raise ValueError(f"the {plate} exit's offset {offset} um is off the 5 nm grid")
    return edge, float(offset)


def _point(edge, along, out):
    """Cell coordinates of a point ALONG the edge from the centre line and OUT from the centre."""
    return {"south": (along, -out), "north": (along, out), "west": (-out, along), "east": (out, along)}[edge]


def _box(cell, name, edge, along0, along1, out0, out1):
    x0, y0 = _point(edge, along0, out0)
    x1, y1 = _point(edge, along1, out1)
    draw.box(cell, name, x0, y0, x1, y1)


def _extent(box, edge):
    """A box's range along EDGE and its reach out of the centre across it, in um."""
    x0, y0, x1, y1 = box
    return {"south": (x0, x1, -y0), "north": (x0, x1, y1), "west": (y0, y1, -x0), "east": (y0, y1, x1)}[edge]


def _box_values(box):
    return (box.left, box.bottom, box.right, box.top)


def _plate_boxes(cell):
    unit = cell.layout().dbu
    return {name: tuple(value * unit for value in _box_values(draw.region(cell, name).bbox()))
            for name in ("MIM", "Metal5", "TopMetal1")}


def _within(plate, edge, along, reach, limits):
    low, high, _ = limits
    if high - low < 2 * reach - EPSILON:
        raise ValueError(f"the {plate} plate is {high - low:.3f} um wide, too narrow for its exit "
                         f"({2 * reach:.2f} um)")
    if along - reach < low - EPSILON or along + reach > high + EPSILON:
        raise ValueError(f"the {plate} exit at {along} um on the {edge} edge runs past the plate's corner "
                         f"(the offset may be {low + reach:.3f} to {high - reach:.3f} um)")


def _stack(router, cell, net, x, y):
    """Via4 and Via3 at one point, with a horizontal Metal4 pad and a vertical Metal3 pad."""
    draw.centred(cell, "Via4", x, y, VIA4_SIZE, VIA4_SIZE)
    router.via(net, "Via3", x, y, horizontal_below=False, horizontal_above=True)


def draw_mim(layout, name, side, top_net, bottom_net, top_exit=("south", 0.0), bottom_exit=("north", 0.0)):
    """Cell NAME with a cmim of SIDE um square centred on the origin, and its plates on Metal3 pads.

    TOP_EXIT and BOTTOM_EXIT are (edge, offset): the edge one of EDGES and the offset in um
    along it from the centre line (x on south and north, y on west and east).  The top plate's
    pad sits 1.51 um beyond the MIM's edge and the bottom plate's 0.30 um, at the offset, so
    an offset on the track grid puts the pad on a track.  Returns (cell, MimRecord).
    """
    _check_side(side)
    top_edge, top_offset = _check_exit(top_exit, "top")
    bottom_edge, bottom_offset = _check_exit(bottom_exit, "bottom")
    for net in (top_net, bottom_net):
        if not isinstance(net, str) or not net.strip():
            raise ValueError(f"net name {net!r} is empty or not a string")
    if top_net == bottom_net:
        raise ValueError(f"both plates are on net {top_net!r}")
    if layout.has_cell(name):
        raise ValueError(f"the layout already holds a cell {name!r}")

    # the PCell, MIM centred on the origin
    device = pcells.device(layout, "cmim", w=f"{side:.3f}u", l=f"{side:.3f}u")
    mim = draw.region(device, "MIM").bbox()
    if (mim.left, mim.bottom, mim.width(), mim.height()) != (0, 0, dbu(side), dbu(side)):
        raise pcells.KitError(f"cmim of {side} um drew its MIM at {mim}, not from (0, 0) to ({side}, {side})")
    cell = layout.create_cell(name)
    half = side / 2
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(-dbu(half), -dbu(half))))
    plates = _plate_boxes(cell)
    router = Router(cell)

    # top plate: tab over the bottom plate's edge to a TopVia1 on its own Metal5 island
    top_limits = _extent(plates["TopMetal1"], top_edge)
    _within("top", top_edge, top_offset, TAB_WIDTH / 2, top_limits)
    plate_out = _extent(plates["Metal5"], top_edge)[2]
    top_out = round(plate_out + TOP_VIA_REACH, 3)
    tab = (top_offset - TAB_WIDTH / 2, top_offset + TAB_WIDTH / 2)
    _box(cell, "TopMetal1", top_edge, *tab, top_limits[2] - TAB_OVERLAP, top_out + TAB_END)
    for layer, size in (("TopVia1", RULES["TV1.a"]), ("Metal5", ISLAND)):
        _box(cell, layer, top_edge, top_offset - size / 2, top_offset + size / 2, top_out - size / 2,
             top_out + size / 2)

    # bottom plate: the cut sits in the plate's own margin around the MIM
    bottom_limits = _extent(plates["Metal5"], bottom_edge)
    _within("bottom", bottom_edge, bottom_offset, PAD_LENGTH / 2, bottom_limits)
    mim_out = _extent(plates["MIM"], bottom_edge)[2]
    bottom_out = round((mim_out + bottom_limits[2]) / 2, 3)

    # the pads' Metal3 columns on one edge must keep their space; the offset is kept as given,
    # so that an offset on the track grid gives a pad exactly on the track
    top_x, top_y = _point(top_edge, top_offset, top_out)
    bottom_x, bottom_y = _point(bottom_edge, bottom_offset, bottom_out)
    if top_edge == bottom_edge and abs(top_x - bottom_x) < COLUMN_SPACE - EPSILON:
        raise RoutingError(f"the exits on the {top_edge} edge are {abs(top_x - bottom_x):.3f} um apart, "
                           f"closer than {COLUMN_SPACE:.2f} um between their Metal3 columns")

    exits = []
    for net, x, y in ((top_net, top_x, top_y), (bottom_net, bottom_x, bottom_y)):
        _stack(router, cell, net, x, y)
        exits.append({"net": net, "x": x, "y": y, "layer": "Metal3"})

    outline = cell.dbbox()
    boundary = tuple(round(value, 3) for value in (outline.left, outline.bottom, outline.right, outline.top))
    record = MimRecord(cell=name, side=float(side), boundary=boundary, exits=exits, nets=[top_net, bottom_net])
    return cell, record
