"""Choice of the table codes from a constellation of output phasors.

For each target we take the point of closest phase among the points whose amplitude lies in a
window of W dB, counting only points within half a step of the target, so that a target with
none fails. Equal phase errors go to the amplitude nearest the middle of the window (in dB).
Unless its top is given, the window is placed where the worst error is smallest, the highest
of equal placements winning; only tops on a point's amplitude need trying, because a window
slid down until its top meets the largest amplitude inside it loses no point.
"""

import math
from dataclasses import dataclass

import numpy

from serac.rotator import phase

TIE = 1e-9  # degrees, and the relative tolerance on amplitudes at the window edges


class SelectionError(ValueError):
    pass


@dataclass
class Selection:
    indices: tuple  # chosen point for each target, into the constellation
    errors: numpy.ndarray  # phase of each chosen point less its target, in degrees
    top: float  # window edges, in the constellation's units
    bottom: float
    window_db: float

    @property
    def worst(self):
        return float(numpy.max(numpy.abs(self.errors)))


def select(points, window_db, count=phase.ENTRIES, top=None, offset=0.0):
    """The COUNT codes chosen from POINTS (complex, one per code) in a window of WINDOW_DB."""
    points = _points(points)
    if not (_real(window_db) and window_db > 0):
        raise SelectionError(f"the window must be a positive number of dB, not {window_db!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise SelectionError(f"the number of targets must be an integer of 2 or more, not {count!r}")
    if top is not None and not (_real(top) and top > 0):
        raise SelectionError(f"the window top must be a positive number, not {top!r}")
    if not _real(offset):
        raise SelectionError(f"the target offset must be a number of degrees, not {offset!r}")

    amplitudes = numpy.abs(points)
    phases = numpy.degrees(numpy.angle(points))
    targets = offset + numpy.arange(count) * 360.0 / count
    if top is not None:
        choice, missing = _choose(amplitudes, phases, targets, top, window_db)
        if missing:
            raise SelectionError(f"no point of the {window_db} dB window under {top:.6g} lies within half a step of "
                                 f"the targets at {_listed(targets[missing])} deg")
        return choice

    best = None
    for candidate in sorted(set(amplitudes[amplitudes > 0].tolist()), reverse=True):
        choice, missing = _choose(amplitudes, phases, targets, candidate, window_db)
        if not missing and (best is None or choice.worst < best.worst - TIE):
            best = choice
    if best is None:
        raise SelectionError(f"no placement of a {window_db} dB window has a point within half a step of every "
                             f"one of the {count} targets")
    return best


def _choose(amplitudes, phases, targets, top, window_db):
    bottom = top * 10 ** (-window_db / 20)
    inside = numpy.flatnonzero((amplitudes >= bottom * (1 - TIE)) & (amplitudes <= top * (1 + TIE)))
    half_step = 180.0 / len(targets)
    spread = numpy.abs(numpy.log10(amplitudes[inside] / numpy.sqrt(top * bottom)))

    indices, errors, missing = [], [], []
    for number, target in enumerate(targets):
        error = phase.wrap(phases[inside] - target)
        near = numpy.abs(error) <= half_step
        if not near.any():
            missing.append(number)
            indices.append(-1)
            errors.append(numpy.nan)
            continue
        closest = numpy.min(numpy.abs(error[near]))
        tied = near & (numpy.abs(error) <= closest + TIE)
        pick = min(numpy.flatnonzero(tied), key=lambda position: (spread[position], inside[position]))
        indices.append(int(inside[pick]))
        errors.append(float(error[pick]))
    return Selection(tuple(indices), numpy.array(errors), float(top), float(bottom), float(window_db)), missing


def _points(points):
    array = numpy.asarray(points)
    # numpy would read "1+2j" as a number, so anything not numeric is refused first
    if array.dtype.kind not in "iufc":
        raise SelectionError("the constellation must be a list of complex numbers")
    array = array.astype(complex)
    if array.ndim != 1 or array.size == 0:
        raise SelectionError("the constellation must be a non-empty list of complex numbers")
    if not numpy.all(numpy.isfinite(array)):
        raise SelectionError("the constellation holds a point that is not finite")
    return array


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _listed(values):
    return ", ".join(f"{value:g}" for value in values)
