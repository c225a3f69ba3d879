"""Code drivers: the S and SB inverters and the splitter of every code bit, along the block's bottom edge.

The NMOS of each axis sit in a row in their own ptap ring, and the PMOS above them in a row in
an ntap ring, every inverter's two devices on one slot.  The I bits lie left of the cell axis
and the Q bits are their mirror image on the right, with the rings of the two axes sharing a
side on the axis.  Every net runs on a Metal3 column of the track grid: the bits come in at the
bottom edge, S and SB leave at the top edge, and short Metal2 jumpers join the two D columns of
a bit below the rings and the splitter's output to the S inverter between them.
"""

import math

import klayout.db as db

from serac import draw, params
from serac.primitives.guard_ring import METAL_WIDTH as RING_METAL, draw_ntap_ring, draw_ring
from serac.primitives.inverter_row import Device, draw_inverter_row, geometry
from serac.router import STRAP_END, Router, RoutingError
from serac.tech import RULES, TRACK_PITCH, dbu

FAMILY = "code_drivers"
CELL = "code_drivers"
AXES = ("I", "Q")

# inverters of one bit: (role, kind, size key in [unit], gate net, drain net)
ROLES = (
    ("SB", "pmos", "out_p", "input", "sb"),
    ("SB", "nmos", "out_n", "input", "sb"),
    ("DN", "pmos", "split_p", "input", "inner"),
    ("DN", "nmos", "split_n", "input", "inner"),
    ("S", "pmos", "out_p", "inner", "s"),
    ("S", "nmos", "out_n", "inner", "s"),
)


def parameters(root=params.ROOT):
    return params.cell_params(FAMILY, CELL, root)


def nets(bit, axis):
    """Input, splitter output, S and SB of one bit of one axis."""
    index = bit["index"]
    return {"input": f"D{axis}{index}", "inner": f"DN{axis}{index}",
            "s": bit["s"].format(axis=axis), "sb": bit["sb"].format(axis=axis)}


def fingers(units, per_finger):
    return math.ceil(units / per_finger)


def devices(p, bit, axis):
    """Every device of one bit as dicts: role, kind, gate, drain, source, w (total, um), ng, l."""
    names = nets(bit, axis)
    found = []
    for role, kind, size_key, gate, drain in ROLES:
        size = p["unit"][size_key]
        units = bit["units"]
        count = fingers(units, size["per_finger"])
        width = round(size["w"] * units, 6)
        finger = width / count
        if abs(finger * 200 - round(finger * 200)) > 1e-6:
            raise ValueError(f"bit {bit['index']}: a {kind} finger of {finger:g} um is off the 5 nm grid")
        found.append({"role": role, "kind": kind, "gate": names[gate], "drain": names[drain],
                      "source": "VDD" if kind == "pmos" else "VSS", "w": width, "ng": count, "l": p["unit"]["l"]})
    return found


def ports(p):
    inputs = [f"D{axis}{bit['index']}" for axis in AXES for bit in p["bit"]]
    outputs = [name for axis in AXES for bit in p["bit"] for name in (nets(bit, axis)["s"], nets(bit, axis)["sb"])]
    return inputs + outputs + ["VDD", "VSS"]


def load_units(p, selector):
    """Load of each bit in units, from the switch widths and weights of the selector cells."""
    unit = selector["unit"]
    weights = {cell["name"]: cell["weight"] for cell in selector["cell"]}
    unit_gate = 2 * unit["switch_half_w"]
    return {bit["index"]: 2 * weights[bit["load"]] * unit["switch_half_w"] * bit["cells"] / unit_gate
            for bit in p["bit"]}


# layout
FIRST_TRACK = 2       # the innermost slot starts here, clear of the supply columns on the axis
SLOT_GAP = 0.40       # Activ to Activ between the slots, at least
RING_GAP = 1.00       # from the ptap ring's pSD to the ntap ring's NWell, where the splitter jumpers run
EDGE = 0.60           # from the outermost ring or jumper to the cell edge
JUMPER_GAP = 0.60     # from the D jumpers to the ptap ring
SUPPLY_WIDTH = 0.50
RING_CONTACT_INSET = 0.22   # a ring's contact rows run this far past its inner Metal1 edges
# slots of a bit, outward from the axis: the SB inverter, the splitter and the S inverter
SLOTS = ("SB", "DN", "S")


def _slots(layout, p):
    """Slots of the I axis, outward from the axis: (bit, role, first track, tracks, gate track, drain track)."""
    slots = []
    track = FIRST_TRACK
    for bit in p["bit"]:
        found = devices(p, bit, "I")
        for role in SLOTS:
            widths = []
            for device in (d for d in found if d["role"] == role):
                _, active, _, _ = geometry(layout, device["kind"], device["w"], device["l"], device["ng"])
                widths.append(active.width() * layout.dbu)
            count = max(3, math.ceil((max(widths) + SLOT_GAP) / TRACK_PITCH))
            inner = track + (count - 1) // 2
            # the splitter's drain column faces the S inverter, and the S inverter's gate column faces it
            gate, drain = (inner + 1, inner) if role == "SB" else (inner, inner + 1)
            slots.append((bit, role, track, count, gate, drain))
            track += count
    return slots


