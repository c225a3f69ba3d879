"""Limits, orders and bad input of the cml2cmos start-up figures, on per-cycle records made up here."""

import numpy
import pytest

from serac.comparator import startup
from serac.comparator.duty import PERIOD
from serac.measure import MeasureError

SUPPLY = 1e-6      # the ramp's end, so that every time is judged from there
COUNT = 2400       # 1.2 us of cycles


def starts(count=COUNT):
    return SUPPLY + PERIOD * numpy.arange(count)


def duties(before, after, first_settled, count=COUNT):
    """BEFORE for the cycles ahead of FIRST_SETTLED, then AFTER."""
    return numpy.where(numpy.arange(count) < first_settled, before, after)


def edges(count=COUNT, duty_pct=50.0):
    rises = starts(count)
    return numpy.sort(numpy.concatenate((rises, rises + PERIOD * duty_pct / 100)))


def judged(duty_values, crossings=None, count=COUNT):
    crossings = edges(count) if crossings is None else crossings
    return startup.judge("LO", starts(count), duty_values, crossings, SUPPLY, SUPPLY + count * PERIOD)


# settling within 1 us

def test_enters_the_band_just_inside_the_limit():
    # cycle 1999 rises 999.5 ns after the supply
    output = judged(duties(60.0, 50.0, 1999))
    assert output.band == pytest.approx(999.5e-9)
    assert output.settled == pytest.approx(999.5e-9)
    assert output.in_time and output.passed


def test_enters_the_band_just_past_the_limit():
    output = judged(duties(60.0, 50.0, 2001))
    assert output.band == pytest.approx(1000.5e-9)
    assert not output.in_time
    assert any("45 % to 55 %" in failure for failure in output.failures)


def test_the_edges_of_the_band_count_as_inside():
    assert startup.stays_within_from(starts(4), [45.0, 55.0, 45.0, 55.0], 45.0, 55.0) == pytest.approx(SUPPLY)
    assert startup.stays_within_from(starts(4), [44.99, 55.0, 45.0, 55.01], 45.0, 55.0) is None


def test_a_stay_in_the_band_that_ends_does_not_count():
    # within 45 % to 55 % from the start, out once at 600 ns, then in again
    values = numpy.full(COUNT, 50.0)
    values[1200] = 56.0
    output = judged(values)
    assert output.band == pytest.approx(600.5e-9)
    assert output.passed


def test_leaving_the_band_at_the_end_is_never_settled():
    values = numpy.full(COUNT, 50.0)
    values[-1] = 44.0
    assert startup.stays_within_from(starts(), values, 45.0, 55.0) is None


def test_settling_on_the_final_value_within_two_tenths():
    # 50.5 until 300 ns, 50.3 (just outside the band around 50.0) until 500 ns, then 50.0
    values = numpy.full(COUNT, 50.0)
    values[:600] = 50.5
    values[600:1000] = 50.3
    output = judged(values)
    assert output.final == pytest.approx(50.0)
    assert output.band == pytest.approx(0.0)
    assert output.settled == pytest.approx(500e-9)


@pytest.mark.parametrize("offset, settled", [(0.19, 0.0), (0.21, 500e-9), (-0.19, 0.0), (-0.21, 500e-9)])
def test_two_tenths_of_a_point_around_the_final_value(offset, settled):
    values = numpy.full(COUNT, 50.0)
    values[:1000] = 50.0 + offset
    assert judged(values).settled == pytest.approx(settled)


def test_the_final_value_is_the_mean_of_the_last_eight_cycles():
    assert startup.final_duty([40.0] * 5 + [49.0, 51.0] * 4) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        startup.final_duty([50.0] * 7)


# lock-up

def pause(length, at=300e-9, count=COUNT):
    """Crossings every half period that stop at AT for LENGTH, then go on to the record's end."""
    before = SUPPLY + numpy.arange(0, at, PERIOD / 2)
    after = before[-1] + length + numpy.arange(0, count * PERIOD - at - length, PERIOD / 2)
    return numpy.concatenate((before, after))


