"""Tail mirror: the unit tail halves and the reference halves in one 2D common-centroid grid.

Every grid cell is one multi-finger nmos island. Rows are taken in pairs: the lower row of a
pair has its gates below it and its sources and drains rising to a bundle of Metal2 tracks, the
upper row the reverse, so the two bundles meet between them and the gate tracks of neighbouring
pairs face each other.  Each drain net has a full-width track in every row it appears in, I
nets run out to Metal3 columns left of the guard ring and Q nets to their twins on the right,
and the gate net leaves on an outermost column each side.  Grounded Metal3 columns over every
island column tie the source tracks, a ptap strip across the centre keeps every device near a
substrate tie, and a dummy island stands at each end of every row and in a full row above and
below the grid.
"""

from dataclasses import dataclass

import klayout.db as db

from serac import draw, pcells
from serac.primitives.guard_ring import ACTIVE_WIDTH, METAL_WIDTH as RING_METAL
from serac.primitives.row import RowRecord
from serac.router import STRAP_END, Router, RoutingError
from serac.tech import RULES, TRACK_PITCH, dbu

STRIP = RULES["V1.a"] + 2 * RULES["V1.c"]   # Metal1 that holds a Via1
ISLAND_GAP = 0.27                             # Activ to Activ, keeps the widened end strips apart
STRIP_END = RULES["V1.a"] / 2 + RULES["V1.c1"]
FIRST_TRACK = 0.55                            # Activ edge to the nearest track of its bundle
BUNDLE_GAP = 0.72                             # between the farthest tracks of two facing bundles
GATE_GAP = 1.40                               # Activ to Activ where two rows face with their gates
TIE_GAP = 2.60                                # the same at the centre, where the ptap strip runs
DUMMY_GAP = 1.39                              # Activ to Activ between a dummy row and its neighbour
RING_CLEARANCE = 0.37                         # outermost Activ to the ring's Metal1
SIDE_CLEARANCE = 1.00                         # ring's Metal1 to the first side column
EXIT = 1.20                                   # ring's Metal1 to where the columns leave
GROUND_WIDTH = 0.50                           # the grounded Metal3 columns

# gate bar below an island that has its gates below (y from the Activ edge, negative outward)
POLY_BAR = (-0.60, -0.13)
GATE_CONTACT = (-0.48, -0.32)
GATE_METAL = (-0.53, -0.27)
GATE_TRACK = -0.40
# Metal1 bar that joins the sources and drains of a dummy row, beyond its Activ on the inner side
DUMMY_BAR = (0.30, 0.56)
# A dummy row's Activ to the ring's Metal1: the ring's Activ reaches 0.05 um inside its Metal1
# and must stay clear of the dummy's poly bar by Gat.d
RING_GAP = 0.75
OVERLAP = 0.05


@dataclass
class Island:
    width: float
    fingers: list          # poly finger (left, right), from the Activ's left edge
    strips: list           # Metal1 strip centres from the Activ's left edge, left to right


def _island(device):
    unit = device.layout().dbu
    active = draw.region(device, "Activ").bbox()
    fingers = sorted((p.bbox() for p in draw.region(device, "GatPoly").each()), key=lambda b: b.left)
    strips = sorted((p.bbox() for p in draw.region(device, "Metal1").each()), key=lambda b: b.left)
    return Island(active.width() * unit,
                  [((b.left - active.left) * unit, (b.right - active.left) * unit) for b in fingers],
                  [(b.center().x - active.left) * unit for b in strips])


