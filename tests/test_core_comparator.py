"""The extracted rotator core driving the extracted comparator: the judgement and the report on made-up records."""

import os

import numpy
import pytest

from serac.comparator import core_drive
from serac.measure import MeasureError

from records import END, FIRST, PERIOD, START, VDD, edges, level, sample_times, steady, write_columns

HEADER = " time  v(lo)  v(lob)  v(vdd)  v(inp)  v(inn)  i(vdut)"
INPUT_PEAK = 0.027        # V on each pin, 108 mVpp differential
SUPPLY_CURRENT = 1.5e-3   # A
ENTRY = 3                 # the smallest amplitude of the code table


def square(times, cycles, start=START):
    """A 0 to 1 wave from back-to-back cycles given as (period, duty in %)."""
    return level(times, *edges(cycles, start))


def in_window(cycles, changes):
    """CYCLES with the window cycles at the offsets in CHANGES replaced by the (period, duty) given there."""
    cycles = list(cycles)
    for offset, cycle in changes.items():
        cycles[FIRST + offset] = cycle
    return cycles


def wave(lo_cycles, lob_cycles=None, end=END):
    """A record of the deck's columns; LOB is LO's complement unless it has cycles of its own."""
    times = sample_times(end)
    lo = square(times, lo_cycles)
    lob = 1 - lo if lob_cycles is None else square(times, lob_cycles, START + PERIOD / 2)
    signal = INPUT_PEAK * numpy.sin(2 * numpy.pi / PERIOD * times)
    return core_drive.Wave(times, VDD * lo, VDD * lob, numpy.full_like(times, VDD), 0.89 + signal, 0.89 - signal,
                           numpy.full_like(times, SUPPLY_CURRENT))


def write(folder, record, header=HEADER):
    return write_columns(os.path.join(folder, core_drive.WAVE_FILE), record, header)


# clean and failing records

def test_clean_square_wave_passes(tmp_path):
    found = core_drive.figures(write(tmp_path, wave(steady(50.0))))
    assert found.passed, str(found)
    assert found.figures["lo_duty_least_pct"] == pytest.approx(50.0, abs=0.01)
    assert found.figures["lob_duty_greatest_pct"] == pytest.approx(50.0, abs=0.01)
    assert found.figures["period_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert found.figures["input_vpp_mv"] == pytest.approx(4000 * INPUT_PEAK, rel=1e-3)
    assert found.figures["supply_ma"] == pytest.approx(1000 * SUPPLY_CURRENT, rel=1e-9)


@pytest.mark.parametrize("duty_pct, passed", [(55.1, False), (54.9, True), (44.9, False), (45.1, True)])
def test_one_cycle_at_the_duty_limits(duty_pct, passed):
    # LOB keeps its own clean cycles: as LO's complement it would take the moved edge as a period
    # 25 ps short, which the period limit refuses on its own
    found = core_drive.judge(wave(in_window(steady(50.0), {3: (PERIOD, duty_pct)}), steady(50.0)))
    assert found.passed == passed, str(found)
    assert found.figures["lo_spread_pct"] == pytest.approx(abs(duty_pct - 50.0), abs=0.01)
    if not passed:
        assert any(failure.startswith("LO: duty from") for failure in found.failures)


def test_slipped_cycle_fails():
    # one rising and one falling crossing missing: a cycle of 1000 ps at 50 %
    found = core_drive.judge(wave(in_window(steady(50.0), {2: (2 * PERIOD, 50.0)}), steady(50.0)))
    assert not found.passed
    assert found.figures["lo_period_greatest_ps"] == pytest.approx(1000.0, abs=0.1)
    assert any(failure.startswith("LO: periods from") for failure in found.failures)


def test_glitch_in_the_window_fails():
    times = sample_times()
    # a dip of 60 ps in the high phase of the fifth window cycle
    lo = square(times, steady(50.0)) - square(times, [(120e-12, 50.0)], START + (FIRST + 4) * PERIOD + 80e-12)
    record = wave(steady(50.0))._replace(lo=VDD * lo)
    found = core_drive.judge(record)
    assert not found.passed
    assert any(failure.startswith("LO: glitch") for failure in found.failures)
    assert "lob_duty_least_pct" in found.figures


def test_too_few_cycles_fail():
    # LO stops low after 24 ns, before the rise at 24.1 ns that ends its 8th window cycle
    record = wave(steady(50.0))
    found = core_drive.judge(record._replace(lo=numpy.where(record.times > 24e-9, 0.0, record.lo)))
    assert not found.passed
    assert "LO: 7 complete cycles from 20 ns, expected 8" in found.failures


# the worse output

@pytest.mark.parametrize("lo_duty, lob_duty", [(47.0, 52.0), (52.0, 47.0)])
def test_worst_of_unequal_outputs(lo_duty, lob_duty):
    found = core_drive.judge(wave(in_window(steady(50.0), {1: (PERIOD, lo_duty)}),
                                  in_window(steady(50.0), {1: (PERIOD, lob_duty)})))
    assert found.passed, str(found)
    low, high = ("LO", "LOB") if lo_duty < lob_duty else ("LOB", "LO")
    assert found.figures["duty_least_pct"] == pytest.approx(47.0, abs=0.01)
    assert found.worst["duty_least_pct"] == low
    assert found.figures["duty_greatest_pct"] == pytest.approx(52.0, abs=0.01)
    assert found.worst["duty_greatest_pct"] == high
    assert found.figures["spread_pct"] == pytest.approx(3.0, abs=0.01)
    assert found.worst["spread_pct"] == low


# refused records

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        core_drive.figures(os.path.join(tmp_path, core_drive.WAVE_FILE))


@pytest.mark.parametrize("garble", ["header", "field", "number"])
def test_garbled_file(tmp_path, garble):
    path = write(tmp_path, wave(steady(50.0)), header=HEADER.replace("i(vdut)", "i(vdd)") if garble == "header" else HEADER)
    with open(path) as handle:
        lines = handle.read().splitlines()
    if garble == "field":
        lines[500] = " ".join(lines[500].split()[:-1])
    elif garble == "number":
        lines[500] = lines[500].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        core_drive.figures(path)


def test_stuck_output_is_refused():
    record = wave(steady(50.0))
    with pytest.raises(MeasureError, match="LOB: no complete cycle"):
        core_drive.judge(record._replace(lob=0 * record.lob))


def test_short_record_is_refused():
    with pytest.raises(MeasureError, match="the record ends at"):
        core_drive.judge(wave(steady(50.0), end=23e-9))


# the run

def test_code_bits_of_the_smallest_entry():
    _, bits = core_drive.code_bits(ENTRY)
    assert core_drive.smallest_entry() == ENTRY
    assert [name for name, level in bits if level] == ["DI1", "DI4", "DQ1", "DQ3"]


@pytest.mark.parametrize("cases, passed", [
    ([("a", 50.0), ("b", 50.0)], True),
    ([("a", 50.0), ("b", 56.0)], False),
    ([("a", 56.0), ("b", 50.0)], False),
    ([("a", 50.0), ("b", None)], False),
])
def test_report_passes_only_when_every_case_does(cases, passed):
    results = []
    for name, duty_pct in cases:
        if duty_pct is None:
            results.append((name, None, "no extracted netlist"))
            continue
        results.append((name, core_drive.judge(wave(steady(duty_pct))), None))
    lines, found = core_drive.report(results)
    print("\n" + "\n".join(lines))
    assert found is passed
    assert len([line for line in lines if line.startswith(("a ", "b "))]) == len(cases)
