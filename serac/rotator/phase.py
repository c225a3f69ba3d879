"""Integral and differential phase error of a rotator's table, as the paper "A Wideband CMOS Linear
Digital Phase Rotator" defines them in Section II.

P(n) is the output phase of entry n relative to entry 1. IPE(n) = P(n) - (n - 1) 360/count and
DPE(n) = P(n) - P(n - 1) - 360/count, every difference wrapped into (-180, 180], with DPE(1)
taken across the wrap from the last entry back to the first. The figures are the largest
magnitudes.
"""

import numbers

import numpy

from serac.measure import Judgement, MeasureError

ENTRIES = 32
LIMIT = 3.0  # degrees, the ipe_max and dpe_max rows
FIRST_STEP_TOLERANCE = 0.5  # degrees


def wrap(degrees):
    """Angles wrapped into (-180, 180]."""
    return 180.0 - numpy.mod(180.0 - numpy.asarray(degrees, dtype=float), 360.0)


def phase_list(values, count=None, name="phases"):
    """VALUES as a float array, refusing anything but COUNT finite real numbers."""
    if values is None or isinstance(values, (str, bytes)):
        raise MeasureError(f"{name}: expected a list of numbers, got {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise MeasureError(f"{name}: expected a list of numbers, got {values!r}") from None
    for index, value in enumerate(items):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise MeasureError(f"{name}: item {index + 1} is not a number: {value!r}")
    array = numpy.array(items, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{name}: the list is empty")
    if count is not None and array.size != count:
        raise MeasureError(f"{name}: {array.size} phases, expected {count}")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name}: a phase is not finite")
    return array


def errors(phases, count=ENTRIES):
    """IPE(1..count) and DPE(1..count) in degrees, DPE(1) across the wrap."""
    phases = phase_list(phases, count)
    step = 360.0 / count
    relative = phases - phases[0]
    ipe = wrap(relative - step * numpy.arange(count))
    dpe = wrap(phases - numpy.roll(phases, 1) - step)
    return ipe, dpe


def judge(phases, count=ENTRIES, limit=LIMIT):
    """The largest IPE and DPE magnitudes against LIMIT degrees."""
    ipe, dpe = errors(phases, count)
    ipe_at, dpe_at = int(numpy.argmax(numpy.abs(ipe))), int(numpy.argmax(numpy.abs(dpe)))
    judgement = Judgement({"ipe_max_deg": float(abs(ipe[ipe_at])), "dpe_max_deg": float(abs(dpe[dpe_at]))})
    if abs(ipe[ipe_at]) > limit:
        judgement.failures.append(f"IPE({ipe_at + 1}) is {ipe[ipe_at]:+.4f} deg, beyond {limit} deg")
    if abs(dpe[dpe_at]) > limit:
        judgement.failures.append(f"DPE({dpe_at + 1}) is {dpe[dpe_at]:+.4f} deg, beyond {limit} deg")
    return judgement


def judge_first_step(first, second, count=ENTRIES, tolerance=FIRST_STEP_TOLERANCE):
    """P(2) - P(1) must be +360/count degrees within TOLERANCE, with its sign."""
    first, second = phase_list([first, second], 2, "first two phases")
    step = float(wrap(second - first))
    expected = 360.0 / count
    judgement = Judgement({"first_step_deg": step})
    if abs(step - expected) > tolerance:
        judgement.failures.append(f"P(2) - P(1) is {step:+.4f} deg, not {expected:+.4f} deg within {tolerance} deg")
    return judgement