def draw_tail_mirror(layout, name, grid, tail, reference, reference_net, gate, source, left_nets, right_nets,
                     height):
    """Draw the mirror as cell NAME and return (cell, record).

    GRID lists the rows bottom first, each entry a drain net or None for a dummy, with the
    reference halves in the middle column.  TAIL and REFERENCE are dicts of half_w, fingers and
    l (the reference takes the tail's length); HEIGHT is the Activ height, one finger's width.
    LEFT_NETS and RIGHT_NETS list the drain nets whose columns lie left and right of the ring,
    from the ring outwards, mirrored pairwise.  The gate net's columns lie outside them.
    """
    rows, columns = len(grid), len(grid[0])
    if rows % 4 or columns % 2 == 0 or any(len(row) != columns for row in grid):
        raise RoutingError(f"{name}: the grid must have a multiple of 4 rows and an odd, equal number of columns")
    middle = columns // 2
    nets = {net for row in grid for net in row if net}
    sided = list(left_nets) + list(right_nets)
    if len(set(sided)) != len(sided) or len(left_nets) != len(right_nets):
        raise RoutingError(f"{name}: the side nets must be distinct and pairwise")
    if nets - set(sided) - {reference_net}:
        raise RoutingError(f"{name}: nets {sorted(nets - set(sided) - {reference_net})} have no column")

    cell = layout.create_cell(name)
    # wires as wide as a via's landing pad, so that pads never stand proud of a track
    router = Router(cell, width=STRIP)
    unit_cell = pcells.device(layout, "nmos", w=f"{tail['half_w']}u", l=f"{tail['l']}u", ng=str(tail["fingers"]))
    reference_cell = pcells.device(layout, "nmos", w=f"{reference['half_w']}u", l=f"{tail['l']}u",
                                   ng=str(reference["fingers"]))
    devices = {"unit": (unit_cell, _island(unit_cell)), "reference": (reference_cell, _island(reference_cell))}
    pitch = devices["unit"][1].width + ISLAND_GAP

    def column_x(column):
        return (column - middle) * pitch

    def device_of(column, net):
        # the middle column holds reference-sized islands, unless a unit half was moved there
        if net == reference_net or (column == middle and net is None):
            return devices["reference"]
        return devices["unit"]

    # tracks of every row: the source nearest, the I drains, the reference, the Q drains in the
    # reverse order and a grounded shield, so that each I track and its Q twin sit in mirrored
    # surroundings and facing bundles are shielded from each other
    order = list(left_nets) + [reference_net] + list(reversed(right_nets))
    tracks = [[source] + [net for net in order if net in row] + [source] for row in grid]

    # row heights, from the bottom dummy row's Activ
    base = [0.0] * rows
    y = height + DUMMY_GAP
    for row in range(rows):
        if row % 2 == 0:
            if row:
                y += (TIE_GAP if row == rows // 2 else GATE_GAP) + height
            base[row] = y
        else:
            below = base[row - 1] + height + FIRST_TRACK + (len(tracks[row - 1]) - 1) * TRACK_PITCH
            base[row] = below + BUNDLE_GAP + (len(tracks[row]) - 1) * TRACK_PITCH + FIRST_TRACK
            y = base[row]
    top_dummy = base[-1] + height + DUMMY_GAP
    centre = (top_dummy + height) / 2
    base = [value - centre for value in base]
    bottom_dummy, top_dummy = -centre, top_dummy - centre

    def track_y(row, index):
        if row % 2 == 0:
            return base[row] + height + FIRST_TRACK + index * TRACK_PITCH
        return base[row] - FIRST_TRACK - index * TRACK_PITCH

    def gate_side(row):
        """+1 when the row's gates lie above it, -1 when below."""
        return 1 if row % 2 else -1

    # x extents: the ring's Metal1 starts at HALF, the side columns lie beyond it
    outer = column_x(columns) + devices["unit"][1].width / 2
    half = outer + RING_CLEARANCE
    inner_bottom = bottom_dummy - RING_GAP
    inner_top = top_dummy + height + RING_GAP
    side = half + RING_METAL + SIDE_CLEARANCE
    side_x = {}
    for index, (left, right) in enumerate(zip(left_nets, right_nets)):
        side_x[left], side_x[right] = -(side + index * TRACK_PITCH), side + index * TRACK_PITCH
    gate_x = side + len(left_nets) * TRACK_PITCH
    low_exit = inner_bottom - RING_METAL - EXIT
    high_exit = inner_top + RING_METAL + EXIT

    # islands
    placed = []   # (row, column, net, island, x of Activ's left edge, mirrored, y of Activ's bottom)
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            inside = 0 <= row < rows and 0 <= column < columns
            net = grid[row][column] if inside else None
            device, island = device_of(column, net) if 0 <= column < columns else devices["unit"]
            x = column_x(column)
            y_base = base[row] if 0 <= row < rows else (bottom_dummy if row < 0 else top_dummy)
            mirrored = x > 1e-9
            left_edge = x - island.width / 2
            box = draw.region(device, "Activ").bbox()
            if mirrored:
                trans = db.Trans(db.Trans.M90, dbu(x + island.width / 2) + box.left, dbu(y_base) - box.bottom)
            else:
                trans = db.Trans(0, False, dbu(left_edge) - box.left, dbu(y_base) - box.bottom)
            cell.insert(db.CellInstArray(device.cell_index(), trans))
            placed.append((row, column, net, island, left_edge, mirrored, y_base))

    def strips_of(island, left_edge, mirrored):
        """(x, role) of every strip, role 'source' for even strips of the PCell's own order."""
        found = []
        for index, local in enumerate(island.strips):
            x = left_edge + (island.width - local if mirrored else local)
            found.append((x, "source" if index % 2 == 0 else "drain"))
        return sorted(found)

    def fingers_of(island, left_edge, mirrored):
        spans = []
        for left, right in island.fingers:
            if mirrored:
                left, right = island.width - right, island.width - left
            spans.append((left_edge + left, left_edge + right))
        return sorted(spans)

    # gate bars: poly joining the fingers, contacts, Metal1 over them
    contact = RULES["Cnt.a"]

    def gate_bar(y_edge, direction, spans, reach=None):
        """Poly bar, contacts and Metal1 on the gate side; REACH widens the Metal1 for dummies."""
        def at(offset):
            return y_edge - direction * offset

        left, right = spans[0][0], spans[-1][1]
        draw.box(cell, "GatPoly", left, at(POLY_BAR[0]), right, at(POLY_BAR[1]))
        for finger_left, finger_right in spans:
            middle_x = (finger_left + finger_right) / 2
            draw.box(cell, "Cont", middle_x - contact / 2, at(GATE_CONTACT[0]), middle_x + contact / 2, at(GATE_CONTACT[1]))
        metal_left = (spans[0][0] + spans[0][1]) / 2 - contact / 2 - RULES["M1.c1"]
        metal_right = (spans[-1][0] + spans[-1][1]) / 2 + contact / 2 + RULES["M1.c1"]
        if reach:
            metal_left, metal_right = reach
        return metal_left, metal_right, at(GATE_METAL[0]), at(GATE_METAL[1])

    # unit rows: gate bars, strips to the bundle, vias on the tracks
    pad = STRIP_END
    for row, column, net, island, left_edge, mirrored, y_base in placed:
        if not 0 <= row < rows:
            continue
        direction = gate_side(row)
        gate_edge = y_base + height if direction > 0 else y_base
        spans = fingers_of(island, left_edge, mirrored)
        strips = strips_of(island, left_edge, mirrored)
        dummy = net is None
        reach = (strips[0][0] - STRIP / 2, strips[-1][0] + STRIP / 2) if dummy else None
        x0, x1, g0, g1 = gate_bar(gate_edge, direction, spans, reach)
        gate_net = source if dummy else gate
        router.add("Metal1", gate_net, x0, g0, x1, g1)
        if not dummy:
            gate_y = gate_edge - direction * GATE_TRACK
            for finger_left, finger_right in spans:
                router.via(gate, "Via1", (finger_left + finger_right) / 2, gate_y, horizontal_below=True,
                           horizontal_above=True)

        # strips from the Activ to past the farthest track of the row's bundle
        far = track_y(row, len(tracks[row]) - 1)
        end = far + pad if direction < 0 else far - pad
        for index, (x, role) in enumerate(strips):
            strip_net = source if dummy or role == "source" else net
            start = y_base if direction < 0 else y_base + height
            if dummy and index in (0, len(strips) - 1):
                # the end strips of a dummy also reach back to its gate bar
                start = g0
            router.add("Metal1", strip_net, x - STRIP / 2, min(start, end), x + STRIP / 2, max(start, end))
            track = tracks[row].index(strip_net)
            router.via(strip_net, "Via1", x, track_y(row, track), horizontal_below=False, horizontal_above=True)

    # dummy rows: gates outward on a bar that runs into the ring, strips inward onto a bar
    for row, column, net, island, left_edge, mirrored, y_base in placed:
        if 0 <= row < rows:
            continue
        direction = 1 if row >= rows else -1       # the gate side faces the ring
        gate_edge = y_base + height if direction > 0 else y_base
        spans = fingers_of(island, left_edge, mirrored)
        strips = strips_of(island, left_edge, mirrored)
        x0, x1, g0, g1 = gate_bar(gate_edge, direction, spans, (-half, half))
        if column == -1:
            # the gate bar runs into the ring on three sides
            ring_edge = inner_bottom - OVERLAP if direction < 0 else inner_top + OVERLAP
            router.add("Metal1", source, -half - OVERLAP, ring_edge, half + OVERLAP, g1)
        bar = (y_base - DUMMY_BAR[1], y_base - DUMMY_BAR[0]) if direction > 0 else \
              (y_base + height + DUMMY_BAR[0], y_base + height + DUMMY_BAR[1])
        for index, (x, role) in enumerate(strips):
            if index in (0, len(strips) - 1):
                start, stop = (g0, bar[1]) if direction < 0 else (bar[0], g0)
            else:
                start, stop = (y_base, bar[1]) if direction < 0 else (bar[0], y_base + height)
            router.add("Metal1", source, x - STRIP / 2, min(start, stop), x + STRIP / 2, max(start, stop))
        if column == -1:
            router.add("Metal1", source, -half - OVERLAP, bar[0], half + OVERLAP, bar[1])

    # tracks: source and drains over the grid, I drains out to the left, Q drains to the right
    span = outer
    for row in range(rows):
        for index, net in enumerate(tracks[row]):
            y = track_y(row, index)
            if net in left_nets:
                router.strap_m2(net, y, side_x[net], span)
            elif net in right_nets:
                router.strap_m2(net, y, -span, side_x[net])
            else:
                router.strap_m2(net, y, -span, span)
        # gate tracks run out to the gate columns on both sides
        gate_edge = base[row] + height if gate_side(row) > 0 else base[row]
        gate_y = gate_edge - gate_side(row) * GATE_TRACK
        router.strap_m2(gate, gate_y, -gate_x, gate_x)
        router.via(gate, "Via2", -gate_x, gate_y, horizontal_below=True)
        router.via(gate, "Via2", gate_x, gate_y, horizontal_below=True)

    # side columns: every drain column spans the same height, down to the exit
    drain_tops = [track_y(row, index) for row in range(rows) for index in range(1, len(tracks[row]) - 1)]
    column_top = max(drain_tops)
    record = RowRecord(cell=name, kind="mirror", pattern=[list(row) for row in grid],
                       boundary=(-half, inner_bottom, half, inner_top))
    for net in sided:
        x = side_x[net]
        router.strap_m3(net, x, low_exit + STRAP_END, column_top)
        for row in range(rows):
            if net in tracks[row]:
                router.via(net, "Via2", x, track_y(row, tracks[row].index(net)), horizontal_below=True)
        record.exits.append({"net": net, "x": x, "start": column_top, "end": low_exit})
    gate_tracks = []
    for row in range(rows):
        gate_edge = base[row] + height if gate_side(row) > 0 else base[row]
        gate_tracks.append(gate_edge - gate_side(row) * GATE_TRACK)
    for x in (-gate_x, gate_x):
        router.strap_m3(gate, x, min(gate_tracks), high_exit - STRAP_END)
        record.exits.append({"net": gate, "x": x, "start": min(gate_tracks), "end": high_exit})

    # reference drain: one column on the axis, up and out
    reference_rows = [row for row in range(rows) if reference_net in tracks[row]]
    reference_tracks = [track_y(row, tracks[row].index(reference_net)) for row in reference_rows]
    router.strap_m3(reference_net, 0.0, min(reference_tracks), high_exit - STRAP_END)
    for y in reference_tracks:
        router.via(reference_net, "Via2", 0.0, y, horizontal_below=True)
    record.exits.append({"net": reference_net, "x": 0.0, "start": min(reference_tracks), "end": high_exit})

    # ptap strip across the centre, clear of the ring
    tie_y = (base[rows // 2 - 1] + height + base[rows // 2]) / 2
    tie_end = half - 0.80
    draw.box(cell, "Activ", -tie_end, tie_y - ACTIVE_WIDTH / 2, tie_end, tie_y + ACTIVE_WIDTH / 2)
    enclosure = RULES["pSD.c1"]
    draw.box(cell, "pSD", -tie_end - enclosure, tie_y - ACTIVE_WIDTH / 2 - enclosure,
             tie_end + enclosure, tie_y + ACTIVE_WIDTH / 2 + enclosure)
    router.add("Metal1", source, -tie_end + 0.05, tie_y - RING_METAL / 2, tie_end - 0.05, tie_y + RING_METAL / 2)
    draw.contacts(cell, -tie_end + 0.12, tie_end - 0.12, tie_y)

    # grounded columns over every island column but the middle, tied to each source track, the
    # strip and the ring on both sides
    ring_low, ring_high = inner_bottom - RING_METAL / 2, inner_top + RING_METAL / 2
    for column in range(-1, columns + 1):
        if column == middle:
            continue
        x = column_x(column)
        router.strap_m3(source, x, low_exit + STRAP_END, high_exit - STRAP_END, width=GROUND_WIDTH)
        for row in range(rows):
            for index in (0, len(tracks[row]) - 1):
                router.via(source, "Via2", x, track_y(row, index), horizontal_below=True)
        for y in (ring_low, ring_high, tie_y):
            router.via_stack(source, x, y, "Metal1", "Metal3")
        record.exits.append({"net": source, "x": x, "start": low_exit, "end": low_exit})

    record.nets = sorted(nets | {gate, source})
    return cell, record
