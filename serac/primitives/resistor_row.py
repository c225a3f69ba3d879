"""A row of rhigh unit resistors, bodies vertical at one pitch, with a shorted dummy at each end.

Neighbouring units stand at the kit's own stripe space, so their implants and EXTBlock merge
as in the kit's multi-stripe rhigh.  Every net is strapped on Metal2 along one edge of the row,
on the nearest track where its strap clears the others; a head under its strap takes a Via1
directly, and any other head reaches up to its strap on Metal1.  Heads on VSS and both heads of
each dummy are tied to the ring's Metal1.
"""

import math
import numbers

import klayout.db as db

from serac import draw, pcells
from serac.placement import PlacementError
from serac.primitives.guard_ring import ACTIVE_WIDTH
from serac.primitives.guard_ring import METAL_WIDTH as RING_METAL
from serac.primitives.row import RowRecord
from serac.router import Router, RoutingError, pad_length
from serac.tech import RULES, TRACK_PITCH, WIRE_WIDTH

RING_NET = "VSS"
EDGES = ("bottom", "top")
OUTWARD = {"bottom": -1.0, "top": 1.0}
IMPLANTS = ("pSD", "nSD", "EXTBlock", "SalBlock")
IMPLANT_SPACE = 0.31   # pSD.b, nSDB.c, EXTB.b and EXTB.c
SALBLOCK_SPACE = 0.42  # Sal.b
STRIP = RULES["V1.a"] + 2 * RULES["V1.c"]     # Metal1 stub under a Via1
VIA_END = RULES["V1.a"] / 2 + RULES["V1.c1"]  # a stub or strap runs this far past its via
# the ring's pSD reaches past its Metal1 into the row by the Activ margin and the pSD enclosure
RING_IMPLANT_REACH = (ACTIVE_WIDTH - RING_METAL) / 2 + RULES["pSD.c1"]
GRID = 0.005


