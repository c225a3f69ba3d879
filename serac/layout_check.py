"""Checks every drawn cell against its record: instances, guard rings and matched nets.

The cell is flattened once and its nets are extracted with klayout.db.LayoutToNetlist, named
only by the top cell's own Metal3.text labels and by the probe points the record gives.  Outside
the primitives and the crossover boxes a matched pair must be an exact mirror image about the
axis, and inside each such box the two nets must agree within 5 % (TOLERANCE) on estimated
wiring capacitance and resistance.  MIM capacitors are never exempt, so their plates and the
stacks down to Metal3 are compared like wiring.  An assembled cell places whole cells (kind
cell), each with its own record beside it, and every primitive of those records is judged at
each placement.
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
PRIMITIVES = ("pair", "array", "mirror", "resistors", "resistor_row")  # each in its own ptap ring
BLOCKS = PRIMITIVES + ("pmos", "capacitor")  # what a placed cell lends to the cell that places it
KINDS = BLOCKS + ("ring", "cell")

# the stack above Metal4, bottom up, for which PARASITICS gives no figures
UPPER = ["Via4", "Metal5", "TopVia1", "TopMetal1", "Vmim", "MIM"]
WIRING = METALS + VIAS + UPPER

# each cut and the two conductors it joins; Vmim reaches the MIM top plate, and MIM is never
# joined to the Metal5 bottom plate under it, because the dielectric lies between them
CUTS = [(via, METALS[index], METALS[index + 1]) for index, via in enumerate(VIAS)] + [
    ("Via4", "Metal4", "Metal5"), ("TopVia1", "Metal5", "TopMetal1"), ("Vmim", "TopMetal1", "MIM")]
SHOWN = 5  # difference polygons listed per layer before the rest are counted
BLOCK_LAYERS = ("Activ", "GatPoly", "Cont", "pSD")  # what an ntap ring must enclose


class InputError(Exception):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load_record(path):
    """The record at PATH, with the keys the check needs; InputError when it cannot be used.

    A matched pair may name one net twice, which asks that net to be its own mirror image.
    """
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
        count = entry.get("placements", 1)
        need(isinstance(count, int) and not isinstance(count, bool) and count >= 1,
             f"instance {entry['name']} has placements {count!r}, not a count of one or more")
    names = Counter(entry["name"] for entry in instances)
    need(all(count == 1 for count in names.values()), f"lists {sorted(n for n, c in names.items() if c > 1)} twice")
    need(isinstance(record["matched"], list) and all(
        isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)
        for pair in record["matched"]), "'matched' is not a list of net pairs")
    need(isinstance(record["crossovers"], list) and all(
        isinstance(box, list) and len(box) == 4 and all(_number(v) for v in box) and box[0] < box[2] and box[1] < box[3]
        for box in record["crossovers"]), "'crossovers' is not a list of [x0, y0, x1, y1] boxes")
    need(isinstance(record["ports"], list) and all(isinstance(port, str) and port for port in record["ports"]),
         "'ports' is not a list of names")
    probes = record.get("nets", {})
    need(isinstance(probes, dict) and all(
        isinstance(name, str) and name and isinstance(point, list) and len(point) == 2
        and all(_number(v) for v in point) for name, point in probes.items()),
        "'nets' is not a map of net names to [x, y] points")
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


class Nets:
    """Flat connectivity of a cell, from one flattened copy that every rule shares.

    Metal1 reaches poly (GatPoly outside the resistor bodies under PolyRes) and diffusion (Activ
    outside the gates) through Cont, so that the two sides of a gate and the two heads of a
    resistor stay apart.  The metals join through the vias up to TopMetal1, and TopMetal1 joins
    the MIM top plate through Vmim, so the two plates of a capacitor are two nets.  There is no
    substrate layer, so a ring counts as grounded only through its own wiring and never through
    the substrate it shares with the other rings.
    """

    def __init__(self, layout, top):
        self.layout = layout.dup()
        self.top = self.layout.cell(top.name)
        self.top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for name in WIRING + ["Activ", "GatPoly", "Cont", "PolyRes"]:
            index = _layer(self.layout, name)
            self.layers[name] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)
        self.layers["poly"] = self.layers["GatPoly"] - self.layers["PolyRes"]
        self.layers["diffusion"] = self.layers["Activ"] - self.layers["GatPoly"]
        for name in ("poly", "diffusion"):
            self.l2n.register(self.layers[name], name)

        for name in WIRING + ["Cont", "poly", "diffusion"]:
            self.l2n.connect(self.layers[name])
        for name in ("Metal1", "poly", "diffusion"):
            self.l2n.connect(self.layers["Cont"], self.layers[name])
        for via, below, above in CUTS:
            self.l2n.connect(self.layers[below], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[above])
        self.l2n.extract_netlist()
        self._regions = {}

    def at(self, x, y, layer="Metal3"):
        """The net of LAYER under (x, y) in database units, or None."""
        return self.l2n.probe_net(self.layers[layer], db.Point(x, y))

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.layers[name], True)

    def flat(self, name):
        """Every shape of the drawn layer NAME in one flat region."""
        if name not in self._regions:
            index = _layer(self.layout, name)
            self._regions[name] = db.Region() if index is None else db.Region(self.top.shapes(index))
        return self._regions[name]

    def near(self, name, box):
        """The shapes of the drawn layer NAME that touch BOX, found through the layout's own index."""
        index = _layer(self.layout, name)
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec_touching(index, box))


