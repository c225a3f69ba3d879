"""The rotator core: both axes of selector cells, the tail array, the loads and the code drivers.

The tail array sits on the axis with the I selector cells on its left and the Q cells, drawn as
their mirror image, on its right, all with their top edges in line.  The inputs and the outputs
run on Metal2 lines over those top edges with grounded shields between them, and the loads sit
above the lines on the axis.  The tails and the selects run in a channel under the tail array,
where the code drivers sit on the bottom edge.  VDD and VSS come in on a Metal3 frame down both
sides and reach the cells on Metal4 straps.
"""

import math

import klayout.db as db

from serac import draw, params
from serac.cells import code_drivers, loads, selector, tail_array
from serac.primitives.guard_ring import METAL_WIDTH as RING_METAL
from serac.primitives.guard_ring import draw_ring
from serac.primitives.rppd_pair import draw_rppd_pair
from serac.router import STRAP_END, Router, RoutingError
from serac.tech import LAYERS, TRACK_PITCH, dbu

# selector cell, its select ports and the select nets of one axis, by tail suffix
SELECTORS = {
    "0": ("selector_w1", ("S", "SB"), ("S{axis}0", "SB{axis}0")),
    "1": ("selector_w2", ("S", "SB"), ("S{axis}1", "SB{axis}1")),
    "2": ("selector_w4", ("S", "SB"), ("S{axis}2", "SB{axis}2")),
    "3A": ("selector_w4", ("S", "SB"), ("S{axis}3", "SB{axis}3")),
    "3B": ("selector_w4", ("S", "SB"), ("S{axis}3", "SB{axis}3")),
    "X": ("selector_x", ("DX", "DXB"), ("DX{axis}", "DXB{axis}")),
}
SELECT_ROWS = ["S{axis}3", "SB{axis}3", "S{axis}2", "SB{axis}2", "S{axis}1", "SB{axis}1", "S{axis}0", "SB{axis}0",
               "DX{axis}", "DXB{axis}"]
VCM = "VCM"
GAP = 2.40          # between the tail array and the first selector cell, for one column
FRAME_GAP = 1.00    # between the frame's columns, and between the frame and the cells
EDGE = 0.60
OUTPUT_CUTS = 2     # Via2 cuts where a selector's output column meets its line
SENSE_X = 15.0      # centre of the I sense pair, left of the axis
SENSE_HALF = 3.6    # half width of a sense pair, so that its ring's columns clear its Metal2


def _grid(value):
    """VALUE rounded away from zero onto the track grid."""
    steps = math.ceil(abs(value) / TRACK_PITCH - 1e-9)
    return math.copysign(steps * TRACK_PITCH, value)


def pins(cell):
    """Metal3 labels of CELL's own shapes, name to (x, y) in um."""
    layout = cell.layout()
    index = layout.find_layer(*LAYERS["Metal3.text"])
    found = {}
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found[shape.text_string] = (shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu)
    return found


class Placed:
    """A sub-cell's placement: its pins and boundary in the core, reflected when MIRRORED."""

    def __init__(self, top, cell, record, x, y, mirrored=False):
        self.cell, self.record, self.x, self.y, self.mirrored = cell, record, x, y, mirrored
        code = db.Trans.M90 if mirrored else db.Trans.R0
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(code, dbu(x), dbu(y))))

    def at(self, local_x, local_y):
        return (self.x + (-local_x if self.mirrored else local_x), self.y + local_y)

    def pin(self, name):
        return self.at(*pins(self.cell)[name])

    @property
    def box(self):
        x0, y0, x1, y1 = self.record["boundary"]
        if self.mirrored:
            x0, x1 = -x1, -x0
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)


def _draw_subcells(layout, root):
    made = {}
    for name in sorted({entry[0] for entry in SELECTORS.values()}):
        made[name] = selector.build(layout, name, root)
    made["tail_array"] = tail_array.build(layout, "tail_array", root)
    made["loads"] = loads.build(layout, "loads", root)
    made["code_drivers"] = code_drivers.build(layout, "code_drivers", root)
    return made


