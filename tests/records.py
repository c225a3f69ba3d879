"""Made-up LO and LOB records for the tests of the comparator's post scripts, as an adaptive time step samples them."""

import numpy

VDD = 1.2
PERIOD = 500e-12
EDGE = 20e-12
START = 100e-12
END = 25e-9
FIRST = 40  # the first window cycle rises at START + FIRST * PERIOD = 20.1 ns


def sample_times(end=END, seed=1):
    """Sample times from 0 to END with steps of 3 ps to 7 ps, as an adaptive time step gives."""
    steps = numpy.random.default_rng(seed).uniform(3e-12, 7e-12, int(end / 3e-12) + 2)
    times = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return times[times <= end]


def edges(cycles, start=START):
    """Rising and falling edge times of back-to-back cycles, each given as (period, duty in %)."""
    rises, falls = [], []
    time = start
    for period, duty_pct in cycles:
        rises.append(time)
        falls.append(time + period * duty_pct / 100)
        time += period
    return numpy.array(rises), numpy.array(falls)


def level(times, rises, falls, high_first=False):
    """A 0 to 1 trapezoid with linear edges EDGE wide, centred on RISES and FALLS."""
    def ramps(centres):
        return numpy.clip((times[:, None] - numpy.asarray(centres)[None, :]) / EDGE + 0.5, 0, 1).sum(axis=1)

    return float(high_first) + ramps(rises) - ramps(falls)


def steady(duty_pct, period=PERIOD, count=60):
    return [(period, duty_pct)] * count


def write_columns(path, columns, header):
    """COLUMNS under HEADER at PATH, one row a sample, as ngspice's wrdata writes them."""
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")
    return path
