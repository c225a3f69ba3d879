"""The comparator cml2cmos: two mirror-image sides, P left of the axis and N right of it.

Each side is a column of rows, from the bottom: the gate bias resistors, the NMOS row, the PMOS
row, the error amplifier's pair beside the Miller zero resistors, and the duty loop's sensed-node
and divider resistors. The MIM capacitors stand over the rows, each plate's pad dropped onto its
net's column. Every primitive but the PMOS row is drawn once and placed on both sides, mirrored
for side N, and every wire is drawn with its reflection, so the matched nets of the two sides are
mirror images by construction. Nets run on Metal3 columns of the track grid and on Metal2
jumpers in the channels between rows. INP and INN enter at the bottom edge, LO and LOB leave at
the top edge, and VSS, VDD and IREF run on a spine on the axis.
"""

import klayout.db as db

from serac import draw, params
from serac.primitives.guard_ring import METAL_WIDTH as RING_METAL, draw_ntap_ring, draw_ring
from serac.primitives.inverter_row import Device, draw_inverter_row
from serac.primitives.mim_cap import draw_mim
from serac.primitives.resistor_row import draw_resistor_row
from serac.primitives.row import Exit, Group, draw_row
from serac.placement import common_centroid_row, divider_pattern
from serac.router import STRAP_END, Router, RoutingError
from serac.tech import RULES, TRACK_PITCH, dbu

FAMILY = "cml2cmos"
PORTS = ["INP", "INN", "LO", "LOB", "IREF", "VDD", "VSS"]
P = TRACK_PITCH

# spine on the axis, in tracks
SPINE_IREF = 1.5
VDD_TRACK = 3         # the PMOS rings' inner Metal1 is centred here, under the VDD column
SUPPLY_WIDTH = 0.50
RING_INNER = VDD_TRACK * P + RING_METAL / 2   # where a PMOS ring's Metal1 ends towards its row
CHANNEL_MARGIN = 0.40  # from a channel's edge to its first jumper track
EDGE = 0.60


def u(track):
    """Distance from the axis of a track."""
    return track * P


def side_net(role, side):
    """Net name of ROLE on SIDE ('P' or 'N'); ports and shared nets keep their names."""
    shared = {"VSS", "VDD", "IREF", "VBN"}
    if role in shared:
        return role
    if role == "IN":
        return "INP" if side == "P" else "INN"
    if role == "OUT":
        return "LO" if side == "P" else "LOB"
    return f"{role}{side}"


def stage_centre(k, count):
    """Track of stage K's devices; the first stage, the widest, stands one track further out."""
    return 23.5 + 4 * (count - k) + (1.0 if k == 1 else 0.0)


def stage_tracks(k, count):
    """Metal3 columns of stage K: its NMOS gate, its PMOS gate and its drain."""
    centre = stage_centre(k, count)
    return centre + 1.5, centre + 2.5, centre - 0.5


# devices of the MOS rows: role, kind, size, gate role, drain role, centre, gate and drain tracks
def mos_slots(p):
    """The devices of one side's NMOS and PMOS rows, in tracks from the axis."""
    s, b, a = p["stage"], p["bias"], p["amplifier"]
    inverter = p["inverter"]["sizes"][-1]
    count = s["count"]
    if len(p["inverter"]["sizes"]) != 1 or count != 4 or s["loop_stage"] != count:
        raise RoutingError("the layout draws four stages, the loop on the last, and one inverter")
    nmos = [
        ("BN", b["nmos_w"] / 2, b["nmos_l"], 1, "VBN", "VBN", 6.0, 5, 5),
        ("AT", a["tail_w"], a["tail_l"], 1, "VBN", "AT", 10.5, 5, 9),
        ("AS", a["sink_w"], a["sink_l"], 1, "VBN", "CTL", 15.0, 5, 14),
        ("I1", inverter[0], p["inverter"]["l"], 1, f"O{count}", "OUT", 20.5, 20, 21),
    ]
    pmos = [
        # side P holds the diode and side N the leg, whose drain is VBN
        ("BD", b["diode_w"], b["diode_l"], 1, "IREF", "BDD", 5.0, 4, 4),
        ("AL1", a["load_w"], a["load_l"], 1, "AD", "AD", 8.0, 7, 7),
        ("AL2", a["load_w"], a["load_l"], 1, "AD", "AE", 11.5, 7, 13),
        ("AO", a["output_w"], a["output_l"], a["output_ng"], "AE", "CTL", 16.0, 13, 16),
        ("I1", inverter[1], p["inverter"]["l"], 1, f"O{count}", "OUT", 20.5, 20, 21),
    ]
    # each stage's gates face the previous stage's drain column, and an empty track parts the
    # groups, so that no stage's input column runs beside its own output column
    for k in range(count, 0, -1):
        centre = stage_centre(k, count)
        gate_n, gate_p, drain = stage_tracks(k, count)
        first = k == 1
        ng = s["first_ng"] if first else 1
        nmos.append((f"M{k}", s["first_n_w"] if first else s["n_w"], s["l"], ng, f"GN{k}", f"O{k}", centre, gate_n, drain))
        pmos.append((f"M{k}", s["first_p_w"] if first else s["p_w"], s["l"], ng, f"GP{k}", f"O{k}", centre, gate_p, drain))
    return nmos, pmos


