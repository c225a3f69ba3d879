"""The phase bench's post script and the offset fit, on a real run of the deck and on made-up outputs.

tests/cases/phase_bench holds the two files that benches/phase.sp wrote in one signoff run at
tt on the c-extracted core. The other cases are written from the weighted-sum model here.
"""

import cmath
import math
import os
import shutil

import numpy
import pytest

from serac import params
from serac.measure import MeasureError
from serac.rotator import decks, model, offset, phase_bench, table

CASES = os.path.join(params.ROOT, "tests", "cases", "phase_bench")
ENTRIES = table.read()
GAINS_I = [item.gain_i for item in ENTRIES]
GAINS_Q = [item.gain_q for item in ENTRIES]
UNIT = 0.0045  # V of output peak per unit weight, near the extracted core's
POLE = 1.7e9


def ideal_outputs(unit=UNIT, rotation_deg=-40.0):
    turn = cmath.exp(1j * math.radians(rotation_deg))
    return numpy.array([model.output(item.code_i, item.code_q, unit_gain=unit) * turn for item in ENTRIES])


def single_pole(pole=POLE):
    points, start, stop = decks.SWEEP
    frequencies = numpy.logspace(math.log10(start), math.log10(stop), int(round(points * math.log10(stop / start))) + 1)
    return frequencies, 0.07 / (1 + 1j * frequencies / pole)


def write(folder, outputs, sweep=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, decks.ENTRIES_FILE), "w") as handle:
        for value in outputs:
            handle.write(f" {decks.FREQUENCY:.10e}  {value.real:.10e} {value.imag:.10e} \n")
    frequencies, values = sweep if sweep is not None else single_pole()
    with open(os.path.join(folder, decks.SWEEP_FILE), "w") as handle:
        for frequency, value in zip(frequencies, values):
            handle.write(f" {frequency:.10e}  {value.real:.10e} {value.imag:.10e} \n")
    return folder


def rotated(outputs, shifts):
    """OUTPUTS with the phase of entry number n turned by SHIFTS[n] degrees."""
    result = numpy.array(outputs)
    for number, degrees in shifts.items():
        result[number - 1] *= cmath.exp(1j * math.radians(degrees))
    return result


# the real run

def test_real_run_figures(capsys):
    assert phase_bench.main(CASES) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    # the figures of that run, as printed by the post script in signoff
    assert figures["ipe_max_deg"] == pytest.approx(0.197202, abs=1e-5)
    assert figures["dpe_max_deg"] == pytest.approx(0.206656, abs=1e-5)
    assert figures["amp_min_mvpp"] == pytest.approx(116.941, abs=1e-2)
    assert figures["bw_ghz"] == pytest.approx(1.68779, abs=1e-4)
    assert figures["first_step_deg"] == pytest.approx(11.3387, abs=1e-3)
    assert figures["model_residual_deg"] < 0.5


def test_amplitude_against_the_entries_by_hand():
    # entry 1 of the run: 4.0360687229e-02 - 4.8309514223e-02 j V peak for 100 mV peak in,
    # 2 x 62.95 mV = 125.9 mVpp; the smallest is entry 31 (|g| = 13, 116.9 mVpp)
    outputs = phase_bench.read_entries(os.path.join(CASES, decks.ENTRIES_FILE))
    assert 2e3 * abs(outputs[0]) == pytest.approx(2e3 * math.hypot(4.0360687229e-02, 4.8309514223e-02))
    assert 2e3 * abs(outputs[0]) == pytest.approx(125.9, abs=0.1)
    sweep = phase_bench.read_sweep(os.path.join(CASES, decks.SWEEP_FILE))
    figures = phase_bench.figures(outputs, sweep, ENTRIES)
    assert figures["amp_min_entry"] == 31
    assert figures["amp_min_mvpp"] == pytest.approx(2e3 * abs(outputs[30]))


# made-up outputs

