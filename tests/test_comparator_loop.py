"""Limits, orders and bad input of the cml2cmos loop figures."""

import math
import os

import numpy
import pytest

from serac.comparator import loop
from serac.measure import MeasureError

# rc_ac.txt: ngspice-45 -b on a 1 kohm, 1 pF low-pass (.ac dec 5 1e6 1e9, wr_singlescale, wr_vecnames, wrdata v(out) v(in)).
RC_AC = os.path.join(os.path.dirname(__file__), "cases", "comparator_loop", "rc_ac.txt")
RC_CORNER = 1 / (2 * math.pi * 1e3 * 1e-12)

A0 = 1000.0
F1 = 20e3
F2 = 100e6
GRID = numpy.logspace(3, 10, 141)

SAMPLE = 0.5e-9
STEP_TIME = 19.75e-9
TAU = 5e-9

PERIOD = 0.5e-9
AFTER = 10e-9


def two_poles(frequencies, gain=A0):
    return gain / ((1 + 1j * frequencies / F1) * (1 + 1j * frequencies / F2))


def record(response, step, stop, initial=50.0, ripple=0.0, ripple_before=0.0):
    """A per-cycle sequence stepped by STEP at STEP_TIME along RESPONSE(t), which runs from 0 to 1,
    with an alternating ripple of the given fractions of the step after and before it."""
    times = numpy.arange(round(stop / SAMPLE)) * SAMPLE
    elapsed = numpy.clip(times - STEP_TIME, 0, None)
    alternating = (-1.0) ** numpy.arange(times.size)
    amplitude = numpy.where(times < STEP_TIME, ripple_before, ripple) * abs(step)
    return times, initial + step * response(elapsed) + amplitude * alternating


def first_order(elapsed, tau=TAU):
    return 1 - numpy.exp(-elapsed / tau)


ZETA = 0.5
NATURAL = 2 * math.pi * 20e6


def second_order(elapsed):
    damped = NATURAL * math.sqrt(1 - ZETA**2)
    return 1 - (numpy.exp(-ZETA * NATURAL * elapsed) / math.sqrt(1 - ZETA**2)
                * numpy.sin(damped * elapsed + math.acos(ZETA)))


# reading the .ac file

def test_read_ac_matches_the_rc_by_hand():
    frequencies, out, source = loop.read_ac(RC_AC, names=("v(out)", "v(in)"))
    assert frequencies.size == 16
    assert frequencies[0] == pytest.approx(1e6) and frequencies[-1] == pytest.approx(1e9)
    numpy.testing.assert_allclose(source, 1.0)

    index = int(numpy.argmin(numpy.abs(frequencies - 1e8)))
    expected = 1 / math.sqrt(1 + (frequencies[index] / RC_CORNER) ** 2)
    assert abs(out[index] / source[index]) == pytest.approx(expected, rel=0.01)
    assert math.degrees(numpy.angle(out[index])) == pytest.approx(-math.degrees(math.atan(1e8 / RC_CORNER)), abs=0.5)


def test_rc_times_three_crosses_where_the_hand_says():
    # 3 |H| = 1 at f = fc sqrt(8), where the angle is -atan(sqrt(8)), so the margin is 109.5 degrees.
    frequencies, out, source = loop.read_ac(RC_AC, names=("v(out)", "v(in)"))
    ratio = loop.return_ratio(frequencies, out / source, -3.0)
    frequency, margin = loop.crossover(frequencies, ratio)
    assert frequency == pytest.approx(RC_CORNER * math.sqrt(8), rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(8))), rel=0.02)


def test_read_ac_refuses_other_vector_names():
    with pytest.raises(MeasureError, match="columns"):
        loop.read_ac(RC_AC)


def test_read_ac_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        loop.read_ac(tmp_path / "loop_ac.txt")