class Sides:
    """Draws every wire of side P at x = -u and its mirror image for side N at x = u."""

    def __init__(self, top):
        self.top = top
        self.router = Router(top)

    def nets(self, role):
        return side_net(role, "P"), side_net(role, "N")

    def column(self, role, track, y0, y1, width=None):
        x = -u(track)
        self.router.pair(self.nets(role), [("m3", x, min(y0, y1), max(y0, y1), *([width] if width else []))])

    def jumper(self, role, y, track0, track1, width=None):
        self.router.pair(self.nets(role), [("m2", y, -u(track0), -u(track1), *([width] if width else []))])

    def via2(self, role, track, y):
        for net, x in zip(self.nets(role), (-u(track), u(track))):
            self.router.via(net, "Via2", x, y, horizontal_below=True)

    def stack(self, role, track, y, low="Metal1", high="Metal3"):
        self.router.pair(self.nets(role), [("stack", -u(track), y, low, high)])


def role_of(net):
    """The role of a side P net name, as side_net gives it."""
    if net == "INP":
        return "IN"
    if net == "LO":
        return "OUT"
    if net in ("VSS", "VDD", "IREF", "VBN"):
        return net
    if net.endswith("P"):
        return net[:-1]
    raise RoutingError(f"{net} is no net of side P")


def _place(top, record, cell, role, kind, x, y, both=True, ring=None):
    """Place CELL at (x, y) for side P and mirrored at (-x, y) for side N; list it in RECORD."""
    placements = [db.Trans(0, False, dbu(x), dbu(y))]
    if both:
        placements.append(db.Trans(db.Trans.M90, dbu(-x), dbu(y)))
    for placed in [cell] + ([ring] if ring is not None else []):
        for trans in placements:
            top.insert(db.CellInstArray(placed.cell_index(), trans))
    entry = {"name": cell.name, "kind": kind, "role": role}
    if ring is not None:
        entry["ring"] = ring.name
    if both:
        entry["placements"] = 2
    record["instances"].append(entry)
    if ring is not None:
        record["instances"].append({"name": ring.name, "kind": "ring", "role": f"{role}_ring",
                                    **({"placements": 2} if both else {})})


def _devices(slots, side):
    """inverter_row Devices of one side's row; side P lies at negative x."""
    sign = -1.0 if side == "P" else 1.0
    found = []
    for role, w, l, ng, gate, drain, centre, gate_track, drain_track in slots:
        if drain == "BDD":
            drain, drain_track = ("IREF", drain_track) if side == "P" else ("VBN", 5)
        found.append(Device(w=w, ng=ng, l=l, gate=side_net(gate, side), drain=side_net(drain, side),
                            centre=sign * u(centre), gate_column=sign * u(gate_track),
                            drain_column=sign * u(drain_track)))
    return found


