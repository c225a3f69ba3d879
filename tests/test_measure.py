"""Limits, orders and bad input of the bench result reader and the selector judgements."""

import math

import pytest

from serac import measure

UNIT = 0.1

GOOD_OUTPUT = """
Note: No compatibility mode selected!
Circuit: selector_w1 unit bench, s=1.2 v, sb=0.0 v
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
common_mode = 1.18750000e+00
gm_xpa1 = 2.64644488e-04
gds_xpa1 = 1.30599101e-05
gain = -1.0530770e-01
Note: Starting dynamic gmin stepping
"""


# reading the output

def test_parse_reads_results_and_skips_other_lines():
    results = measure.parse_results(GOOD_OUTPUT, ["gain", "common_mode"])
    assert results == {"common_mode": 1.1875, "gm_xpa1": 2.64644488e-04, "gds_xpa1": 1.30599101e-05,
                       "gain": -1.053077e-01}


def test_parse_missing_name_raises():
    with pytest.raises(measure.MeasureError, match="gm_xpb1"):
        measure.parse_results(GOOD_OUTPUT, ["gain", "gm_xpb1"])


def test_parse_empty_output_raises():
    with pytest.raises(measure.MeasureError, match="gain"):
        measure.parse_results("", ["gain"])


@pytest.mark.parametrize("line", [
    "gain = abc",
    "gain = ",
    "gain = -1.05e-01, 8.97e-10",
    "gm_xpa1 = -nan",
    "gm_xpa1 = inf",
])
def test_parse_garbled_value_raises(line):
    with pytest.raises(measure.MeasureError):
        measure.parse_results(GOOD_OUTPUT + line + "\n")


@pytest.mark.parametrize("line", [
    'Error: RHS "(v(outp) + v(outn)) / 2" invalid',
    "op simulation(s) aborted",
    "ERROR: no such vector gain",
])
def test_parse_simulator_error_raises(line):
    with pytest.raises(measure.MeasureError, match="error"):
        measure.parse_results(GOOD_OUTPUT + line + "\n", ["gain"])


def test_parse_repeated_name_raises():
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.parse_results(GOOD_OUTPUT + "gain = 1.0e-01\n")


# magnitudes

@pytest.mark.parametrize("first, second", [(-0.1, 0.0989), (0.0989, -0.1)])
def test_mismatch_is_relative_to_the_larger_magnitude(first, second):
    assert measure.magnitude_mismatch(first, second) == pytest.approx(0.011)


def test_mismatch_of_two_zeros_raises():
    with pytest.raises(measure.MeasureError):
        measure.magnitude_mismatch(0.0, 0.0)


# unit polarity

def test_polarity_passes_matched_gains():
    assert measure.judge_unit_polarity(-UNIT, UNIT).passed


@pytest.mark.parametrize("plus, minus, passed", [
    (-UNIT, UNIT * 0.9901, True),
    (-UNIT * 0.9901, UNIT, True),
    (-UNIT, UNIT * 0.9899, False),
    (-UNIT * 0.9899, UNIT, False),
])
def test_polarity_magnitude_limit(plus, minus, passed):
    assert measure.judge_unit_polarity(plus, minus).passed is passed


@pytest.mark.parametrize("plus, minus", [(UNIT, UNIT), (-UNIT, -UNIT), (UNIT, -UNIT), (0.0, UNIT)])
def test_polarity_wrong_sign_fails(plus, minus):
    judgement = measure.judge_unit_polarity(plus, minus)
    assert not judgement.passed
    assert "invert" in str(judgement)


@pytest.mark.parametrize("plus, minus", [(None, UNIT), (-UNIT, "0.1"), (math.nan, UNIT), (-UNIT, True)])
def test_polarity_garbled_input_raises(plus, minus):
    with pytest.raises(measure.MeasureError):
        measure.judge_unit_polarity(plus, minus)


# the -1 cell

def judge_minus_one(gain_minus_one=UNIT, gain_zero=0.0, common_mode_minus_one=1.1875,
                    common_mode_zero=1.1875, unit_gain=UNIT):
    return measure.judge_minus_one(gain_minus_one, gain_zero, common_mode_minus_one, common_mode_zero,
                                   unit_gain)


def test_minus_one_passes_ideal_states():
    assert judge_minus_one().passed


@pytest.mark.parametrize("gain_minus_one, unit_gain, passed", [
    (UNIT * 0.9901, UNIT, True),
    (UNIT, UNIT * 0.9901, True),
    (UNIT, -UNIT * 0.9901, True),
    (UNIT * 0.9899, UNIT, False),
    (UNIT, UNIT * 0.9899, False),
    (UNIT, -UNIT * 0.9899, False),
])
def test_minus_one_gain_limit(gain_minus_one, unit_gain, passed):
    assert judge_minus_one(gain_minus_one=gain_minus_one, unit_gain=unit_gain).passed is passed


