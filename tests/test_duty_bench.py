"""The duty bench's post script, on waveforms made up here in the form that the deck writes."""

import math
import os

import numpy
import pytest

from serac.comparator import duty
from serac.measure import MeasureError

from records import END, FIRST, PERIOD, START, VDD, edges, level, sample_times, steady, write_columns

HEADER = " time            v(lo)           v(lob)          v(vdd)         "


def stepped(before, after, at, start=START, count=60):
    """Duty BEFORE for the cycles that rise before AT, then AFTER."""
    return [(PERIOD, before if start + index * PERIOD < at else after) for index in range(count)]


def record(lo_cycles, lob_cycles=None, end=END, supply=None):
    """Times, LO, LOB and VDD; LOB is LO's complement, or its own cycles from LO's first fall."""
    times = sample_times(end)
    vdd = numpy.full_like(times, VDD) if supply is None else supply(times)
    rises, falls = edges(lo_cycles)
    lo = level(times, rises, falls)
    if lob_cycles is None:
        lob = 1 - lo
    else:
        lob = level(times, *edges(lob_cycles, START + PERIOD / 2))
    return times, vdd * lo, vdd * lob, vdd


def write(folder, columns, header=HEADER):
    return write_columns(os.path.join(folder, duty.WAVE_FILE), columns, header)


def figures(folder, *args, **options):
    return duty.figures(write(folder, record(*args, **options)))


def in_window(cycles, changes):
    """CYCLES with the window cycles at the offsets in CHANGES set to the duties given there."""
    cycles = list(cycles)
    for offset, duty_pct in changes.items():
        cycles[FIRST + offset] = (PERIOD, duty_pct)
    return cycles


# known duties