def build(layout, name, root=params.ROOT):
    """Draw the rotator core NAME into LAYOUT and return (top cell, record dict)."""
    p = params.cell_params("rotator_core", name, root)
    bus, supply = p["bus"], p["supply"]
    order = p["floorplan"]["order"]
    if sorted(order) != sorted(SELECTORS):
        raise RoutingError(f"{name}: the floorplan order {order} must name every selector cell once")
    made = _draw_subcells(layout, root)
    top = layout.create_cell(name)
    router = Router(top)
    ports = ["IP", "IN", "QP", "QN", *(f"DI{k}" for k in range(5)), *(f"DQ{k}" for k in range(5)),
             "IBIAS", "OUTP", "OUTN", "VDD", "VSS"]
    record = {"cell": name, "axis": 0.0, "instances": [], "matched": [], "crossovers": [], "ports": ports,
              "nets": {}}
    labels = {}

    # selector cells, top edges on y = 0, Q as the mirror image of I
    tail_cell, tail_record = made["tail_array"]
    edge = tail_record["boundary"][2] + GAP
    gap_x = _grid(tail_record["boundary"][2] + GAP / 2)
    selectors = {}
    for suffix in order:
        cell_name = SELECTORS[suffix][0]
        cell, cell_record = made[cell_name]
        half = cell_record["boundary"][2]
        x = -_grid(edge + half)
        edge = -x + half
        y = -cell_record["boundary"][3]
        selectors[suffix] = (Placed(top, cell, cell_record, x, y), Placed(top, cell, cell_record, -x, y, True))
    outer = edge

    # common-mode sense: a resistor pair across each axis input, in its own ring, over the tail array
    vcm = p["vcm"]
    sense, sense_row = draw_rppd_pair(layout, f"{name}__vcm", vcm["w"], vcm["l"], "IP", "IN", VCM,
                                      -selector.COLUMN["INN"], selector.COLUMN["INN"], half_width=SENSE_HALF)
    ring, ring_box = draw_ring(layout, f"{name}__vcm_ring", sense_row.boundary)
    sense_x = _grid(SENSE_X)
    sense_y = -1.0 - ring_box[3]
    for x, mirrored in ((-sense_x, False), (sense_x, True)):
        for placed in (sense, ring):
            code = db.Trans.M90 if mirrored else db.Trans.R0
            top.insert(db.CellInstArray(placed.cell_index(), db.Trans(code, dbu(x), dbu(sense_y))))
    sense_bottom = sense_y + ring_box[1]
    vcm_y = sense_bottom - 0.80
    gate_y = vcm_y - 2 * TRACK_PITCH
    tail_top = gate_y - 0.80

    # tail array, drivers and loads on the axis
    tail = Placed(top, tail_cell, tail_record, 0.0, tail_top - tail_record["boundary"][3])
    tail_bottom = tail.box[1]
    rows = [f"T{{axis}}{suffix}" for suffix in order] + SELECT_ROWS + ["IBIAS"]
    row_y = {net: tail_bottom - 1.50 - index * TRACK_PITCH for index, net in enumerate(rows)}
    vdd_low_y = row_y["IBIAS"] - 0.60 - supply["strap_width"] / 2
    drivers_cell, drivers_record = made["code_drivers"]
    drivers_top = vdd_low_y - supply["strap_width"] / 2 - 0.40
    drivers = Placed(top, drivers_cell, drivers_record, 0.0, drivers_top - drivers_record["boundary"][3])
    vss_low_y = drivers.box[1] - 0.60 - supply["strap_width"] / 2
    loads_cell, loads_record = made["loads"]
    shield_high_top = bus["shield_high"] + bus["shield_width"]
    load = Placed(top, loads_cell, loads_record, 0.0, shield_high_top + 1.00 - loads_record["boundary"][1])
    vdd_high_y = load.box[3] + 0.60 + supply["strap_width"] / 2

    frame_vss = outer + FRAME_GAP + supply["frame_width"] / 2
    frame_vdd = frame_vss + supply["frame_width"] + FRAME_GAP
    port_x = frame_vdd + supply["frame_width"] / 2 + FRAME_GAP
    core_left, core_right = -(port_x + EDGE), port_x + EDGE
    core_bottom = vss_low_y - supply["strap_width"] / 2 - EDGE
    core_top = vdd_high_y + supply["strap_width"] / 2 + EDGE

    for cell_name in sorted({SELECTORS[suffix][0] for suffix in order}):
        count = 2 * sum(1 for suffix in order if SELECTORS[suffix][0] == cell_name)
        record["instances"].append({"name": cell_name, "kind": "cell", "placements": count})
    for cell_name in ("tail_array", "loads", "code_drivers"):
        record["instances"].append({"name": cell_name, "kind": "cell", "placements": 1})
    record["instances"].append({"name": sense.name, "kind": "pair", "placements": 2, "role": "vcm",
                                "ring": ring.name})
    record["instances"].append({"name": ring.name, "kind": "ring", "placements": 2, "role": "vcm_ring"})

    _route_bus(router, bus, selectors, order, frame_vss, port_x, sense_x, sense_row, sense_y, labels)
    _route_loads(router, record, bus, load, labels)
    _route_top_channel(router, tail, sense_x, sense_row, sense_y, vcm_y, gate_y, gap_x)
    _route_channel(router, record, selectors, order, tail, drivers, row_y, gap_x, gate_y, vdd_low_y, core_bottom,
                   labels)
    _route_supplies(router, supply, bus, selectors, order, tail, drivers, load, frame_vss, frame_vdd,
                    vdd_low_y, vss_low_y, vdd_high_y, labels)

    for net in [f"D{axis}{k}" for axis in "IQ" for k in range(5)]:
        labels[net] = drivers.pin(net)
    record["matched"] = [["IP", "QP"], ["IN", "QN"]]
    record["matched"] += [[f"DI{k}", f"DQ{k}"] for k in range(5)]
    record["matched"] += [[f"TI{suffix}", f"TQ{suffix}"] for suffix in order]
    record["matched"] += [[net.format(axis="I"), net.format(axis="Q")] for net in SELECT_ROWS]
    record["matched"] += [["OUTP", "OUTP"], ["OUTN", "OUTN"]]
    missing = set(ports) - set(labels)
    if missing:
        raise RoutingError(f"{name}: no pin for {sorted(missing)}")
    for net in ports:
        draw.label(top, "Metal3", net, *labels[net])
    record["boundary"] = [round(value, 3) for value in (core_left, core_bottom, core_right, core_top)]
    record["floorplan"] = {suffix: round(pair[0].x, 3) for suffix, pair in selectors.items()}
    record["supply"] = {"VDD": {"frame": round(frame_vdd, 3), "straps": [round(vdd_low_y, 3), round(vdd_high_y, 3)]},
                        "VSS": {"frame": round(frame_vss, 3),
                                "straps": [round(y, 3) for y in (vss_low_y, tail.y, _cells_strap(selectors, supply))]}}
    return top, record


