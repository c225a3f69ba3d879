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


def tail_grid(groups, rows, reference):
    """Grid of a tail array of both axes, bottom row first, each entry a drain net or None.

    GROUPS lists (I net, Q net, units) for the groups of one axis.  Every unit is two halves, and
    a block of four cells (r, c), (r, C-1-c), (R-1-r, C-1-c) and (R-1-r, c) holds two halves of
    one I group on a diagonal and the two halves of its Q twin on the other, so every group is
    point-symmetric about the centre and each Q group is the mirror image of its I group.  The
    blocks are dealt out from the centre outwards, so that every group spreads over all radii.
    The middle column holds the two reference halves in its middle rows, and dummies elsewhere.
    """
    if rows <= 0 or rows % 4:
        raise PlacementError(f"a tail array needs a positive multiple of 4 rows, not {rows}")
    if not groups:
        raise PlacementError("no groups to place")
    for i_net, q_net, units in groups:
        if not isinstance(units, int) or units <= 0:
            raise PlacementError(f"group {i_net}/{q_net} has {units!r} units; each needs a positive count")
    total = sum(units for _, _, units in groups)
    if total % (rows // 2):
        raise PlacementError(f"{total} blocks do not fill {rows // 2} block rows")
    middle = total // (rows // 2)
    columns = 2 * middle + 1

    # blocks from the centre outwards, then dealt to the group furthest behind its share
    blocks = sorted(((row, column) for row in range(rows // 2) for column in range(middle)),
                    key=lambda b: ((middle - b[1]) ** 2 + ((rows - 1) / 2 - b[0]) ** 2, b[0], b[1]))
    placed = [0] * len(groups)
    grid = [[None] * columns for _ in range(rows)]
    for step, (row, column) in enumerate(blocks, start=1):
        index = max(range(len(groups)),
                    key=lambda g: (groups[g][2] * step / total - placed[g], groups[g][2], -g))
        placed[index] += 1
        i_net, q_net, _ = groups[index]
        grid[row][column] = grid[rows - 1 - row][columns - 1 - column] = i_net
        grid[row][columns - 1 - column] = grid[rows - 1 - row][column] = q_net
    grid[rows // 2 - 1][middle] = grid[rows // 2][middle] = reference
    return grid