def test_known_duty(tmp_path):
    found = figures(tmp_path, steady(47.3))
    assert found["duty_lo_pct"] == pytest.approx(47.3, abs=0.01)
    assert found["duty_lob_pct"] == pytest.approx(52.7, abs=0.01)
    assert found["duty_spread_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["period_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["skew_ps"] == pytest.approx(0.0, abs=0.01)


def test_duty_of_a_limited_sine_by_hand(tmp_path):
    """Hand calculation: a sine of amplitude A with a DC offset a is above zero for a share
    1/2 + asin(a/A)/pi of its period, so a hard limiter makes a duty of 50 + (100/pi) asin(a/A).
    With A = 100 mV and a = 10 mV that is 53.1885 % for LO and 46.8115 % for LOB.
    """
    amplitude, offset = 0.1, 0.01
    hand = 50 + 100 / math.pi * math.asin(offset / amplitude)
    assert hand == pytest.approx(53.1885, abs=1e-4)

    # A limiter that is rail to rail over +-12.5 mV gives edges of about 20 ps at 2 GHz.
    times = sample_times()
    sine = amplitude * numpy.sin(2 * math.pi / PERIOD * times) + offset
    lo = VDD * numpy.clip(0.5 + sine / 0.025, 0, 1)
    vdd = numpy.full_like(times, VDD)
    found = duty.figures(write(tmp_path, (times, lo, VDD - lo, vdd)))
    assert found["duty_lo_pct"] == pytest.approx(hand, abs=0.05)
    assert found["duty_lob_pct"] == pytest.approx(100 - hand, abs=0.05)


def test_steady_lo_at_58_and_lob_at_42_are_printed_not_refused(tmp_path, capsys):
    write(tmp_path, record(steady(58.0)))
    assert duty.main(str(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["duty_pct = 58.0000", "duty_pct = 42.0000"]


def test_threshold_follows_the_supply(tmp_path):
    def supply(times):
        return VDD + 0.05 * numpy.clip((times - 22.2e-9) / 100e-12, 0, 1)

    columns = record(steady(47.3), supply=supply)
    found = duty.figures(write(tmp_path, columns))
    assert found["duty_lo_pct"] == pytest.approx(47.3, abs=0.01)
    assert found["duty_lob_pct"] == pytest.approx(52.7, abs=0.01)
    assert found["duty_spread_pct"] < 0.01

    # Against a fixed 0.6 V both edges of a cycle after the step move by 0.4 ps, which the
    # spread over the window shows.
    times, lo, _, _ = columns
    fixed = duty.judge("LO", times, lo, numpy.full_like(times, VDD / 2))
    assert fixed["spread"] == pytest.approx(0.16, abs=0.01)


# refused records

def test_drifting_duty_is_refused(tmp_path):
    cycles = [(PERIOD, 47.0 + 0.1 * index) for index in range(60)]
    with pytest.raises(MeasureError, match="LO: the duty spreads 0.7000 points"):
        figures(tmp_path, cycles)


def test_half_rate_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="LO: a period of 1000.00 ps"):
        figures(tmp_path, steady(50.0, period=2 * PERIOD), end=29e-9)


@pytest.mark.parametrize("bad, message", [
    ("stuck low", "LOB: 0 complete cycles"),
    ("stuck high", "LOB: 0 complete cycles"),
    ("half rate", "LOB: a period of 1000.00 ps"),
    ("drifting", "LOB: the duty spreads"),
])
def test_good_lo_with_a_bad_lob_is_refused(tmp_path, bad, message):
    if bad == "half rate":
        columns = record(steady(50.0), steady(50.0, period=2 * PERIOD), end=29e-9)
    elif bad == "drifting":
        columns = record(steady(50.0), [(PERIOD, 47.0 + 0.1 * index) for index in range(60)])
    else:
        times, lo, _, vdd = record(steady(50.0))
        columns = (times, lo, vdd if bad == "stuck high" else 0 * vdd, vdd)
    with pytest.raises(MeasureError, match=message):
        duty.figures(write(tmp_path, columns))


def test_one_cycle_short_of_the_window(tmp_path):
    # The 8th window cycle of LO ends at 24.1 ns and LOB's at 24.35 ns.
    with pytest.raises(MeasureError, match="LO: 7 complete cycles from 20 ns, expected 8"):
        figures(tmp_path, steady(50.0), end=24.05e-9)
    assert figures(tmp_path, steady(50.0), end=24.4e-9)["duty_lo_pct"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("extra_rise, extra_fall", [
    (10 * PERIOD + 130e-12, 10 * PERIOD + 100e-12),  # a dip in the high phase, before the window
    ((FIRST + 2) * PERIOD + 130e-12, (FIRST + 2) * PERIOD + 100e-12),
    ((FIRST + 5) * PERIOD + 350e-12, (FIRST + 5) * PERIOD + 380e-12),  # a spike in the low phase
])
def test_glitch_is_refused(tmp_path, extra_rise, extra_fall):
    times = sample_times()
    rises, falls = edges(steady(50.0))
    rises = numpy.append(rises, START + extra_rise)
    falls = numpy.append(falls, START + extra_fall)
    lo = VDD * level(times, rises, falls)
    with pytest.raises(MeasureError, match="LO: glitch"):
        duty.figures(write(tmp_path, (times, lo, VDD - lo, numpy.full_like(times, VDD))))


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        duty.figures(os.path.join(tmp_path, duty.WAVE_FILE))


@pytest.mark.parametrize("garble, message", [
    (lambda lines: [" time v(lo) v(vdd) v(lob)"] + lines[1:], "columns"),
    (lambda lines: [HEADER] + lines[1:9] + [lines[9].replace("e-", "q-", 1)] + lines[10:], "not a number"),
    (lambda lines: [HEADER] + lines[1:9] + [lines[9].replace(lines[9].split()[2], "nan")] + lines[10:],
     "not finite"),
    (lambda lines: [" ".join(line.split()[:3]) for line in lines], "columns"),
    (lambda lines: lines[:9] + [" ".join(lines[9].split()[:3])] + lines[10:], "3 fields"),
    (lambda lines: lines[:9] + [lines[10], lines[9]] + lines[11:], "row 10: the time does not increase"),
    (lambda lines: lines[:1], "0 samples"),
])
def test_garbled_file(tmp_path, garble, message):
    path = write(tmp_path, record(steady(50.0)))
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(garble(lines)) + "\n")
    with pytest.raises(MeasureError, match=message):
        duty.figures(path)


# limits

@pytest.mark.parametrize("odd, refused", [(50.41, True), (50.39, False)])
def test_spread_limit(tmp_path, odd, refused):
    cycles = in_window(steady(50.0), {3: odd})
    if refused:
        with pytest.raises(MeasureError, match="LO: the duty spreads 0.4100 points"):
            figures(tmp_path, cycles)
    else:
        assert figures(tmp_path, cycles)["duty_spread_pct"] == pytest.approx(0.39, abs=1e-3)


@pytest.mark.parametrize("period, refused", [(506e-12, True), (504e-12, False), (494e-12, True), (496e-12, False)])
def test_period_limit(tmp_path, period, refused):
    cycles = steady(50.0, period=period)
    if refused:
        with pytest.raises(MeasureError, match=f"LO: a period of {period * 1e12:.2f} ps"):
            figures(tmp_path, cycles)
    else:
        assert figures(tmp_path, cycles)["period_error_pct"] == pytest.approx(0.8, abs=1e-3)


# worst picks

@pytest.mark.parametrize("first, second, worst", [
    (49.85, 50.2, 50.2),
    (50.2, 49.85, 50.2),
    (50.15, 49.8, 49.8),
    (49.8, 50.15, 49.8),
])
def test_worst_cycle_is_the_farthest_from_50(tmp_path, first, second, worst):
    found = figures(tmp_path, in_window(steady(50.0), {2: first, 5: second}))
    assert found["duty_lo_pct"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("lo_pct, lob_pct", [(47.0, 51.0), (51.0, 47.0)])
def test_each_output_gives_its_own_worst(tmp_path, lo_pct, lob_pct):
    found = figures(tmp_path, steady(lo_pct), steady(lob_pct))
    assert found["duty_lo_pct"] == pytest.approx(lo_pct, abs=0.01)
    assert found["duty_lob_pct"] == pytest.approx(lob_pct, abs=0.01)


@pytest.mark.parametrize("lo_odd, lob_odd", [(50.3, 50.1), (50.1, 50.3)])
def test_spread_is_the_larger_of_the_two(tmp_path, lo_odd, lob_odd):
    found = figures(tmp_path, in_window(steady(50.0), {4: lo_odd}), in_window(steady(50.0), {4: lob_odd}))
    assert found["duty_spread_pct"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("first, second", [
    (502e-12, 497e-12),
    (497e-12, 502e-12),
    (503e-12, 498.5e-12),
    (498.5e-12, 503e-12),
])
def test_period_error_is_the_farthest_period(tmp_path, first, second):
    cycles = steady(50.0)
    cycles[FIRST + 2] = (first, 50.0)
    cycles[FIRST + 5] = (second, 50.0)
    assert figures(tmp_path, cycles)["period_error_pct"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("lo_period, lob_period", [(503e-12, 498e-12), (499e-12, 497e-12)])
def test_period_error_is_the_larger_of_the_two(tmp_path, lo_period, lob_period):
    found = figures(tmp_path, steady(50.0, period=lo_period), steady(50.0, period=lob_period))
    assert found["period_error_pct"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("first, second, skew_ps", [
    (1.0e-12, -0.7e-12, -1.0),
    (-0.7e-12, 1.0e-12, -1.0),
    (-1.0e-12, 0.7e-12, 1.0),
    (0.7e-12, -1.0e-12, 1.0),
])
def test_skew_is_the_largest_with_its_sign(tmp_path, first, second, skew_ps):
    # LOB is LO's complement, with its falls in two window cycles moved by FIRST and SECOND.
    times = sample_times()
    rises, falls = edges(steady(50.0))
    lob_falls = rises.copy()
    lob_falls[FIRST + 2] += first
    lob_falls[FIRST + 5] += second
    lo = VDD * level(times, rises, falls)
    lob = VDD * level(times, falls, lob_falls, high_first=True)
    found = duty.figures(write(tmp_path, (times, lo, lob, numpy.full_like(times, VDD))))
    assert found["skew_ps"] == pytest.approx(skew_ps, abs=0.01)


# settling

def test_settling_after_a_step(tmp_path):
    found = figures(tmp_path, stepped(53.0, 50.0, 12e-9))
    assert found["settle_lo_ns"] == pytest.approx(12.1, abs=1e-3)
    assert found["settle_lob_ns"] == pytest.approx(12.35, abs=1e-3)
    assert 12.0 <= found["settle_ns"] <= 12.5


def test_settled_all_along_gives_the_first_cycle(tmp_path):
    cycles = [(PERIOD, 50.0 + 0.15 * (-1) ** index) for index in range(60)]
    found = figures(tmp_path, cycles)
    assert found["settle_lo_ns"] == pytest.approx(0.1, abs=1e-3)
    assert found["settle_lob_ns"] == pytest.approx(0.35, abs=2e-3)
    assert found["settle_ns"] == pytest.approx(0.35, abs=2e-3)


def test_a_late_cycle_out_of_the_band_moves_the_settling(tmp_path):
    # The window's mean is 50.044 %, so the cycle of 50.35 % at 21.6 ns is 0.306 points off.
    cycles = in_window(stepped(53.0, 50.0, 5e-9), {3: 50.35})
    assert figures(tmp_path, cycles)["settle_lo_ns"] == pytest.approx(22.1, abs=1e-3)


@pytest.mark.parametrize("lo_step, lob_step, settle_ns", [(12e-9, 8e-9, 12.1), (8e-9, 12e-9, 12.35)])
def test_settle_is_the_later_of_the_two(tmp_path, lo_step, lob_step, settle_ns):
    found = figures(tmp_path, stepped(53.0, 50.0, lo_step), stepped(47.0, 50.0, lob_step, START + PERIOD / 2))
    assert found["settle_ns"] == pytest.approx(settle_ns, abs=1e-3)


# main

def test_main_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert duty.main() == 2


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, record(steady(47.3)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert duty.main() == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in lines] == ["duty_pct", "duty_pct", "duty_lo_pct", "duty_lob_pct", "duty_spread_pct",
                                           "period_error_pct", "settle_ns", "settle_lo_ns", "settle_lob_ns",
                                           "skew_ps"]
    assert [value for _, value in lines[:4]] == ["47.3000", "52.7000", "47.3000", "52.7000"]
    assert all(math.isfinite(float(value)) for _, value in lines)


def test_main_with_a_garbled_file(tmp_path, capsys):
    path = write(tmp_path, record(steady(50.0)))
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("e-01", "q-01", 1))
    assert duty.main(str(tmp_path)) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("duty bench: ")
