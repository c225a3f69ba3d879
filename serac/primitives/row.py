"""A row of NMOS islands in groups, with a dummy at each end, shared by the pair and the unit array.

Every island is one kit nmos PCell with its own Activ, so every unit sees the same diffusion.
Islands right of the axis are mirrored, which makes the drawn row symmetric about its centre.
Gates are brought up through poly pads to one Metal2 track a group above the row; sources and
drains go down on Metal1 to their own tracks below it, the common source nearest.  Every track
spans the same width, so the groups see equal strap lengths, and each net leaves the row on
Metal3 at a grid column chosen by the caller.  Dummies tie gate, source and drain to the guard
ring's Metal1 at the row's side edges.
"""

from dataclasses import dataclass, field

import klayout.db as db

from serac import draw, pcells
from serac.router import STRAP_END, Router, RoutingError, pad_length
from serac.tech import RULES, TRACK_PITCH, WIRE_WIDTH, dbu

STRIP = RULES["V1.a"] + 2 * RULES["V1.c"]        # Metal1 that holds a Via1
GATE_PAD = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]   # poly around the gate contact
# Activ space alone (Act.b) would allow 0.21 um, but the widened source and drain strips of
# neighbouring islands need 0.27 um to keep their Metal1 space (M1.b)
ISLAND_GAP = 0.27
RING_CLEARANCE = 0.20  # from the outermost via pad to the guard ring's Metal1
# The gate contact sits 0.30 um above the Activ, well past Cnt.e, so that its Metal1 pad
# clears the ends of the source and drain strips by more than M1.b
GATE_CONTACT_HEIGHT = 0.30


@dataclass
class Exit:
    net: str
    column: int
    direction: str  # "up" or "down"


@dataclass
class Group:
    gate: str
    drain: str
    gate_exit: Exit
    drain_exit: Exit


@dataclass
class RowRecord:
    cell: str
    kind: str
    pattern: list
    boundary: tuple            # x0, y0, x1, y1 in the row's own coordinates
    exits: list = field(default_factory=list)   # dicts: net, x, start (on its track), end (at the boundary)
    nets: list = field(default_factory=list)


def _island_geometry(device_cell):
    """Positions in the PCell's own frame: Activ box, gate centre, and the two Metal1 strips."""
    layout = device_cell.layout()
    active = draw.region(device_cell, "Activ").bbox()
    poly = draw.region(device_cell, "GatPoly").bbox()
    strips = sorted((shape.bbox() for shape in draw.region(device_cell, "Metal1").each()), key=lambda b: b.left)
    unit = layout.dbu
    return {
        "width": active.width() * unit,
        "height": active.height() * unit,
        "left": active.left * unit,
        "gate": poly.center().x * unit,
        "poly_top": poly.top * unit,
        "strips": [b.center().x * unit for b in strips],
    }


