"""Two matched rppd resistors mirrored about the axis, with a dummy resistor outside each."""

import klayout.db as db

from serac import draw, pcells
from serac.router import STRAP_END, Router
from serac.tech import TRACK_PITCH, dbu

PITCH = 1.44  # between resistor centres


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
