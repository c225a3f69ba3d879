"""Figures of the dc bench, read from the file that benches/dc.sp writes into its run folder.

signoff runs `python3 -m serac.rotator.dc_bench` after every run of the deck, with the run
folder in SIGNOFF_DIR. The pairs must be exactly those of the dc bench (decks.dc_pairs) or all
961 valid ones (`make dc-full`), each once and each read back from the bit nodes as the code
that the deck set, and the spread of their output common mode is printed, or nothing and a
non-zero exit when the file cannot be read.
"""

import os
import sys

from serac.measure import MeasureError, post_script, read_columns
from serac.rotator import codes, decks

NAMES = ("common_mode", "code", "code_set")
VALID = frozenset(codes.PAIRS)
BENCH = frozenset(decks.dc_pairs())
CODE_TOLERANCE = 1e-6


def read_codes(path):
    """{(I code, Q code): output common mode in V} for the dc bench's pairs or all valid ones."""
    found = {}
    for number, (_, common_mode, code, code_set) in enumerate(read_columns(path, len(NAMES) + 1, NAMES), start=1):
        index = round(code)
        if abs(code - index) > CODE_TOLERANCE or not 0 <= index < codes.CODES ** 2:
            raise MeasureError(f"{path} row {number}: {code!r} is not a code")
        if code_set != index:
            raise MeasureError(f"{path} row {number}: the bit nodes read back code {index}, "
                               f"where the deck set {code_set:g}")
        pair = (index % codes.CODES, index // codes.CODES)
        if pair not in VALID:
            raise MeasureError(f"{path} row {number}: code {index} holds the refused code {codes.REFUSED_CODE}")
        if pair in found:
            raise MeasureError(f"{path} row {number}: code {index} appears twice")
        found[pair] = common_mode

    if set(found) not in (BENCH, VALID):
        raise MeasureError(f"{path}: {len(found)} code pairs, not the {len(BENCH)} of the dc bench "
                           f"({len(BENCH - set(found))} of them missing) nor all {len(VALID)} valid ones")
    return found


def spread(common_modes):
    """Spread of the output common mode over the pairs, with the pairs at its ends."""
    valid = {pair: value for pair, value in common_modes.items() if pair in VALID}
    if set(valid) not in (BENCH, VALID) or len(valid) != len(common_modes):
        raise MeasureError(f"{len(common_modes)} pairs, not the dc bench's nor all valid ones")
    low = min(valid, key=valid.get)
    high = max(valid, key=valid.get)
    return {
        "cm_spread_mv": 1e3 * (valid[high] - valid[low]),
        "cm_min_v": valid[low],
        "cm_max_v": valid[high],
        "cm_low_pair": low,
        "cm_high_pair": high,
    }


def lines(folder):
    figures = spread(read_codes(os.path.join(folder, decks.DC_FILE)))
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