def _route_bus(router, bus, selectors, order, frame_vss, port_x, sense_x, sense_row, sense_y, labels):
    """Input, shield and output lines over the selector cells, and every cell's columns up to them."""
    half_in, half_out, half_shield = bus["input_width"] / 2, bus["output_width"] / 2, bus["shield_width"] / 2
    ip_y, in_y = bus["ip"] + half_in, bus["in"] + half_in
    in_top = bus["in"] + bus["input_width"]
    cells_y = bus["shield_cells"] + half_shield
    low_y, high_y = bus["shield_low"] + half_shield, bus["shield_high"] + half_shield
    outp_y, outn_y = bus["outp"] + half_out, bus["outn"] + half_out
    outn_top = bus["outn"] + bus["output_width"]
    shield = selector.COLUMN["SHIELD"] * TRACK_PITCH
    cut_step = 0.41

    # every selector's columns, I drawn and Q reflected
    for suffix in order:
        cell, _ = selectors[suffix]
        inp, inn = cell.pin("INP"), cell.pin("INN")
        outp, outn = cell.pin("OUTP"), cell.pin("OUTN")
        top = cell.box[3]
        router.pair(("IP", "QP"), [("m3", inp[0], top - 0.30 + STRAP_END, in_top - STRAP_END),
                                   ("stack", inp[0], ip_y, "Metal2", "Metal3")])
        router.pair(("IN", "QN"), [("m3", inn[0], top - 0.30 + STRAP_END, in_top - STRAP_END),
                                   ("stack", inn[0], in_y, "Metal2", "Metal3")])
        for x in (cell.x - shield, cell.x + shield):
            router.pair(("VSS", "VSS"), [("m3", x, top - 0.30 + STRAP_END, low_y + half_shield - STRAP_END),
                                         ("stack", x, cells_y, "Metal2", "Metal3"),
                                         ("stack", x, low_y, "Metal2", "Metal3")])
        for net, x, y in (("OUTP", outp[0], outp_y), ("OUTN", outn[0], outn_y)):
            wires = [("m3", x, top - 0.30 + STRAP_END, outn_top - STRAP_END)]
            wires += [("stack", x, y + (k - (OUTPUT_CUTS - 1) / 2) * cut_step, "Metal2", "Metal3")
                      for k in range(OUTPUT_CUTS)]
            router.pair((net, net), wires)

    # common-mode sense: its input columns up to the lines, its ring tied to the low shield
    sense_top = sense_y + sense_row.boundary[3]
    inner = -sense_x + selector.COLUMN["INN"] * TRACK_PITCH
    for exit_ in sense_row.exits:
        if exit_["net"] == VCM:
            continue
        x = -sense_x + exit_["x"]
        y = ip_y if exit_["net"] == "IP" else in_y
        net_q = "QP" if exit_["net"] == "IP" else "QN"
        router.pair((exit_["net"], net_q), [("m3", x, sense_top - 0.30 + STRAP_END, in_top - STRAP_END),
                                            ("stack", x, y, "Metal2", "Metal3")])
    for x in (-sense_x + sense_row.boundary[0] - RING_METAL / 2, -sense_x + sense_row.boundary[2] + RING_METAL / 2):
        middle = sense_y + (sense_row.boundary[1] + sense_row.boundary[3]) / 2
        router.pair(("VSS", "VSS"), [("m3", x, middle, low_y + half_shield - STRAP_END),
                                     ("stack", x, middle, "Metal1", "Metal3"),
                                     ("stack", x, cells_y, "Metal2", "Metal3"),
                                     ("stack", x, low_y, "Metal2", "Metal3")])

    # lines: inputs from the ports at the frame to the sense pair, shields and outputs across
    for net, y in (("IP", ip_y), ("IN", in_y)):
        net_q = "QP" if net == "IP" else "QN"
        router.pair((net, net_q), [("m2", y, -port_x, inner, bus["input_width"]),
                                   ("m3", -port_x, y - 0.30, y + 0.30),
                                   ("stack", -port_x, y, "Metal2", "Metal3")])
        labels[net] = (-port_x, y)
        labels[net_q] = (port_x, y)
    for y in (cells_y, low_y, high_y):
        router.add("Metal2", "VSS", -frame_vss, y - half_shield, frame_vss, y + half_shield)
    reach = abs(selectors[order[-1]][0].x) + selector.COLUMN["OUTN"] * TRACK_PITCH + STRAP_END
    for y, width in ((outp_y, bus["output_width"]), (outn_y, bus["output_width"])):
        net = "OUTP" if y == outp_y else "OUTN"
        router.add("Metal2", net, -reach, y - width / 2, reach, y + width / 2)


