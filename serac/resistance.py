"""The load resistance by hand, from the kit's rppd sheet and head resistance, and its judgement."""

import math
import os
import re

from serac import bench, measure

TOLERANCE = 0.05


def _read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None


def sheet_resistance(corner="res_typ", models=None):
    """rsh_rppd in Ohm per square from the kit's cornerRES.lib section CORNER."""
    path = os.path.join(models or bench.models(), "cornerRES.lib")
    match = re.search(rf"^\.LIB {re.escape(corner)}\s*$(.*?)^\.ENDL", _read(path), re.M | re.S)
    if not match:
        raise measure.MeasureError(f"{path} has no section {corner}")
    value = re.search(r"^\s*\.param rsh_rppd\s*=\s*([0-9.eE+-]+)\s*$", match.group(1), re.M)
    if not value:
        raise measure.MeasureError(f"{path} section {corner} sets no rsh_rppd")
    return float(value.group(1))


def head_resistance(models=None):
    """The rppd model's resistance of one head times its width (rzspec), in Ohm m."""
    path = os.path.join(models or bench.models(), "resistors_mod.lib")
    match = re.search(r"^\.subckt rppd .*?^\+rzspec=([0-9.eE+-]+)\s*$", _read(path), re.M | re.S)
    if not match:
        raise measure.MeasureError(f"{path} gives no rzspec for rppd")
    return float(match.group(1))


def load_by_hand(sheet, head, w, l, segments):
    """One load of SEGMENTS equal rppd segments in parallel, W by L in um each, in Ohm."""
    for name, value in (("sheet", sheet), ("head", head), ("w", w), ("l", l), ("segments", segments)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"{name} = {value!r} is not a positive number")
    segment = sheet * l / w + 2 * head / (w * 1e-6)
    return segment / segments


def judge_load(simulated, hand, tolerance=TOLERANCE):
    """The simulated load must lie within TOLERANCE of the hand calculation."""
    for name, value in (("simulated", simulated), ("hand", hand)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"{name} resistance {value!r} is not a positive number")
    error = simulated / hand - 1
    judgement = measure.Judgement(figures={"simulated_ohm": simulated, "hand_ohm": hand, "error": error})
    if abs(error) > tolerance:
        judgement.failures.append(f"load {simulated:.2f} Ohm is {error:+.2%} off the hand calculation "
                                  f"{hand:.2f} Ohm, beyond {tolerance:.0%}")
    return judgement
