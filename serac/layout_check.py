"""Checks every drawn cell against its record: instances, guard rings and matched nets.

Nets are extracted flat with klayout.db.LayoutToNetlist over Metal1 to Metal4 and their vias,
plus the ptap (Activ AND pSD), which joins Metal1 only through the contacts that land on it.
There is no substrate layer, so a ring counts as grounded only through its own wiring and never
through the substrate it shares with the other rings, and a top-cell text on Metal3.text names
the net of the Metal3 under its origin.  Outside the primitives and the crossover boxes a
matched pair must be an exact mirror image about the axis, and inside each such box the two
nets must agree within 5 % (TOLERANCE) on estimated wiring capacitance and resistance.
"""

import argparse
import json
import os
import sys
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from serac.tech import DEVICE_LAYERS, LAYERS, METALS, PARASITICS, VIAS

TOLERANCE = 0.05
PRIMITIVES = ("pair", "array", "mirror", "resistors")
KINDS = PRIMITIVES + ("ring", "pmos")
WIRING = METALS + VIAS
SHOWN = 5  # difference polygons listed per layer before the rest are counted


class InputError(Exception):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load_record(path):
    """The record at PATH, with the keys the check needs; InputError when it cannot be used."""
    try:
        with open(path, encoding="utf-8") as handle:
            record = json.load(handle)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise InputError(f"cannot read record {path}: {error}") from error

    def need(condition, what):
        if not condition:
            raise InputError(f"record {path}: {what}")

    need(isinstance(record, dict), "is not a JSON object")
    for key in ("cell", "axis", "instances", "matched", "crossovers", "ports", "gds"):
        need(key in record, f"has no key {key!r}")
    need(isinstance(record["cell"], str) and record["cell"], "'cell' is not a name")
    need(isinstance(record["gds"], str) and record["gds"], "'gds' is not a file name")
    need(_number(record["axis"]), "'axis' is not a number")
    instances = record["instances"]
    need(isinstance(instances, list), "'instances' is not a list")
    for entry in instances:
        need(isinstance(entry, dict) and isinstance(entry.get("name"), str) and entry["name"],
             f"instance entry {entry!r} has no name")
        need(entry.get("kind") in KINDS, f"instance {entry['name']} has kind {entry.get('kind')!r}")
    names = Counter(entry["name"] for entry in instances)
    need(all(count == 1 for count in names.values()), f"lists {sorted(n for n, c in names.items() if c > 1)} twice")
    need(isinstance(record["matched"], list) and all(
        isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)
        and pair[0] != pair[1] for pair in record["matched"]), "'matched' is not a list of net pairs")
    need(isinstance(record["crossovers"], list) and all(
        isinstance(box, list) and len(box) == 4 and all(_number(v) for v in box) and box[0] < box[2] and box[1] < box[3]
        for box in record["crossovers"]), "'crossovers' is not a list of [x0, y0, x1, y1] boxes")
    need(isinstance(record["ports"], list) and all(isinstance(port, str) and port for port in record["ports"]),
         "'ports' is not a list of names")
    return record


def read_gds(path, cell_name):
    """The layout at PATH and its top cell, which must be the only one and be named CELL_NAME."""
    if not os.path.isfile(path):
        raise InputError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {path}: {error}") from error
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [cell_name]:
        raise InputError(f"GDS {path} has top cells {tops}, expected exactly [{cell_name!r}]")
    return layout, layout.cell(cell_name)


def _um(box, unit):
    return f"({box.left * unit:.3f}, {box.bottom * unit:.3f}; {box.right * unit:.3f}, {box.top * unit:.3f}) um"


def _layer(layout, name):
    """Layer index of NAME, or None when the layout does not have it."""
    return layout.find_layer(*LAYERS[name])


def _flat(layout, top, name):
    index = _layer(layout, name)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


