"""Figures of the phase bench, read from the files that benches/phase.sp writes into its run folder.

signoff runs `python3 -m serac.rotator.phase_bench` after every run of the deck, with the run
folder in SIGNOFF_DIR. It prints every figure as "name = value", or nothing and a non-zero exit
when an entry, the sweep or a figure cannot be read or computed.
"""

import math
import os
import sys

import numpy

from serac.measure import MeasureError, post_script, read_columns
from serac.rotator import decks, model, offset, phase, table

FREQUENCY_TOLERANCE = 1e-6  # relative
INPUT_VPP = 4 * decks.INPUT_PEAK  # differential, peak to peak, on each axis


def read_entries(path, count=phase.ENTRIES, frequency=decks.FREQUENCY):
    """The output phasors of the table entries, in entry order."""
    rows = read_columns(path, 3)
    if len(rows) != count:
        raise MeasureError(f"{path}: {len(rows)} entries, expected {count}")
    for number, (at, _, _) in enumerate(rows, start=1):
        if abs(at - frequency) > FREQUENCY_TOLERANCE * frequency:
            raise MeasureError(f"{path}: entry {number} is at {at:g} Hz, not {frequency:g} Hz")
    return numpy.array([complex(real, imaginary) for _, real, imaginary in rows])


def read_sweep(path):
    """Frequencies and output phasors of the sweep, which must rise through at least two points."""
    rows = read_columns(path, 3)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} sweep points, expected at least 2")
    frequencies = numpy.array([row[0] for row in rows])
    if not numpy.all(numpy.diff(frequencies) > 0) or frequencies[0] <= 0:
        raise MeasureError(f"{path}: the frequencies do not rise from above zero")
    return frequencies, numpy.array([complex(row[1], row[2]) for row in rows])


def bandwidth(frequencies, outputs):
    """The -3 dB frequency against the first point, interpolated in dB over log frequency."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    decibels = 20 * numpy.log10(numpy.abs(numpy.asarray(outputs, dtype=complex)))
    if not numpy.all(numpy.isfinite(decibels)):
        raise MeasureError("the sweep has an output of zero")
    target = decibels[0] - 10 * math.log10(2)
    below = numpy.nonzero(decibels < target)[0]
    if not below.size:
        raise MeasureError(f"the output stays within 3 dB up to {frequencies[-1]:g} Hz")
    index = int(below[0])
    low, high = numpy.log10(frequencies[index - 1]), numpy.log10(frequencies[index])
    share = (decibels[index - 1] - target) / (decibels[index - 1] - decibels[index])
    return 10 ** (low + share * (high - low))


def figures(outputs, sweep, entries):
    """Every figure of one run, from the entries' OUTPUTS and the mid-code SWEEP (frequencies, outputs)."""
    if len(outputs) != len(entries):
        raise MeasureError(f"{len(outputs)} outputs for {len(entries)} table entries")
    phases = numpy.degrees(numpy.angle(outputs))
    judged = phase.judge(list(phases))
    first = phase.judge_first_step(phases[0], phases[1])
    agreement = model.compare_entries(entries, outputs)
    fitted = offset.fit(outputs, [item.gain_i for item in entries], [item.gain_q for item in entries])
    cells = offset.fit_cells(outputs, [(item.code_i, item.code_q) for item in entries])
    magnitudes = numpy.abs(outputs)
    return {
        "ipe_max_deg": judged.figures["ipe_max_deg"],
        "dpe_max_deg": judged.figures["dpe_max_deg"],
        "amp_min_mvpp": float(2e3 * magnitudes.min()),
        "amp_max_mvpp": float(2e3 * magnitudes.max()),
        "amp_min_entry": int(numpy.argmin(magnitudes)) + 1,
        "bw_ghz": bandwidth(*sweep) / 1e9,
        "offset_units": fitted.units,
        "offset_cells_units": cells.units,
        "unit_gain": fitted.unit / (INPUT_VPP / 2),
        "first_step_deg": first.figures["first_step_deg"],
        "model_residual_deg": agreement.figures["residual_max_deg"],
        "model_offset_deg": agreement.figures["offset_deg"],
    }


def lines(folder):
    outputs = read_entries(os.path.join(folder, decks.ENTRIES_FILE))
    sweep = read_sweep(os.path.join(folder, decks.SWEEP_FILE))
    for name, value in figures(outputs, sweep, table.read()).items():
        yield f"{name} = {value:.6g}"


def main(folder=None):
    return post_script("phase bench", lines, folder, errors=(MeasureError, table.TableError))


if __name__ == "__main__":
    sys.exit(main())