def _row_devices(p, slots, kind, side):
    """The Devices of KIND on the axis side SIDE (-1 for I, 1 for Q)."""
    axis = "I" if side < 0 else "Q"
    placed = []
    for bit, role, first, count, gate, drain in slots:
        device = next(d for d in devices(p, bit, axis) if d["role"] == role and d["kind"] == kind)
        centre = side * (first + (count - 1) / 2) * TRACK_PITCH
        placed.append(Device(w=device["w"], ng=device["ng"], l=device["l"],
                             gate=device["gate"], drain=device["drain"], centre=centre,
                             gate_column=side * gate * TRACK_PITCH, drain_column=side * drain * TRACK_PITCH))
    return placed


def _place(top, record, role, cell, row, ring, ring_outer, shift):
    """Insert a row and its ring shifted up by SHIFT, and list both in RECORD."""
    for placed in (cell, ring):
        top.insert(db.CellInstArray(placed.cell_index(), db.Trans(0, dbu(shift))))
    record["instances"].append({"name": cell.name, "kind": row.kind, "role": role, "ring": ring.name})
    record["instances"].append({"name": ring.name, "kind": "ring", "role": f"{role}_ring"})
    return (ring_outer[0], ring_outer[1] + shift, ring_outer[2], ring_outer[3] + shift)


