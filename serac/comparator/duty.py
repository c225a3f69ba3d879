"""Figures of the duty bench, read from the waveform that benches/duty.sp writes into its run folder.

signoff runs `python3 -m serac.comparator.duty` after every run of the deck, with the run folder
in SIGNOFF_DIR. LO and LOB are each cut into cycles at their crossings of half the supply, and
the first 8 cycles from 20 ns on give the duty, its spread and the period. A record that cannot
be read, or whose window is unsteady or off frequency, prints nothing and exits non-zero.
"""

import os
import sys

import numpy

from serac.measure import MeasureError, post_script, read_columns

WAVE_FILE = "duty_wave.txt"
NAMES = ("v(lo)", "v(lob)", "v(vdd)")

PERIOD = 500e-12
WINDOW_START = 20e-9
WINDOW_CYCLES = 8
TARGET_DUTY = 50.0
SPREAD_LIMIT = 0.4     # percentage points of duty over the window
PERIOD_LIMIT = 1.0     # percent of PERIOD
SETTLE_BAND = 0.2      # percentage points of duty around the window's mean
SHORTEST_CYCLE = 0.75 * PERIOD


def read_wave(path):
    """Times and the LO, LOB and supply voltages of the deck's wrdata file."""
    rows = read_columns(path, len(NAMES) + 1, NAMES)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} samples")
    times, lo, lob, vdd = numpy.array(rows).T
    steps = numpy.diff(times)
    if not numpy.all(steps > 0):
        raise MeasureError(f"{path} row {int(numpy.argmin(steps > 0)) + 2}: the time does not increase")
    return times, lo, lob, vdd


def crossings(times, values, threshold):
    """(time, rising) of every crossing of VALUES through THRESHOLD, interpolated between samples."""
    level = values - threshold
    above = level >= 0
    found = numpy.flatnonzero(above[1:] != above[:-1])
    before, after = level[found], level[found + 1]
    edge_times = times[found] + before / (before - after) * (times[found + 1] - times[found])
    return list(zip(edge_times.tolist(), above[found + 1].tolist()))


def cycles(name, edges):
    """(rise, fall, next rise) of every complete cycle in the record.

    Crossings alternate, so a glitch cannot put two falling crossings in one cycle. It splits
    the cycle in two instead, and one of the two is shorter than SHORTEST_CYCLE.
    """
    found = []
    for (start, rising), (fall, _), (end, _) in zip(edges, edges[1:], edges[2:]):
        if not rising:
            continue
        if end - start < SHORTEST_CYCLE:
            raise MeasureError(f"{name}: glitch, a cycle of {(end - start) * 1e12:.1f} ps "
                               f"from {start * 1e9:.4f} ns")
        found.append((start, fall, end))
    return found


def duty(cycle):
    start, fall, end = cycle
    return 100 * (fall - start) / (end - start)


def window(name, record):
    """The first WINDOW_CYCLES cycles that rise at or after WINDOW_START."""
    later = [cycle for cycle in record if cycle[0] >= WINDOW_START]
    if len(later) < WINDOW_CYCLES:
        raise MeasureError(f"{name}: {len(later)} complete cycles from {WINDOW_START * 1e9:g} ns, "
                           f"expected {WINDOW_CYCLES}")
    return later[:WINDOW_CYCLES]


def settling(record, final):
    """Rising time of the first cycle from which every later one stays within SETTLE_BAND of FINAL."""
    settled = record[0][0]
    for cycle in record:
        if abs(duty(cycle) - final) > SETTLE_BAND:
            settled = cycle[2]
    return settled


def judge(name, times, values, threshold):
    """Window, worst duty, spread, period error and settling time of one output."""
    edges = crossings(times, values, threshold)
    record = cycles(name, edges)
    judged = window(name, record)
    duties = [duty(cycle) for cycle in judged]

    spread = max(duties) - min(duties)
    if spread > SPREAD_LIMIT:
        raise MeasureError(f"{name}: the duty spreads {spread:.4f} points over the window, "
                           f"more than {SPREAD_LIMIT:g}")
    periods = [end - start for start, _, end in judged]
    period = max(periods, key=lambda value: abs(value - PERIOD))
    period_error = 100 * abs(period - PERIOD) / PERIOD
    if period_error > PERIOD_LIMIT:
        raise MeasureError(f"{name}: a period of {period * 1e12:.2f} ps in the window, "
                           f"more than {PERIOD_LIMIT:g} % off {PERIOD * 1e12:g} ps")

    return {
        "worst": max(duties, key=lambda value: abs(value - TARGET_DUTY)),
        "spread": spread,
        "period_error": period_error,
        "settle": settling(record, sum(duties) / len(duties)),
        "window": judged,
        "edges": edges,
    }


def skew(lo_window, lob_edges):
    """Largest offset of a rising LO crossing from the nearest falling LOB crossing, with its sign."""
    falls = numpy.array([time for time, rising in lob_edges if not rising])
    offsets = [start - falls[numpy.argmin(numpy.abs(falls - start))] for start, _, _ in lo_window]
    return max(offsets, key=abs)


def figures(path):
    """The bench's figures, or a MeasureError when the record is refused."""
    times, lo_wave, lob_wave, vdd = read_wave(path)
    threshold = vdd / 2
    lo = judge("LO", times, lo_wave, threshold)
    lob = judge("LOB", times, lob_wave, threshold)
    return {
        "duty_lo_pct": lo["worst"],
        "duty_lob_pct": lob["worst"],
        "duty_spread_pct": max(lo["spread"], lob["spread"]),
        "period_error_pct": max(lo["period_error"], lob["period_error"]),
        "settle_ns": 1e9 * max(lo["settle"], lob["settle"]),
        "settle_lo_ns": 1e9 * lo["settle"],
        "settle_lob_ns": 1e9 * lob["settle"],
        "skew_ps": 1e12 * skew(lo["window"], lob["edges"]),
    }


def lines(folder):
    found = figures(os.path.join(folder, WAVE_FILE))
    # signoff judges every value printed under a row's figure name, so duty_pct is printed
    # once for LO and once for LOB to hold both outputs to the duty rows.
    yield f"duty_pct = {found['duty_lo_pct']:.4f}"
    yield f"duty_pct = {found['duty_lob_pct']:.4f}"
    for name in ("duty_lo_pct", "duty_lob_pct"):
        yield f"{name} = {found[name]:.4f}"
    for name in ("duty_spread_pct", "period_error_pct", "settle_ns", "settle_lo_ns", "settle_lob_ns", "skew_ps"):
        yield f"{name} = {found[name]:.6g}"


def main(folder=None):
    return post_script("duty bench", lines, folder)


if __name__ == "__main__":
    sys.exit(main())