def wiring_estimate(shapes, unit):
    """Capacitance to substrate (aF) and resistance (ohm) of one net's wiring, from SHAPES per layer.

    Every merged metal polygon counts (P/2)^2/A - 2 squares, which is L/W + W/L for a strap.
    Only Metal1 to Metal4 and Via1 to Via3 count, because PARASITICS has no figures for the
    layers above (UPPER); match_findings therefore compares those exactly in every box.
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


def _labels(cell, layout):
    """The Metal3.text labels drawn in CELL itself, not in the cells it places, as {text: [points]}."""
    index = _layer(layout, "Metal3.text")
    found = {}
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((shape.text_pos.x, shape.text_pos.y))
    return found


def name_nets(record, layout, top, nets):
    """The net of every name, the name of every named net by cluster id, and the findings of naming.

    A name comes from a label on Metal3.text in the top cell itself or from a point of the
    record's nets (in um, on the net's Metal3).  A label inside a placed cell never names a net,
    because it would give one name to that net of every placement.  Ports need a label; any
    other matched net needs a label or a point.
    """
    unit = layout.dbu
    findings = []
    points = {text: [(point, "label") for point in spots] for text, spots in _labels(top, layout).items()}
    probes = record.get("nets", {})
    for text, (x, y) in probes.items():
        points.setdefault(text, []).append(((int(round(x / unit)), int(round(y / unit))), "nets point"))

    # needed names
    needed = set(record["ports"]) | {net for pair in record["matched"] for net in pair}
    if any(entry["kind"] in PRIMITIVES + ("cell",) for entry in record["instances"]):
        needed.add("VSS")
    for text in sorted(needed):
        sources = {source for _, source in points.get(text, [])}
        if "label" in sources or (sources and text not in record["ports"]):
            continue
        if text in record["ports"] or "nets" not in record:
            findings.append(("labels", f"no label {text} on Metal3.text in the top cell"))
        else:
            findings.append(("labels", f"no label on Metal3.text in the top cell and no nets point for {text}"))

    # one net a name, one name a net
    named, names = {}, {}
    for text, spots in sorted(points.items()):
        probed = [(point, source, nets.at(*point)) for point, source in spots]
        for (x, y), source, net in probed:
            if net is None:
                findings.append(("labels", f"{source} {text} at ({x * unit:.3f}, {y * unit:.3f}) um is over no Metal3"))
            else:
                names.setdefault(net.cluster_id, text)
        ids = {net.cluster_id for _, _, net in probed if net is not None}
        if len(ids) > 1:
            if all(source == "label" for _, source in spots):
                findings.append(("labels", f"label {text} names {len(ids)} separate nets"))
            else:
                findings.append(("labels", f"the label and the nets point of {text} are on {len(ids)} separate nets"))
        elif ids:
            named[text] = next(net for _, _, net in probed if net is not None)
    by_net = {}
    for text, net in named.items():
        by_net.setdefault(net.cluster_id, []).append(text)
    for texts in by_net.values():
        if len(texts) > 1:
            kind = "labels" if all(text not in probes for text in texts) else "names"
            findings.append(("labels", f"{kind} {', '.join(sorted(texts))} are on one net"))
    return named, names, findings


def _names_of(layout, top, nets):
    """Names of the nets of TOP by cluster id, from its own labels alone."""
    return name_nets({"ports": [], "matched": [], "instances": []}, layout, top, nets)[1]


def _window(instance):
    return instance if isinstance(instance, db.Box) else instance.bbox()


@dataclass
class Finger:
    x: float        # gate centre in database units
    y: float
    group: str      # drain net, by its name, or VSS for a dummy


def mirror_fingers(layout, top, instance, nets=None, names=None):
    """Every gate finger of INSTANCE (placed in TOP, or its box in TOP), with the net of its drain.

    A finger's two diffusion sides are traced through contacts and metal to a net; the side
    that is not VSS is its drain, and a finger with VSS on both sides is a dummy.  A drain is
    named by NAMES (by cluster id, from name_nets), or 'unlabelled N' without a name.  NETS and
    NAMES are made from TOP and its own labels when not given.
    """
    nets = Nets(layout, top) if nets is None else nets
    names = _names_of(layout, top, nets) if names is None else names
    window = db.Region(_window(instance))
    gates = (nets.flat("Activ") & window) & nets.flat("GatPoly")

    fingers = []
    step = 20  # database units beyond the finger's edge, inside its diffusion
    for polygon in gates.merged().each():
        box = polygon.bbox()
        middle = (box.bottom + box.top) // 2
        sides = []
        for x in (box.left - step, box.right + step):
            net = nets.at(x, middle, "diffusion")
            sides.append(None if net is None else names.get(net.cluster_id, f"unlabelled {net.cluster_id}"))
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
    second within one unit of its reflection about AXIS (database units).  A net matched with
    itself has no twin to compare here, and is left to the mirror rule.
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
        if first == second or (first not in groups and second not in groups):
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
    nets: tuple     # the nets of its two heads, bottom first, by their names


def resistor_segments(layout, top, instance, nets=None, names=None):
    """Every rppd segment of INSTANCE (placed in TOP, or its box in TOP), with the nets of its two heads.

    A segment is a PolyRes body; its heads are the GatPoly beyond the body, traced through
    contacts and metal to a net, named by NAMES (as for mirror_fingers) or 'unlabelled N'.
    """
    nets = Nets(layout, top) if nets is None else nets
    names = _names_of(layout, top, nets) if names is None else names
    window = db.Region(_window(instance))

    segments = []
    step = 20  # database units beyond the body, inside its head
    for polygon in (nets.flat("PolyRes") & window).merged().each():
        box = polygon.bbox()
        middle = (box.left + box.right) // 2
        ends = []
        for y in (box.bottom - step, box.top + step):
            net = nets.at(middle, y, "poly")
            if net is None:
                raise InputError(f"the segment at {_um(box, layout.dbu)} has no head at one end")
            ends.append(names.get(net.cluster_id, f"unlabelled {net.cluster_id}"))
        segments.append(Segment(middle, (box.bottom + box.top) / 2, box.width(), box.height(), tuple(ends)))
    return segments


def judge_segments(segments, matched, axis):
    """Findings of a load pair: dummies at both ends, every load centred, twins alike.

    A segment with both heads on VSS is a dummy, and the segments with the same two nets form
    one load.  Each load's centroid may miss the row's centre (that of all segments) by one
    database unit; the loads of a matched pair must have as many segments of the same sizes,
    and the row must be centred on AXIS (database units).  A net matched with itself has no
    twin to compare here, and is left to the mirror rule.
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
        if first == second:
            continue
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
    """The holes of every merged tap polygon, smallest first, with their boxes and the polygon that rings each."""
    holes = []
    for polygon in taps.each():
        for h in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(h)))
            holes.append((hole.area(), db.Region(hole), hole.bbox(), polygon))
    holes.sort(key=lambda item: item[0])
    return holes


