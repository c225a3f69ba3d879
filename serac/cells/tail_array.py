"""Tail array: the tail mirror, with the reference leg's replica switch and pair source above it.

The mirror sits at the bottom in its own ring, its tail columns leaving downwards to the ports
on the bottom edge, I on the left and Q mirrored on the right.  Above it, each in its own ring,
come the replica switch and the replica pair source, stacked on the axis with the reference
drain, and the gate net joins the pair's drain in the gap below them.
"""

from serac import draw, params
from serac.cells import place_in_ring
from serac.placement import tail_grid
from serac.primitives.guard_ring import METAL_WIDTH as RING_METAL
from serac.primitives.row import Exit, Group, draw_row
from serac.primitives.tail_mirror import draw_tail_mirror
from serac.router import STRAP_END, Router, RoutingError

REFERENCE = "REFD"
GATE = "IBIAS"
RING_GAP = 1.50      # between the pSD of stacked rings
EDGE = 0.60          # from the outermost ring or column end to the cell edge
# Metal3 columns of the replica rows, in track pitches from the axis
COLUMN = {"REFD": 0, "REFS": -2, "VDD": 2, "IBIAS": -4, "VCM": 4}


def nets(p):
    """I and Q tail nets of every group, in the order of cells/tail_array.toml."""
    left = [f"TI{group['suffix']}" for group in p["group"]]
    right = [f"TQ{group['suffix']}" for group in p["group"]]
    return left, right


def ports(p):
    left, right = nets(p)
    return left + right + [GATE, "VCM", "VDD", "VSS"]


def grid_of(p):
    left, right = nets(p)
    groups = [(i_net, q_net, group["units"]) for i_net, q_net, group in zip(left, right, p["group"])]
    return tail_grid(groups, p["placement"]["rows"], REFERENCE)


def grid_text(grid):
    """The grid as text, top row first, with the row number in front and -- for a dummy."""
    lines = []
    for index in reversed(range(len(grid))):
        names = " ".join(f"{name or '--':5s}" for name in grid[index]).rstrip()
        lines.append(f"{index}  {names}")
    return "\n".join(lines)