def test_minus_one_wrong_sign_fails():
    assert not judge_minus_one(gain_minus_one=-UNIT).passed


@pytest.mark.parametrize("gain_zero, passed", [
    (UNIT * 0.0099, True),
    (-UNIT * 0.0099, True),
    (UNIT * 0.01, False),
    (UNIT * 0.0101, False),
    (-UNIT * 0.0101, False),
])
def test_zero_state_limit(gain_zero, passed):
    assert judge_minus_one(gain_zero=gain_zero).passed is passed


@pytest.mark.parametrize("common_mode_minus_one, common_mode_zero, passed", [
    (1.18750, 1.18849, True),
    (1.18849, 1.18750, True),
    (1.18750, 1.18851, False),
    (1.18851, 1.18750, False),
])
def test_common_mode_step_limit(common_mode_minus_one, common_mode_zero, passed):
    judgement = judge_minus_one(common_mode_minus_one=common_mode_minus_one, common_mode_zero=common_mode_zero)
    assert judgement.passed is passed


@pytest.mark.parametrize("changes", [
    {"gain_zero": None},
    {"common_mode_zero": math.nan},
    {"common_mode_minus_one": "1.1875"},
    {"unit_gain": 0.0},
])
def test_minus_one_garbled_input_raises(changes):
    with pytest.raises(measure.MeasureError):
        judge_minus_one(**changes)


# hand gain

def test_hand_gain_formula():
    assert measure.hand_gain(1e-3, 400.0) == pytest.approx(0.4)
    assert measure.hand_gain(1e-3, 400.0, gds=1e-4) == pytest.approx(1e-3 / (2.5e-3 + 1e-4))


@pytest.mark.parametrize("scale, passed", [
    (1.0999, True),
    (0.9001, True),
    (1.1001, False),
    (0.8999, False),
])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_hand_gain_limit(scale, passed, sign):
    gm, gds = 2.6e-4, 1.3e-5
    gain = sign * scale * measure.hand_gain(gm, 400.0, gds)
    assert measure.judge_hand_gain(gain, gm, 400.0, gds=gds).passed is passed


def test_hand_gain_counts_output_conductance():
    gm, gds = 2.6e-4, 1.3e-5
    gain = measure.hand_gain(gm, 400.0, gds)
    assert measure.judge_hand_gain(gain, gm, 400.0, gds=gds).figures["error"] == pytest.approx(0.0)
    assert measure.judge_hand_gain(gain, gm, 400.0).figures["error"] == pytest.approx(400.0 * gds / (1 + 400.0 * gds))


@pytest.mark.parametrize("gain, gm, load, gds", [
    (None, 2.6e-4, 400.0, 0.0),
    (math.nan, 2.6e-4, 400.0, 0.0),
    (0.1, 0.0, 400.0, 0.0),
    (0.1, -2.6e-4, 400.0, 0.0),
    (0.1, 2.6e-4, "400", 0.0),
    (0.1, 2.6e-4, 400.0, -1e-6),
])
def test_hand_gain_garbled_input_raises(gain, gm, load, gds):
    with pytest.raises(measure.MeasureError):
        measure.judge_hand_gain(gain, gm, load, gds=gds)


# the files that ngspice's wrdata writes

def test_read_columns_with_and_without_header(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" v-sweep  common_mode  code \n 0.0 8.8e-01 1.0 \n\n 1.0 8.9e-01 2.0 \n")
    assert measure.read_columns(path, 3, ("common_mode", "code")) == [[0.0, 0.88, 1.0], [1.0, 0.89, 2.0]]
    with pytest.raises(measure.MeasureError, match="line 1: 3 fields|line 1: not a number"):
        measure.read_columns(path, 3)
    with pytest.raises(measure.MeasureError, match="expected a scale, then code, common_mode"):
        measure.read_columns(path, 3, ("code", "common_mode"))


def test_read_columns_refuses_an_empty_or_absent_file(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("\n\n")
    with pytest.raises(measure.MeasureError, match="is empty"):
        measure.read_columns(path, 3, ("common_mode", "code"))
    assert measure.read_columns(path, 3) == []
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_columns(tmp_path / "absent.txt", 3)


# the post scripts' runner

def test_post_script_prints_every_line(tmp_path, capsys):
    assert measure.post_script("bench", lambda folder: [f"folder = {len(folder)}", "b = 2"], str(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [f"folder = {len(str(tmp_path))}", "b = 2"]


def test_post_script_prints_nothing_when_a_later_line_fails(tmp_path, capsys):
    def lines(folder):
        yield "a = 1"
        raise measure.MeasureError("garbled entry")

    assert measure.post_script("bench", lines, str(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bench: garbled entry" in captured.err


def test_post_script_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.post_script("bench", lambda folder: ["a = 1"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_post_script_passes_other_errors_on(tmp_path):
    def lines(folder):
        raise KeyError("a bug, not a refused run")

    with pytest.raises(KeyError):
        measure.post_script("bench", lines, str(tmp_path))