def _enclosure_findings(rule, ring, boxes, holes, nets, supply, supply_name, unit, inside=None):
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
        enclosing = [(hole, hole_box, polygon) for _, hole, hole_box, polygon in holes
                     if box.inside(hole_box) and (db.Region(box) - hole).is_empty()]
        if not enclosing:
            findings.append((rule, f"{name} at {_um(box, unit)} is in no closed {ring}"))
            continue
        hole, hole_box, polygon = enclosing[0]
        for other, other_box in sorted(boxes.items()):
            if (other != name and not other_box.empty() and other_box.touches(hole_box)
                    and not (db.Region(other_box) & hole).is_empty()):
                findings.append((rule, f"the innermost {short} around {name} also encloses {other}"))
        if inside is not None and not (hole - inside).is_empty():
            findings.append((rule, f"the inside of the {short} around {name} is not all NWell"))
        ring_contacts = nets.near("Cont", polygon.bbox()) & db.Region(polygon)
        if ring_contacts.is_empty():
            findings.append((rule, f"the {short} around {name} has no contacts"))
        elif nets.near("Metal1", polygon.bbox()).interacting(ring_contacts).is_empty():
            findings.append((rule, f"the {short} around {name} has no Metal1 over its contacts"))
        elif supply is None:
            findings.append((rule, f"the {short} around {name} cannot be checked without a {supply_name} label"))
        elif supply.interacting(ring_contacts).is_empty():
            findings.append((rule, f"the {short} Metal1 around {name} is not on {supply_name}"))
    return findings