class Nets:
    """Flat connectivity of a cell copy, with the geometry of each net on the wiring layers."""

    def __init__(self, layout, top):
        flat_layout = layout.dup()
        flat_top = flat_layout.cell(top.name)
        flat_top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat_layout, flat_top, []))
        self.layers = {}
        for name in WIRING + ["Activ", "pSD", "Cont", "NWell"]:
            index = _layer(flat_layout, name)
            self.layers[name] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)
        # P+ in an NWell is a PMOS's source or drain, not a tie, and would join both through its channel
        self.layers["ptap"] = (self.layers["Activ"] & self.layers["pSD"]) - self.layers["NWell"]
        self.layers["tie"] = self.layers["Cont"] & self.layers["ptap"]
        self.l2n.register(self.layers["ptap"], "ptap")
        self.l2n.register(self.layers["tie"], "tie")

        for name in WIRING + ["ptap", "tie"]:
            self.l2n.connect(self.layers[name])
        self.l2n.connect(self.layers["ptap"], self.layers["tie"])
        self.l2n.connect(self.layers["tie"], self.layers["Metal1"])
        for index, via in enumerate(VIAS):
            self.l2n.connect(self.layers[METALS[index]], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[METALS[index + 1]])
        self.l2n.extract_netlist()

    def at(self, x, y):
        """The net of the Metal3 under (x, y) in database units, or None."""
        return self.l2n.probe_net(self.layers["Metal3"], db.Point(x, y))

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.layers[name], True)


def wiring_estimate(shapes, unit):
    """Capacitance to substrate (aF) and resistance (ohm) of one net's wiring, from SHAPES per layer.

    Every merged metal polygon counts (P/2)^2/A - 2 squares, which is L/W + W/L for a strap.
    """
    capacitance = resistance = 0.0
    for metal in METALS:
        region = shapes[metal].merged()
        values = PARASITICS[metal]
        capacitance += region.area() * unit ** 2 * values["area_af"] + region.perimeter() * unit * values["fringe_af"]
        for polygon in region.each():
            area = polygon.area() * unit ** 2
            half_perimeter = polygon.perimeter() * unit / 2
            resistance += values["sheet_ohm"] * max(0.0, half_perimeter ** 2 / area - 2)
    for via in VIAS:
        resistance += shapes[via].merged().count() * PARASITICS[via]["via_ohm"]
    return capacitance, resistance


def relative_difference(a, b):
    larger = max(abs(a), abs(b))
    return 0.0 if larger == 0 else abs(a - b) / larger


def _labels(top, layout):
    index = _layer(layout, "Metal3.text")
    found = {}
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((shape.text_pos.x, shape.text_pos.y))
    return found


def _traced(layout, top, conductors):
    """Flat connectivity of TOP over the wiring and CONDUCTORS, with the Metal3 label of each net.

    CONDUCTORS maps a name to a function of the drawn layers that gives a region joined to
    Metal1 through Cont, or to None for a drawn layer that joins as it is.  Returns the
    LayoutToNetlist, its layers and the labels by cluster id.
    """
    flat_layout = layout.dup()
    flat_top = flat_layout.cell(top.name)
    flat_top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat_layout, flat_top, []))
    layers = {}
    for name in WIRING + ["Activ", "GatPoly", "Cont", "PolyRes"]:
        index = _layer(flat_layout, name)
        layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
    for name, derive in conductors.items():
        if derive is not None:
            layers[name] = derive(layers)
            l2n.register(layers[name], name)
    for name in WIRING + ["Cont", *conductors]:
        l2n.connect(layers[name])
    for name in ["Metal1", *conductors]:
        l2n.connect(layers["Cont"], layers[name])
    for index, via in enumerate(VIAS):
        l2n.connect(layers[METALS[index]], layers[via])
        l2n.connect(layers[via], layers[METALS[index + 1]])
    l2n.extract_netlist()

    labels = {}
    index = _layer(flat_layout, "Metal3.text")
    if index is not None:
        for shape in flat_top.shapes(index).each():
            if shape.is_text():
                net = l2n.probe_net(layers["Metal3"], db.Point(shape.text_pos.x, shape.text_pos.y))
                if net is not None:
                    labels[net.cluster_id] = shape.text_string
    return l2n, layers, labels