def build(layout, name, root=params.ROOT, grid=None):
    """Draw tail array NAME into LAYOUT and return (top cell, record dict).

    GRID replaces the computed placement, so that a test can draw a tampered one.
    """
    p = params.cell_params("tail_array", name, root)
    tail, reference, replica = p["tail"], p["reference"], p["replica"]
    height = tail["half_w"] / tail["fingers"]
    if abs(reference["half_w"] / reference["fingers"] - height) > 1e-9:
        raise RoutingError(f"{name}: the reference's fingers must be as wide as the tail's ({height:g} um)")
    left, right = nets(p)
    grid = grid if grid is not None else grid_of(p)

    top = layout.create_cell(name)
    router = Router(top)
    record = {"cell": name, "axis": 0.0, "instances": [], "matched": [[i, q] for i, q in zip(left, right)],
              "crossovers": [], "ports": ports(p), "pattern": grid}

    # mirror and its ring
    mirror, mirror_row = draw_tail_mirror(layout, f"{name}__mirror", grid, tail, reference, REFERENCE, GATE, "VSS",
                                          left, right, height)
    place_in_ring(layout, top, record, "mirror", mirror, mirror_row)
    exits = {}
    for exit_ in mirror_row.exits:
        exits.setdefault(exit_["net"], []).append(exit_)
    high_exit = max(exit_["end"] for exit_ in exits[REFERENCE])
    low_exit = min(exit_["end"] for exit_ in exits[left[0]])

    # replica rows, each ring's sides on the nearest grounded columns of the mirror
    ground = sorted(exit_["x"] for exit_ in exits["VSS"])
    ground_x = min(x for x in ground if x > 0)
    half_width = ground_x - RING_METAL / 2
    unit_switch = Group(gate="VDD", drain="REFS", gate_exit=Exit("VDD", COLUMN["VDD"], "up"),
                        drain_exit=Exit("REFS", COLUMN["REFS"], "up"))
    unit_pair = Group(gate="VCM", drain=GATE, gate_exit=Exit("VCM", COLUMN["VCM"], "up"),
                      drain_exit=Exit(GATE, COLUMN["IBIAS"], "down"))
    rows = [
        ("replica_switch", draw_row(layout, f"{name}__switch", "array", replica["switch_half_w"], replica["switch_l"],
                                    {"W": unit_switch}, ["W", "W"], REFERENCE,
                                    Exit(REFERENCE, COLUMN["REFD"], "down"), half_width=half_width)),
        ("replica_pair", draw_row(layout, f"{name}__pair", "array", replica["pair_half_w"], replica["pair_l"],
                                  {"P": unit_pair}, ["P", "P"], "REFS",
                                  Exit("REFS", COLUMN["REFS"], "down"), half_width=half_width)),
    ]
    gate_y = high_exit + 0.60
    cursor = gate_y + 0.60
    row_exits = []
    row_rings = []
    for role, (cell, row) in rows:
        shift, ring_top = place_in_ring(layout, top, record, role, cell, row, cursor)
        for exit_ in row.exits:
            row_exits.append({**exit_, "start": exit_["start"] + shift, "end": exit_["end"] + shift})
        row_rings.append((row.boundary[1] + shift, row.boundary[3] + shift))
        cursor = ring_top + RING_GAP
    cell_top = cursor - RING_GAP + EDGE
    cell_bottom = low_exit - EDGE

    def row_exit(net, direction):
        found = [e for e in row_exits if e["net"] == net and (e["end"] > e["start"]) == (direction == "up")]
        if len(found) != 1:
            raise RoutingError(f"{name}: expected one {direction} exit of {net}, found {len(found)}")
        return found[0]

    # tail columns down to the bottom edge, I and Q as mirror images
    pins = {}
    for i_net, q_net in zip(left, right):
        (i_exit,), (q_exit,) = exits[i_net], exits[q_net]
        if abs(i_exit["x"] + q_exit["x"]) > 1e-6:
            raise RoutingError(f"{name}: {i_net} and {q_net} do not leave on mirrored columns")
        router.pair((i_net, q_net), [("m3", i_exit["x"], cell_bottom + STRAP_END, low_exit - STRAP_END)])
        pins[i_net] = (i_exit["x"], cell_bottom + 0.2)
        pins[q_net] = (q_exit["x"], cell_bottom + 0.2)

    # grounded columns down to the bottom edge, and the two nearest the axis up over the rings
    for x in ground:
        router.strap_m3("VSS", x, cell_bottom + STRAP_END, low_exit - STRAP_END, width=0.5)
    pins["VSS"] = (ground[0], cell_bottom + 0.2)
    for x in (-ground_x, ground_x):
        router.strap_m3("VSS", x, high_exit - STRAP_END, row_rings[-1][1] + RING_METAL / 2, width=0.5)
        for low, high in row_rings:
            router.via_stack("VSS", x, (low + high) / 2, "Metal1", "Metal3")

    # reference drain up to the replica switch, and the replica switch to the pair
    switch_source = row_exit(REFERENCE, "down")
    router.strap_m3(REFERENCE, 0.0, high_exit, switch_source["end"])
    switch_drain, pair_source = row_exit("REFS", "up"), row_exit("REFS", "down")
    router.strap_m3("REFS", switch_drain["x"], switch_drain["end"], pair_source["end"])

    # the gate net: both gate columns up to the top edge, joined to the pair's drain below the rows
    gate_columns = sorted(exit_["x"] for exit_ in exits[GATE])
    for x in gate_columns:
        router.strap_m3(GATE, x, high_exit, cell_top - STRAP_END)
        router.via(GATE, "Via2", x, gate_y, horizontal_below=True)
    router.strap_m2(GATE, gate_y, gate_columns[0], gate_columns[-1])
    pair_drain = row_exit(GATE, "down")
    router.strap_m3(GATE, pair_drain["x"], gate_y, pair_drain["end"])
    router.via(GATE, "Via2", pair_drain["x"], gate_y, horizontal_below=True)
    pins[GATE] = (gate_columns[0], cell_top - 0.2)

    # the replica gates leave at the top edge
    for net in ("VDD", "VCM"):
        exit_ = row_exit(net, "up")
        router.strap_m3(net, exit_["x"], exit_["end"], cell_top - STRAP_END)
        pins[net] = (exit_["x"], cell_top - 0.2)

    missing = set(record["ports"]) - set(pins)
    if missing:
        raise RoutingError(f"{name}: no pin for {sorted(missing)}")
    for net, (x, y) in pins.items():
        draw.label(top, "Metal3", net, x, y)
    width = max(abs(x) for x in gate_columns) + EDGE
    record["boundary"] = [round(value, 3) for value in (-width, cell_bottom, width, cell_top)]
    record["ground_columns"] = [round(x, 3) for x in ground]
    return top, record
