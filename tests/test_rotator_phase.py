"""IPE and DPE of a table, the sign of its first step, and the model comparison."""

import cmath
import math

import numpy
import pytest

from serac.measure import MeasureError
from serac.rotator import model, phase, table

IDEAL = [11.25 * index for index in range(32)]


def shifted(shifts):
    """The ideal phases with SHIFTS (entry number: degrees) added."""
    return [value + shifts.get(number, 0.0) for number, value in enumerate(IDEAL, start=1)]


def test_hand_case_of_four_phases():
    # steps of 90 degrees; relative phases 0, 87, 180, 271
    #   IPE = 0, 87 - 90, 180 - 180, 271 - 270 = 0, -3, 0, +1
    #   DPE(2..4) = 87 - 90, 93 - 90, 91 - 90 = -3, +3, +1
    #   DPE(1) = 10 - 281 - 90 = -361, wrapped to -1
    ipe, dpe = phase.errors([10, 97, 190, 281], count=4)
    assert ipe == pytest.approx([0, -3, 0, 1], abs=1e-12)
    assert dpe == pytest.approx([-1, -3, 3, 1], abs=1e-12)
    judgement = phase.judge([10, 97, 190, 281], count=4)
    assert judgement.figures == pytest.approx({"ipe_max_deg": 3, "dpe_max_deg": 3}, abs=1e-12)
    assert judgement.passed


def test_ideal_table_in_either_range():
    for phases in (IDEAL, phase.wrap(IDEAL), numpy.array(IDEAL) + 170.0, numpy.array(IDEAL) - 725.0):
        ipe, dpe = phase.errors(list(phases))
        assert numpy.abs(ipe).max() == pytest.approx(0, abs=1e-9)
        assert numpy.abs(dpe).max() == pytest.approx(0, abs=1e-9)


def ramp(peak):
    """IPE rising to PEAK at entry 17 and back, in steps of peak/16, so DPE stays small."""
    return shifted({number: peak * (1 - abs(number - 17) / 16) for number in range(1, 33)})


def zigzag(step):
    """IPE of +-step/2 alternating from entry 2, so DPE is +-STEP while IPE stays at step/2."""
    return shifted({number: (step / 2) * (1 if number % 2 else -1) for number in range(2, 33)})


@pytest.mark.parametrize("sign", [1, -1])
def test_ipe_just_past_the_limit(sign):
    inside = phase.judge(ramp(sign * 2.999))
    assert inside.passed, str(inside)
    outside = phase.judge(ramp(sign * 3.001))
    assert not outside.passed
    assert outside.failures == [f"IPE(17) is {sign * 3.001:+.4f} deg, beyond 3.0 deg"]
    assert outside.figures["ipe_max_deg"] == pytest.approx(3.001)


@pytest.mark.parametrize("sign", [1, -1])
def test_dpe_just_past_the_limit(sign):
    inside = phase.judge(zigzag(sign * 2.999))
    assert inside.passed, str(inside)
    outside = phase.judge(zigzag(sign * 3.001))
    assert [failure.startswith("DPE(") for failure in outside.failures] == [True]
    assert outside.figures["dpe_max_deg"] == pytest.approx(3.001)
    assert outside.figures["ipe_max_deg"] == pytest.approx(1.5005)


def test_dpe_across_the_wrap():
    # entry 32 two degrees late: DPE(32) = +2 and, from entry 32 back to entry 1, DPE(1) = -2
    ipe, dpe = phase.errors(shifted({32: 2.0}))
    assert dpe[31] == pytest.approx(2.0)
    assert dpe[0] == pytest.approx(-2.0)
    assert ipe[31] == pytest.approx(2.0)


def test_wrap_at_180():
    assert phase.wrap([180.0, -180.0, 540.0, 190.0, -190.0]) == pytest.approx([180, 180, 180, -170, 170])
    # entry 17 at +179.5 and entry 18 at -168.75 - 0.5: both half a degree early across the wrap
    phases = list(phase.wrap(IDEAL))
    phases[16] -= 0.5
    phases[17] -= 0.5
    ipe, dpe = phase.errors(phases)
    assert ipe[16:18] == pytest.approx([-0.5, -0.5])
    assert dpe[16:19] == pytest.approx([-0.5, 0.0, 0.5])