@dataclass
class Finger:
    x: float        # gate centre in database units
    y: float
    group: str      # drain net, by its label, or VSS for a dummy


def mirror_fingers(layout, top, instance):
    """Every gate finger of INSTANCE, with the net of its drain.

    A finger's two diffusion sides are traced through contacts and metal to a net; the side
    that is not VSS is its drain, and a finger with VSS on both sides is a dummy.  A drain is
    named by the Metal3 label on its net, or 'unlabelled N' without one.
    """
    l2n, layers, labels = _traced(layout, top, {"GatPoly": None,
                                                "diffusion": lambda drawn: drawn["Activ"] - drawn["GatPoly"]})
    gates = layers["Activ"] & layers["GatPoly"]

    window = db.Region(instance.bbox())
    fingers = []
    step = 20  # database units beyond the finger's edge, inside its diffusion
    for polygon in (gates & window).merged().each():
        box = polygon.bbox()
        middle = (box.bottom + box.top) // 2
        sides = []
        for x in (box.left - step, box.right + step):
            net = l2n.probe_net(layers["diffusion"], db.Point(x, middle))
            sides.append(None if net is None else labels.get(net.cluster_id, f"unlabelled {net.cluster_id}"))
        if None in sides:
            raise InputError(f"the finger at {_um(box, layout.dbu)} has no diffusion on one side")
        drains = [side for side in sides if side != "VSS"]
        if len(drains) > 1:
            raise InputError(f"the finger at {_um(box, layout.dbu)} has no VSS side ({sides[0]}, {sides[1]})")
        fingers.append(Finger((box.left + box.right) / 2, (box.bottom + box.top) / 2, drains[0] if drains else "VSS"))
    return fingers


def judge_placement(fingers, matched, axis):
    """Findings of a mirror's placement: every group centred, and each matched pair mirrored.

    The centre is that of all fingers, dummies included.  A group's centroid may miss it by one
    database unit in x and in y; each finger of a matched pair's first net must have one of the
    second within one unit of its reflection about AXIS (database units).
    """
    findings = []
    if not fingers:
        return [("centroid", "the mirror has no gate fingers")]
    centre_x = (min(f.x for f in fingers) + max(f.x for f in fingers)) / 2
    centre_y = (min(f.y for f in fingers) + max(f.y for f in fingers)) / 2
    groups = {}
    for finger in fingers:
        if finger.group != "VSS":
            groups.setdefault(finger.group, []).append(finger)
    if not groups:
        findings.append(("centroid", "the mirror has only dummies"))
    for group, members in sorted(groups.items()):
        dx = sum(f.x for f in members) / len(members) - centre_x
        dy = sum(f.y for f in members) / len(members) - centre_y
        if abs(dx) > 1 or abs(dy) > 1:
            findings.append(("centroid", f"group {group} of {len(members)} fingers is centred ({dx:+.1f}, {dy:+.1f}) "
                                         f"database units off the array centre"))
    for first, second in matched:
        if first not in groups and second not in groups:
            continue
        if first not in groups or second not in groups:
            absent, present = (first, second) if first not in groups else (second, first)
            findings.append(("centroid", f"{present} has no twin: {absent} has no fingers in the mirror"))
            continue
        reflected = sorted((2 * axis - f.x, f.y) for f in groups[first])
        others = sorted((f.x, f.y) for f in groups[second])
        unmatched = [point for point in reflected
                     if not any(abs(point[0] - x) <= 1 and abs(point[1] - y) <= 1 for x, y in others)]
        if len(reflected) != len(others) or unmatched:
            findings.append(("centroid", f"{second} is no mirror image of {first}: {len(reflected)} against "
                                         f"{len(others)} fingers, {len(unmatched)} without a twin"))
    return findings


