"""The code-independent vector of a rotator's output, fitted to its table entries.

The outputs z_n of the table are fitted with z = a g_I + b g_Q + c by least squares (complex a,
b and c). The constant c is what the layout adds to every code, such as direct coupling from
the inputs to the outputs, and |c| over the mean of |a| and |b| gives it in unit weights.
Half-sums of opposite entries do not serve: in most opposite pairs of the table an axis gain is
even, so the two codes are not bit complements and weight errors do not cancel.

Weight errors are not linear in the axis gain, so part of them still lands in c. fit_cells
takes one coefficient for each select line instead (the weighted-sum model with free weights),
which holds every weight error and leaves in c only what no code changes.
"""

from dataclasses import dataclass

import numpy

from serac.measure import MeasureError
from serac.rotator import codes, model


@dataclass(frozen=True)
class Fit:
    constant: complex
    unit: float       # one unit weight, in the outputs' unit
    residual: float   # largest |z - fit| over the entries, in the outputs' unit

    @property
    def units(self):
        return abs(self.constant) / self.unit


def _solve(matrix, outputs):
    outputs = numpy.asarray(outputs, dtype=complex)
    if outputs.ndim != 1 or outputs.shape[0] != matrix.shape[0]:
        raise MeasureError(f"{outputs.size} outputs for {matrix.shape[0]} codes")
    if not (numpy.all(numpy.isfinite(outputs)) and numpy.all(numpy.isfinite(matrix))):
        raise MeasureError("an output or a gain is not finite")
    if numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the codes cannot separate every coefficient from the constant")
    coefficients, *_ = numpy.linalg.lstsq(matrix.astype(complex), outputs, rcond=None)
    residual = float(numpy.max(numpy.abs(matrix @ coefficients - outputs)))
    return coefficients, residual


def fit(outputs, gains_i, gains_q):
    """Least-squares fit of a g_I + b g_Q + c to the complex OUTPUTS."""
    gains_i = numpy.asarray(gains_i, dtype=float)
    gains_q = numpy.asarray(gains_q, dtype=float)
    if gains_i.shape != gains_q.shape or gains_i.ndim != 1:
        raise MeasureError(f"{gains_i.size} I gains and {gains_q.size} Q gains")
    matrix = numpy.column_stack([gains_i, gains_q, numpy.ones_like(gains_i)])
    (a, b, c), residual = _solve(matrix, outputs)
    unit = (abs(a) + abs(b)) / 2
    if not unit > 0:
        raise MeasureError("both axis gains fitted to zero")
    return Fit(complex(c), float(unit), residual)


def fit_cells(outputs, pairs):
    """Least-squares fit of one coefficient a select line, and a constant, to the OUTPUTS of the
    (I code, Q code) PAIRS. The unit is the mean of the coefficients over their nominal weights."""
    rows = []
    for code_i, code_q in pairs:
        row = []
        for code in (code_i, code_q):
            digits = codes.bits(code)
            row += [2 * digit - 1 for digit in digits[:4]] + [digits[4]]
        rows.append(row + [1])
    coefficients, residual = _solve(numpy.array(rows, dtype=float), outputs)
    weights = numpy.array(model.IDEAL_WEIGHTS * 2)
    unit = float(numpy.mean(numpy.abs(coefficients[:-1]) / weights))
    if not unit > 0:
        raise MeasureError("every cell fitted to zero")
    return Fit(complex(coefficients[-1]), unit, residual)
