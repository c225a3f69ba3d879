"""Row of unit transistors in binary groups, placed common-centroid, with edge dummies."""

from serac.placement import common_centroid_row
from serac.primitives.row import Exit, Group, draw_row


def draw_unit_array(layout, name, w, l, groups, source, source_column, half_width=None):
    """GROUPS is a list of dicts {"name", "units", "gate", "drain", "gate_column", "drain_column"}.

    Every unit is split into two halves so that each group has an even count and sits on the
    centre.  The row is flipped: gates leave downwards, drains upwards, the source downwards.
    """
    nets = {}
    counts = {}
    for group in groups:
        counts[group["name"]] = 2 * group["units"]
        nets[group["name"]] = Group(
            gate=group["gate"], drain=group["drain"],
            gate_exit=Exit(group["gate"], group["gate_column"], "down"),
            drain_exit=Exit(group["drain"], group["drain_column"], "up"),
        )
    pattern = common_centroid_row(counts)
    return draw_row(layout, name, "array", w, l, nets, pattern, source,
                    Exit(source, source_column, "down"), half_width=half_width, flip=True)