@dataclass
class Segment:
    x: float        # body centre in database units
    y: float
    width: int      # body size in database units, across and along the current
    length: int
    nets: tuple     # the nets of its two heads, bottom first, by their labels


def resistor_segments(layout, top, instance):
    """Every rppd segment of INSTANCE, with the nets of its two heads.

    A segment is a PolyRes body; its heads are the GatPoly beyond the body, traced through
    contacts and metal to a net, named by the Metal3 label on it or 'unlabelled N' without one.
    """
    l2n, layers, labels = _traced(layout, top, {"heads": lambda drawn: drawn["GatPoly"] - drawn["PolyRes"]})

    window = db.Region(instance.bbox())
    bodies = _flat(layout, top, "PolyRes")
    segments = []
    step = 20  # database units beyond the body, inside its head
    for polygon in (bodies & window).merged().each():
        box = polygon.bbox()
        middle = (box.left + box.right) // 2
        ends = []
        for y in (box.bottom - step, box.top + step):
            net = l2n.probe_net(layers["heads"], db.Point(middle, y))
            if net is None:
                raise InputError(f"the segment at {_um(box, layout.dbu)} has no head at one end")
            ends.append(labels.get(net.cluster_id, f"unlabelled {net.cluster_id}"))
        segments.append(Segment(middle, (box.bottom + box.top) / 2, box.width(), box.height(), tuple(ends)))
    return segments


def judge_segments(segments, matched, axis):
    """Findings of a load pair: dummies at both ends, every load centred, twins alike.

    A segment with both heads on VSS is a dummy, and the segments with the same two nets form
    one load.  Each load's centroid may miss the row's centre (that of all segments) by one
    database unit; the loads of a matched pair must have as many segments of the same sizes,
    and the row must be centred on AXIS (database units).
    """
    if not segments:
        return [("segments", "the load pair has no resistor segments")]
    findings = []
    row = sorted(segments, key=lambda s: s.x)
    for side, segment in (("left", row[0]), ("right", row[-1])):
        if set(segment.nets) != {"VSS"}:
            findings.append(("segments", f"the row ends on the {side} in a segment of {'/'.join(segment.nets)}, "
                                         f"not in a dummy"))
    centre_x = (row[0].x + row[-1].x) / 2
    centre_y = (min(s.y for s in row) + max(s.y for s in row)) / 2
    if abs(centre_x - axis) > 1:
        findings.append(("segments", f"the row is centred {centre_x - axis:+.1f} database units off the axis"))
    loads = {}
    for segment in row:
        if set(segment.nets) != {"VSS"}:
            loads.setdefault(frozenset(segment.nets), []).append(segment)
    if not loads:
        findings.append(("segments", "the load pair has only dummies"))
    for nets, members in sorted(loads.items(), key=lambda item: sorted(item[0])):
        dx = sum(s.x for s in members) / len(members) - centre_x
        dy = sum(s.y for s in members) / len(members) - centre_y
        if abs(dx) > 1 or abs(dy) > 1:
            findings.append(("segments", f"load {'/'.join(sorted(nets))} of {len(members)} segments is centred "
                                         f"({dx:+.1f}, {dy:+.1f}) database units off the row centre"))
    for first, second in matched:
        found = {net: [s for nets, members in loads.items() if net in nets for s in members] for net in (first, second)}
        if not found[first] and not found[second]:
            continue
        if not found[first] or not found[second]:
            absent, present = (first, second) if not found[first] else (second, first)
            findings.append(("segments", f"{present} has no twin: {absent} has no segments in the load pair"))
            continue
        sizes = {net: sorted((s.width, s.length) for s in found[net]) for net in (first, second)}
        if sizes[first] != sizes[second]:
            findings.append(("segments", f"{first} and {second} differ in their segments: "
                                         f"{len(sizes[first])} against {len(sizes[second])}, sizes "
                                         f"{sorted(set(sizes[first]))} against {sorted(set(sizes[second]))}"))
    return findings