def _route_loads(router, record, bus, load, labels):
    """The loads' outputs down to their lines, both columns crossing the other's line."""
    half_out = bus["output_width"] / 2
    outp_y, outn_y = bus["outp"] + half_out, bus["outn"] + half_out
    bottom = load.box[1]
    for net, y in (("OUTP", outp_y), ("OUTN", outn_y)):
        x, _ = load.pin(net)
        router.add("Metal3", net, x - 0.50, bus["outp"] - 0.05, x + 0.50, bottom + 0.30)
        router.via_array(net, "Via2", x, y, 1.0, bus["output_width"])
        labels[net] = (x, bottom - 0.20)
    # the two columns cross here, between the lines and the loads' own ring
    record["crossovers"].append([-2.2, round(bus["outp"] - 0.25, 3), 2.2, round(bottom + 1.2, 3)])
    high_y = bus["shield_high"] + bus["shield_width"] / 2
    for side in (-1, 1):
        x = side * abs(load.pin("VSS")[0])
        router.add("Metal3", "VSS", x - 0.25, high_y - 0.25, x + 0.25, bottom + 0.30)
        router.via_array("VSS", "Via2", x, high_y, 0.5, bus["shield_width"])


def _route_top_channel(router, tail, sense_x, sense_row, sense_y, vcm_y, gate_y, gap_x):
    """VCM from both sense pairs to the tail array, and IBIAS and VDD from its top out to the gaps."""
    tail_top = tail.box[3]
    vcm_exit = next(exit_ for exit_ in sense_row.exits if exit_["net"] == VCM)
    sense_low = sense_y + sense_row.boundary[1]
    router.pair((VCM, VCM), [("m3", -sense_x + vcm_exit["x"], vcm_y, sense_low + 0.30 - STRAP_END),
                             ("stack", -sense_x + vcm_exit["x"], vcm_y, "Metal2", "Metal3")])
    router.strap_m2(VCM, vcm_y, -sense_x, sense_x)
    vcm_x = tail.pin("VCM")[0]
    router.strap_m3(VCM, vcm_x, tail_top - 0.30 + STRAP_END, vcm_y)
    router.via_stack(VCM, vcm_x, vcm_y, "Metal2", "Metal3")

    for net, sign in (("IBIAS", -1), ("VDD", 1)):
        x = tail.pin(net)[0]
        router.strap_m3(net, x, tail_top - 0.30 + STRAP_END, gate_y)
        router.via_stack(net, x, gate_y, "Metal2", "Metal3")
        router.strap_m2(net, gate_y, x, sign * gap_x)
        router.via_stack(net, sign * gap_x, gate_y, "Metal2", "Metal3")