# placement in tracks from the axis
BIAS_CENTRE = 26.5
PAIR_CENTRE = 13
ZERO_CENTRE = 30
SENSE_CENTRE = 14
# Metal3 columns, in tracks, of the nets that leave the primitives; the stages' columns are
# those of stage_tracks
BIAS_EXITS = {"IREF": 18, "CTL": 14}
PAIR_EXITS = {"AD": 7, "AT": 9, "AE": 13, "SEN": 10, "REF": 12}
# the Miller zero's exits use the empty tracks between the stages' column groups
ZERO_EXITS = {"AE": 28, "AZ": 32}
SENSE_EXITS = {"SEN": 10, "REF": 12, "OUT": 19, "VDD": 6}
INPUT_TRACK = 41
FIRST_CAP_CENTRE = 44
# capacitors, in um from the bottom of the bias ring or the pair's middle
CHAIN_START = 4.0
CHAIN_PITCH = 9.30    # room for a top plate's tab and island between two coupling capacitors
FILTER_CENTRE = 9.5   # track of both filter capacitors
FILTER_PITCH = 10.40
MILLER_CENTRE = 21    # the Miller capacitor spans the whole side, clear of the axis
LOCAL_VSS = 5         # the filters' bottom plates, tied to the rings of the pair and the divider
BIAS_HALF_WIDTH = 6.60  # wider than the units, so that every exit column lies inside
CHANNEL = 2.40          # height of a channel between rings, room for three jumper tracks


def _frame(centre, track):
    """x in a primitive's own frame, for a primitive centred on track CENTRE of side P."""
    return u(centre) - u(track)


def _stack_rows(layout, name, p):
    """Every row of side P, drawn: (role, kind, centre track, (cell, record)), bottom up."""
    s, a, u_ = p["stage"], p["amplifier"], p["sense"]
    rows = []

    count = s["count"]
    bias_units = []
    columns = dict(BIAS_EXITS)
    for k in range(1, count + 1):
        bias_units += [(f"GN{k}", "CTL" if k == count else f"O{k}"), (f"GP{k}", "IREF")]
        gate_n, gate_p, drain = stage_tracks(k, count)
        columns.update({f"GN{k}": gate_n, f"GP{k}": gate_p})
        if k < count:
            columns[f"O{k}"] = drain
    units = [tuple(side_net(net, "P") for net in unit) for unit in bias_units]
    exits = {side_net(net, "P"): _frame(BIAS_CENTRE, track) for net, track in columns.items()}
    rows.append(("bias", "resistor_row", BIAS_CENTRE,
                 draw_resistor_row(layout, f"{name}__bias", s["bias_w"], s["bias_l"], units, exits,
                                   half_width=BIAS_HALF_WIDTH)))

    nmos, pmos = mos_slots(p)
    cell, row = draw_inverter_row(layout, f"{name}__nmos", "nmos", "VSS", _devices(nmos, "P"), source_margin=0.40)
    rows.append(("nmos", "array", 0, (cell, row)))
    for side in ("P", "N"):
        cell, row = draw_inverter_row(layout, f"{name}__pmos_{side.lower()}", "pmos", "VDD", _devices(pmos, side),
                                      source_margin=0.45, flip=True, mirror=side == "N")
        x0, y0, x1, y1 = row.boundary
        row.boundary = (x0, y0, -RING_INNER, y1) if side == "P" else (RING_INNER, y0, x1, y1)
        rows.append((f"pmos_{side.lower()}", "pmos", 0, (cell, row)))

    groups = {"A": Group(gate="SENP", drain="ADP", gate_exit=Exit("SENP", PAIR_CENTRE - PAIR_EXITS["SEN"], "up"),
                         drain_exit=Exit("ADP", PAIR_CENTRE - PAIR_EXITS["AD"], "down")),
              "B": Group(gate="REFP", drain="AEP", gate_exit=Exit("REFP", PAIR_CENTRE - PAIR_EXITS["REF"], "up"),
                         drain_exit=Exit("AEP", PAIR_CENTRE - PAIR_EXITS["AE"], "down"))}
    pattern = common_centroid_row({"A": 2, "B": 2})
    rows.append(("pair", "pair", PAIR_CENTRE,
                 draw_row(layout, f"{name}__pair", "pair", a["pair_w"] / 2, a["pair_l"], groups, pattern, "ATP",
                          Exit("ATP", PAIR_CENTRE - PAIR_EXITS["AT"], "down"))))

    units = [("AEP", "AZP")] * a["zero_units"]
    exits = {side_net(net, "P"): _frame(ZERO_CENTRE, track) for net, track in ZERO_EXITS.items()}
    rows.append(("zero", "resistor_row", ZERO_CENTRE,
                 draw_resistor_row(layout, f"{name}__zero", s["bias_w"], s["bias_l"], units, exits)))

    roles = {"RS1": ("SEN", "OUT"), "RS2": ("SEN", "VDD"), "RD1": ("REF", "VDD"), "RD2": ("REF", "DA"),
             "RD3": ("DB", "DA"), "RD4": ("DB", "VSS")}
    units = [tuple(side_net(net, "P") for net in roles[role]) for role in divider_pattern()]
    exits = {side_net(net, "P"): _frame(SENSE_CENTRE, track) for net, track in SENSE_EXITS.items()}
    rows.append(("sense", "resistor_row", SENSE_CENTRE,
                 draw_resistor_row(layout, f"{name}__sense", u_["unit_w"], u_["unit_l"], units, exits)))
    return rows


