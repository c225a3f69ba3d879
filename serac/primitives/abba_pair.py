"""Differential pair drawn as A B B A islands with a dummy at each end."""

from serac.placement import common_centroid_row
from serac.primitives.row import Exit, Group, draw_row


def draw_abba_pair(layout, name, w, l, halves, a, b, source, source_exit, half_width=None, flip=False):
    """Pair of two devices A and B of HALVES islands each (an even count).

    A and B are dicts with the gate and drain nets and their exits:
    {"gate": "INP", "drain": "OUTP", "gate_column": -5, "drain_column": -3}.
    Gates and drains leave upwards and the source downwards.  FLIP puts the gates below the
    row, so they leave downwards, and the source then leaves downwards across the row.
    """
    gate_direction = "down" if flip else "up"
    groups = {}
    for key, device in (("A", a), ("B", b)):
        groups[key] = Group(
            gate=device["gate"], drain=device["drain"],
            gate_exit=Exit(device["gate"], device["gate_column"], gate_direction),
            drain_exit=Exit(device["drain"], device["drain_column"], "up"),
        )
    pattern = common_centroid_row({"A": halves, "B": halves})
    return draw_row(layout, name, "pair", w, l, groups, pattern, source,
                    Exit(source, source_exit, "down"), half_width=half_width, flip=flip)