def ptap_ring_findings(boxes, nets, named, unit):
    """Findings of the primitives, by name and device box: each in its own closed ptap ring tied to VSS."""
    # a ring must enclose the primitive's device layers, since its exit wiring reaches into the
    # ring to leave it and its whole bounding box therefore overlaps the ptap
    ptap = (nets.flat("Activ") & nets.flat("pSD")).merged()
    ground = nets.shapes(named["VSS"], "Metal1") if "VSS" in named else None
    return _enclosure_findings("rings", "ptap ring", boxes, _holes(ptap), nets, ground, "VSS", unit)


def ntap_ring_findings(boxes, nets, named, unit):
    """Findings of the PMOS blocks (kind pmos): each in its own closed ntap ring in NWell, tied to VDD.

    An ntap is Activ with nSD in NWell and without pSD.  The innermost ring around a block must
    enclose its diffusion, poly, contacts and pSD (BOXES, by block) and no other block, the ring
    and all inside it must lie in NWell, and the ring's contacts must be under Metal1 of the net
    named VDD.
    """
    if not boxes:
        return []
    well = nets.flat("NWell").merged()
    ntap = ((nets.flat("Activ") & nets.flat("nSD") & well) - nets.flat("pSD")).merged()
    supply = nets.shapes(named["VDD"], "Metal1") if "VDD" in named else None
    return _enclosure_findings("ntap_rings", "ntap ring", boxes, _holes(ntap), nets, supply, "VDD", unit, inside=well)


@dataclass
class Placed:
    """One placement of a block in the top cell, with the record and the cell that list it."""
    name: str              # as the findings give it
    kind: str
    box: db.Box            # the whole block, in the top cell
    devices: db.Box        # its DEVICE_LAYERS, which a ptap ring must enclose
    block: db.Box          # its BLOCK_LAYERS, which an ntap ring must enclose
    record: dict
    owner: db.Cell         # the cell that places it, whose own labels locate the nets of RECORD
    trans: db.ICplxTrans   # from OWNER into the top cell
    nested: bool           # inside a placed cell rather than in the top cell itself


def _members(cell):
    """The transformation of every placement in CELL itself by cell name, one for each member of an array."""
    found = {}
    for instance in cell.each_inst():
        found.setdefault(instance.cell.name, []).extend(instance.cell_inst.each_cplx_trans())
    return found