def _ring(layout, cell, row, ntap=False):
    if ntap:
        return draw_ntap_ring(layout, f"{cell.name}_ring", row.boundary)
    return draw_ring(layout, f"{cell.name}_ring", row.boundary)


def build(layout, name, root=params.ROOT):
    """Draw the comparator NAME into LAYOUT and return (top cell, record dict)."""
    p = params.cell_params(FAMILY, name, root)
    top = layout.create_cell(name)
    sides = Sides(top)
    router = sides.router
    count = p["stage"]["count"]
    matched = [["INP", "INN"], ["LO", "LOB"]]
    stages = [f"{role}{k}" for k in range(1, count + 1) for role in ("GN", "GP", "O")]
    for role in stages + ["CTL", "AZ", "AE", "AD", "AT", "SEN", "REF"]:
        matched.append(list(sides.nets(role)))
    record = {"cell": name, "axis": 0.0, "instances": [], "matched": matched, "crossovers": [], "ports": PORTS,
              "nets": {}}
    rows = {role: (kind, centre, cell, row) for role, kind, centre, (cell, row) in _stack_rows(layout, name, p)}

    # rows bottom up, each level's rings on one line, with a channel between levels
    levels = [["bias"], ["nmos"], ["pmos_p", "pmos_n"], ["pair", "zero"], ["sense"]]
    placed = {}
    cursor = 0.0
    channels = []
    for number, level in enumerate(levels):
        tops = []
        for role in level:
            kind, centre, cell, row = rows[role]
            ring, outer = _ring(layout, cell, row, ntap=kind == "pmos")
            shift = cursor - outer[1]
            x = -u(centre)
            both = role not in ("pmos_p", "pmos_n")
            _place(top, record, cell, role, kind, x, shift, both=both, ring=ring)
            placed[role] = (x, shift, row)
            tops.append(outer[3] + shift)
        if number < len(levels) - 1:
            channels.append((max(tops), max(tops) + CHANNEL))
            cursor = max(tops) + CHANNEL
    top_of_rows = max(tops)

    def exits(role):
        """Exits of a placed row of side P: (net, x, y) with y where its column must start."""
        x, shift, row = placed[role]
        found = []
        for exit_ in row.exits:
            y = exit_["y"] if "y" in exit_ else exit_["start"]
            found.append((exit_["net"], x + exit_["x"], y + shift))
        return found

    # columns: every exit of side P on its track, mirrored for side N
    points = {}

    def at(role, track, y):
        points.setdefault((role, track), []).append(y)

    for role in ("bias", "nmos", "pmos_p", "pair", "zero", "sense"):
        for net, x, y in exits(role):
            at(role_of(net), round(-x / P, 3), y)

    # jumpers in the channels, each on a track of its channel
    def track_y(channel, k):
        return channels[channel][0] + CHANNEL_MARGIN + 0.2 + k * P

    # LO leaves the inverter inwards, so that it runs beside no gate of the chain
    last_drain = stage_tracks(count, count)[2]
    jumpers = [(1, 0, "CTL", 14, 16), (1, 0, f"O{count}", 20, last_drain), (2, 0, "AE", 13, ZERO_EXITS["AE"]),
               (2, 1, "OUT", SENSE_EXITS["OUT"], 21)]
    for channel, k, role, first, second in jumpers:
        y = track_y(channel, k)
        sides.jumper(role, y, first, second)
        for track in (first, second):
            at(role, track, y)
            sides.via2(role, track, y)
    y = track_y(1, 2)
    router.strap_m2("VBN", y, -u(5), u(5))
    for x in (-u(5), u(5)):
        router.via("VBN", "Via2", x, y, horizontal_below=True)
    at("VBN", 5, y)
    # IREF crosses the axis, so that the diode's side and the leg's side share it
    y = track_y(1, 1)
    router.strap_m2("IREF", y, -u(18), u(18))
    for track in (SPINE_IREF, 4, 18):
        at("IREF", track, y)
        sides.via2("IREF", track, y)

    # above the rows: the loop's LO to the top edge, and VDD from the divider to the spine
    above = top_of_rows + CHANNEL_MARGIN + 0.2
    cell_top = above + 2 * P + CHANNEL_MARGIN + EDGE
    sides.jumper("VDD", above, VDD_TRACK, SENSE_EXITS["VDD"])
    for track in (VDD_TRACK, SENSE_EXITS["VDD"]):
        at("VDD", track, above)
        sides.via2("VDD", track, above)
    at("OUT", SENSE_EXITS["OUT"], cell_top - 0.2)
    router.strap_m2("VDD", above + P, -u(VDD_TRACK), u(VDD_TRACK))
    for x in (-u(VDD_TRACK), u(VDD_TRACK)):
        router.via("VDD", "Via2", x, above + P, horizontal_below=True)

    # the PMOS rings' inner sides lie under the VDD columns
    _, pmos_shift, pmos_row = placed["pmos_p"]
    pmos_middle = (pmos_row.boundary[1] + pmos_row.boundary[3]) / 2 + pmos_shift
    sides.stack("VDD", VDD_TRACK, pmos_middle)
    at("VDD", VDD_TRACK, pmos_middle)
    at("VDD", VDD_TRACK, cell_top - 0.2)

    # capacitors over the rows, each plate's pad dropped onto its net's column: name, top and
    # bottom nets, centre track, and the edge and track of the top and the bottom plate's exit
    s = p["stage"]
    # From the last stage up, a staircase that moves out by a stage's columns at each step. The
    # first stage's pair stands beside the two lowest, 3.3 um from them: at 0.7 um INP took
    # 0.72 fF from O3 on the plates' edges.
    chain = []
    for k in range(count, 0, -1):
        source, source_track = ("IN", INPUT_TRACK) if k == 1 else (f"O{k - 1}", stage_tracks(k - 1, count)[2])
        gate_n, gate_p, _ = stage_tracks(k, count)
        if k == 1:
            centre = FIRST_CAP_CENTRE
        elif k == count:
            centre = gate_n
        else:
            centre = min(source_track, gate_n + 2)
        for side, gate, track in (("n", "GN", gate_n), ("p", "GP", gate_p)):
            chain.append((f"c{k}{side}", source, f"{gate}{k}", centre, ("south", source_track), ("north", track)))
    _, bias_shift, bias_row = placed["bias"]
    first = bias_shift + bias_row.boundary[1] + CHAIN_START
    steps = list(range(len(chain) - 2)) + [0, 1]
    caps = [(name_, s["coupling"], top_, bottom_, centre, first + step * CHAIN_PITCH, top_exit, bottom_exit)
            for step, (name_, top_, bottom_, centre, top_exit, bottom_exit) in zip(steps, chain)]
    _, pair_shift, pair_row = placed["pair"]
    loop_y = pair_shift + (pair_row.boundary[1] + pair_row.boundary[3]) / 2
    u_ = p["sense"]
    caps.append(("cr", u_["reference_c"], "REF", "VSS", FILTER_CENTRE, loop_y, ("north", SENSE_EXITS["REF"]),
                 ("north", LOCAL_VSS)))
    caps.append(("cs", u_["sensed_c"], "SEN", "VSS", FILTER_CENTRE, loop_y + FILTER_PITCH,
                 ("north", SENSE_EXITS["SEN"]), ("south", LOCAL_VSS)))
    # the Miller capacitor's bottom plate keeps the wide-metal space from the last coupling one's
    miller = p["amplifier"]["miller_c"]
    last_chain = max(cap[5] for cap in caps)
    cm_y = last_chain + s["coupling"] / 2 + 2 * RULES["MIM.c"] + RULES["Mn.f"] + miller / 2
    caps.append(("cm", miller, "CTL", "AZ", MILLER_CENTRE, cm_y, ("south", 16), ("south", ZERO_EXITS["AZ"])))

    for cap, side_um, top_role, bottom_role, centre, y, top_exit, bottom_exit in caps:
        offsets = [(edge, u(centre) - u(track)) for edge, track in (top_exit, bottom_exit)]
        cell, cap_record = draw_mim(layout, f"{name}__{cap}", side_um, side_net(top_role, "P"),
                                    side_net(bottom_role, "P"), offsets[0], offsets[1])
        _place(top, record, cell, cap, "capacitor", -u(centre), y)
        for role, (edge, track), pad in zip((top_role, bottom_role), (top_exit, bottom_exit), cap_record.exits):
            at(role, track, y + pad["y"])

    # ports: INP from the bottom edge, LO up to the top edge, IREF down the spine
    cell_bottom = -EDGE - 0.4
    at("IN", INPUT_TRACK, cell_bottom + 0.2)
    at("IREF", SPINE_IREF, cell_bottom + 0.2)

    # ground: the spine on the axis, tied to the inner side of every ptap ring near it
    _, sense_shift, sense_row = placed["sense"]
    sense_top = sense_shift + sense_row.boundary[3] + RING_METAL / 2
    router.strap_m3("VSS", 0.0, cell_bottom + STRAP_END, sense_top, width=SUPPLY_WIDTH)
    for role in ("bias", "nmos", "pair", "sense"):
        x, shift, row = placed[role]
        inner = x + row.boundary[2] + RING_METAL / 2
        y = shift + (row.boundary[1] + row.boundary[3]) / 2
        for sign in (1, -1):
            router.via("VSS", "Via1", sign * inner, y, horizontal_below=False, horizontal_above=False)
        router.strap_m2("VSS", y, inner, -inner)
        router.via("VSS", "Via2", 0.0, y, horizontal_below=True)
    # the Miller zero's ring joins the pair's ring beside it
    _, zero_shift, zero_row = placed["zero"]
    pair_x, pair_shift, pair_row = placed["pair"]
    zero_x = placed["zero"][0]
    y = pair_shift + (pair_row.boundary[1] + pair_row.boundary[3]) / 2
    outer = pair_x + pair_row.boundary[0] - RING_METAL / 2
    inner = zero_x + zero_row.boundary[2] + RING_METAL / 2
    for sign in (1, -1):
        for x in (outer, inner):
            router.via("VSS", "Via1", sign * x, y, horizontal_below=False, horizontal_above=False)
        router.strap_m2("VSS", y, sign * outer, sign * inner)
    # the filter capacitors' bottom plates: a column between the pair's ring and the divider's
    pair_top = pair_shift + pair_row.boundary[3] + RING_METAL / 2
    sense_bottom = sense_shift + sense_row.boundary[1] - RING_METAL / 2
    for y in (pair_top, sense_bottom):
        sides.stack("VSS", LOCAL_VSS, y)
        at("VSS", LOCAL_VSS, y)

    # columns, now that every point of every net is known; side N's VBN column goes on up to the
    # leg's drain in the PMOS row
    for (role, track), ys in sorted(points.items()):
        if role == "VBN":
            continue
        if max(ys) - min(ys) < 1e-6:
            continue
        sides.column(role, track, min(ys), max(ys))
    vbn = points[("VBN", 5)]
    router.strap_m3("VBN", -u(5), min(vbn), max(vbn))
    leg = [y + pmos_shift for net, x, y in [(e["net"], e["x"], e["y"]) for e in placed["pmos_n"][2].exits]
           if net == "VBN"]
    router.strap_m3("VBN", u(5), min(vbn), max(leg))

    # ports
    pins = {"INP": (-u(INPUT_TRACK), cell_bottom + 0.2), "LO": (-u(SENSE_EXITS["OUT"]), cell_top - 0.2),
            "IREF": (-u(SPINE_IREF), cell_bottom + 0.2), "VSS": (0.0, cell_bottom + 0.2),
            "VDD": (-u(VDD_TRACK), cell_top - 0.2)}
    pins["INN"] = (-pins["INP"][0], pins["INP"][1])
    pins["LOB"] = (-pins["LO"][0], pins["LO"][1])
    for net, (x, y) in pins.items():
        draw.label(top, "Metal3", net, x, y)
    # a probe point on each matched net's column, where no label names it
    for first, second in matched:
        for net, sign in ((first, 1), (second, -1)):
            if net in pins:
                continue
            role = role_of(first)
            track, ys = next((track, ys) for (name_, track), ys in points.items() if name_ == role)
            record["nets"][net] = [round(-sign * u(track), 3), round((min(ys) + max(ys)) / 2, 3)]

    widest = max(centre for _, _, _, centre, _, _ in chain)
    width = max(u(widest) + s["coupling"] / 2 + 0.6, u(MILLER_CENTRE) + miller / 2 + 0.6) + EDGE
    record["boundary"] = [round(value, 3) for value in (-width, cell_bottom, width, cell_top)]
    return top, record