@pytest.mark.parametrize("shifts", [{5: 2.5, 20: -2.9}, {5: -2.9, 20: 2.5}])
def test_largest_magnitude_in_both_orders(shifts):
    judgement = phase.judge(shifted(shifts))
    assert judgement.figures["ipe_max_deg"] == pytest.approx(2.9)
    assert judgement.failures == []


@pytest.mark.parametrize("phases", [None, [], IDEAL[:31], IDEAL + [0.0], "0 11.25", IDEAL[:31] + ["x"],
                                    IDEAL[:31] + [float("nan")], IDEAL[:31] + [True], IDEAL[:31] + [None]])
def test_missing_short_or_garbled_list_fails(phases):
    with pytest.raises(MeasureError):
        phase.errors(phases)


def test_first_step():
    assert phase.judge_first_step(0.0, 11.25).passed
    assert phase.judge_first_step(175.0, -173.75).passed  # across the wrap
    assert phase.judge_first_step(-15.0, -3.75).passed
    backwards = phase.judge_first_step(0.0, -11.25)
    assert not backwards.passed
    assert backwards.figures["first_step_deg"] == pytest.approx(-11.25)


@pytest.mark.parametrize("error, passes", [(0.499, True), (-0.499, True), (0.501, False), (-0.501, False)])
def test_first_step_just_past_its_tolerance(error, passes):
    assert phase.judge_first_step(30.0, 41.25 + error).passed is passes


@pytest.mark.parametrize("first, second", [(None, 11.25), (0.0, "11.25"), (0.0, float("inf"))])
def test_first_step_garbled(first, second):
    with pytest.raises(MeasureError):
        phase.judge_first_step(first, second)


# the model comparison

def test_common_offset_is_removed():
    judgement = model.compare_phases(numpy.array(IDEAL) - 15.48, IDEAL)
    assert judgement.passed
    assert judgement.figures["offset_deg"] == pytest.approx(-15.48)
    # across the wrap: an offset near 180 degrees
    judgement = model.compare_phases(phase.wrap(numpy.array(IDEAL) + 179.9), IDEAL)
    assert judgement.passed
    assert judgement.figures["offset_deg"] == pytest.approx(179.9)


@pytest.mark.parametrize("residual, passes", [(0.499, True), (-0.499, True), (0.501, False), (-0.501, False)])
def test_model_residual_just_past_its_limit(residual, passes):
    # one entry off by RESIDUAL and one by -RESIDUAL, so that the circular mean stays at the offset
    simulated = shifted({3: residual, 9: -residual})
    judgement = model.compare_phases(numpy.array(simulated) + 20.0, IDEAL)
    assert judgement.passed is passes
    assert judgement.figures["offset_deg"] == pytest.approx(20.0)


@pytest.mark.parametrize("order", [(0.3, -0.45), (-0.45, 0.3)])
def test_model_worst_residual_in_both_orders(order):
    simulated = shifted({4: order[0], 20: order[1]})
    judgement = model.compare_phases(simulated, IDEAL)
    offset = (order[0] + order[1]) / 32
    assert judgement.figures["residual_max_deg"] == pytest.approx(0.45 + offset, abs=1e-6)
    assert judgement.figures["worst_entry"] == (20 if order[1] == -0.45 else 4)


@pytest.mark.parametrize("simulated, modelled", [(IDEAL, IDEAL[:31]), (None, IDEAL), (IDEAL[:31] + ["x"], IDEAL),
                                                 ([], [])])
def test_model_comparison_refuses_bad_lists(simulated, modelled):
    with pytest.raises(MeasureError):
        model.compare_phases(simulated, modelled)


# the model against simulated phasors of the table entries
def test_entries_of_the_model_agree():
    entries = table.read()
    outputs = [model.output(item.code_i, item.code_q) * cmath.exp(-0.3j) for item in entries]
    assert model.compare_entries(entries, outputs).passed


@pytest.mark.parametrize("error, passes", [(0.49, True), (0.51, False), (-0.51, False)])
def test_entries_limit(error, passes):
    entries = table.read()
    outputs = [model.output(item.code_i, item.code_q) for item in entries]
    # one entry turned, and the common offset it brings shared out over all 32
    outputs[5] *= cmath.exp(1j * math.radians(error * 32 / 31))
    assert model.compare_entries(entries, outputs).passed is passes


def test_entries_missing_output_fails():
    entries = table.read()
    outputs = [model.output(item.code_i, item.code_q) for item in entries[:-1]]
    with pytest.raises(MeasureError, match="31 simulated outputs for 32 table entries"):
        model.compare_entries(entries, outputs)