def _route_channel(router, record, selectors, order, tail, drivers, row_y, gap_x, gate_y, vdd_low_y, core_bottom,
                   labels):
    """Tails from the tail array and selects from the drivers, on one Metal2 row a net, up to the cells."""
    for suffix in order:
        net = f"T{{axis}}{suffix}"
        net_i, net_q = net.format(axis="I"), net.format(axis="Q")
        source = tail.pin(net_i)
        cell, _ = selectors[suffix]
        target = cell.pin("TAIL")
        y = row_y[net]
        router.pair((net_i, net_q), [("m3", source[0], y, tail.box[1] + 0.30 - STRAP_END),
                                     ("stack", source[0], y, "Metal2", "Metal3"),
                                     ("m2", y, source[0], target[0]),
                                     ("stack", target[0], y, "Metal2", "Metal3"),
                                     ("m3", target[0], y, cell.box[1] + 0.30 - STRAP_END)])
        record["nets"][net_i] = [round(target[0], 3), round(y + 1.0, 3)]
        record["nets"][net_q] = [round(-target[0], 3), round(y + 1.0, 3)]

    for net in SELECT_ROWS:
        net_i, net_q = net.format(axis="I"), net.format(axis="Q")
        source = drivers.pin(net_i)
        y = row_y[net]
        targets = []
        for suffix in order:
            _, cell_ports, nets = SELECTORS[suffix]
            for port, select in zip(cell_ports, nets):
                if select == net:
                    targets.append((selectors[suffix][0], port))
        if not targets:
            raise RoutingError(f"no selector cell takes {net_i}")
        far = min(cell.pin(port)[0] for cell, port in targets)
        wires = [("m3", source[0], drivers.box[3] - 0.30 + STRAP_END, y),
                 ("stack", source[0], y, "Metal2", "Metal3"),
                 ("m2", y, source[0], far)]
        for cell, port in targets:
            x = cell.pin(port)[0]
            wires += [("stack", x, y, "Metal2", "Metal3"), ("m3", x, y, cell.box[1] + 0.30 - STRAP_END)]
        router.pair((net_i, net_q), wires)
        x = targets[0][0].pin(targets[0][1])[0]
        record["nets"][net_i] = [round(x, 3), round(y + 1.0, 3)]
        record["nets"][net_q] = [round(-x, 3), round(y + 1.0, 3)]

    # IBIAS down the left gap and out at the bottom edge, left of the drivers
    y = row_y["IBIAS"]
    router.strap_m3("IBIAS", -gap_x, y, gate_y)
    router.via_stack("IBIAS", -gap_x, y, "Metal2", "Metal3")
    port = -_grid(drivers.box[2] + 1.0)
    router.strap_m2("IBIAS", y, -gap_x, port)
    router.via_stack("IBIAS", port, y, "Metal2", "Metal3")
    router.strap_m3("IBIAS", port, core_bottom + STRAP_END, y)
    labels["IBIAS"] = (port, core_bottom + 0.20)

    # the replica's VDD down the right gap to the low VDD strap
    router.strap_m3("VDD", gap_x, vdd_low_y, gate_y)
    _cuts(router, "VDD", "Via3", gap_x, vdd_low_y, 4)