# kinds whose placement is measured: the rule, how the parts are traced and how judged
MEASURED = {"mirror": ("centroid", mirror_fingers, judge_placement),
            "resistors": ("segments", resistor_segments, judge_segments)}


def _holes(taps):
    """The holes of every merged tap polygon, smallest first, with the polygon that rings each."""
    holes = []
    for polygon in taps.each():
        for h in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(h)))
            holes.append((hole.area(), db.Region(hole), polygon))
    holes.sort(key=lambda item: item[0])
    return holes


def _enclosure_findings(rule, ring, boxes, holes, contacts, metal1, supply, supply_name, unit, inside=None):
    """Each box in its own closed ring of HOLES, no other box inside, its contacts on SUPPLY.

    RING names the ring in the messages (ptap ring or ntap ring); INSIDE, when given, is a
    region that must cover the whole inside of each ring.
    """
    findings = []
    short = "ring" if ring == "ptap ring" else ring
    for name, box in sorted(boxes.items()):
        if box.empty():
            findings.append((rule, f"{name} has no device shapes for a ring to enclose"))
            continue
        enclosing = [(hole, polygon) for _, hole, polygon in holes if (db.Region(box) - hole).is_empty()]
        if not enclosing:
            findings.append((rule, f"{name} at {_um(box, unit)} is in no closed {ring}"))
            continue
        hole, polygon = enclosing[0]
        for other, other_box in sorted(boxes.items()):
            if other != name and not other_box.empty() and not (db.Region(other_box) & hole).is_empty():
                findings.append((rule, f"the innermost {short} around {name} also encloses {other}"))
        if inside is not None and not (hole - inside).is_empty():
            findings.append((rule, f"the inside of the {short} around {name} is not all NWell"))
        ring_contacts = contacts & db.Region(polygon)
        if ring_contacts.is_empty():
            findings.append((rule, f"the {short} around {name} has no contacts"))
        elif metal1.interacting(ring_contacts).is_empty():
            findings.append((rule, f"the {short} around {name} has no Metal1 over its contacts"))
        elif supply is None:
            findings.append((rule, f"the {short} around {name} cannot be checked without a {supply_name} label"))
        elif supply.interacting(ring_contacts).is_empty():
            findings.append((rule, f"the {short} Metal1 around {name} is not on {supply_name}"))
    return findings


def ntap_ring_findings(record, layout, top, nets, named):
    """Findings of the PMOS blocks (kind pmos): each in its own closed ntap ring in NWell, tied to VDD.

    An ntap is Activ with nSD in NWell and without pSD.  The innermost ring around a block must
    enclose its diffusion, poly, contacts and pSD and no other block, the ring and all inside it
    must lie in NWell, and the ring's contacts must be under Metal1 of the net labelled VDD.
    """
    findings = []
    unit = layout.dbu
    blocks = sorted(entry["name"] for entry in record["instances"] if entry["kind"] == "pmos")
    if not blocks:
        return findings
    placements = {}
    for instance in top.each_inst():
        placements.setdefault(instance.cell.name, []).append(instance)

    well = _flat(layout, top, "NWell").merged()
    ntap = ((_flat(layout, top, "Activ") & _flat(layout, top, "nSD") & well) - _flat(layout, top, "pSD")).merged()
    boxes = {}
    for name in blocks:
        if len(placements.get(name, [])) != 1:
            continue  # the instance rule reports it
        box = db.Box()
        for layer_name in ("Activ", "GatPoly", "Cont", "pSD"):
            index = _layer(layout, layer_name)
            if index is not None:
                box += placements[name][0].bbox(index)
        boxes[name] = box
    supply = nets.shapes(named["VDD"], "Metal1") if "VDD" in named else None
    return _enclosure_findings("ntap_rings", "ntap ring", boxes, _holes(ntap), _flat(layout, top, "Cont"),
                               _flat(layout, top, "Metal1"), supply, "VDD", unit, inside=well)


