"""Track-grid router: Metal2 runs horizontal, Metal3 vertical, with via stacks down to Metal1.

Every wire is kept with its net, and a wire that comes closer than the kit's spacing to a
wire of another net on the same layer is refused, so what the router draws is clean by
construction and the kit's deck stays the final judge.  A matched pair is routed once for
its first net and reflected about the cell axis for the second.
"""

import math

from serac import draw
from serac.tech import METALS, RULES, TRACK_PITCH, VIAS, WIRE_WIDTH

VIA_SIZE = {"Via1": RULES["V1.a"], "Via2": RULES["Vn.a"], "Via3": RULES["Vn.a"]}
SPACE = {"Metal1": RULES["M1.b"], "Metal2": RULES["Mn.b"], "Metal3": RULES["Mn.b"],
         "Metal4": RULES["Mn.b"], "Via1": RULES["V1.b"], "Via2": RULES["Vn.b"], "Via3": RULES["Vn.b"]}
MIN_AREA = {"Metal1": RULES["M1.d"], "Metal2": RULES["Mn.d"], "Metal3": RULES["Mn.d"], "Metal4": RULES["Mn.d"]}
EPSILON = 1e-6
ARRAY_SPACE = 0.29  # V2.b1 and V3.b1, cuts in an array of more than 3 rows and 3 columns
STRAP_END = RULES["Vn.a"] / 2 + RULES["Mn.c1"]  # a strap runs this far past the via at its end


class RoutingError(RuntimeError):
    pass


def pad_length(metal, across):
    """Length of a via landing pad ACROSS wide that meets the minimum area, on a 10 nm step."""
    return math.ceil(MIN_AREA[metal] / across / 0.01 - EPSILON) * 0.01


class Grid:
    """Tracks at a fixed pitch, with track 0 on the cell axis so that track -k mirrors track k."""

    def __init__(self, pitch=TRACK_PITCH, axis=0.0):
        self.pitch = pitch
        self.axis = axis

    def x(self, column):
        return self.axis + column * self.pitch

    def y(self, row, origin=0.0):
        return origin + row * self.pitch

    def column(self, x):
        value = (x - self.axis) / self.pitch
        if abs(value - round(value)) > EPSILON:
            raise RoutingError(f"x = {x:.3f} is off the track grid")
        return int(round(value))