@pytest.mark.parametrize("text", [
    # a line short of one column
    " frequency v(gn2) v(gn2) v(x) v(x)\n 1e6 40 -1 1 0\n 2e6 39 -2 1\n",
    # real vectors, as from a transient
    " frequency v(gn2) v(x)\n 1e6 40 1\n 2e6 39 1\n",
    # a value that is not a number
    " frequency v(gn2) v(gn2) v(x) v(x)\n 1e6 40 -1 1 0\n 2e6 nan -2 1 0\n",
    # the header alone
    " frequency v(gn2) v(gn2) v(x) v(x)\n",
    # frequencies that fall
    " frequency v(gn2) v(gn2) v(x) v(x)\n 2e6 40 -1 1 0\n 1e6 39 -2 1 0\n",
])
def test_read_ac_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "loop_ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        loop.read_ac(path)


# crossover and phase margin

def test_crossover_matches_the_hand_figures():
    # For f1 << fc, |T| = 1 where A0 f1 / f = sqrt(1 + (f/f2)^2). With u = f^2 this is
    # u^2 / f2^2 + u - (A0 f1)^2 = 0, so fc = 19.62 MHz and PM = 90 - atan(fc/f2) = 78.9 degrees.
    gain_bandwidth = A0 * F1
    squared = F2**2 / 2 * (-1 + math.sqrt(1 + 4 * gain_bandwidth**2 / F2**2))
    hand_frequency = math.sqrt(squared)
    hand_margin = 90 - math.degrees(math.atan(hand_frequency / F2))
    assert hand_frequency == pytest.approx(19.62e6, rel=1e-3)

    frequency, margin = loop.crossover(GRID, two_poles(GRID))
    assert frequency == pytest.approx(hand_frequency, rel=0.02)
    assert margin == pytest.approx(hand_margin, rel=0.02)


def test_crossover_takes_the_first_fall_through_one():
    frequencies = [1.0, 10.0, 100.0, 1e3, 1e4]
    magnitudes = numpy.array([10.0, 10.0, 0.1, 10.0, 0.1])
    angles = numpy.radians([0.0, -45.0, -135.0, -135.0, -170.0])
    frequency, margin = loop.crossover(frequencies, magnitudes * numpy.exp(1j * angles))
    assert frequency == pytest.approx(math.sqrt(10 * 100))
    assert margin == pytest.approx(90.0)


@pytest.mark.parametrize("rotation", [29.0, -29.0])
def test_crossover_takes_a_start_just_inside_the_angle_limit(rotation):
    frequencies = numpy.logspace(0, 10, 201)
    frequency, margin = loop.crossover(frequencies, two_poles(frequencies) * numpy.exp(1j * math.radians(rotation)))
    assert frequency == pytest.approx(19.62e6, rel=0.02)


@pytest.mark.parametrize("rotation", [31.0, -31.0, 180.0])
def test_crossover_refuses_a_start_past_the_angle_limit(rotation):
    frequencies = numpy.logspace(0, 10, 201)
    with pytest.raises(MeasureError, match="feedback"):
        loop.crossover(frequencies, two_poles(frequencies) * numpy.exp(1j * math.radians(rotation)))


def test_crossover_refuses_the_wrong_sign():
    with pytest.raises(MeasureError, match="feedback"):
        loop.crossover(GRID, -two_poles(GRID))


def test_crossover_refuses_a_ratio_that_never_crosses():
    frequencies = numpy.logspace(3, 6, 61)
    with pytest.raises(MeasureError, match="never"):
        loop.crossover(frequencies, two_poles(frequencies))


def test_crossover_refuses_a_ratio_that_starts_below_one():
    with pytest.raises(MeasureError, match="not above 1"):
        loop.crossover(GRID, two_poles(GRID, gain=0.5))


@pytest.mark.parametrize("spoil", ["nan", "short", "unequal", "zero", "falling"])
def test_crossover_refuses_bad_input(spoil):
    frequencies = GRID.copy()
    ratio = two_poles(GRID)
    if spoil == "nan":
        ratio[40] = complex("nan")
    elif spoil == "short":
        frequencies, ratio = frequencies[:2], ratio[:2]
    elif spoil == "unequal":
        ratio = ratio[:-1]
    elif spoil == "zero":
        ratio[80] = 0
    elif spoil == "falling":
        frequencies = frequencies[::-1]
    with pytest.raises(MeasureError):
        loop.crossover(frequencies, ratio)


