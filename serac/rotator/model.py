"""Weighted-sum model of the rotator output, summed cell by cell from the weights of the selector cells.

Each axis has the cells of weight 1, 2, 4 and 8, whose code bit picks the straight or the
crossed pair, and the -1 cell, which adds its crossed pair when D[4] is high and otherwise
dumps its current equally into both loads. Every pair inverts. The model takes the weights and
the input phasors as arguments, so that weight errors and mismatched I and Q inputs can be put
in later; by default they are ideal.
"""

import cmath
import math

import numpy

from serac.measure import Judgement, MeasureError
from serac.rotator import codes, phase

IDEAL_WEIGHTS = (1.0, 2.0, 4.0, 8.0, 1.0)  # cells of bits 0 to 3, then the -1 cell
I_INPUT = 1.0
Q_INPUT = -1j  # Q lags I by 90 degrees
AGREEMENT_LIMIT = 0.5  # degrees


def axis_current(code, weights=IDEAL_WEIGHTS):
    """Differential current into the pair drains of one axis, in unit currents, before the inversion."""
    digits = codes.bits(code)
    if len(weights) != codes.BITS:
        raise ValueError(f"an axis has {codes.BITS} weights, not {len(weights)}")
    current = sum(weight if digit else -weight for digit, weight in zip(digits[:4], weights[:4]))
    if digits[4]:
        current -= weights[4]
    return current


def output(code_i, code_q, weights_i=IDEAL_WEIGHTS, weights_q=IDEAL_WEIGHTS, i_input=I_INPUT, q_input=Q_INPUT,
           unit_gain=1.0):
    """Differential output phasor for one (I, Q) code pair."""
    summed = axis_current(code_i, weights_i) * i_input + axis_current(code_q, weights_q) * q_input
    return -unit_gain * summed


def constellation(pairs=codes.PAIRS, **options):
    """Output phasors of the given code pairs as one complex array."""
    return numpy.array([output(code_i, code_q, **options) for code_i, code_q in pairs], dtype=complex)


def compare_phases(simulated, modelled, limit=AGREEMENT_LIMIT):
    """Simulated phases (degrees) against the model's, after removing their common offset.

    The offset is the circular mean of the differences, which carries the output pole and any
    other delay common to all codes. Every residual must lie within LIMIT degrees.
    """
    simulated = phase.phase_list(simulated, name="simulated phases")
    modelled = phase.phase_list(modelled, len(simulated), name="modelled phases")

    differences = numpy.radians(simulated - modelled)
    offset = cmath.phase(numpy.exp(1j * differences).mean())
    residuals = numpy.degrees(numpy.angle(numpy.exp(1j * (differences - offset))))
    worst = int(numpy.argmax(numpy.abs(residuals)))
    judgement = Judgement({"offset_deg": math.degrees(offset), "residual_max_deg": float(abs(residuals[worst])),
                           "worst_entry": worst + 1})
    if abs(residuals[worst]) > limit:
        judgement.failures.append(f"entry {worst + 1} is {residuals[worst]:+.4f} deg off the model after the "
                                  f"common offset, more than {limit} deg")
    return judgement


def compare_entries(entries, outputs, limit=AGREEMENT_LIMIT):
    """Simulated output phasors of table ENTRIES against the model's phases, as compare_phases."""
    if len(outputs) != len(entries):
        raise MeasureError(f"{len(outputs)} simulated outputs for {len(entries)} table entries")
    modelled = [output(item.code_i, item.code_q) for item in entries]
    simulated = numpy.degrees(numpy.angle(numpy.asarray(outputs, dtype=complex)))
    return compare_phases(simulated, numpy.degrees(numpy.angle(modelled)), limit)
