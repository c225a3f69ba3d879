"""Polarity-selector cells: tail switches S and SB, pair A straight and pair B crossed.

The primitives are stacked on the cell axis from the bottom: the switch array, the midpoint
resistors and the dump pair (the -1 cell only), pair A and pair B, each in its own guard ring.
Every net runs between them on one Metal3 column, and the columns of INP and INN, and of OUTP
and OUTN, mirror each other about the axis.  Ports sit at the top edge (inputs and outputs) and
at the bottom edge (tail, selects and ground), where the tail array and the code drivers will
abut.  A grounded Metal3 column runs between each input column and the output column on its
side, so that no input couples straight into an output.
"""

import klayout.db as db

from serac import draw, params
from serac.cells import place_in_ring
from serac.primitives.abba_pair import draw_abba_pair
from serac.primitives.guard_ring import METAL_WIDTH as RING_METAL
from serac.primitives.rppd_pair import draw_rppd_pair
from serac.primitives.unit_array import draw_unit_array
from serac.router import STRAP_END, Router, RoutingError
from serac.tech import TRACK_PITCH

# Metal3 columns, as multiples of the track pitch from the axis.  VM leaves the midpoint on
# columns -1 and 1, above the switch array, because CD passes it on the axis.
COLUMN = {"TAIL": 0, "S": -1, "SB": 1, "DXB": -2, "CA": -2, "CB": 2, "CD": 0, "VM": 1,
          "OUTP": -3, "OUTN": 3, "SHIELD": 4, "INP": -5, "INN": 5}
RING_GAP = 0.60      # between the pSD of neighbouring rings
EDGE = 0.60          # from the outermost ring to the cell edge, where the ports are
TOP_PORTS = ["INP", "INN", "OUTP", "OUTN"]


def _ports(cell_params):
    if cell_params["cell"].get("dump"):
        return ["TAIL", "DX", "DXB", "INP", "INN", "OUTP", "OUTN", "VSS"]
    return ["TAIL", "S", "SB", "INP", "INN", "OUTP", "OUTN", "VSS"]


def _switch_groups(cell_params):
    units = cell_params["cell"]["weight"]
    if cell_params["cell"].get("dump"):
        return [
            {"name": "A", "units": units, "gate": "VSS", "drain": "CA", "gate_column": -1, "drain_column": COLUMN["CA"]},
            {"name": "B", "units": units, "gate": "DX", "drain": "CB", "gate_column": 1, "drain_column": COLUMN["CB"]},
            {"name": "D", "units": units, "gate": "DXB", "drain": "CD", "gate_column": COLUMN["DXB"], "drain_column": COLUMN["CD"]},
        ]
    return [
        {"name": "A", "units": units, "gate": "S", "drain": "CA", "gate_column": COLUMN["S"], "drain_column": COLUMN["CA"]},
        {"name": "B", "units": units, "gate": "SB", "drain": "CB", "gate_column": COLUMN["SB"], "drain_column": COLUMN["CB"]},
    ]


def _pair_devices(straight):
    """Device A has its gate on INP; pair A sends its drain to OUTP, the crossed pair B to OUTN."""
    a = {"gate": "INP", "drain": "OUTP" if straight else "OUTN", "gate_column": COLUMN["INP"]}
    b = {"gate": "INN", "drain": "OUTN" if straight else "OUTP", "gate_column": COLUMN["INN"]}
    a["drain_column"] = COLUMN[a["drain"]]
    b["drain_column"] = COLUMN[b["drain"]]
    return a, b


def _primitives(layout, name, p, half_width):
    unit = p["unit"]
    halves = 2 * p["cell"]["weight"]
    dump = p["cell"].get("dump", False)
    made = []
    made.append(("switches", draw_unit_array(
        layout, f"{name}__switches", unit["switch_half_w"], unit["switch_l"], _switch_groups(p),
        "TAIL", COLUMN["TAIL"], half_width)))
    if dump:
        # the midpoint sits below every output, so that no output column passes resistors
        # whose bodies carry the input; the dump pair is flipped to take VM from below
        mid = p["midpoint"]
        made.append(("midpoint", draw_rppd_pair(
            layout, f"{name}__midpoint", mid["w"], mid["l"], "INP", "INN", "VM",
            COLUMN["INP"], COLUMN["INN"], half_width, middle_column=COLUMN["VM"], flip=True)))
        made.append(("pair_dump", draw_abba_pair(
            layout, f"{name}__pair_dump", unit["pair_half_w"], unit["pair_l"], halves,
            {"gate": "VM", "drain": "OUTP", "gate_column": -COLUMN["VM"], "drain_column": COLUMN["OUTP"]},
            {"gate": "VM", "drain": "OUTN", "gate_column": COLUMN["VM"], "drain_column": COLUMN["OUTN"]},
            "CD", COLUMN["CD"], half_width, flip=True)))
    a, b = _pair_devices(straight=True)
    made.append(("pair_a", draw_abba_pair(
        layout, f"{name}__pair_a", unit["pair_half_w"], unit["pair_l"], halves, a, b, "CA", COLUMN["CA"], half_width)))
    # pair B is flipped, so that its gate tracks face those of pair A and no input track of
    # one pair runs along an output track of the other
    a, b = _pair_devices(straight=False)
    made.append(("pair_b", draw_abba_pair(
        layout, f"{name}__pair_b", unit["pair_half_w"], unit["pair_l"], halves, a, b, "CB", COLUMN["CB"], half_width,
        flip=True)))
    return made


