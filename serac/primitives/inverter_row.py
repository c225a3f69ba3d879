"""A row of multi-finger kit devices, one device a slot, for the halves of the code drivers' inverters.

Every device is one nmos or pmos PCell.  Its fingers share a poly bar beyond the Activ, with a
contact over each finger and a Metal1 bar that takes the gate up to a Metal2 strap.  Drains rise
through Via1 to a Metal2 strap across the device, and sources run on Metal1 to the guard ring's
Metal1, which carries the supply.  The Activ edges on the gate side lie on one line, so the gate
straps of the row share a track.  Each net leaves through a Via2 on its strap, where the caller's
Metal3 column will pass.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from serac import draw, pcells
from serac.router import RoutingError, Router
from serac.tech import LAYERS, RULES, VIAS, dbu

CONTACT = RULES["Cnt.a"]
STRIP = RULES["V1.a"] + 2 * RULES["V1.c"]             # Metal1 that holds a Via1 across
# Metal1 pad of a drain via: long enough for the Metal1 area rule on a short device
DRAIN_PAD = max(RULES["V1.a"] + 2 * RULES["V1.c1"], RULES["M1.d"] / STRIP)
VIA_END = RULES["Vn.a"] / 2 + RULES["Vn.c1"]           # a strap runs this far past a via's centre
STRAP_WIDTH = 0.20
# straps and bars a little over the minimum area, because their ends are snapped to the grid
STRAP_MIN = math.ceil(RULES["Mn.d"] / STRAP_WIDTH / 0.01 - 1e-6) * 0.01 + 0.02
GATE_BAR_MIN = math.ceil(RULES["M1.d"] / 0.26 / 0.01 - 1e-6) * 0.01 + 0.02
GRID = 0.01
# heights above the gate-side Activ edge: poly bar, contact, Metal1 bar and the gate strap
POLY_BAR = (0.10, 0.53)
CONTACT_ROW = (0.30, 0.30 + CONTACT)
METAL_BAR = (0.25, 0.51)
GATE_TRACK = 0.38
RING_CLEARANCE = 0.20   # from the Metal1 bar to the ring's Metal1
SIDE_MARGIN = 0.40      # from a device's Activ to the ring's Metal1, across the row


@dataclass
class Device:
    w: float              # total width, um
    ng: int
    l: float
    gate: str
    drain: str
    centre: float         # x of the Activ centre, um
    gate_column: float    # x of the Metal3 column that takes the gate
    drain_column: float


@dataclass
class RowRecord:
    cell: str
    kind: str
    boundary: tuple                              # x0, y0, x1, y1: the ring's Metal1 starts here
    exits: list = field(default_factory=list)    # dicts: net, x, y of a Via2
    nets: list = field(default_factory=list)


def geometry(layout, kind, w, l, ng):
    """The PCell of one device and, in its own frame, its Activ box, finger centres and strip boxes."""
    cell = pcells.device(layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    active = draw.region(cell, "Activ").merged().bbox()
    gates = sorted(polygon.bbox().center().x for polygon in
                   (draw.region(cell, "GatPoly").merged() & db.Region(active)).each())
    strips = sorted((polygon.bbox() for polygon in draw.region(cell, "Metal1").merged().each()),
                    key=lambda box: box.left)
    if len(gates) != ng or len(strips) != ng + 1:
        raise RoutingError(f"{kind} w={w:g} ng={ng}: found {len(gates)} fingers and {len(strips)} strips")
    return cell, active, gates, strips


def draw_inverter_row(layout, name, kind, source, devices, source_margin=0.40, flip=False, mirror=False):
    """Draw DEVICES (a list of Device) of KIND as cell NAME and return (cell, record).

    SOURCE is the supply net.  Unflipped, the gates lie above the row and the sources run down;
    FLIP mirrors the row top to bottom.  MIRROR places every PCell mirrored left to right, so that
    a row drawn with every x negated is the exact mirror image of the one drawn without.
    """
    cell = layout.create_cell(name)
    router = Router(cell)
    unit = layout.dbu
    drawn = [(device, *geometry(layout, kind, device.w, device.l, device.ng)) for device in devices]
    top = max(active.height() for _, _, active, _, _ in drawn) * unit
    tallest = top
    sign = -1.0 if flip else 1.0
    across = -1.0 if mirror else 1.0
    code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
            (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror, flip)]

    def y(value):
        return sign * value

    def add(layer, net, x0, y0, x1, y1):
        router.add(layer, net, x0, y(y0), x1, y(y1))

    record = RowRecord(cell=name, kind="pmos" if kind == "pmos" else "array", boundary=())
    exits = []
    sources = []
    left = right = None
    for device, pcell, active, gates, strips in drawn:
        # place the PCell with its Activ centred on the device's x and its gate side on TOP
        # the PCell's origin stays on the grid, so its shapes and every contact drawn over it do too
        dx = round((device.centre - across * active.center().x * unit) / GRID) * GRID
        dy = top - active.top * unit
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(code, dbu(dx), dbu(sign * dy))))
        half = active.width() * unit / 2
        left = device.centre - half if left is None else min(left, device.centre - half)
        right = device.centre + half if right is None else max(right, device.centre + half)
        fingers = sorted(dx + across * x * unit for x in gates)
        # strips in the PCell's own order, so that the first is a source on either side of the axis
        boxes = []
        for box in strips:
            x0, x1 = sorted((dx + across * box.left * unit, dx + across * box.right * unit))
            boxes.append((x0, dy + box.bottom * unit, x1, dy + box.top * unit))
        for index, box in enumerate(boxes):
            router.claim("Metal1", source if index % 2 == 0 else device.drain, box[0], y(box[1]), box[2], y(box[3]))

        # gate: poly bar, a contact over every finger, Metal1 bar, Via1s and the strap
        bar_left = fingers[0] - CONTACT / 2 - RULES["Cnt.d"]
        bar_right = fingers[-1] + CONTACT / 2 + RULES["Cnt.d"]
        draw.box(cell, "GatPoly", bar_left, y(top + POLY_BAR[0]), bar_right, y(top + POLY_BAR[1]))
        for x in fingers:
            draw.box(cell, "Cont", x - CONTACT / 2, y(top + CONTACT_ROW[0]), x + CONTACT / 2, y(top + CONTACT_ROW[1]))
        # the bar's ends enclose the outer Via1s as end caps
        metal_left = fingers[0] - RULES["V1.a"] / 2 - RULES["V1.c1"]
        metal_right = fingers[-1] + RULES["V1.a"] / 2 + RULES["V1.c1"]
        if metal_right - metal_left < GATE_BAR_MIN:
            middle = (metal_left + metal_right) / 2
            metal_left, metal_right = middle - GATE_BAR_MIN / 2, middle + GATE_BAR_MIN / 2
        add("Metal1", device.gate, metal_left, top + METAL_BAR[0], metal_right, top + METAL_BAR[1])
        gate_y = top + GATE_TRACK
        for x in fingers:
            _cut(router, device.gate, "Via1", x, y(gate_y))
        _strap(router, device.gate, y(gate_y), fingers + [device.gate_column])
        _cut(router, device.gate, "Via2", device.gate_column, y(gate_y))
        exits.append({"net": device.gate, "x": device.gate_column, "y": y(gate_y)})

        # drains: a pad and a Via1 on every drain strip, and the strap across them
        height = active.height() * unit
        drain_y = top - height / 2
        drains = [(box[0] + box[2]) / 2 for box in boxes[1::2]]
        for x in drains:
            add("Metal1", device.drain, x - STRIP / 2, drain_y - DRAIN_PAD / 2, x + STRIP / 2, drain_y + DRAIN_PAD / 2)
            _cut(router, device.drain, "Via1", x, y(drain_y))
        _strap(router, device.drain, y(drain_y), drains + [device.drain_column])
        _cut(router, device.drain, "Via2", device.drain_column, y(drain_y))
        exits.append({"net": device.drain, "x": device.drain_column, "y": y(drain_y)})

        sources += [box for box in boxes[0::2]]

    # sources down to the ring's Metal1
    bottom = _outward(top - tallest - source_margin, -1)
    for box in sources:
        add("Metal1", source, box[0], bottom, box[2], box[1])

    # one pSD over the whole PMOS row, because the PCells' own pSD would leave notches between them
    if kind == "pmos":
        implant = draw.region(cell, "pSD").bbox()
        cell.shapes(layout.layer(*LAYERS["pSD"])).insert(implant)

    # the ring's contacts are spread from its edges, so those lie on a 10 nm grid
    boundary_top = top + METAL_BAR[1] + RING_CLEARANCE
    record.boundary = (_outward(left - SIDE_MARGIN, -1), _outward(min(y(bottom), y(boundary_top)), -1),
                       _outward(right + SIDE_MARGIN, 1), _outward(max(y(bottom), y(boundary_top)), 1))
    record.exits = exits
    record.nets = sorted({source} | {d.gate for d in devices} | {d.drain for d in devices})
    return cell, record


def _outward(value, direction):
    steps = value / GRID
    return (math.ceil(steps - 1e-6) if direction > 0 else math.floor(steps + 1e-6)) * GRID


def _cut(router, net, name, x, y):
    """A bare via cut; the strap and the column around it give its enclosures."""
    size = RULES["V1.a"] if name == "Via1" else RULES["Vn.a"]
    if name not in VIAS:
        raise RoutingError(f"unknown via {name}")
    router.add(name, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _strap(router, net, y, xs):
    """A Metal2 strap over every x of XS, with the via end enclosure and at least the minimum area."""
    low, high = min(xs) - VIA_END, max(xs) + VIA_END
    if high - low < STRAP_MIN:
        middle = (low + high) / 2
        low, high = middle - STRAP_MIN / 2, middle + STRAP_MIN / 2
    router.add("Metal2", net, low, y - STRAP_WIDTH / 2, high, y + STRAP_WIDTH / 2)