def _cuts(router, net, name, x, y, count):
    """COUNT single cuts of NAME stacked along a Metal3 column at X, centred on Y."""
    for k in range(count):
        router.via(net, name, x, y + (k - (count - 1) / 2) * 0.41, horizontal_below=False, horizontal_above=True)


def _cells_strap(selectors, supply):
    """Height of the VSS strap over the lower ends of the selector cells' ring columns."""
    cell_bottom = max(pair[0].box[1] for pair in selectors.values())
    return cell_bottom + 0.30 + supply["strap_width"] / 2


def _route_supplies(router, supply, bus, selectors, order, tail, drivers, load, frame_vss, frame_vdd, vdd_low_y,
                    vss_low_y, vdd_high_y, labels):
    """The Metal3 frame, the Metal4 straps across the core, and every cell's supply columns on them."""
    strap, frame = supply["strap_width"], supply["frame_width"]
    vss_reach, vdd_reach = frame_vss + frame / 2, frame_vdd + frame / 2
    vss_cells_y = _cells_strap(selectors, supply)
    vss_tail_y = tail.y

    # straps
    for net, y, reach in (("VDD", vdd_high_y, vdd_reach), ("VDD", vdd_low_y, vdd_reach),
                          ("VSS", vss_cells_y, vss_reach), ("VSS", vss_tail_y, vss_reach),
                          ("VSS", vss_low_y, vss_reach)):
        router.add("Metal4", net, -reach, y - strap / 2, reach, y + strap / 2)

    # frame columns, joined to every strap and shield of their net
    cells_shield = bus["shield_cells"] + bus["shield_width"] / 2
    low_shield = bus["shield_low"] + bus["shield_width"] / 2
    high_shield = bus["shield_high"] + bus["shield_width"] / 2
    for side in (-1, 1):
        x = side * frame_vss
        router.add("Metal3", "VSS", x - frame / 2, vss_low_y - strap / 2, x + frame / 2,
                   high_shield + bus["shield_width"] / 2)
        for y in (vss_low_y, vss_tail_y, vss_cells_y):
            router.via_array("VSS", "Via3", x, y, frame, strap)
        for y in (cells_shield, low_shield, high_shield):
            router.via_array("VSS", "Via2", x, y, frame, bus["shield_width"])
        x = side * frame_vdd
        router.add("Metal3", "VDD", x - frame / 2, vdd_low_y - strap / 2, x + frame / 2, vdd_high_y + strap / 2)
        for y in (vdd_low_y, vdd_high_y):
            router.via_array("VDD", "Via3", x, y, frame, strap)
    labels["VSS"] = (-frame_vss, (vss_low_y + high_shield) / 2)
    labels["VDD"] = (-frame_vdd, (vdd_low_y + vdd_high_y) / 2)

    # selector rings: both ring columns of every cell on the cells' strap
    for suffix in order:
        for cell in selectors[suffix]:
            ring_x = cell.record["boundary"][2] - selector.EDGE
            for x in (cell.x - ring_x, cell.x + ring_x):
                _cuts(router, "VSS", "Via3", x, vss_cells_y, 4)

    # tail array: every grounded column on the tail strap
    for local_x in tail.record["ground_columns"]:
        router.via_array("VSS", "Via3", local_x, vss_tail_y, 0.5, strap)

    # loads and drivers
    load_top = load.box[3]
    router.add("Metal3", "VDD", -1.0, load_top - 0.30, 1.0, vdd_high_y + strap / 2)
    router.via_array("VDD", "Via3", 0.0, vdd_high_y, 2.0, strap)
    router.add("Metal3", "VDD", -0.25, drivers.box[3] - 0.30, 0.25, vdd_low_y + strap / 2)
    router.via_array("VDD", "Via3", 0.0, vdd_low_y, 0.5, strap)
    router.add("Metal3", "VSS", -0.25, vss_low_y - strap / 2, 0.25, drivers.box[1] + 0.30)
    router.via_array("VSS", "Via3", 0.0, vss_low_y, 0.5, strap)
