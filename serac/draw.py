"""Small helpers that put boxes, labels and cut arrays on named layers of a klayout.db cell."""

import klayout.db as db

from serac.tech import LAYERS, RULES, dbu

GRID = 5  # database units; every drawn edge lies on the kit's 5 nm grid


def snap(value_um):
    return int(round(dbu(value_um) / GRID)) * GRID


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    """Insert a box given in um; corners may come in any order."""
    left, right = sorted((x0, x1))
    bottom, top = sorted((y0, y1))
    shape = db.Box(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def centred(cell, name, x, y, width, height):
    return box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, metal, text, x, y, width=0.2, height=0.2):
    """A port: pin box and text on the pin and text purposes of METAL, over drawn metal."""
    centred(cell, metal + ".pin", x, y, width, height)
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


def contacts(cell, start, end, across, vertical=False):
    """Cont cuts spread evenly from START to END along a line at ACROSS, horizontal unless VERTICAL.

    The span is first shrunk to the grid, so that every cut keeps its size and its space however
    START and END fall.
    """
    size, space = dbu(RULES["Cnt.a"]), dbu(RULES["Cnt.b"])
    low = -(-dbu(start) // GRID) * GRID
    high = dbu(end) // GRID * GRID
    count = max(1, (high - low + space) // (size + space))
    used = count * size + (count - 1) * space
    first = low + max(0, high - low - used) // 2 // GRID * GRID
    middle = snap(across)
    half = size // 2
    layer_index = layer(cell.layout(), "Cont")
    for index in range(count):
        cut_low = first + index * (size + space)
        if vertical:
            shape = db.Box(middle - half, cut_low, middle + half, cut_low + size)
        else:
            shape = db.Box(cut_low, middle - half, cut_low + size, middle + half)
        cell.shapes(layer_index).insert(shape)
    return count


def region(cell, name, recursive=True):
    index = layer(cell.layout(), name)
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))