class Router:
    def __init__(self, cell, axis=0.0, width=WIRE_WIDTH):
        self.cell = cell
        self.axis = axis
        self.width = width
        self.wires = []  # (layer, net, (x0, y0, x1, y1))

    # bookkeeping
    def _check(self, name, net, rect):
        x0, y0, x1, y1 = rect
        space = SPACE.get(name, 0.0)
        for other_layer, other_net, (a0, b0, a1, b1) in self.wires:
            if other_layer != name or other_net == net:
                continue
            gap_x = max(a0 - x1, x0 - a1)
            gap_y = max(b0 - y1, y0 - b1)
            if max(gap_x, gap_y) < space - EPSILON:
                raise RoutingError(
                    f"{name} of {net} at ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f}) is too close to {other_net}")

    def add(self, name, net, x0, y0, x1, y1):
        return self.add_all(net, [(name, x0, y0, x1, y1)])[0]

    def add_all(self, net, shapes):
        """Draw SHAPES (layer, x0, y0, x1, y1) of NET only if none of them breaks a spacing.

        A via is refused whole, so a refused pad never leaves its cut behind.
        """
        rects = [(name, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))) for name, x0, y0, x1, y1 in shapes]
        for name, rect in rects:
            self._check(name, net, rect)
        for name, rect in rects:
            self.wires.append((name, net, rect))
            draw.box(self.cell, name, *rect)
        return [rect for _, rect in rects]

    def claim(self, name, net, x0, y0, x1, y1):
        """Record a wire drawn by someone else, such as a device terminal."""
        rect = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self._check(name, net, rect)
        self.wires.append((name, net, rect))

    # wires
    def strap_m2(self, net, y, x0, x1, width=None):
        """A horizontal Metal2 strap whose ends reach past x0 and x1 by a via end enclosure."""
        width = width or self.width
        extra = STRAP_END
        left, right = sorted((x0, x1))
        return self.add("Metal2", net, left - extra, y - width / 2, right + extra, y + width / 2)

    def strap_m3(self, net, x, y0, y1, width=None):
        width = width or self.width
        extra = STRAP_END
        bottom, top = sorted((y0, y1))
        return self.add("Metal3", net, x - width / 2, bottom - extra, x + width / 2, top + extra)

    def via(self, net, name, x, y, horizontal_below=True, horizontal_above=None):
        """One cut of NAME at (x, y) with end-enclosed landing pads on the metals below and above.

        The pad above runs across the pad below unless HORIZONTAL_ABOVE says otherwise.
        """
        self.add_all(net, self._via_shapes(name, x, y, horizontal_below, horizontal_above))

    def _via_shapes(self, name, x, y, horizontal_below=True, horizontal_above=None):
        index = VIAS.index(name)
        below, above = METALS[index], METALS[index + 1]
        size = VIA_SIZE[name]
        side = RULES["V1.c"] if name == "Via1" else RULES["Vn.c"]
        end = RULES["V1.c1"] if name == "Via1" else RULES["Vn.c1"]
        if horizontal_above is None:
            horizontal_above = not horizontal_below
        shapes = [(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)]
        for metal, horizontal in ((below, horizontal_below), (above, horizontal_above)):
            pad_side = max(side, (self.width - size) / 2 if metal != "Metal1" else side)
            across = size + 2 * pad_side
            # a pad that stands alone must still meet the layer's minimum area
            along = max(size + 2 * end, pad_length(metal, across))
            if horizontal:
                shapes.append((metal, x - along / 2, y - across / 2, x + along / 2, y + across / 2))
            else:
                shapes.append((metal, x - across / 2, y - along / 2, x + across / 2, y + along / 2))
        return shapes

    def via_array(self, net, name, x, y, width, height):
        """As many cuts of NAME as fit in WIDTH by HEIGHT around (x, y), under one pad on each metal.

        The pads are the array's box with the end enclosure on every side, so that no notch is
        left between the pads of neighbouring cuts.
        """
        index = VIAS.index(name)
        size = VIA_SIZE[name]
        space = RULES["V1.b"] if name == "Via1" else RULES["Vn.b"]
        end = RULES["V1.c1"] if name == "Via1" else RULES["Vn.c1"]

        def centres(span, centre):
            count = max(1, int((span - 2 * end + space) // (size + space)))
            used = count * size + (count - 1) * space
            return [centre - used / 2 + size / 2 + step * (size + space) for step in range(count)]

        xs, ys = centres(width, x), centres(height, y)
        # an array of more than 3 by 3 cuts needs the wider array space in one direction
        if len(xs) > 3 and len(ys) > 3:
            space = ARRAY_SPACE
            ys = centres(height, y)
        shapes = [(name, cut_x - size / 2, cut_y - size / 2, cut_x + size / 2, cut_y + size / 2)
                  for cut_y in ys for cut_x in xs]
        box = (xs[0] - size / 2 - end, ys[0] - size / 2 - end, xs[-1] + size / 2 + end, ys[-1] + size / 2 + end)
        shapes += [(metal, *box) for metal in (METALS[index], METALS[index + 1])]
        self.add_all(net, shapes)
        return len(xs) * len(ys)

    def via_stack(self, net, x, y, low="Metal1", high="Metal3"):
        """Cuts from LOW up to HIGH at one point; Metal2 pads run horizontal, Metal1 and Metal3 vertical."""
        first, last = METALS.index(low), METALS.index(high)
        shapes = []
        for index in range(first, last):
            shapes += self._via_shapes(VIAS[index], x, y, horizontal_below=METALS[index] == "Metal2")
        self.add_all(net, shapes)

    # matched pairs
    def mirror_x(self, x):
        return 2 * self.axis - x

    def pair(self, nets, wires):
        """Route NETS[0] along WIRES and NETS[1] along their reflection about the axis.

        Each wire is ('m2', y, x0, x1), ('m3', x, y0, y1) or ('stack', x, y, low, high); a strap
        may take its width as a last value.
        """
        first, second = nets
        for kind, *values in wires:
            if kind == "m2":
                y, x0, x1, *width = values
                self.strap_m2(first, y, x0, x1, *width)
                self.strap_m2(second, y, self.mirror_x(x0), self.mirror_x(x1), *width)
            elif kind == "m3":
                x, y0, y1, *width = values
                self.strap_m3(first, x, y0, y1, *width)
                self.strap_m3(second, self.mirror_x(x), y0, y1, *width)
            elif kind == "stack":
                x, y, low, high = values
                self.via_stack(first, x, y, low, high)
                self.via_stack(second, self.mirror_x(x), y, low, high)
            else:
                raise RoutingError(f"unknown wire kind {kind!r}")