# return ratio and plant slope

def test_return_ratio_turns_a_negative_plant_into_a_positive_ratio():
    ratio = loop.return_ratio(GRID, two_poles(GRID), -1.8)
    numpy.testing.assert_allclose(ratio, 1.8 * two_poles(GRID))


def test_return_ratio_takes_a_positive_plant_behind_an_inverting_amplifier():
    ratio = loop.return_ratio(GRID, -two_poles(GRID), 1.8)
    numpy.testing.assert_allclose(ratio, 1.8 * two_poles(GRID))


@pytest.mark.parametrize("slope, words", [(0.0, "zero"), (1.8, "run away"), (float("nan"), "finite"),
                                          (float("inf"), "finite")])
def test_return_ratio_refuses_a_bad_plant_slope(slope, words):
    with pytest.raises(MeasureError, match=words):
        loop.return_ratio(GRID, two_poles(GRID), slope)


def test_return_ratio_refuses_a_negative_plant_behind_an_inverting_amplifier():
    with pytest.raises(MeasureError, match="run away"):
        loop.return_ratio(GRID, -two_poles(GRID), -1.8)


def test_return_ratio_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        loop.return_ratio(GRID, two_poles(GRID)[:-1], -1.8)


def test_plant_slope_in_both_orders():
    # 3 % of duty over 0.1 V of GN2 at 1.2 V moves the average of LO by 36 mV, so K = -0.36.
    assert loop.plant_slope(0.5, 50.0, 0.6, 47.0, 1.2) == pytest.approx(-0.36)
    assert loop.plant_slope(0.6, 47.0, 0.5, 50.0, 1.2) == pytest.approx(-0.36)


@pytest.mark.parametrize("arguments", [
    (0.5, 50.0, 0.5, 47.0, 1.2),
    (0.5, float("nan"), 0.6, 47.0, 1.2),
    (0.5, 50.0, float("inf"), 47.0, 1.2),
    (0.5, 50.0, 0.6, 47.0, 0.0),
    (0.5, 50.0, 0.6, "47", 1.2),
])
def test_plant_slope_refuses_bad_input(arguments):
    with pytest.raises(MeasureError):
        loop.plant_slope(*arguments)


# step response

@pytest.mark.parametrize("step", [0.5, -0.5])
def test_step_figures_on_a_first_order_step(step):
    times, values = record(first_order, step, 100e-9, ripple=0.002, ripple_before=0.002)
    figures = loop.step_figures(times, values, STEP_TIME)
    assert figures.initial == pytest.approx(50.0, abs=1e-9)
    assert figures.step == pytest.approx(step, rel=1e-3)
    assert figures.rise_time == pytest.approx(2.2 * TAU, rel=0.05)
    assert figures.crossover == pytest.approx(1 / (2 * math.pi * TAU), rel=0.10)
    assert figures.settling_time == pytest.approx(TAU * math.log(20), rel=0.05)
    assert 0 <= figures.overshoot < 0.5


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_step_figures_on_a_second_order_step(step):
    hand_overshoot = 100 * math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA**2))
    assert hand_overshoot == pytest.approx(16.3, abs=0.05)
    times, values = record(second_order, step, 400e-9, ripple=0.001, ripple_before=0.001)
    figures = loop.step_figures(times, values, STEP_TIME)
    assert figures.overshoot == pytest.approx(hand_overshoot, abs=1.0)
    assert figures.step == pytest.approx(step, rel=1e-3)


def test_step_figures_takes_a_step_just_above_the_scatter_limit():
    # The alternating ripple has a peak-to-peak of twice its amplitude.
    times, values = record(first_order, 0.5, 100e-9, ripple_before=1 / 11)
    figures = loop.step_figures(times, values, STEP_TIME)
    assert figures.step == pytest.approx(0.5, rel=1e-3)


def test_step_figures_refuses_a_step_just_below_the_scatter_limit():
    times, values = record(first_order, 0.5, 100e-9, ripple_before=1 / 9)
    with pytest.raises(MeasureError, match="ripple"):
        loop.step_figures(times, values, STEP_TIME)