def _grid_ceiling(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def _is_length(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _unit_geometry(device):
    """The PCell measured in um, x from the body's centre and y in the PCell's own frame."""
    unit = device.layout().dbu
    body = draw.region(device, "PolyRes").bbox()
    heads = sorted((shape.bbox() for shape in draw.region(device, "Metal1").each()), key=lambda b: b.bottom)
    polys = [shape.bbox() for shape in draw.region(device, "GatPoly").each()]
    if len(heads) != 2 or len(polys) != 2:
        raise PlacementError(f"the rhigh PCell {device.name} does not have two heads")
    reaches = []
    implant = db.Box()
    for name in IMPLANTS:
        for shape in draw.region(device, name).each():
            box = shape.bbox()
            reaches += [(body.left - box.left) * unit, (box.right - body.right) * unit]
            implant += box
    return {
        "centre": body.center().x * unit,
        "width": body.width() * unit,
        "head_half": heads[0].width() * unit / 2,
        "head_inset": (heads[0].left - body.left) * unit,
        "poly_inset": min(box.left - body.left for box in polys) * unit,
        "bottom": (heads[0].bottom * unit, heads[0].top * unit),
        "top": (heads[1].bottom * unit, heads[1].top * unit),
        "reach_low": min(reaches),
        "reach_high": max(reaches),
        "implant_bottom": implant.bottom * unit,
        "implant_top": implant.top * unit,
    }


def _pitch(geometry):
    """Smallest pitch: the head poly and Metal1 spaces, with the implants merged across the gap.

    Where a gap that small would leave a notch in the implants, the units stand apart instead,
    by the implant and SalBlock spaces.
    """
    gap = max(RULES["Gat.b"] - 2 * geometry["poly_inset"], RULES["M1.b"] - 2 * geometry["head_inset"])
    if gap > 2 * geometry["reach_low"]:
        gap = 2 * geometry["reach_high"] + max(IMPLANT_SPACE, SALBLOCK_SPACE)
    return math.ceil((geometry["width"] + gap) / 0.01 - 1e-6) * 0.01


def _edges_of(units):
    """The edge of every net but VSS, from the (bottom, top) pairs of UNITS."""
    if not isinstance(units, (list, tuple)) or not units:
        raise PlacementError(f"a resistor row needs a list of (bottom, top) net pairs, not {units!r}")
    for unit in units:
        if (not isinstance(unit, (list, tuple)) or len(unit) != 2
                or not all(isinstance(net, str) and net for net in unit)):
            raise PlacementError(f"unit {unit!r} is not a (bottom, top) pair of net names")
    edge_of = {}
    for unit in units:
        for edge, net in zip(EDGES, unit):
            if net == RING_NET:
                continue
            if edge_of.setdefault(net, edge) != edge:
                raise RoutingError(f"net {net} reaches both edges of the row; each net is strapped on one edge only")
    return edge_of


def _exit_columns(exits, edge_of):
    """Exit x of each net, on the drawing grid."""
    if not isinstance(exits, dict):
        raise PlacementError(f"exits must map a net to an x in um, not {exits!r}")
    columns = {}
    for net, x in exits.items():
        if net == RING_NET:
            raise RoutingError(f"{RING_NET} is tied to the ring and has no strap to leave from")
        if net not in edge_of:
            raise RoutingError(f"exit {net!r} is on no unit of the row")
        if not _is_length(x):
            raise RoutingError(f"exit {net!r} at x = {x!r} is not a position in um")
        columns[net] = round(x / GRID) * GRID
    return columns


def _assign_tracks(spans):
    """Track of each net, counted outwards: the nearest where its strap keeps the Metal2 space."""
    tracks = {}
    taken = []  # (track, low, high)
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        track = 0
        while any(used == track and low < other_high + RULES["Mn.b"] and other_low < high + RULES["Mn.b"]
                  for used, other_low, other_high in taken):
            track += 1
        tracks[net] = track
        taken.append((track, low, high))
    return tracks


def _exit_stubs(columns, edge_of, track_y, boundary):
    """Metal3 stub of each exit, from its strap to the boundary and at least the minimum area long."""
    _, bottom, half, top = boundary
    shortest = pad_length("Metal3", WIRE_WIDTH)
    stubs = {}
    for net, x in columns.items():
        if abs(x) + WIRE_WIDTH / 2 > half:
            raise RoutingError(f"exit {net!r} at x = {x:.3f} lies outside the row, whose half width is {half:.3f}")
        y = track_y[net]
        if edge_of[net] == "top":
            stubs[net] = (x - WIRE_WIDTH / 2, min(y - VIA_END, top - shortest), x + WIRE_WIDTH / 2, top)
        else:
            stubs[net] = (x - WIRE_WIDTH / 2, bottom, x + WIRE_WIDTH / 2, max(y + VIA_END, bottom + shortest))
    names = sorted(stubs)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            a, b = stubs[first], stubs[second]
            if max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) < RULES["Mn.b"] - 1e-6:
                raise RoutingError(f"exits {first} at x = {columns[first]:.3f} and {second} at "
                                   f"x = {columns[second]:.3f} come closer than the Metal3 space")
    return stubs


def draw_resistor_row(layout, name, w, l, units, exits, half_width=None, mirror=False):
    """Draw the row as cell NAME and return (cell, record).

    UNITS lists (bottom net, top net) for each resistor, left to right.  EXITS maps a net to
    the x (um) of its Metal3 exit, which leaves through the edge the net is strapped on.
    HALF_WIDTH pushes the dummy ties out to a wider ring.  MIRROR draws the mirror image about
    x = 0, exit columns included, and the record then describes the drawn cell.
    """
    for label, value in (("w", w), ("l", l)):
        if not _is_length(value) or value <= 0:
            raise PlacementError(f"{label} = {value!r} is not a positive size in um")
    if half_width is not None and not _is_length(half_width):
        raise PlacementError(f"half_width = {half_width!r} is not a size in um")
    edge_of = _edges_of(units)
    columns = _exit_columns(exits, edge_of)

    device = pcells.device(layout, "rhigh", w=f"{w}u", l=f"{l}u", b="0")
    geometry = _unit_geometry(device)
    pitch = _pitch(geometry)
    slots = [None, *[tuple(unit) for unit in units], None]
    centres = [(index - (len(slots) - 1) / 2) * pitch for index in range(len(slots))]
    head_half = geometry["head_half"]
    head_y = {edge: sum(geometry[edge]) / 2 for edge in EDGES}

    # straps over each net's heads and exit column, at least the Metal2 minimum area long
    heads = {net: [] for net in edge_of}
    for centre, unit in zip(centres[1:-1], slots[1:-1]):
        for net in unit:
            if net != RING_NET:
                heads[net].append(centre)
    shortest = pad_length("Metal2", WIRE_WIDTH)
    spans = {}
    for net, xs in heads.items():
        xs = xs + ([columns[net]] if net in columns else [])
        low, high = min(xs) - VIA_END, max(xs) + VIA_END
        grow = _grid_ceiling(max(0.0, shortest - (high - low)) / 2)
        spans[net] = (low - grow, high + grow)
    tracks = {}
    for edge in EDGES:
        tracks.update(_assign_tracks({net: span for net, span in spans.items() if edge_of[net] == edge}))
    track_y = {net: head_y[edge_of[net]] + OUTWARD[edge_of[net]] * track * TRACK_PITCH
               for net, track in tracks.items()}

    # boundary: the ring's pSD keeps its space to the units' implants, its Metal1 to the stubs
    ring_space = IMPLANT_SPACE + RING_IMPLANT_REACH
    half = centres[-1] + geometry["width"] / 2 + geometry["reach_high"] + ring_space
    half = _grid_ceiling(max(half, half_width or 0.0))
    reach = {edge: [geometry[edge][edge == "top"] * OUTWARD[edge]] for edge in EDGES}
    for net, track in tracks.items():
        if track:
            reach[edge_of[net]].append(track_y[net] * OUTWARD[edge_of[net]] + VIA_END)
    top = _grid_ceiling(max(geometry["implant_top"] + ring_space, max(reach["top"]) + RULES["M1.b"]))
    bottom = -_grid_ceiling(max(ring_space - geometry["implant_bottom"], max(reach["bottom"]) + RULES["M1.b"]))
    stubs = _exit_stubs(columns, edge_of, track_y, (-half, bottom, half, top))

    cell = layout.create_cell(name)
    router = Router(cell)
    sign = -1.0 if mirror else 1.0

    def put(layer, net, x0, y0, x1, y1):
        router.add(layer, net, sign * x0, y0, sign * x1, y1)

    def claim(layer, net, x0, y0, x1, y1):
        router.claim(layer, net, sign * x0, y0, sign * x1, y1)

    # units, every one placed as its mirror image when the row is mirrored
    for centre in centres:
        origin = centre - geometry["centre"]
        if mirror:
            transform = db.Trans(db.Trans.M90, draw.snap(-origin), 0)
        else:
            transform = db.Trans(db.Trans.R0, draw.snap(origin), 0)
        cell.insert(db.CellInstArray(device.cell_index(), transform))

    # the ring's Metal1 and every head, so that each wire keeps its space to them
    outer = RING_METAL
    for box in ((-half - outer, bottom - outer, -half, top + outer), (half, bottom - outer, half + outer, top + outer),
                (-half, bottom - outer, half, bottom), (-half, top, half, top + outer)):
        claim("Metal1", RING_NET, *box)
    for centre, unit in zip(centres, slots):
        for edge, net in zip(EDGES, unit or (RING_NET, RING_NET)):
            claim("Metal1", net, centre - head_half, geometry[edge][0], centre + head_half, geometry[edge][1])

    # heads: a Via1 on the head under its strap, or up a Metal1 stub to a farther track
    via_half = RULES["V1.a"] / 2
    for centre, unit in zip(centres[1:-1], slots[1:-1]):
        for edge, net in zip(EDGES, unit):
            if net == RING_NET:
                ring_edge = top if edge == "top" else bottom
                put("Metal1", net, centre - head_half, head_y[edge], centre + head_half, ring_edge)
                continue
            y = track_y[net]
            if tracks[net]:
                put("Metal1", net, centre - STRIP / 2, head_y[edge], centre + STRIP / 2, y + OUTWARD[edge] * VIA_END)
            put("Via1", net, centre - via_half, y - via_half, centre + via_half, y + via_half)

    # straps
    for net, (low, high) in spans.items():
        y = track_y[net]
        put("Metal2", net, low, y - WIRE_WIDTH / 2, high, y + WIRE_WIDTH / 2)

    # dummies: both heads out to the ring's Metal1 at the side
    for centre, side in ((centres[0], -1.0), (centres[-1], 1.0)):
        for edge in EDGES:
            low, high = geometry[edge]
            put("Metal1", RING_NET, centre - side * head_half, low, side * half, high)

    # exits
    boundary = tuple(round(value, 4) for value in (-half, bottom, half, top))
    record = RowRecord(cell=name, kind="resistor_row", pattern=[], boundary=boundary)
    cut_half = RULES["Vn.a"] / 2
    for net, x in columns.items():
        y = track_y[net]
        put("Via2", net, x - cut_half, y - cut_half, x + cut_half, y + cut_half)
        put("Metal3", net, *stubs[net])
        end = top if edge_of[net] == "top" else bottom
        record.exits.append({"net": net, "x": round(sign * x, 4), "start": round(y, 4), "end": round(end, 4)})
    record.exits.sort(key=lambda item: (item["x"], item["net"]))

    names = ["dummy" if unit is None else "/".join(unit) for unit in slots]
    record.pattern = names[::-1] if mirror else names
    record.nets = sorted({net for unit in units for net in unit})
    return cell, record
