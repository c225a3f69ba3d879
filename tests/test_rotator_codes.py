"""Axis codes, their gains and the weighted-sum model."""

import cmath

import pytest

from serac.rotator import codes, model


def test_every_gain_once():
    gains = [codes.axis_gain(code) for code in codes.VALID_CODES]
    assert sorted(gains) == list(range(-15, 16))


@pytest.mark.parametrize("bits, gain", [
    ("00000", -15),  # -1 - 2 - 4 - 8
    ("01111", 15),
    ("11000", 0),  # 8 - 1 - 2 - 4, less the -1 cell
    ("10001", -14),  # 1 - 2 - 4 - 8 - 1
    ("11111", 14),
    ("01000", 1),
])
def test_gain_by_hand(bits, gain):
    code = int(bits, 2)
    assert codes.axis_gain(code) == gain
    assert codes.axis_code(gain) == code
    assert codes.bit_string(code) == bits


@pytest.mark.parametrize("call", [codes.check_code, codes.bits, codes.bit_string, codes.axis_gain,
                                  lambda code: model.axis_current(code), lambda code: model.output(code, 3),
                                  lambda code: model.output(3, code)])
def test_code_of_minus_sixteen_is_refused(call):
    with pytest.raises(codes.CodeError, match="-16"):
        call(0b10000)


@pytest.mark.parametrize("code", [-1, 32, 1.0, "3", True, None])
def test_garbled_code_is_refused(code):
    with pytest.raises(codes.CodeError):
        codes.check_code(code)


@pytest.mark.parametrize("gain", [-16, 16, -17, 2.0, True])
def test_gain_without_code_is_refused(gain):
    with pytest.raises(codes.CodeError):
        codes.axis_code(gain)


def test_pairs():
    assert len(codes.PAIRS) == 961
    assert len(set(codes.PAIRS)) == 961
    assert all(0b10000 not in pair for pair in codes.PAIRS)


def test_model_matches_the_gain_formula():
    # two independent forms: the cells summed one by one, and -(g_I - j g_Q)
    for code_i, code_q in codes.PAIRS:
        expected = codes.phasor(codes.axis_gain(code_i), codes.axis_gain(code_q))
        assert model.output(code_i, code_q) == pytest.approx(expected, abs=1e-12)


def test_phase_convention_by_hand():
    # g_I = -14, g_Q = 0 gives +14 at 0 degrees; g_I = -15, g_Q = 3 gives -(-15 - 3j) = 15 + 3j
    assert model.output(0b10001, 0b11000) == pytest.approx(14)
    first = model.output(0b00000, 0b01001)
    assert first == pytest.approx(15 + 3j)
    assert cmath.phase(first) > 0  # Q lagging I and inverting pairs turn positive g_Q forward


def test_weight_errors_and_inputs():
    # weight 8 cell 1 % strong on I, with D[3] high: current 8.08 + 4 + 2 + 1 = 15.08
    weights = (1.0, 2.0, 4.0, 8.08, 1.0)
    assert model.output(0b01111, 0b11000, weights_i=weights) == pytest.approx(-15.08)
    # -1 cell only counts when D[4] is high
    assert model.axis_current(0b11000, (1.0, 2.0, 4.0, 8.0, 1.5)) == pytest.approx(-0.5)
    assert model.axis_current(0b01000, (1.0, 2.0, 4.0, 8.0, 1.5)) == pytest.approx(1.0)
    # Q at +100 degrees from I instead of -90
    q_input = cmath.rect(0.8, cmath.pi * 100 / 180)
    assert model.output(0b11000, 0b01111, q_input=q_input) == pytest.approx(-15 * q_input)
    with pytest.raises(ValueError):
        model.axis_current(3, (1.0, 2.0, 4.0, 8.0))