@pytest.mark.parametrize("length", [5.01e-9, 4.99e-9])
def test_a_pause_on_the_way_is_printed_not_judged(length):
    crossings = pause(length)
    gap, start = startup.longest_gap(crossings, SUPPLY, SUPPLY + COUNT * PERIOD)
    assert gap == pytest.approx(length)
    assert start == pytest.approx(SUPPLY + 299.75e-9)
    output = judged(numpy.full(COUNT, 50.0), crossings)
    assert output.gap == pytest.approx(length)
    assert not output.locked and output.passed


@pytest.mark.parametrize("stop, locked", [(5.01e-9, True), (4.99e-9, False)])
def test_a_stop_at_the_end_of_ten_periods_is_a_lock_up(stop, locked):
    count = 200
    crossings = edges(count)
    output = startup.judge("LO", starts(count), numpy.full(count, 50.0), crossings, SUPPLY, crossings[-1] + stop)
    assert output.end_gap == pytest.approx(stop)
    assert output.locked is locked
    assert output.passed is not locked


def test_a_late_first_crossing_and_a_stop_at_the_end_are_pauses():
    crossings = edges(20)
    assert startup.longest_gap(crossings, SUPPLY - 6e-9, crossings[-1]) == pytest.approx((6e-9, SUPPLY - 6e-9))
    assert startup.longest_gap(crossings, SUPPLY, crossings[-1] + 7e-9) == pytest.approx((7e-9, crossings[-1]))
    assert startup.longest_gap([], SUPPLY, SUPPLY + 1e-9) == pytest.approx((1e-9, SUPPLY))


def test_a_wait_for_the_first_crossing_counts_from_the_supply():
    count = 200
    for wait in (5.01e-9, 4.99e-9):
        output = startup.judge("LO", starts(count) + wait, numpy.full(count, 50.0), edges(count) + wait,
                               SUPPLY, SUPPLY + wait + count * PERIOD)
        assert output.gap == pytest.approx(wait) and output.gap_start == pytest.approx(0.0)
        assert not output.locked


# the slowest output in the table

def test_slowest_in_either_order():
    quick = ("tt low LO", judged(duties(60.0, 50.0, 100)))
    slow = ("tt high LOB", judged(duties(60.0, 50.0, 300)))
    assert startup.slowest([quick, slow])[0] == "tt high LOB"
    assert startup.slowest([slow, quick])[0] == "tt high LOB"


def test_an_output_that_never_settles_is_the_slowest():
    values = duties(60.0, 50.0, 100)
    values[-1] = 60.0
    never = ("ff high LO", judged(values))
    late = ("ss ramp LO", judged(duties(60.0, 50.0, 2300)))
    assert startup.slowest([late, never])[0] == "ff high LO"
    assert startup.slowest([never, late])[0] == "ff high LO"


# the loop nodes that the low and high starts hold

NETLIST = """.subckt cml2cmos INP INN LO LOB IREF VDD VSS
{lines}
.ends
"""
SIDE = """XRS1{side} LO SEN{side} VSS rhigh w=1u l=29.4u m=1 b=0
XCR{side} REF{side} VSS cap_cmim w=5.77u l=5.77u
XA1{side} AD{side} REF{side} AT{side} VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XAO{side} CTL{side} AE{side} VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XCM{side} CTL{side} AZ{side} cap_cmim w=25.8u l=25.8u
XR2N{side} CTL{side} GN2{side} VSS rhigh w=0.5u l=7.35u m=1 b=0"""


def netlist(tmp_path, text):
    path = tmp_path / "cml2cmos.spice"
    path.write_text(NETLIST.format(lines=text))
    return str(path)


def test_loop_nodes_end_with_the_gate_that_ctl_biases(tmp_path):
    path = netlist(tmp_path, SIDE.format(side="P") + "\n" + SIDE.format(side="N"))
    assert startup.loop_nodes(path) == ["senp", "refp", "adp", "aep", "azp", "ctlp", "gn2p",
                                        "senn", "refn", "adn", "aen", "azn", "ctln", "gn2n"]


