"""Figures of the dc bench, read from the file that benches/dc.sp writes into its run folder.

signoff runs `python3 -m serac.rotator.dc_bench` after every run of the deck, with the run
folder in SIGNOFF_DIR. The deck sweeps a code index in half steps, and only the whole steps are
the core alone: each must be there once and in order, and must read back from the bit nodes as
the code that the sweep sets there. The spread of the output common mode over the 961 valid pairs
is printed, or nothing and a non-zero exit when the file cannot be read.
"""

import os
import sys

from serac.measure import MeasureError, post_script, read_columns
from serac.rotator import codes, decks

NAMES = ("common_mode", "differential", "code")
VALID = frozenset(codes.PAIRS)
CODE_TOLERANCE = 1e-6


def read_sweep(path, first=0, last=decks.SWEEP_POINTS - 1):
    """{(I code, Q code): (common mode, differential output) in V} at the whole steps FIRST to
    LAST of the sweep, less the pairs that hold the refused code."""
    rows = read_columns(path, len(NAMES) + 1, NAMES)
    steps = decks.sweep_steps(first, last)
    if len(rows) != len(steps):
        raise MeasureError(f"{path}: {len(rows)} points, expected {len(steps)} "
                           f"for the sweep from {first} to {last} in half steps")
    found = {}
    for number, ((index, common_mode, differential, code), step) in enumerate(zip(rows, steps), start=1):
        if abs(index - step) > CODE_TOLERANCE:
            raise MeasureError(f"{path} row {number}: index {index:g}, expected {step:g}")
        if step != int(step):
            continue
        position = int(step)
        read_back = round(code)
        if abs(code - read_back) > CODE_TOLERANCE:
            raise MeasureError(f"{path} row {number}: {code!r} is not a code")
        code_i, code_q = decks.sweep_code(position)
        if read_back != code_i + codes.CODES * code_q:
            raise MeasureError(f"{path} row {number}: the bit nodes read back code {read_back}, "
                               f"where the sweep sets {code_i + codes.CODES * code_q} at {position}")
        if (code_i, code_q) in VALID:
            found[(code_i, code_q)] = (common_mode, differential)
    return found


def spread(common_modes):
    """Spread of the output common mode over all valid pairs, with the pairs at its ends."""
    if set(common_modes) != VALID:
        raise MeasureError(f"{len(common_modes)} pairs, not all {len(VALID)} valid ones "
                           f"({len(VALID - set(common_modes))} of them missing)")
    low = min(common_modes, key=common_modes.get)
    high = max(common_modes, key=common_modes.get)
    return {
        "cm_spread_mv": 1e3 * (common_modes[high] - common_modes[low]),
        "cm_min_v": common_modes[low],
        "cm_max_v": common_modes[high],
        "cm_low_pair": low,
        "cm_high_pair": high,
    }


def lines(folder):
    sweep = read_sweep(os.path.join(folder, decks.DC_FILE))
    figures = spread({pair: values[0] for pair, values in sweep.items()})
    for name in ("cm_spread_mv", "cm_min_v", "cm_max_v"):
        yield f"{name} = {figures[name]:.6g}"
    for end in ("low", "high"):
        code_i, code_q = figures[f"cm_{end}_pair"]
        yield f"cm_{end}_code_i = {code_i}"
        yield f"cm_{end}_code_q = {code_q}"


def main(folder=None):
    return post_script("dc bench", lines, folder)


if __name__ == "__main__":
    sys.exit(main())