def check_cell(record, layout, top):
    """Findings (rule, message) of one cell; an empty list is a pass."""
    findings = []
    unit = layout.dbu
    kinds = {entry["name"]: entry["kind"] for entry in record["instances"]}

    # instances
    placed = Counter()
    placements = {}
    for instance in top.each_inst():
        placed[instance.cell.name] += instance.size()
        placements[instance.cell.name] = instance
    for name in kinds:
        if placed[name] == 0:
            findings.append(("instances", f"instance {name} is missing"))
        elif placed[name] > 1:
            findings.append(("instances", f"instance {name} is placed {placed[name]} times"))
    for name in sorted(set(placed) - set(kinds)):
        findings.append(("instances", f"extra instance {name}, not in the record"))
    for name in DEVICE_LAYERS:
        index = _layer(layout, name)
        if index is not None and not top.shapes(index).is_empty():
            shapes = top.shapes(index)
            findings.append(("instances", f"{shapes.size()} {name} shapes in the top cell itself, "
                                          f"at {_um(db.Region(shapes).bbox(), unit)}"))
    primitives = {name: placements[name] for name, kind in kinds.items() if kind in PRIMITIVES and placed[name] == 1}

    # labels
    nets = Nets(layout, top)
    labels = _labels(top, layout)
    needed = set(record["ports"]) | {net for pair in record["matched"] for net in pair}
    if any(kind in PRIMITIVES for kind in kinds.values()):
        needed.add("VSS")
    named = {}
    for text in sorted(needed - set(labels)):
        findings.append(("labels", f"no label {text} on Metal3.text in the top cell"))
    for text, points in sorted(labels.items()):
        probed = [(point, nets.at(*point)) for point in points]
        for (x, y), net in probed:
            if net is None:
                findings.append(("labels", f"label {text} at ({x * unit:.3f}, {y * unit:.3f}) um is over no Metal3"))
        ids = {net.cluster_id for _, net in probed if net is not None}
        if len(ids) > 1:
            findings.append(("labels", f"label {text} names {len(ids)} separate nets"))
        elif ids:
            named[text] = next(net for _, net in probed if net is not None)
    by_net = {}
    for text, net in named.items():
        by_net.setdefault(net.cluster_id, []).append(text)
    for texts in by_net.values():
        if len(texts) > 1:
            findings.append(("labels", f"labels {', '.join(sorted(texts))} are on one net"))

    # guard rings
    ptap = (_flat(layout, top, "Activ") & _flat(layout, top, "pSD")).merged()
    # a ring must enclose the primitive's device layers, since its exit wiring reaches into the
    # ring to leave it and its whole bounding box therefore overlaps the ptap
    devices = {}
    for name, instance in primitives.items():
        box = db.Box()
        for layer_name in DEVICE_LAYERS:
            index = _layer(layout, layer_name)
            if index is not None:
                box += instance.bbox(index)
        devices[name] = box
    ground = nets.shapes(named["VSS"], "Metal1") if "VSS" in named else None
    findings += _enclosure_findings("rings", "ptap ring", devices, _holes(ptap), _flat(layout, top, "Cont"),
                                    _flat(layout, top, "Metal1"), ground, "VSS", unit)

    findings += ntap_ring_findings(record, layout, top, nets, named)

    # matched pairs: exact mirror outside the exempt boxes
    exempt = [(name, instance.bbox()) for name, instance in sorted(primitives.items())]
    exempt += [(f"crossover {box}", db.DBox(*box).to_itype(unit)) for box in record["crossovers"]]
    mirror = db.Trans(db.Trans.M90, int(round(2 * record["axis"] / unit)), 0)
    # an exempt box also exempts its reflection, so that a box drawn on one side of the axis
    # does not leave the other net's half of the same crossing to the mirror rule
    outside = db.Region()
    for _, box in exempt:
        outside.insert(box)
        outside.insert(box.transformed(mirror))
    for first, second in record["matched"]:
        if first not in named or second not in named:
            findings.append(("match", f"{first}/{second} cannot be compared without both labels on Metal3"))
            continue
        shapes = {net: {name: nets.shapes(named[net], name) for name in WIRING} for net in (first, second)}
        for name in WIRING:
            difference = ((shapes[first][name].transformed(mirror) ^ shapes[second][name]) - outside).merged()
            polygons = sorted((polygon.bbox() for polygon in difference.each()), key=lambda b: (b.bottom, b.left))
            for box in polygons[:SHOWN]:
                findings.append(("match", f"{first}/{second} are no mirror images on {name} at {_um(box, unit)}"))
            if len(polygons) > SHOWN:
                findings.append(("match", f"{first}/{second} differ in {len(polygons) - SHOWN} more places on {name}"))

        # inside each exempt box: capacitance and resistance within TOLERANCE
        for box_name, box in exempt:
            window = db.Region(box) + db.Region(box.transformed(mirror))
            estimates = {net: wiring_estimate({name: shapes[net][name] & window for name in WIRING}, unit)
                         for net in (first, second)}
            for index, (quantity, scale) in enumerate((("capacitance", "aF"), ("resistance", "ohm"))):
                a, b = estimates[first][index], estimates[second][index]
                difference = relative_difference(a, b)
                if difference > TOLERANCE:
                    findings.append(("match", f"{first}/{second} inside {box_name} differ by {100 * difference:.1f} % "
                                              f"in {quantity} ({a:.2f} against {b:.2f} {scale})"))
    # mirrors and load pairs: every group or load centred, and twins alike, measured on the
    # drawn gates and resistor segments
    for name, instance in sorted(primitives.items()):
        if kinds[name] not in MEASURED:
            continue
        rule, trace, judge = MEASURED[kinds[name]]
        try:
            parts = trace(layout, top, instance)
        except InputError as error:
            findings.append((rule, f"{name}: {error}"))
            continue
        findings += [(found, f"{name}: {message}")
                     for found, message in judge(parts, record["matched"], record["axis"] / unit)]
    return findings


