"""Matched rppd resistors: the side-by-side midpoint pair, and the interdigitated load pair."""

import klayout.db as db

from serac import draw, pcells
from serac.placement import PlacementError, common_centroid_row
from serac.router import STRAP_END, Router
from serac.tech import RULES, TRACK_PITCH, dbu

PITCH = 1.44  # between resistor centres
SEGMENT_GAP = PITCH - 0.5  # between the bodies of neighbouring segments, as in the midpoint pair
HEAD_HEIGHT = 0.30         # the PCell's Metal1 over each head contact
# The load current is about 1 mA a side, so the load pair's wiring is 1 um wide (2 um for
# the common net) and every connection is an array of cuts.
POWER_WIDTH = 1.0
DUMMY_MARGIN = 0.87        # from a dummy's body to the ring's Metal1, as in the midpoint pair


def draw_rppd_pair(layout, name, w, l, left, right, middle, left_column, right_column, half_width=None,
                   middle_column=0, flip=False):
    """Resistors from LEFT to MIDDLE and from MIDDLE to RIGHT.

    The outer ends (top) join the Metal3 columns LEFT_COLUMN and RIGHT_COLUMN, which leave
    upwards; the inner ends (bottom) meet, and MIDDLE leaves downwards on the axis or, with a
    MIDDLE_COLUMN k, on the columns -k and k.  FLIP puts the inner ends at the top and the
    outer ends at the bottom, and then every net leaves upwards.  Returns (cell, record) like
    the other primitives.
    """
    from serac.primitives.row import RowRecord

    cell = layout.create_cell(name)
    device = pcells.device(layout, "rppd", w=f"{w}u", l=f"{l}u", b="0")
    body = draw.region(device, "PolyRes").bbox()
    heads = sorted((s.bbox() for s in draw.region(device, "Metal1").each()), key=lambda b: b.bottom)
    unit = layout.dbu
    centre_local = body.center().x * unit
    low_y = heads[0].center().y * unit
    high_y = heads[-1].center().y * unit
    head_half = heads[0].width() * unit / 2
    router = Router(cell)

    # resistors and dummies, mirrored right of the axis
    positions = [(-1.5 * PITCH, "dummy"), (-0.5 * PITCH, "left"), (0.5 * PITCH, "right"), (1.5 * PITCH, "dummy")]
    for centre, role in positions:
        mirrored = centre > 0
        code = db.Trans.M90 if mirrored else db.Trans.R0
        origin = centre + centre_local if mirrored else centre - centre_local
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(code, dbu(origin), 0)))

    # inner ends meet across the axis, outer ends go to the columns
    inner_y, outer_y = (high_y, low_y) if flip else (low_y, high_y)
    inner_x = 0.5 * PITCH
    middle_x = middle_column * TRACK_PITCH
    router.claim("Metal1", middle, -inner_x - head_half, inner_y - 0.15, -inner_x + head_half, inner_y + 0.15)
    router.claim("Metal1", middle, inner_x - head_half, inner_y - 0.15, inner_x + head_half, inner_y + 0.15)
    for x in (-inner_x, inner_x):
        router.via(middle, "Via1", x, inner_y)
    reach = max(inner_x, middle_x)
    router.strap_m2(middle, inner_y, -reach, reach)
    left_x, right_x = left_column * TRACK_PITCH, right_column * TRACK_PITCH
    for x, column_x, net in ((-inner_x, left_x, left), (inner_x, right_x, right)):
        router.via(net, "Via1", x, outer_y)
        router.strap_m2(net, outer_y, x, column_x)

    # dummies: both heads tied to the ring on the outer side
    half = max(2 * PITCH + 0.40, half_width or 0.0)
    for centre in (-1.5 * PITCH, 1.5 * PITCH):
        outward = 1.0 if centre > 0 else -1.0
        for head_y in (low_y, high_y):
            draw.box(cell, "Metal1", centre - outward * head_half, head_y - 0.15, outward * half, head_y + 0.15)

    # the ring's pSD keeps its spacing from the resistors' own pSD
    top = high_y + 0.145 + 0.60
    bottom = low_y - 0.145 - 0.60
    boundary = (-half, bottom, half, top)
    record = RowRecord(cell=name, kind="pair", pattern=["dummy", "left", "right", "dummy"], boundary=boundary)
    middle_exits = [(middle, x, inner_y, "up" if flip else "down") for x in sorted({-middle_x, middle_x})]
    for net, x, y, direction in [(left, left_x, outer_y, "up"), (right, right_x, outer_y, "up")] + middle_exits:
        end = top if direction == "up" else bottom
        router.via(net, "Via2", x, y, horizontal_below=True)
        router.strap_m3(net, x, y, end - STRAP_END if direction == "up" else end + STRAP_END)
        record.exits.append({"net": net, "x": x, "start": y, "end": end})
    record.nets = sorted({left, right, middle})
    return cell, record



def load_pattern(segments):
    """Segments of the two loads A and B, common-centroid, without the dummies."""
    if segments < 2 or segments % 2:
        raise PlacementError(f"{segments} segments a load cannot be centred; it needs a positive even count")
    return common_centroid_row({"A": segments, "B": segments})


