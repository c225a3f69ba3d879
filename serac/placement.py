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


# The duty loop's divider: RS1 and RS2 give SEN = (LO + VDD)/2, RD1 to RD4 give REF = 0.75 VDD
DIVIDER_ROLES = ("RS1", "RS2", "RD1", "RD2", "RD3", "RD4")


def _ratio_series(numerator, denominator, order):
    """Taylor coefficients in g, up to ORDER, of (n0 + n1 g) / (d0 + d1 g)."""
    (n0, n1), (d0, d1) = numerator, denominator
    ratio = -d1 / d0
    return [(n0 * ratio ** k + (n1 * ratio ** (k - 1) if k else 0)) / d0 for k in range(order + 1)]


def _divider_coefficients(position, order=2):
    """Taylor coefficients in g of (SEN - REF) / VDD, with unit ROLE at R (1 + g POSITION[ROLE]).

    LO sits at its 50 % duty average, VDD/2.  Each node voltage is a ratio of two sums of unit
    resistances, which are linear in g, so each expands exactly.
    """
    from fractions import Fraction

    sense_1, sense_2 = position["RS1"], position["RS2"]
    divider = [position[role] for role in ("RD1", "RD2", "RD3", "RD4")]
    sensed = _ratio_series((Fraction(3, 2), sense_1 + sense_2 / 2), (2, sense_1 + sense_2), order)
    reference = _ratio_series((3, sum(divider[1:])), (4, sum(divider)), order)
    return [s - r for s, r in zip(sensed, reference)]


def divider_error_terms(order):
    """Error terms of SEN - REF, per VDD, for the divider's roles in ORDER along the row.

    Slot positions are counted in unit pitches from the row centre.  'linear' and 'quadratic'
    are the coefficients of g and g squared under a linear gradient R (1 + g x); 'curvature' is
    the coefficient of h under a bowl R (1 + h x^2), to first order.
    """
    if (not isinstance(order, (list, tuple)) or len(order) != len(DIVIDER_ROLES)
            or set(order) != set(DIVIDER_ROLES)):
        raise PlacementError(f"a divider order holds {', '.join(DIVIDER_ROLES)} once each, not {order!r}")
    from fractions import Fraction

    middle = Fraction(len(order) - 1, 2)
    position = {role: index - middle for index, role in enumerate(order)}
    _, linear, quadratic = _divider_coefficients(position)
    # the first-order coefficient is linear in the positions, so a bowl is read off the squares
    curvature = _divider_coefficients({role: x * x for role, x in position.items()}, order=1)[1]
    return {"linear": linear, "quadratic": quadratic, "curvature": curvature}


def _interleaving(order):
    """How often the row changes between the sensed pair and the divider."""
    groups = [role[:2] for role in order]
    return sum(1 for left, right in zip(groups, groups[1:]) if left != right)


def divider_pattern():
    """Order of the six divider units, left to right, that cancels a linear gradient in SEN - REF.

    To first order, SEN - REF = g VDD (2 x_RS1 - 2 x_RS2 + 3 x_RD1 - x_RD2 - x_RD3 - x_RD4) / 16.
    Of the orders that cancel this exactly, the one with the least g squared term wins, then
    the one that interleaves the sensed pair and the divider most, then the least sensitive to
    a bowl gradient, then the first by role index.  Only 24 orders cancel it, all with the sensed
    pair side by side at one end of the row, and they tie on the first two keys.
    """
    from itertools import permutations

    best = None
    for order in permutations(DIVIDER_ROLES):
        terms = divider_error_terms(order)
        if terms["linear"] != 0:
            continue
        key = (abs(terms["quadratic"]), -_interleaving(order), abs(terms["curvature"]),
               [DIVIDER_ROLES.index(role) for role in order])
        if best is None or key < best[0]:
            best = (key, list(order))
    if best is None:
        raise PlacementError("no order of the divider cancels a linear gradient")
    return best[1]
