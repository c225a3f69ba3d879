"""Common-centroid patterns, computed from group sizes rather than typed."""


class PlacementError(ValueError):
    pass


def common_centroid_row(counts):
    """A row of group names whose every group is centred exactly on the row centre.

    COUNTS maps a group name to its number of units, each even.  The left half takes half of
    every group, interleaved so that each group is spread along it, and the right half is its
    mirror image, so each group sits point-symmetric about the centre.
    """
    if not counts:
        raise PlacementError("no groups to place")
    for name, count in counts.items():
        if count <= 0 or count % 2:
            raise PlacementError(f"group {name!r} has {count} units; each group needs a positive even count")
    halves = {name: count // 2 for name, count in counts.items()}
    total = sum(halves.values())
    placed = {name: 0 for name in halves}
    order = {name: index for index, name in enumerate(counts)}
    left = []
    for step in range(1, total + 1):
        # the group furthest behind its even share so far goes next; ties go to the larger
        # group, then to the one named first
        name = max(halves, key=lambda g: (halves[g] * step / total - placed[g], halves[g], -order[g]))
        placed[name] += 1
        left.append(name)
    return left + left[::-1]


def centroid(pattern, name, pitch=1.0):
    """Centroid of group NAME along PATTERN, with the row centre at 0."""
    positions = [(index - (len(pattern) - 1) / 2) * pitch for index, group in enumerate(pattern) if group == name]
    if not positions:
        raise PlacementError(f"group {name!r} is not in the pattern")
    return sum(positions) / len(positions)
