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
    """Cont cuts spread evenly from START to END along a line at ACROSS, horizontal unless VERTICAL."""
    size, space = RULES["Cnt.a"], RULES["Cnt.b"]
    count = max(1, int((end - start + space) // (size + space)))
    used = count * size + (count - 1) * space
    first = start + (end - start - used) / 2
    for index in range(count):
        low = first + index * (size + space)
        if vertical:
            box(cell, "Cont", across - size / 2, low, across + size / 2, low + size)
        else:
            box(cell, "Cont", low, across - size / 2, low + size, across + size / 2)
    return count


def region(cell, name, recursive=True):
    index = layer(cell.layout(), name)
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))