def build(layout, name, root=params.ROOT):
    """Draw the code drivers NAME into LAYOUT and return (top cell, record dict)."""
    p = params.cell_params(FAMILY, name, root)
    slots = _slots(layout, p)
    top = layout.create_cell(name)
    router = Router(top)
    matched = []
    for bit in p["bit"]:
        i_nets, q_nets = nets(bit, "I"), nets(bit, "Q")
        matched += [[i_nets[key], q_nets[key]] for key in ("input", "s", "sb")]
    record = {"cell": name, "axis": 0.0, "instances": [], "matched": matched, "crossovers": [],
              "ports": ports(p)}

    # rows of both axes, each ring's inner edge half a ring width off the axis, so that the rings
    # of I and Q share their side there
    rows = {}
    for kind in ("nmos", "pmos"):
        for side in (-1, 1):
            axis = "i" if side < 0 else "q"
            cell, row = draw_inverter_row(
                layout, f"{name}__{kind}_{axis}", kind, "VSS" if kind == "nmos" else "VDD",
                _row_devices(p, slots, kind, side), source_margin=0.40 if kind == "nmos" else 0.45,
                flip=kind == "pmos", mirror=side > 0)
            x0, y0, x1, y1 = row.boundary
            if side < 0:
                x0, x1 = -_shared_width(-x0, RING_METAL / 2), -RING_METAL / 2
            else:
                x0, x1 = RING_METAL / 2, _shared_width(x1, RING_METAL / 2)
            row.boundary = (x0, y0, x1, y1)
            rows[(kind, side)] = (cell, row)
    # the Q rows must be the mirror images of the I rows
    for kind in ("nmos", "pmos"):
        left, right = rows[(kind, -1)][1].boundary, rows[(kind, 1)][1].boundary
        if abs(left[0] + right[2]) > 1e-6 or left[1] != right[1] or left[3] != right[3]:
            raise RoutingError(f"{name}: the {kind} rows of I and Q are no mirror images")

    # ptap rings at the bottom, ntap rings above them
    exits = []
    rings = {}
    outer_boxes = {}
    bottom_of_rings = 0.0
    for kind in ("nmos", "pmos"):
        for side in (-1, 1):
            cell, row = rows[(kind, side)]
            if kind == "nmos":
                ring, outer = draw_ring(layout, f"{cell.name}_ring", row.boundary)
                shift = bottom_of_rings - outer[1]
            else:
                ring, outer = draw_ntap_ring(layout, f"{cell.name}_ring", row.boundary)
                shift = outer_boxes[("nmos", side)][3] + RING_GAP - outer[1]
            outer_boxes[(kind, side)] = _place(top, record, f"{kind}_{'i' if side < 0 else 'q'}", cell, row, ring,
                                               outer, shift)
            rings[(kind, side)] = (row.boundary[1] + shift, row.boundary[3] + shift)
            for exit_ in row.exits:
                exits.append({**exit_, "y": exit_["y"] + shift})

    _, nmos_low, _, nmos_high = outer_boxes[("nmos", -1)]
    _, pmos_low, _, pmos_high = outer_boxes[("pmos", -1)]
    channel = (nmos_high + pmos_low) / 2
    jumper = nmos_low - JUMPER_GAP
    cell_bottom = jumper - STRAP_END - EDGE
    cell_top = pmos_high + EDGE

    # columns: each slot's gate and drain column between its two exits, or on to a jumper or a port
    pins = {}
    for side in (-1, 1):
        axis = "I" if side < 0 else "Q"
        for bit in p["bit"]:
            names = nets(bit, axis)
            bit_slots = {role: (gate, drain) for b, role, _, _, gate, drain in slots if b is bit}
            column = {}
            for role, (gate, drain) in bit_slots.items():
                for which, track in (("gate", gate), ("drain", drain)):
                    x = side * track * TRACK_PITCH
                    found = [e["y"] for e in exits if abs(e["x"] - x) < 1e-6]
                    if len(found) != 2:
                        raise RoutingError(f"{name}: column at {x:.3f} has {len(found)} exits, expected 2")
                    column[(role, which)] = (x, min(found), max(found))

            # D: both gate columns down to the jumper, the SB inverter's on to the bottom edge
            x_pin, low, high = column[("SB", "gate")]
            router.strap_m3(names["input"], x_pin, cell_bottom + STRAP_END, high)
            x_split, low, high = column[("DN", "gate")]
            router.strap_m3(names["input"], x_split, jumper, high)
            router.strap_m2(names["input"], jumper, x_pin, x_split)
            for x in (x_pin, x_split):
                _cut(router, names["input"], x, jumper)
            pins[names["input"]] = (x_pin, cell_bottom + 0.2)

            # DN: the splitter's drains and the S inverter's gates, joined in the channel
            x_drain, low, high = column[("DN", "drain")]
            router.strap_m3(names["inner"], x_drain, low, high)
            x_gate, low, high = column[("S", "gate")]
            router.strap_m3(names["inner"], x_gate, low, high)
            router.strap_m2(names["inner"], channel, x_drain, x_gate)
            for x in (x_drain, x_gate):
                _cut(router, names["inner"], x, channel)

            # S and SB up to the top edge
            for role, key in (("SB", "sb"), ("S", "s")):
                x, low, high = column[(role, "drain")]
                router.strap_m3(names[key], x, low, cell_top - STRAP_END)
                pins[names[key]] = (x, cell_top - 0.2)

    # supplies: one column on the axis, on the shared sides of the rings
    nmos_inner = rings[("nmos", -1)]
    pmos_inner = rings[("pmos", -1)]
    ground_y = (nmos_inner[0] + nmos_inner[1]) / 2
    supply_y = (pmos_inner[0] + pmos_inner[1]) / 2
    router.strap_m3("VSS", 0.0, cell_bottom + STRAP_END, ground_y, width=SUPPLY_WIDTH)
    router.via_stack("VSS", 0.0, ground_y, "Metal1", "Metal3")
    router.strap_m3("VDD", 0.0, supply_y, cell_top - STRAP_END, width=SUPPLY_WIDTH)
    router.via_stack("VDD", 0.0, supply_y, "Metal1", "Metal3")
    pins["VSS"] = (0.0, cell_bottom + 0.2)
    pins["VDD"] = (0.0, cell_top - 0.2)

    missing = set(record["ports"]) - set(pins)
    if missing:
        raise RoutingError(f"{name}: no pin for {sorted(missing)}")
    for net, (x, y) in pins.items():
        draw.label(top, "Metal3", net, x, y)
    width = max(abs(value) for key, box in outer_boxes.items() for value in (box[0], box[2])) + EDGE
    record["boundary"] = [round(value, 3) for value in (-width, cell_bottom, width, cell_top)]
    return top, record


def _shared_width(outer, inner):
    """OUTER moved out until the contacts of two rings that share their side at INNER keep apart.

    A ring spreads the contacts of a long side evenly between 0.22 um beyond its inner Metal1
    edges, so the last contact of one ring and the first of its mirror image face each other
    across the axis.  Their space is the side's slack less twice the side's reach past the axis,
    and the slack follows the side's length, which moves here in 10 nm steps.
    """
    size, space = round(1000 * RULES["Cnt.a"]), round(1000 * RULES["Cnt.b"])
    inset = round(1000 * RING_CONTACT_INSET)
    reach = inset - round(1000 * inner)
    length = round(1000 * (outer - inner)) + 2 * inset
    while (length + space) % (size + space) < space + 2 * reach:
        length += 10
    return inner + (length - 2 * inset) / 1000


def _cut(router, net, x, y):
    """A Via2 cut where a Metal2 jumper meets a Metal3 column, both running past it by the end rule."""
    size = RULES["Vn.a"]
    router.add("Via2", net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