def build(layout, name, root=params.ROOT):
    """Draw selector NAME into LAYOUT and return (top cell, record dict)."""
    p = params.cell_params("selector", name, root)

    # a trial pass finds the widest primitive; every ring then gets that width, with its
    # Metal1 centre on a grid column so that the ground columns land on the rings
    trial = db.Layout()
    trial.dbu = layout.dbu
    trial.technology_name = layout.technology_name
    widest = max(record.boundary[2] for _, (_, record) in _primitives(trial, name, p, None))
    ring_column = int(-(-(widest + 0.15) // TRACK_PITCH))
    half_width = ring_column * TRACK_PITCH - 0.15

    top = layout.create_cell(name)
    router = Router(top)
    record = {"cell": name, "axis": 0.0, "instances": [], "matched": [["INP", "INN"], ["OUTP", "OUTN"]],
              "crossovers": [], "ports": _ports(p)}
    exits = []
    rings = []
    ring_nets = []
    cursor = 0.0
    for role, (cell, row) in _primitives(layout, name, p, half_width):
        shift, ring_top = place_in_ring(layout, top, record, role, cell, row, cursor)
        for exit_ in row.exits:
            exits.append({**exit_, "start": exit_["start"] + shift, "end": exit_["end"] + shift})
            router.claim("Metal3", exit_["net"], exit_["x"] - 0.1, min(exits[-1]["start"], exits[-1]["end"]),
                         exit_["x"] + 0.1, max(exits[-1]["start"], exits[-1]["end"]))
        rings.append((row.boundary[1] + shift, row.boundary[3] + shift))
        ring_nets.append({exit_["net"] for exit_ in row.exits})
        cursor = ring_top + RING_GAP
    cell_top = cursor - RING_GAP + EDGE
    cell_bottom = -EDGE

    # trunks: one Metal3 column a net, from its lowest to its highest exit, out to its port edge
    columns = {}
    for exit_ in exits:
        key = (exit_["net"], exit_["x"])
        low, high = columns.get(key, (float("inf"), float("-inf")))
        columns[key] = (min(low, exit_["start"], exit_["end"]), max(high, exit_["start"], exit_["end"]))
    ports = set(record["ports"])
    for (net, x), (low, high) in list(columns.items()):
        if net in ports and net != "VSS":
            columns[(net, x)] = (low, cell_top) if net in TOP_PORTS else (cell_bottom, high)
    pins = {net: (x, high - 0.2 if net in TOP_PORTS else low + 0.2)
            for (net, x), (low, high) in columns.items() if net in ports and net != "VSS"}

    # a matched pair is routed once, over the span of both nets, and reflected for the second
    for first, second in record["matched"]:
        left = [(x, span) for (net, x), span in columns.items() if net == first]
        right = [(x, span) for (net, x), span in columns.items() if net == second]
        if len(left) != 1 or len(right) != 1 or abs(left[0][0] + right[0][0]) > 1e-6:
            raise RoutingError(f"{name}: {first} and {second} do not sit on mirrored columns")
        (x, (low, high)), (_, (other_low, other_high)) = left[0], right[0]
        low, high = min(low, other_low), max(high, other_high)
        router.pair((first, second), [("m3", x, low + STRAP_END, high - STRAP_END)])
        del columns[(first, x)], columns[(second, -x)]
    for (net, x), (low, high) in sorted(columns.items()):
        if high - low > 1e-6:
            router.strap_m3(net, x, low + STRAP_END, high - STRAP_END)

    # ground: a column on each ring's side, with a via stack on every ring
    ring_x = ring_column * TRACK_PITCH
    for side in (-1, 1):
        x = side * ring_x
        router.strap_m3("VSS", x, cell_bottom + STRAP_END, rings[-1][1] - STRAP_END)
        for low, high in rings:
            router.via_stack("VSS", x, (low + high) / 2, "Metal1", "Metal3")
    pins["VSS"] = (-ring_x, cell_bottom + 0.2)

    # shields: from the first ring that an input or output reaches up to the top edge, tied
    # on both sides of every ring they cross.  Both pads of the lower via run along the ring,
    # because a pad across it would come too close to the primitive's own Metal1 and Metal2.
    first = min(index for index, nets in enumerate(ring_nets) if nets & set(TOP_PORTS))
    for side in (-1, 1):
        x = side * COLUMN["SHIELD"] * TRACK_PITCH
        router.strap_m3("VSS", x, rings[first][0] - RING_METAL / 2, cell_top - STRAP_END)
        for low, high in rings[first:]:
            for y in (low - RING_METAL / 2, high + RING_METAL / 2):
                router.via("VSS", "Via1", x, y, horizontal_below=True, horizontal_above=True)
                router.via("VSS", "Via2", x, y, horizontal_below=True)

    # the -1 cell's always-off switch: its gate column joins ground below the switch array
    for exit_ in exits:
        if exit_["net"] == "VSS":
            y = cell_bottom + 0.3
            router.strap_m3("VSS", exit_["x"], y, exit_["end"] - STRAP_END)
            router.via("VSS", "Via2", exit_["x"], y, horizontal_below=True)
            router.via("VSS", "Via2", -ring_x, y, horizontal_below=True)
            router.strap_m2("VSS", y, exit_["x"], -ring_x)

    missing = ports - set(pins)
    if missing:
        raise RoutingError(f"{name}: no pin for {sorted(missing)}")
    for net, (x, y) in pins.items():
        draw.label(top, "Metal3", net, x, y)
    record["boundary"] = [round(value, 3) for value in (-ring_x - 0.6, cell_bottom, ring_x + 0.6, cell_top)]
    return top, record