def _box(layout, cell, trans, layer_names):
    box = db.Box()
    for name in layer_names:
        index = _layer(layout, name)
        if index is not None:
            box += cell.bbox(index).transformed(trans)
    return box


def _corner(cell, trans):
    """The lower left corner of CELL placed by TRANS, to number its placements from left to right."""
    box = cell.bbox().transformed(trans)
    return box.left, box.bottom


def structure_findings(record, layout, cell, where=None):
    """Findings of the instances in CELL against RECORD.

    Each listed cell must be placed in CELL itself exactly as often as the record says (once
    without a placements count), nothing else may be placed, and no device shapes may lie in
    CELL itself.  WHERE names a placed cell in the messages; without it CELL is the top cell.
    """
    findings = []
    unit = layout.dbu
    prefix = "" if where is None else f"{where}: "
    members = _members(cell)
    listed = {entry["name"]: entry.get("placements", 1) for entry in record["instances"]}
    for name, wanted in listed.items():
        count = len(members.get(name, []))
        if count == 0:
            findings.append(("instances", f"{prefix}instance {name} is missing"))
        elif count != wanted:
            times = "once" if count == 1 else f"{count} times"
            said = "" if wanted == 1 else f", the record says {wanted}"
            findings.append(("instances", f"{prefix}instance {name} is placed {times}{said}"))
    for name in sorted(set(members) - set(listed)):
        findings.append(("instances", f"{prefix}extra instance {name}, not in the record"))
    itself = "the top cell itself" if where is None else f"{where} itself"
    for name in DEVICE_LAYERS:
        index = _layer(layout, name)
        if index is not None and not cell.shapes(index).is_empty():
            shapes = cell.shapes(index)
            findings.append(("instances", f"{shapes.size()} {name} shapes in {itself}, "
                                          f"at {_um(db.Region(shapes).bbox(), unit)}"))
    return findings


def primitives_of(record, layout, top, folder):
    """Every placement of a block in the top cell, and the findings of the placed cells' records.

    A block (a primitive, PMOS block or capacitor) of the top cell's own record counts where it
    is placed.  A placed cell (kind cell) brings its own record, NAME.json in FOLDER, and every
    block of that record counts once at each placement of the cell, its boxes carried into the
    top cell.  Anything placed other than as often as its record says is left to the instance
    rule.
    """
    findings = []
    records = {}
    found = []

    def load(name):
        if name not in records:
            records[name] = None
            try:
                if folder is None:
                    raise InputError(f"no folder to read the record of the placed cell {name} from")
                path = os.path.join(folder, f"{name}.json")
                sub_record = load_record(path)
                if sub_record["cell"] != name:
                    raise InputError(f"record {path} is for cell {sub_record['cell']!r}, not {name!r}")
            except InputError as error:
                findings.append(("inputs", str(error)))
            else:
                records[name] = sub_record
                if layout.cell(name) is not None:
                    findings.extend(structure_findings(sub_record, layout, layout.cell(name), name))
        return records[name]

    def visit(owner_record, owner, trans, path, nested):
        members = _members(owner)
        for entry in owner_record["instances"]:
            name, kind, wanted = entry["name"], entry["kind"], entry.get("placements", 1)
            sub_record = load(name) if kind == "cell" else None
            if kind not in BLOCKS + ("cell",) or (kind == "cell" and sub_record is None):
                continue
            if len(members.get(name, [])) != wanted:
                continue
            cell = layout.cell(name)
            placements = sorted((trans * member for member in members[name]), key=lambda t: _corner(cell, t))
            for number, placement in enumerate(placements, 1):
                label = path + name + ("" if wanted == 1 else f" #{number}")
                if kind == "cell":
                    visit(sub_record, cell, placement, label + "/", True)
                else:
                    found.append(Placed(label, kind, cell.bbox().transformed(placement),
                                        _box(layout, cell, placement, DEVICE_LAYERS),
                                        _box(layout, cell, placement, BLOCK_LAYERS),
                                        owner_record, owner, trans, nested))

    visit(record, top, db.ICplxTrans(), "", False)
    return sorted(found, key=lambda placed: placed.name), findings