def test_ideal_outputs(tmp_path):
    figures = phase_bench.figures(ideal_outputs(), single_pole(), ENTRIES)
    assert figures["ipe_max_deg"] == pytest.approx(0.1199, abs=1e-3)   # the table's own quantisation
    assert figures["offset_units"] == pytest.approx(0, abs=1e-9)
    assert figures["unit_gain"] == pytest.approx(UNIT / 0.1)
    assert figures["first_step_deg"] == pytest.approx(11.3099, abs=1e-3)
    assert figures["model_residual_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["model_offset_deg"] == pytest.approx(-40.0)
    # 200 mVpp in and |g| = 13 at the smallest entries: 2 x 13 x 0.0045 V = 117 mVpp
    assert figures["amp_min_mvpp"] == pytest.approx(117.0)
    assert figures["amp_max_mvpp"] == pytest.approx(2e3 * 0.0045 * math.hypot(15, 3))


def test_bandwidth_of_a_single_pole():
    assert phase_bench.bandwidth(*single_pole(1.7e9)) / 1e9 == pytest.approx(1.7, rel=0.01)
    assert phase_bench.bandwidth(*single_pole(4.1e9)) / 1e9 == pytest.approx(4.1, rel=0.01)


def test_bandwidth_never_reached():
    with pytest.raises(MeasureError, match="within 3 dB"):
        phase_bench.bandwidth(*single_pole(1e12))


def test_ipe_just_past_three_degrees():
    # table quantisation of entry 11 is +0.1199 deg, so a turn of 2.8802 deg puts it at 3.0001
    figures = phase_bench.figures(rotated(ideal_outputs(), {11: 2.8802}), single_pole(), ENTRIES)
    assert figures["ipe_max_deg"] == pytest.approx(3.0001, abs=2e-4)
    assert figures["ipe_max_deg"] > 3.0


@pytest.mark.parametrize("first, second", [(2.0, -2.5), (-2.5, 2.0)])
def test_unequal_errors_in_both_orders(first, second):
    # entries 9 and 25 have no quantisation error, and neither neighbours the other
    figures = phase_bench.figures(rotated(ideal_outputs(), {9: first, 25: second}), single_pole(), ENTRIES)
    assert figures["ipe_max_deg"] == pytest.approx(2.5, abs=1e-6)
    # the larger step is the 2.5 deg turn plus the neighbour's quantisation of 0.0599 deg
    assert figures["dpe_max_deg"] == pytest.approx(2.5 + 0.0599, abs=1e-3)


@pytest.mark.parametrize("small, large", [(2, 30), (30, 2)])
def test_smallest_amplitude_in_both_orders(small, large):
    outputs = ideal_outputs()
    outputs[small - 1] *= 0.5
    outputs[large - 1] *= 2.0
    figures = phase_bench.figures(outputs, single_pole(), ENTRIES)
    assert figures["amp_min_entry"] == small
    assert figures["amp_min_mvpp"] == pytest.approx(0.5 * 2e3 * abs(ideal_outputs()[small - 1]))


# refused output

def test_one_entry_missing(tmp_path):
    folder = write(tmp_path / "run", ideal_outputs()[:31])
    with pytest.raises(MeasureError, match="31 entries, expected 32"):
        phase_bench.read_entries(os.path.join(folder, decks.ENTRIES_FILE))
    assert phase_bench.main(str(folder)) == 1


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.replace("e-0", "x-0", 1), "not a number"),
    (lambda line: " ".join(line.split()[:2]), "2 fields"),
    (lambda line: line.replace(line.split()[1], "nan", 1), "not finite"),
    (lambda line: line.replace(line.split()[0], "2.1e9", 1), "not 2e\\+09 Hz"),
])
def test_one_entry_garbled(tmp_path, capsys, garble, message):
    folder = write(tmp_path / "run", ideal_outputs())
    path = os.path.join(folder, decks.ENTRIES_FILE)
    with open(path) as handle:
        lines = handle.read().splitlines()
    lines[6] = garble(lines[6])
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        phase_bench.read_entries(path)
    assert phase_bench.main(str(folder)) == 1
    assert capsys.readouterr().out == ""


def test_missing_files(tmp_path):
    assert phase_bench.main(str(tmp_path)) == 1
    write(tmp_path, ideal_outputs())
    os.remove(tmp_path / decks.SWEEP_FILE)
    assert phase_bench.main(str(tmp_path)) == 1


def test_sweep_that_does_not_rise(tmp_path):
    frequencies, values = single_pole()
    write(tmp_path, ideal_outputs(), (frequencies[::-1], values[::-1]))
    with pytest.raises(MeasureError, match="do not rise"):
        phase_bench.read_sweep(os.path.join(tmp_path, decks.SWEEP_FILE))


def test_no_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert phase_bench.main() == 2


