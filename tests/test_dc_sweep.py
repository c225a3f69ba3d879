"""The dc bench's sweep against operating points solved one by one, on the extracted core at tt.

Both decks get 1 mV from IP to IN and from QP to QN, so the differential output differs from
pair to pair and a point solved as the wrong code would show. The sweep runs over a window of
its positions that holds seven table entries, and the fault dump_path_removed is compared too,
because there the common mode moves with D[4].
"""

import os
import shutil
import subprocess
import sys

import pytest

from serac import params
from serac.measure import MeasureError, read_columns
from serac.rotator import codes, dc_bench, decks, table

CONFIG = "signoff/rotator.toml"
TIME_LIMIT = 900          # s, one signoff sim
OFFSET = 1e-3             # V, from IP to IN and from QP to QN
WINDOW = (608, 735)       # sweep positions, holding table entries 9, 11 to 15 and 17
PAIRS_COMPARED = 20
SMALLEST_GAIN = 4         # abs(g_I + g_Q) of a pair compared, so that its output is well above the solver's
RELATIVE = 0.01           # on the differential output
COMMON_MODE_TOLERANCE = 1e-6  # V
FAULT = os.path.join("tests", "faults", "dump_path_removed.patch")


def compared_pairs():
    """The table entries in the window and other valid pairs spread over it, PAIRS_COMPARED in all."""
    inside = [decks.sweep_code(position) for position in range(WINDOW[0], WINDOW[1] + 1)]
    usable = [pair for pair in inside
              if pair in codes.PAIRS and abs(codes.axis_gain(pair[0]) + codes.axis_gain(pair[1])) >= SMALLEST_GAIN]
    entries = [pair for pair in usable if pair in {(item.code_i, item.code_q) for item in table.read()}]
    others = [pair for pair in usable if pair not in entries]
    step = len(others) / (PAIRS_COMPARED - len(entries))
    return entries + [others[int(index * step)] for index in range(PAIRS_COMPARED - len(entries))]


def simulate(root, name, text):
    """Run the deck TEXT as the dc bench at tt in the project at ROOT, and return its record."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    deck = os.path.join("build", "dc_sweep", f"{name}.sp")
    os.makedirs(os.path.join(root, "build", "dc_sweep"), exist_ok=True)
    with open(os.path.join(root, deck), "w") as handle:
        handle.write(text)
    out = os.path.join("build", "dc_sweep", name)
    command = ["signoff", "sim", CONFIG, "dc", "--corner", "tt", "--samples", "0", "-D", f"dc_deck={deck}",
               "--out", out]
    # the post script refuses these records, which are not the bench's, so only the record is read
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=TIME_LIMIT)
    record = os.path.join(root, out, "spec", "dc", "tt", decks.DC_FILE)
    if not os.path.isfile(record):
        pytest.fail(f"{' '.join(command)} wrote no record:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return record


def read_direct(path, pairs):
    """{pair: (common mode, differential output)} from the deck of operating points."""
    rows = read_columns(path, 5, ("common_mode", "differential", "code", "code_set"))
    if len(rows) != len(pairs):
        raise MeasureError(f"{path}: {len(rows)} operating points, expected {len(pairs)}")
    found = {}
    for (_, common_mode, differential, code, code_set), (code_i, code_q) in zip(rows, pairs):
        if round(code) != code_set or code_set != code_i + codes.CODES * code_q:
            raise MeasureError(f"{path}: code {code:g} read back where {code_set:g} was set")
        found[(code_i, code_q)] = (common_mode, differential)
    return found


def compare(root):
    pairs = compared_pairs()
    sweep = dc_bench.read_sweep(simulate(root, "sweep", decks.dc_deck(OFFSET, *WINDOW)), *WINDOW)
    direct = read_direct(simulate(root, "direct", decks.direct_deck(pairs, OFFSET)), pairs)
    print(f"\n{'pair':>10}  {'common mode':>12}  {'sweep - direct':>14}  {'differential':>12}  {'sweep / direct':>14}")
    for pair in pairs:
        (swept_cm, swept_diff), (direct_cm, direct_diff) = sweep[pair], direct[pair]
        print(f"{str(pair):>10}  {direct_cm:12.6f}  {1e6 * (swept_cm - direct_cm):11.3f} uV  "
              f"{1e3 * direct_diff:9.4f} mV  {swept_diff / direct_diff:14.6f}")
    return pairs, sweep, direct


def check(pairs, sweep, direct):
    for pair in pairs:
        (swept_cm, swept_diff), (direct_cm, direct_diff) = sweep[pair], direct[pair]
        assert swept_diff == pytest.approx(direct_diff, rel=RELATIVE), pair
        assert swept_cm == pytest.approx(direct_cm, abs=COMMON_MODE_TOLERANCE), pair


def test_the_compared_pairs():
    pairs = compared_pairs()
    assert len(set(pairs)) == PAIRS_COMPARED
    assert len({(item.code_i, item.code_q) for item in table.read()} & set(pairs)) == 7
    assert all(abs(codes.axis_gain(code_i) + codes.axis_gain(code_q)) >= SMALLEST_GAIN for code_i, code_q in pairs)


def test_the_sweep_against_operating_points():
    check(*compare(params.ROOT))


def test_the_sweep_against_operating_points_with_the_dump_path_removed(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(params.ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", os.path.join(params.ROOT, FAULT)], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    built = subprocess.run([sys.executable, "-m", "serac.build", "--gds", "build/gds", "--netlists", "build/netlists"],
                           cwd=copy, capture_output=True, text=True, timeout=TIME_LIMIT)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]

    pairs, sweep, direct = compare(copy)
    check(pairs, sweep, direct)
    # each axis whose D[4] is low takes I_u R_L / 2 off the loads, about 9.7 mV at tt
    common_modes = [direct[pair][0] for pair in pairs]
    assert max(common_modes) - min(common_modes) > 5e-3