def draw_row(layout, name, kind, w, l, groups, pattern, source, source_exit, half_width=None, flip=False):
    """Draw the row as cell NAME and return (cell, record).

    GROUPS maps a group name to a Group; PATTERN lists a group name for every island, left to
    right; SOURCE is the common source net.  HALF_WIDTH pushes the dummy ties out to a wider
    ring.  FLIP mirrors the row top to bottom, so gates lie below it.
    """
    cell = layout.create_cell(name)
    device = pcells.device(layout, "nmos", w=f"{w}u", l=f"{l}u", ng="1")
    geometry = _island_geometry(device)
    pitch = geometry["width"] + ISLAND_GAP
    slots = ["dummy"] + list(pattern) + ["dummy"]
    centre_offset = geometry["left"] + geometry["width"] / 2
    sign = -1.0 if flip else 1.0
    router = Router(cell)
    height = geometry["height"]

    def y(value):
        return sign * value

    # track heights: gates above the row, then the source and the drains below it
    group_names = list(groups)
    gate_track = {g: height + 0.85 + index * TRACK_PITCH for index, g in enumerate(group_names)}
    source_track = -0.55
    drain_track = {g: source_track - (index + 1) * TRACK_PITCH for index, g in enumerate(group_names)}
    via_end = STRAP_END

    # islands and their terminals
    terminals = []  # (group, gate x, source x, drain x)
    for index, group in enumerate(slots):
        centre = (index - (len(slots) - 1) / 2) * pitch
        mirrored = centre > 0
        code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirrored, flip)]
        origin_x = centre + centre_offset if mirrored else centre - centre_offset
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(code, dbu(origin_x), 0)))
        local = [x - centre_offset for x in geometry["strips"]]
        gate_local = geometry["gate"] - centre_offset
        if mirrored:
            local = [-x for x in local]
            gate_local = -gate_local
        source_x, drain_x = (min(local), max(local)) if not mirrored else (max(local), min(local))
        terminals.append((group, centre + gate_local, centre + source_x, centre + drain_x))

    # gate pads on every island
    contact = RULES["Cnt.a"]
    contact_bottom = height + GATE_CONTACT_HEIGHT
    pad_bottom, pad_top = height + 0.10, contact_bottom + contact + RULES["Cnt.d"]
    for group, gate_x, source_x, drain_x in terminals:
        draw.box(cell, "GatPoly", gate_x - GATE_PAD / 2, y(pad_bottom), gate_x + GATE_PAD / 2, y(pad_top))
        draw.box(cell, "Cont", gate_x - contact / 2, y(contact_bottom), gate_x + contact / 2, y(contact_bottom + contact))

    # strap span, the same for every track
    real = [t for t in terminals if t[0] != "dummy"]
    exit_columns = [e.column for g in groups.values() for e in (g.gate_exit, g.drain_exit)] + [source_exit.column]
    span = max([abs(x) for t in real for x in t[1:]] + [abs(c) * TRACK_PITCH for c in exit_columns])

    # real islands: gate stubs up, source and drain strips down.  Every gate stub runs to the
    # farthest gate track and every drain strip to the farthest drain track, past its own via
    # where needed, so that each group carries the same Metal1 whatever its track.
    pad_end = pad_length("Metal1", STRIP) / 2
    gate_reach = max(gate_track.values()) + pad_end
    drain_reach = min(drain_track.values()) - pad_end
    for group, gate_x, source_x, drain_x in real:
        if group not in groups:
            raise RoutingError(f"pattern names group {group!r}, which has no nets")
        nets = groups[group]
        router.add("Metal1", nets.gate, gate_x - STRIP / 2, y(height + 0.25), gate_x + STRIP / 2, y(gate_reach))
        router.via(nets.gate, "Via1", gate_x, y(gate_track[group]), horizontal_below=False)
        router.add("Metal1", source, source_x - STRIP / 2, y(source_track + via_end), source_x + STRIP / 2, y(0.05))
        router.via(source, "Via1", source_x, y(source_track), horizontal_below=False)
        router.add("Metal1", nets.drain, drain_x - STRIP / 2, y(drain_reach), drain_x + STRIP / 2, y(0.05))
        router.via(nets.drain, "Via1", drain_x, y(drain_track[group]), horizontal_below=False)

    # straps
    for group in group_names:
        router.strap_m2(groups[group].gate, y(gate_track[group]), -span, span)
        router.strap_m2(groups[group].drain, y(drain_track[group]), -span, span)
    router.strap_m2(source, y(source_track), -span, span)

    # boundary: the guard ring's Metal1 starts here
    dummies = [t for t in terminals if t[0] == "dummy"]
    outer = max(abs(t[1]) for t in dummies) + geometry["width"] / 2 + 0.37
    half = max(outer, half_width or 0.0)
    top_y = max(gate_track.values()) + pad_end + RING_CLEARANCE
    bottom_y = min(drain_track.values()) - pad_end - RING_CLEARANCE
    boundary = (-half, min(y(top_y), y(bottom_y)), half, max(y(top_y), y(bottom_y)))

    # exits: a Via2 on the track and a Metal3 stub out to the boundary.  In a pair, each stub
    # starts beyond the track of its kind farthest from its end, so both nets of the pair carry
    # the same Metal3 inside the primitive.
    record = RowRecord(cell=name, kind=kind, pattern=list(pattern), boundary=boundary)
    exits = [(g.gate_exit, y(gate_track[key]), [y(v) for v in gate_track.values()]) for key, g in groups.items()]
    exits += [(g.drain_exit, y(drain_track[key]), [y(v) for v in drain_track.values()]) for key, g in groups.items()]
    exits += [(source_exit, y(source_track), [y(source_track)])]
    via_pad = pad_length("Metal3", WIRE_WIDTH) / 2
    for exit_, track_y, kin in exits:
        x = exit_.column * TRACK_PITCH
        up = exit_.direction == "up"
        end = boundary[3] if up else boundary[1]
        start = track_y
        if kind == "pair":
            start = min(kin) - via_pad if up else max(kin) + via_pad
        router.via(exit_.net, "Via2", x, track_y, horizontal_below=True)
        router.add("Metal3", exit_.net, x - WIRE_WIDTH / 2, start, x + WIRE_WIDTH / 2, end)
        record.exits.append({"net": exit_.net, "x": x, "start": start, "end": end})

    # dummies: gate, source and drain tied together and out to the ring on both sides
    tie_low, tie_high = -0.40, -0.19
    for group, gate_x, source_x, drain_x in dummies:
        outward = -1.0 if gate_x < 0 else 1.0
        edge = outward * half
        bar_inner = source_x - outward * (STRIP / 2 + 0.20)
        bar_outer = bar_inner - outward * STRIP
        for x in (source_x, drain_x):
            draw.box(cell, "Metal1", x - STRIP / 2, y(tie_low), x + STRIP / 2, y(0.05))
        draw.box(cell, "Metal1", edge, y(tie_low), drain_x - outward * STRIP / 2, y(tie_high))
        draw.box(cell, "Metal1", bar_outer, y(tie_low), bar_inner, y(height + 0.51))
        draw.box(cell, "Metal1", edge, y(height + 0.25), gate_x - outward * STRIP / 2, y(height + 0.51))

    record.nets = sorted({source} | {g.gate for g in groups.values()} | {g.drain for g in groups.values()})
    return cell, record