def _terms(placed, record, layout, nets, names):
    """The matched pairs and axis (database units) to measure PLACED by, in the names of the top cell.

    A primitive of the top cell's own record takes its pairs and axis.  One inside a placed cell
    takes those of the record that lists it: each net is found under that cell's own label,
    carried into the top cell, and takes the name the top cell gives it there ('unlabelled N'
    without one), so the label only locates the net and never names it.
    """
    unit = layout.dbu
    if not placed.nested:
        return record["matched"], record["axis"] / unit
    cell = placed.owner.name
    labels = _labels(placed.owner, layout)
    located = {}
    for pair in placed.record["matched"]:
        for text in pair:
            if text in located:
                continue
            if text not in labels:
                raise InputError(f"{cell} has no label {text} to find its net by")
            point = placed.trans * db.Point(*labels[text][0])
            net = nets.at(point.x, point.y)
            if net is None:
                raise InputError(f"the label {text} of {cell} is over no Metal3 at "
                                 f"({point.x * unit:.3f}, {point.y * unit:.3f}) um")
            located[text] = names.get(net.cluster_id, f"unlabelled {net.cluster_id}")
    matched = [[located[first], located[second]] for first, second in placed.record["matched"]]
    axis = int(round(placed.record["axis"] / unit))
    low, high = placed.trans * db.Point(axis, 0), placed.trans * db.Point(axis, 1000)
    if low.x != high.x:
        raise InputError(f"{cell} is placed turned, so its axis is no vertical line in the top cell")
    return matched, low.x