def test_loop_nodes_of_an_extracted_netlist(tmp_path):
    # as Magic writes them: lower case, and a net's pieces between its wiring resistors as NET__...
    lines = []
    for side in "pn":
        lines += [f"X1{side} lo sen{side}__a_1_2t0 VSS rhigh l=29.4u w=1u",
                  f"X2{side} ref{side} VSS cap_cmim l=5.77u w=5.77u",
                  f"X3{side} ad{side} ref{side}__a_3_4t1 at{side} VSS sg13_lv_nmos w=2u l=0.5u",
                  f"X4{side} ctl{side}__a_5_6t0 ae{side} VDD VDD sg13_lv_pmos w=8u l=0.5u",
                  f"X5{side} ctl{side} az{side} cap_cmim l=18.26u w=18.26u",
                  f"X6{side} gn3{side}__a_9_1t0 ctl{side}__a_7_8t2 VSS rhigh l=7.35u w=0.5u",
                  f"X7{side} sen{side} gn3{side} VSS cap_cmim l=5.77u w=5.77u"]
    path = netlist(tmp_path, "\n".join(lines))
    assert startup.loop_nodes(path) == ["senp", "refp", "adp", "aep", "azp", "ctlp", "gn3p",
                                        "senn", "refn", "adn", "aen", "azn", "ctln", "gn3n"]


def test_loop_nodes_refuse_a_side_without_its_gate_or_a_node(tmp_path):
    side_p, side_n = SIDE.format(side="P"), SIDE.format(side="N")
    with pytest.raises(MeasureError, match="CTLN"):
        startup.loop_nodes(netlist(tmp_path, side_p + "\n" + side_n.rsplit("\n", 1)[0]))
    with pytest.raises(MeasureError, match="azn"):
        startup.loop_nodes(netlist(tmp_path, side_p + "\n" + side_n.replace(" AZN", " AYN")))
    with pytest.raises(MeasureError):
        startup.loop_nodes(str(tmp_path / "missing.spice"))


# bad input

@pytest.mark.parametrize("cycle_starts, duty_values", [
    ([], []),
    ([0.0, 1e-9], [50.0]),
    ([0.0, 1e-9, 1e-9], [50.0, 50.0, 50.0]),
    ([0.0, 1e-9], [50.0, float("nan")]),
    ([0.0, 1e-9], [50.0, "half"]),
    (None, [50.0]),
])
def test_garbled_cycles_are_refused(cycle_starts, duty_values):
    with pytest.raises(MeasureError):
        startup.stays_within_from(cycle_starts, duty_values, 45.0, 55.0)


@pytest.mark.parametrize("crossings, begin, end", [
    ([2e-9, 1e-9], 0.0, 3e-9),
    ([1e-9, float("inf")], 0.0, 3e-9),
    ([1e-9, "two"], 0.0, 3e-9),
    ([1e-9, 4e-9], 0.0, 3e-9),
    ([1e-9, 2e-9], 1.5e-9, 3e-9),
    ([1e-9], 3e-9, 3e-9),
    ([1e-9], 0.0, float("nan")),
])
def test_garbled_crossings_are_refused(crossings, begin, end):
    with pytest.raises(MeasureError):
        startup.longest_gap(crossings, begin, end)


def test_a_missing_wave_file_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        startup.outputs(str(tmp_path / "startup_wave.txt"), 0.0, 1e-6)


def test_a_garbled_wave_file_is_refused(tmp_path):
    path = tmp_path / "startup_wave.txt"
    path.write_text(" time v(lo) v(lob) v(vdd)\n 0.0 0.0 1.2 1.2\n 1e-11 0.1 1.1\n")
    with pytest.raises(MeasureError):
        startup.outputs(str(path), 0.0, 1e-11)


def test_a_record_that_ends_early_is_refused(tmp_path):
    path = tmp_path / "startup_wave.txt"
    times = numpy.arange(0, 100e-9, 10e-12)
    square = numpy.where((times % PERIOD) < PERIOD / 2, 1.2, 0.0)
    rows = "".join(f" {time:.8e} {value:.8e} {1.2 - value:.8e} 1.2\n" for time, value in zip(times, square))
    path.write_text(" time v(lo) v(lob) v(vdd)\n" + rows)
    with pytest.raises(MeasureError, match="ends at"):
        startup.outputs(str(path), 0.0, 1e-6)
    lo, lob = startup.outputs(str(path), 0.0, times[-1])
    assert lo.final == pytest.approx(50.0) and lob.final == pytest.approx(50.0)
    assert lo.passed and lob.passed