def check_record(path):
    """(cell name, findings) for the record at PATH; unreadable inputs are findings too."""
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        record = load_record(path)
        name = record["cell"]
        layout, top = read_gds(os.path.join(os.path.dirname(path), record["gds"]), record["cell"])
    except InputError as error:
        return name, [("inputs", str(error))]
    # a crash in one cell is reported as its failure, and the other cells are still checked
    try:
        return name, check_cell(record, layout, top)
    except Exception as error:  # noqa: BLE001
        return name, [("inputs", f"check stopped by {type(error).__name__}: {error}")]


def records_of(paths):
    """Record paths from PATHS, each a record or a folder of them; folders without any are errors."""
    found, errors = [], []
    for path in paths:
        if os.path.isdir(path):
            inside = sorted(os.path.join(path, entry) for entry in os.listdir(path) if entry.endswith(".json"))
            if not inside:
                errors.append(f"{path}: no records (NAME.json) in this folder")
            found.extend(inside)
        else:
            found.append(path)
    return found, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check drawn cells against their records.")
    parser.add_argument("paths", nargs="+", help="record files (NAME.json) or folders of them")
    args = parser.parse_args(argv)
    paths, errors = records_of(args.paths)
    for error in errors:
        print(error)
    failed = 0
    for path in paths:
        name, findings = check_record(path)
        for rule, message in findings:
            print(f"{name}: {rule}: {message}")
        print(f"{name}: {'FAIL' if findings else 'PASS'}" + (f" ({len(findings)} findings)" if findings else ""))
        failed += bool(findings)
    print(f"layout check: {len(paths) - failed} of {len(paths)} cells pass")
    return 1 if failed or errors or not paths else 0


if __name__ == "__main__":
    sys.exit(main())
