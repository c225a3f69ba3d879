"""Reading of bench results and the circuit judgements of the selector cells.

A bench deck prints each result as a "name = value" line; parse_results turns the ngspice
output into a mapping and refuses anything it cannot read. Each judgement takes plain numbers,
compares them with its limits and returns a Judgement that lists every limit it broke.
"""

import math
import os
import re
import sys
from dataclasses import dataclass, field

RESULT_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"\berror\b|\baborted\b", re.IGNORECASE)


class MeasureError(ValueError):
    pass


@dataclass
class Judgement:
    figures: dict
    failures: list = field(default_factory=list)
    worst: dict = field(default_factory=dict)  # figure name: the case that gave it

    @property
    def passed(self):
        return not self.failures

    def __str__(self):
        figures = ", ".join(f"{name} = {value:.6g}" + (f" at {self.worst[name]}" if name in self.worst else "")
                            for name, value in self.figures.items())
        if self.passed:
            return f"pass ({figures})"
        return f"fail: {'; '.join(self.failures)} ({figures})"


def parse_results(text, required=()):
    results = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if ERROR_LINE.search(line):
            raise MeasureError(f"simulator reported an error on output line {number}: {line.strip()}")
        match = RESULT_LINE.match(line)
        if not match:
            continue
        name, text_value = match.groups()
        if name in results:
            raise MeasureError(f"{name} is printed twice (output line {number})")
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"{name} has no numeric value on output line {number}: {text_value!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite on output line {number}: {text_value!r}")
        results[name] = value

    missing = [name for name in required if name not in results]
    if missing:
        raise MeasureError(f"missing from the output: {', '.join(missing)}")
    return results


def post_script(label, lines, folder=None, errors=(MeasureError,)):
    """Run a bench's post script on the run folder FOLDER (default: SIGNOFF_DIR).

    LINES(folder) returns the "name = value" lines to print. They are printed only when all of
    them could be made; otherwise the error goes to stderr under LABEL. Returns the exit code:
    0, 1 for a refused run, 2 when no folder is given.
    """
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{label}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        printed = list(lines(folder))
    except errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for line in printed:
        print(line)
    return 0


def read_columns(path, columns, names=None):
    """The rows of numbers in a file that ngspice's wrdata wrote, each with COLUMNS of them.

    With NAMES, the first line must be the header that wr_vecnames writes: the scale's name,
    then NAMES. Every other line must hold COLUMNS finite numbers.
    """
    try:
        with open(path) as handle:
            lines = [(number, line) for number, line in enumerate(handle.read().splitlines(), start=1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if names is not None:
        if not lines:
            raise MeasureError(f"{path} is empty")
        header = lines.pop(0)[1].split()
        if tuple(header[1:]) != tuple(names):
            raise MeasureError(f"{path}: the columns are {header}, expected a scale, then {', '.join(names)}")
    rows = []
    for number, line in lines:
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path} line {number}: {len(words)} fields, expected {columns}: {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: a value is not finite")
        rows.append(values)
    return rows


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise MeasureError(f"{name} must be positive: {value!r}")
    return value


def magnitude_mismatch(first, second):
    """Difference of two magnitudes relative to the larger one."""
    first, second = abs(first), abs(second)
    larger = max(first, second)
    if larger == 0:
        raise MeasureError("both magnitudes are zero")
    return abs(first - second) / larger


def judge_unit_polarity(gain_plus, gain_minus, limit=0.01):
    """Unit cell with S high (weight +1) and with SB high (weight -1).

    The pairs invert, so S high must give a negative v_od/v_id and SB high a positive one.
    """
    gain_plus = _number("gain_plus", gain_plus)
    gain_minus = _number("gain_minus", gain_minus)
    mismatch = magnitude_mismatch(gain_plus, gain_minus)
    judgement = Judgement({"gain_plus": gain_plus, "gain_minus": gain_minus, "mismatch": mismatch})

    if not gain_plus < 0:
        judgement.failures.append("S high does not invert")
    if not gain_minus > 0:
        judgement.failures.append("SB high inverts")
    if mismatch > limit:
        judgement.failures.append(f"magnitudes differ by {mismatch:.3%}, more than {limit:.3%}")
    return judgement


def judge_minus_one(gain_minus_one, gain_zero, common_mode_minus_one, common_mode_zero, unit_gain,
                    gain_limit=0.01, zero_limit=0.01, common_mode_limit=1e-3):
    """The -1 cell with DX high (-1) and with DXB high (0), against the unit gain of selector_w1."""
    gain_minus_one = _number("gain_minus_one", gain_minus_one)
    gain_zero = _number("gain_zero", gain_zero)
    common_mode_minus_one = _number("common_mode_minus_one", common_mode_minus_one)
    common_mode_zero = _number("common_mode_zero", common_mode_zero)
    unit_gain = _number("unit_gain", unit_gain)
    if unit_gain == 0:
        raise MeasureError("unit_gain is zero")

    mismatch = magnitude_mismatch(gain_minus_one, unit_gain)
    residue = abs(gain_zero) / abs(unit_gain)
    common_mode_step = abs(common_mode_minus_one - common_mode_zero)
    judgement = Judgement({"gain_minus_one": gain_minus_one, "gain_zero": gain_zero, "mismatch": mismatch,
                           "residue": residue, "common_mode_step": common_mode_step})

    if not gain_minus_one > 0:
        judgement.failures.append("DX high inverts")
    if mismatch > gain_limit:
        judgement.failures.append(f"-1 gain is off the unit gain by {mismatch:.3%}, more than {gain_limit:.3%}")
    if not residue < zero_limit:
        judgement.failures.append(f"0 state keeps {residue:.3%} of the unit gain, not under {zero_limit:.3%}")
    if common_mode_step > common_mode_limit:
        judgement.failures.append(f"output common mode moves {common_mode_step * 1e3:.4f} mV, "
                                  f"more than {common_mode_limit * 1e3:.4f} mV")
    return judgement


def hand_gain(gm, load, gds=0.0):
    """Differential gain of a resistively loaded pair, gm (R_L || r_o), with r_o = 1/gds."""
    return gm / (1.0 / load + gds)


def judge_hand_gain(gain, gm, load, gds=0.0, limit=0.10):
    """Simulated gain magnitude against gm (R_L || r_o) of one pair device."""
    gain = _number("gain", gain)
    gm = _positive("gm", gm)
    load = _positive("load", load)
    gds = _number("gds", gds)
    if gds < 0:
        raise MeasureError(f"gds must not be negative: {gds!r}")

    expected = hand_gain(gm, load, gds)
    error = abs(abs(gain) - expected) / expected
    judgement = Judgement({"gain": gain, "hand_gain": expected, "error": error})

    if error > limit:
        judgement.failures.append(f"gain is {error:.3%} off the hand figure, more than {limit:.3%}")
    return judgement