def draw_load_pair(layout, name, w, l, pattern, first, second, common, column):
    """Two loads of rppd segments in parallel, from COMMON to FIRST (A) and to SECOND (B).

    PATTERN orders the segments A and B along the row, and a dummy segment is added at each
    end with both heads on the ring.  Every top head joins COMMON, which leaves upwards on the
    axis.  The bottom heads reach down on Metal1 past both output straps, so that the A and B
    heads see the same wiring, and each lands on its own strap: FIRST above, SECOND below.
    FIRST and SECOND leave downwards on the Metal3 columns -COLUMN and COLUMN (um from the
    axis).  Returns (cell, record) like the other primitives.
    """
    from serac.primitives.row import RowRecord

    if set(pattern) != {"A", "B"}:
        raise PlacementError(f"a load pattern holds A and B only, not {sorted(set(pattern))}")
    cell = layout.create_cell(name)
    device = pcells.device(layout, "rppd", w=f"{w}u", l=f"{l}u", b="0")
    body = draw.region(device, "PolyRes").bbox()
    unit = layout.dbu
    centre_local = body.center().x * unit
    bottom_head = body.bottom * unit - 0.13 - HEAD_HEIGHT / 2
    top_head = body.top * unit + 0.13 + HEAD_HEIGHT / 2
    router = Router(cell, width=POWER_WIDTH)

    # segments, mirrored right of the axis
    pitch = w + SEGMENT_GAP
    roles = ["dummy", *pattern, "dummy"]
    centres = [(index - (len(roles) - 1) / 2) * pitch for index in range(len(roles))]
    for centre in centres:
        mirrored = centre > 0
        code = db.Trans.M90 if mirrored else db.Trans.R0
        origin = centre + centre_local if mirrored else centre - centre_local
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(code, dbu(origin), 0)))
    active = [(centre, role) for centre, role in zip(centres, roles) if role != "dummy"]
    outer = max(abs(centre) for centre, _ in active) + w / 2

    # top heads to the common strap
    for centre, _ in active:
        router.claim("Metal1", common, centre - w / 2, top_head - HEAD_HEIGHT / 2, centre + w / 2,
                     top_head + HEAD_HEIGHT / 2)
        router.via_array(common, "Via1", centre, top_head, w, HEAD_HEIGHT)
    router.strap_m2(common, top_head, -outer + STRAP_END, outer - STRAP_END)

    # bottom heads down past both output straps
    space = RULES["Mn.b"] + 0.30
    first_y = bottom_head - HEAD_HEIGHT / 2 - space - POWER_WIDTH / 2
    second_y = first_y - POWER_WIDTH - space
    stub_bottom = second_y - POWER_WIDTH / 2
    for centre, role in active:
        net, strap_y = (first, first_y) if role == "A" else (second, second_y)
        router.claim("Metal1", net, centre - w / 2, bottom_head - HEAD_HEIGHT / 2, centre + w / 2,
                     bottom_head + HEAD_HEIGHT / 2)
        router.add("Metal1", net, centre - POWER_WIDTH / 2, stub_bottom, centre + POWER_WIDTH / 2, bottom_head)
        router.via_array(net, "Via1", centre, strap_y, POWER_WIDTH, POWER_WIDTH)
    for net, strap_y in ((first, first_y), (second, second_y)):
        router.strap_m2(net, strap_y, -outer + STRAP_END, outer - STRAP_END)

    # dummies: both heads on the ring's Metal1
    half = abs(centres[0]) + w / 2 + DUMMY_MARGIN
    for centre in (centres[0], centres[-1]):
        outward = 1.0 if centre > 0 else -1.0
        for head_y in (bottom_head, top_head):
            draw.box(cell, "Metal1", centre - outward * w / 2, head_y - HEAD_HEIGHT / 2, outward * half,
                     head_y + HEAD_HEIGHT / 2)

    # the ring's pSD keeps its spacing from the segments' own pSD
    top = top_head + HEAD_HEIGHT / 2 + 0.60
    bottom = min(stub_bottom - 0.60, bottom_head - HEAD_HEIGHT / 2 - 0.60)
    record = RowRecord(cell=name, kind="resistors", pattern=roles, boundary=(-half, bottom, half, top))

    # exits: the common net up on the axis, the outputs down on mirrored columns; each output
    # column also reaches up over the other's strap, so that both cross one strap of the other
    router.via_array(common, "Via2", 0.0, top_head, 2 * POWER_WIDTH, POWER_WIDTH)
    router.strap_m3(common, 0.0, top_head, top - STRAP_END, width=2 * POWER_WIDTH)
    record.exits.append({"net": common, "x": 0.0, "start": top_head, "end": top})
    for net, x, strap_y in ((first, -column, first_y), (second, column, second_y)):
        router.via_array(net, "Via2", x, strap_y, POWER_WIDTH, POWER_WIDTH)
        router.strap_m3(net, x, bottom + STRAP_END, first_y + POWER_WIDTH / 2 - STRAP_END)
        record.exits.append({"net": net, "x": x, "start": strap_y, "end": bottom})
    record.nets = sorted({first, second, common})
    return cell, record