def match_findings(record, nets, named, exempt, unit, kept=()):
    """Findings of the matched pairs: mirror images outside the EXEMPT boxes, alike inside them.

    Outside the exempt boxes (name, box) and their reflections, each net of a pair must be the
    other's exact mirror image about the axis.  Inside, for each box together with its
    reflection, the two nets must agree within TOLERANCE on estimated capacitance and
    resistance.  The layers that the estimate leaves out (UPPER) are compared exactly inside
    the boxes too, and so is everything inside the KEPT boxes (the capacitors) and their
    reflections, even where an exempt box overlaps them.

    A pair that names one net twice asks that net to be its own mirror image: outside the
    boxes by the same rule, and inside by comparing the net in each box with the net in the
    box's reflection.  For a box that is its own reflection that comparison is empty, and the
    record of the cell that the box belongs to judges it (the loads on the axis match OUTP with
    OUTN in their own record).
    """
    findings = []
    shift = int(round(2 * record["axis"] / unit))
    mirror = db.Trans(db.Trans.M90, shift, 0)
    # an exempt box also exempts its reflection, so that a box drawn on one side of the axis
    # does not leave the other net's half of the same crossing to the mirror rule
    outside = db.Region()
    windows, seen = [], set()
    for name, box in exempt:
        reflected = box.transformed(mirror)
        outside.insert(box)
        outside.insert(reflected)
        key = tuple(sorted(((box.left, box.bottom, box.right, box.top),
                            (reflected.left, reflected.bottom, reflected.right, reflected.top))))
        if key not in seen:
            seen.add(key)
            windows.append((name, box, reflected))
    for box in kept:
        outside -= db.Region(box) + db.Region(box.transformed(mirror))
    outside.merge()

    for first, second in record["matched"]:
        alone = first == second
        pair = first if alone else f"{first}/{second}"
        if first not in named or second not in named:
            if alone:
                findings.append(("match", f"{first} cannot be compared with its mirror image without a name for it"))
            elif "nets" in record:
                findings.append(("match", f"{pair} cannot be compared without a name for both"))
            else:
                findings.append(("match", f"{pair} cannot be compared without both labels on Metal3"))
            continue
        shapes = {net: {name: nets.shapes(named[net], name) for name in WIRING} for net in {first, second}}
        for name in WIRING:
            difference = shapes[first][name].transformed(mirror) ^ shapes[second][name]
            difference = (difference if name in UPPER else difference - outside).merged()
            if alone and not difference.is_empty():
                # the difference of a net and its image is its own image, so each place is listed once
                span = difference.bbox()
                difference &= db.Region(db.Box(span.left, span.bottom, max(shift // 2, span.left + 1), span.top))
            polygons = sorted((polygon.bbox() for polygon in difference.each()), key=lambda b: (b.bottom, b.left))
            for box in polygons[:SHOWN]:
                what = f"{pair} is not its own mirror image" if alone else f"{pair} are no mirror images"
                findings.append(("match", f"{what} on {name} at {_um(box, unit)}"))
            if len(polygons) > SHOWN:
                what = f"{pair} differs from its mirror image" if alone else f"{pair} differ"
                findings.append(("match", f"{what} in {len(polygons) - SHOWN} more places on {name}"))

        # inside each exempt box: capacitance and resistance within TOLERANCE
        extent = {net: db.Box() for net in shapes}
        for net, layers in shapes.items():
            for region in layers.values():
                extent[net] += region.bbox()
        for box_name, box, reflected in windows:
            if alone:
                if box == reflected:
                    continue
                compared = [(first, db.Region(box)), (first, db.Region(reflected))]
            else:
                window = db.Region(box) + db.Region(reflected)
                compared = [(first, window), (second, window)]
            if not any(side.touches(extent[net]) for side in (box, reflected) for net in shapes):
                continue
            estimates = [wiring_estimate({name: shapes[net][name] & region for name in WIRING}, unit)
                         for net, region in compared]
            for index, (quantity, scale) in enumerate((("capacitance", "aF"), ("resistance", "ohm"))):
                a, b = estimates[0][index], estimates[1][index]
                difference = relative_difference(a, b)
                if difference <= TOLERANCE:
                    continue
                what = f"{pair} inside {box_name} and in its reflection differs" if alone else \
                    f"{pair} inside {box_name} differ"
                findings.append(("match", f"{what} by {100 * difference:.1f} % in {quantity} "
                                          f"({a:.2f} against {b:.2f} {scale})"))
    return findings


def check_cell(record, layout, top, folder=None):
    """Findings (rule, message) of one cell; an empty list is a pass.

    FOLDER holds the records of the cells that an assembled cell places (kind cell).
    """
    findings = []
    unit = layout.dbu

    # instances, here and in every placed cell
    findings += structure_findings(record, layout, top)
    primitives, found = primitives_of(record, layout, top, folder)
    findings += found

    # names
    nets = Nets(layout, top)
    named, names, found = name_nets(record, layout, top, nets)
    findings += found

    # guard rings
    findings += ptap_ring_findings({p.name: p.devices for p in primitives if p.kind in PRIMITIVES}, nets, named, unit)
    findings += ntap_ring_findings({p.name: p.block for p in primitives if p.kind == "pmos"}, nets, named, unit)

    # matched pairs; a placed cell's PMOS blocks are exempt too, since its own record judged
    # them, and no capacitor is
    exempt = [(p.name, p.box) for p in primitives if p.kind in PRIMITIVES or (p.kind == "pmos" and p.nested)]
    exempt += [(f"crossover {box}", db.DBox(*box).to_itype(unit)) for box in record["crossovers"]]
    kept = [p.box for p in primitives if p.kind == "capacitor"]
    findings += match_findings(record, nets, named, exempt, unit, kept)

    # mirrors and load pairs: every group or load centred, and twins alike, measured on the
    # drawn gates and resistor segments
    for placed in primitives:
        if placed.kind not in MEASURED:
            continue
        rule, trace, judge = MEASURED[placed.kind]
        try:
            matched, axis = _terms(placed, record, layout, nets, names)
            parts = trace(layout, top, placed.box, nets, names)
        except InputError as error:
            findings.append((rule, f"{placed.name}: {error}"))
            continue
        findings += [(found_rule, f"{placed.name}: {message}") for found_rule, message in judge(parts, matched, axis)]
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
        return name, check_cell(record, layout, top, os.path.dirname(path) or ".")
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