def test_the_real_run_copied(tmp_path, monkeypatch, capsys):
    for name in (decks.ENTRIES_FILE, decks.SWEEP_FILE):
        shutil.copy(os.path.join(CASES, name), tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phase_bench.main() == 0
    assert "ipe_max_deg = 0.197202" in capsys.readouterr().out


# the offset fits on the numpy model

UNITS = (1, 2, 4, 8, 1)  # unit tails in the cells of bits 0 to 3 and the -1 cell
PAIRS = [(item.code_i, item.code_q) for item in ENTRIES]


def unit_errors(generator, sigma=0.01):
    """Cell weights with SIGMA of random error on every unit tail."""
    return tuple(float(sum(1 + sigma * generator.standard_normal(count))) for count in UNITS)


def drawn_outputs(seed, draws, planted=0.0):
    generator = numpy.random.default_rng(seed)
    for _ in range(draws):
        weights_i, weights_q = unit_errors(generator), unit_errors(generator)
        turn = cmath.exp(1j * generator.uniform(0, 2 * math.pi))
        yield [model.output(item.code_i, item.code_q, weights_i, weights_q) + planted * turn for item in ENTRIES]


def test_table_fit_without_weight_errors():
    exact = [model.output(item.code_i, item.code_q) for item in ENTRIES]
    assert offset.fit(exact, GAINS_I, GAINS_Q).units == pytest.approx(0, abs=1e-12)
    for angle in (0, 37, 90, 200):
        planted = 0.1 * cmath.exp(1j * math.radians(angle))
        assert offset.fit(numpy.array(exact) + planted, GAINS_I, GAINS_Q).units == pytest.approx(0.1, rel=1e-9)


@pytest.mark.xfail(strict=True, reason="listed miss serac:miss:offset_fit_weight_errors")
def test_table_fit_with_weight_errors():
    # a g_I + b g_Q + c cannot hold weight errors, which are not linear in the axis gain
    quiet = [offset.fit(outputs, GAINS_I, GAINS_Q).units for outputs in drawn_outputs(7, 100)]
    planted = [offset.fit(outputs, GAINS_I, GAINS_Q).units for outputs in drawn_outputs(8, 100, planted=0.1)]
    assert max(quiet) < 0.01 and max(abs(value / 0.1 - 1) for value in planted) < 0.05


def test_table_fit_with_weight_errors_as_measured():
    # the figures that the listed miss gives, so that a change of the fit shows here
    quiet = numpy.array([offset.fit(outputs, GAINS_I, GAINS_Q).units for outputs in drawn_outputs(7, 100)])
    planted = numpy.array([offset.fit(outputs, GAINS_I, GAINS_Q).units for outputs in drawn_outputs(8, 100, 0.1)])
    assert numpy.sum(quiet >= 0.01) == 38
    assert quiet.max() == pytest.approx(0.0218, abs=1e-3)
    assert numpy.sum(abs(planted / 0.1 - 1) > 0.05) == 43
    assert abs(planted / 0.1 - 1).max() == pytest.approx(0.235, abs=0.01)


def test_cell_fit_with_weight_errors():
    for outputs in drawn_outputs(7, 100):
        assert offset.fit_cells(outputs, PAIRS).units < 1e-9
    for outputs in drawn_outputs(8, 100, planted=0.1):
        assert offset.fit_cells(outputs, PAIRS).units == pytest.approx(0.1, rel=0.02)


def test_offset_scales_with_neither_gain_nor_rotation():
    outputs = numpy.array([model.output(item.code_i, item.code_q) + 0.1 for item in ENTRIES])
    for method, argument in ((offset.fit, (GAINS_I, GAINS_Q)), (offset.fit_cells, (PAIRS,))):
        turned = method(3.7 * outputs * cmath.exp(1j), *argument)
        assert turned.units == pytest.approx(0.1, rel=1e-9)
        assert turned.unit == pytest.approx(3.7)


def test_offset_refuses_what_it_cannot_fit():
    with pytest.raises(MeasureError, match="31 outputs"):
        offset.fit(numpy.ones(31), GAINS_I, GAINS_Q)
    with pytest.raises(MeasureError, match="separate"):
        offset.fit(numpy.ones(32), GAINS_I, GAINS_I)
    with pytest.raises(MeasureError, match="not finite"):
        offset.fit(numpy.full(32, numpy.nan), GAINS_I, GAINS_Q)
    with pytest.raises(MeasureError, match="separate"):
        offset.fit_cells(numpy.ones(32), [PAIRS[0]] * 32)
    with pytest.raises(MeasureError, match="31 outputs"):
        offset.fit_cells(numpy.ones(31), PAIRS)


def test_committed_decks_match_the_generator():
    assert decks.main(["--check"]) == 0