def test_step_figures_counts_the_points_before_the_step():
    times, values = record(first_order, 0.5, 100e-9)
    loop.step_figures(times, values, 1.75e-9)
    with pytest.raises(MeasureError, match="points before"):
        loop.step_figures(times, values, 1.25e-9)


def test_step_figures_counts_the_points_after_the_step():
    # A step that lands whole on the first point after it, with eight points before.
    times = numpy.arange(12) * SAMPLE
    values = numpy.where(times < 3.75e-9, 50.0, 50.5)
    figures = loop.step_figures(times, values, 3.75e-9)
    assert figures.step == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="after"):
        loop.step_figures(times[:-1], values[:-1], 3.75e-9)


def test_step_figures_refuses_a_record_that_never_settles():
    times, values = record(first_order, 0.5, 100e-9)
    loop.step_figures(times, values, STEP_TIME)
    times, values = record(lambda elapsed: first_order(elapsed, tau=40e-9), 0.5, 100e-9)
    with pytest.raises(MeasureError, match="settle"):
        loop.step_figures(times, values, STEP_TIME)


def test_step_figures_refuses_a_loop_that_rings_on():
    times, values = record(lambda elapsed: 1 + 0.2 * numpy.sin(2 * math.pi * 50e6 * elapsed) * (elapsed > 0),
                           0.5, 100e-9)
    with pytest.raises(MeasureError, match="settle"):
        loop.step_figures(times, values, STEP_TIME)


@pytest.mark.parametrize("spoil", ["nan", "unequal", "falling times", "empty"])
def test_step_figures_refuses_bad_input(spoil):
    times, values = record(first_order, 0.5, 100e-9)
    if spoil == "nan":
        values[100] = math.nan
    elif spoil == "unequal":
        values = values[:-1]
    elif spoil == "falling times":
        times = times[::-1]
    elif spoil == "empty":
        times, values = [], []
    with pytest.raises(MeasureError):
        loop.step_figures(times, values, STEP_TIME)


@pytest.mark.parametrize("first, second", [(1.0, 1.9), (1.9, 1.0)])
def test_agree_within_the_factor(first, second):
    assert loop.agree(first, second)


@pytest.mark.parametrize("first, second", [(1.0, 2.1), (2.1, 1.0)])
def test_agree_past_the_factor(first, second):
    assert not loop.agree(first, second)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, 0.0), (-1.0, -1.5), (math.nan, 1.0)])
def test_agree_refuses_non_positive_estimates(first, second):
    with pytest.raises(MeasureError):
        loop.agree(first, second)


# supply steps

def edges(shifts_after=()):
    """Rising edges of LO every PERIOD, with the given shifts on the edges after AFTER in turn."""
    reference = numpy.arange(40) * PERIOD + 0.1e-9
    stepped = reference.copy()
    first = int(numpy.nonzero(reference > AFTER)[0][0])
    stepped[first:first + len(shifts_after)] += shifts_after
    return reference, stepped


@pytest.mark.parametrize("shift", [10e-12, -10e-12])
def test_edge_shift_of_ten_picoseconds(shift):
    reference, stepped = edges([shift] * 19)
    assert loop.edge_shift_deg(reference, stepped, AFTER) == pytest.approx(math.copysign(7.2, shift))


@pytest.mark.parametrize("shifts, expected", [
    ([10e-12, 4e-12], 7.2),
    ([4e-12, 10e-12], 7.2),
    ([-10e-12, -4e-12], -7.2),
    ([-4e-12, -10e-12], -7.2),
    ([10e-12, -4e-12], 7.2),
    ([4e-12, -10e-12], -7.2),
])
def test_edge_shift_picks_the_largest_in_either_order(shifts, expected):
    reference, stepped = edges(shifts)
    assert loop.edge_shift_deg(reference, stepped, AFTER) == pytest.approx(expected)


def test_edge_shift_ignores_edges_before_the_step():
    reference, stepped = edges([2e-12])
    stepped[5] += 50e-12
    assert loop.edge_shift_deg(reference, stepped, AFTER) == pytest.approx(1.44)


def test_edge_shift_up_to_a_quarter_period():
    reference, stepped = edges([120e-12] * 19)
    assert loop.edge_shift_deg(reference, stepped, AFTER) == pytest.approx(86.4)
    reference, stepped = edges([130e-12] * 19)
    with pytest.raises(MeasureError, match="quarter period"):
        loop.edge_shift_deg(reference, stepped, AFTER)


@pytest.mark.parametrize("shift", [-12e-12, 12e-12])
def test_edge_shift_where_one_record_ends_a_cycle_earlier(shift):
    # the records stop together, so an early stepped run completes a cycle that the reference does not
    reference, stepped = edges([shift] * 20)
    if shift < 0:
        reference = reference[:-1]
    else:
        stepped = stepped[:-1]
    assert loop.edge_shift_deg(reference, stepped, AFTER) == pytest.approx(math.copysign(8.64, shift))


def test_edge_shift_refuses_a_lost_edge():
    reference, stepped = edges([10e-12] * 19)
    with pytest.raises(MeasureError, match="lost"):
        loop.edge_shift_deg(reference, numpy.delete(stepped, 30), AFTER)


def test_edge_shift_refuses_an_added_edge():
    reference, stepped = edges([10e-12] * 19)
    with pytest.raises(MeasureError, match="added"):
        loop.edge_shift_deg(reference, numpy.sort(numpy.append(stepped, reference[30] + 50e-12)), AFTER)


def test_edge_shift_refuses_a_run_without_edges_after_the_step():
    reference, stepped = edges()
    with pytest.raises(MeasureError, match="no edge"):
        loop.edge_shift_deg(reference, stepped, 100e-9)


@pytest.mark.parametrize("spoil", ["nan", "unsorted", "empty reference"])
def test_edge_shift_refuses_bad_input(spoil):
    reference, stepped = edges([10e-12] * 19)
    if spoil == "nan":
        stepped[30] = math.nan
    elif spoil == "unsorted":
        stepped = stepped[::-1]
    elif spoil == "empty reference":
        reference = []
    with pytest.raises(MeasureError):
        loop.edge_shift_deg(reference, stepped, AFTER)


@pytest.mark.parametrize("differences, expected", [
    ([0.3, -0.1], 0.3),
    ([-0.1, 0.3], 0.3),
    ([0.1, -0.3], -0.3),
    ([-0.3, 0.1], -0.3),
])
def test_duty_deviation_picks_the_largest_in_either_order(differences, expected):
    reference = [50.0, 50.1, 49.9, 50.0]
    stepped = [50.0, 50.1 + differences[0], 49.9 + differences[1], 50.0]
    assert loop.duty_deviation(reference, stepped) == pytest.approx(expected)


@pytest.mark.parametrize("reference, stepped", [
    ([50.0, 50.1, 49.9], [50.0, 50.1]),
    ([50.0, 50.1], [50.0, 50.1, 49.9]),
    ([], []),
    ([50.0, math.nan], [50.0, 50.1]),
])
def test_duty_deviation_refuses_bad_input(reference, stepped):
    with pytest.raises(MeasureError):
        loop.duty_deviation(reference, stepped)


# input pins

def test_input_capacitance_of_twenty_femtofarads():
    frequency = 2e9
    capacitance = 20e-15
    voltage = 0.01 + 0.002j
    current = (1 / 5e3 + 1j * 2 * math.pi * frequency * capacitance) * voltage
    assert loop.input_capacitance(frequency, voltage, current) == pytest.approx(capacitance)


@pytest.mark.parametrize("frequency, voltage, current", [
    (2e9, 0.01, -1j * 2 * math.pi * 2e9 * 20e-15 * 0.01),
    (2e9, 0.01, 0.01 / 5e3),
    (2e9, 0.0, 1e-6j),
    (2e9, 0.01, complex(math.nan, 1e-6)),
    (0.0, 0.01, 1e-6j),
    (2e9, 1e-320, 1e300j),
])
def test_input_capacitance_refuses_bad_input(frequency, voltage, current):
    with pytest.raises(MeasureError):
        loop.input_capacitance(frequency, voltage, current)
