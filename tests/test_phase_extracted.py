"""The phase bench on the extracted core at tt: the model, the sign test and the hand calculations.

The module runs `signoff sim` once at tt as the sign-off does, and reruns copies of that run's
deck where a test changes the netlist or the solver. The rc extraction is run once beside it.
"""

import math
import os
import re
import shutil
import subprocess

import numpy
import pytest

from serac import coupling, params, resistance
from serac.rotator import decks, model, offset, phase, phase_bench, table

ENTRIES = table.read()
CONFIG = "signoff/rotator.toml"
TIME_LIMIT = 900  # s, one signoff sim
PLANTED = 1e-15   # F, added straight on each axis in the planted copy
LOW_FREQUENCY_POINT = 0  # the sweep's first point, 10 MHz


def simulate(folder, *options):
    """Run the phase bench at tt with signoff, into FOLDER, and return the run's folder."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, "phase", "--corner", "tt", "--samples", "0", "--out", str(folder), *options]
    result = subprocess.run(command, cwd=params.ROOT, capture_output=True, text=True, timeout=TIME_LIMIT)
    run = os.path.join(folder, "spec", "phase", "tt")
    if result.returncode != 0 or not os.path.isfile(os.path.join(run, decks.ENTRIES_FILE)):
        pytest.fail(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return run


def rerun(run, folder, change_deck=None, change_cells=None, count=phase.ENTRIES):
    """Rerun a copy of RUN's deck in FOLDER after the given edits of its text, and return the
    outputs of its first COUNT entries, with the sweep and the figures where all were run."""
    shutil.copytree(run, folder)
    shutil.copy(os.path.join(run, "..", "..", "..", "spice", ".spiceinit"), folder)
    for name in (decks.ENTRIES_FILE, decks.SWEEP_FILE):
        os.remove(os.path.join(folder, name))
    for name, change in (("run.sp", change_deck), ("cells.spice", change_cells)):
        if change:
            path = os.path.join(folder, name)
            with open(path) as handle:
                text = handle.read()
            changed = change(text)
            assert changed != text, f"the edit left {name} unchanged"
            with open(path, "w") as handle:
                handle.write(changed)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    if count < phase.ENTRIES:
        return phase_bench.read_entries(os.path.join(folder, decks.ENTRIES_FILE), count), None, None
    return read(folder)


def read(run):
    outputs = phase_bench.read_entries(os.path.join(run, decks.ENTRIES_FILE))
    sweep = phase_bench.read_sweep(os.path.join(run, decks.SWEEP_FILE))
    return outputs, sweep, phase_bench.figures(outputs, sweep, ENTRIES)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    run = simulate(tmp_path_factory.mktemp("phase_tt"))
    return run, *read(run)


def test_model_against_silicon(tt):
    _, outputs, _, _ = tt
    agreement = model.compare_entries(ENTRIES, outputs)
    print(f"\nextracted core at tt against the model: {agreement}")
    assert agreement.passed, str(agreement)


def test_first_step_sign(tt):
    _, outputs, _, figures = tt
    phases = numpy.degrees(numpy.angle(outputs))
    judgement = phase.judge_first_step(phases[0], phases[1])
    print(f"\nP(2) - P(1) on the extracted core at tt: {figures['first_step_deg']:+.4f} deg")
    assert judgement.passed, str(judgement)


def test_smallest_amplitude_by_hand(tt):
    # |g| of the smallest entry times the unit gain at 10 MHz times 200 mVpp, behind the pole
    _, outputs, (frequencies, sweep), figures = tt
    mid = ENTRIES[decks.MID_ENTRY - 1]
    unit = abs(sweep[LOW_FREQUENCY_POINT]) / (math.hypot(mid.gain_i, mid.gain_q) * 2 * decks.INPUT_PEAK)
    smallest = ENTRIES[figures["amp_min_entry"] - 1]
    pole = 1 / math.sqrt(1 + (decks.FREQUENCY / (figures["bw_ghz"] * 1e9)) ** 2)
    hand = math.hypot(smallest.gain_i, smallest.gain_q) * unit * 4 * decks.INPUT_PEAK * pole * 1e3
    print(f"\nsmallest entry {smallest.entry}: {figures['amp_min_mvpp']:.2f} mVpp, by hand {hand:.2f} mVpp "
          f"(unit gain {unit:.4f} at 10 MHz, pole {figures['bw_ghz']:.3f} GHz)")
    assert figures["amp_min_mvpp"] == pytest.approx(hand, rel=0.10)


# the smallest amplitude against its goal, a case of the listed miss

AMPLITUDE_MISS = "serac:miss:output_amplitude"
AMPLITUDE_GOAL = 250.0  # mVpp, the smallest table code at 2 GHz (finding R6)


def test_amplitude_goal(tt):
    _, _, _, figures = tt
    print(f"\nsmallest amplitude on the extracted core at tt: {figures['amp_min_mvpp']:.2f} mVpp "
          f"against {AMPLITUDE_GOAL:g} mVpp")
    # While the miss is listed the figure must still fall short, and once it is met the row must go.
    if coupling.read_pending(os.path.join(params.ROOT, "signoff", "pending")).get(AMPLITUDE_MISS) is not None:
        assert figures["amp_min_mvpp"] < AMPLITUDE_GOAL, \
            f"the smallest amplitude meets the goal, so the row {AMPLITUDE_MISS} in signoff/pending is stale"
        pytest.xfail(f"listed miss {AMPLITUDE_MISS}: {figures['amp_min_mvpp']:.2f} mVpp")
    assert figures["amp_min_mvpp"] >= AMPLITUDE_GOAL


def netlist_coupling(run):
    netlist = coupling.joined(coupling.read_netlist_file(os.path.join(run, "cells.spice")))
    return [coupling.differential_coupling(netlist, (positive, negative))[0] for _, positive, negative in coupling.AXES]


def offset_by_hand(c_diff, unit_gain):
    """The constant vector in unit weights from C_DIFF (I, Q) in farad: omega R_L C over the unit gain,
    the I axis along the unit vector and the Q axis at -90 degrees."""
    load = params.load("loads")["load"]
    r_load = resistance.load_by_hand(resistance.sheet_resistance(), resistance.head_resistance(), load["w"],
                                     load["l"], load["segments"])
    omega = 2 * math.pi * decks.FREQUENCY
    return abs(complex(c_diff[0], -c_diff[1])) * omega * r_load / unit_gain


def low_frequency_unit(sweep):
    mid = ENTRIES[decks.MID_ENTRY - 1]
    return abs(sweep[1][LOW_FREQUENCY_POINT]) / (math.hypot(mid.gain_i, mid.gain_q) * 2 * decks.INPUT_PEAK)


@pytest.mark.xfail(strict=True, reason="listed miss serac:miss:offset_against_coupling")
def test_offset_against_netlist_coupling(tt):
    run, _, sweep, figures = tt
    hand = offset_by_hand(netlist_coupling(run), low_frequency_unit(sweep))
    print(f"\noffset at tt: {figures['offset_units']:.4f} unit weights, from the netlist's coupling {hand:.4f}")
    assert figures["offset_units"] == pytest.approx(hand, rel=0.30)


def test_offset_as_measured(tt):
    # the figures of the listed miss above, so that a change of the layout or the fit shows here
    run, _, sweep, figures = tt
    c_diff = netlist_coupling(run)
    hand = offset_by_hand(c_diff, low_frequency_unit(sweep))
    print(f"\nC_diff {c_diff[0] * 1e15:+.4f} fF (I), {c_diff[1] * 1e15:+.4f} fF (Q); offset "
          f"{figures['offset_units']:.4f} (fit of the axis gains), {figures['offset_cells_units']:.4f} "
          f"(fit of the cells), by hand {hand:.4f} unit weights")
    assert hand < 0.005
    assert 0.005 < figures["offset_units"] < 0.02
    assert 0.005 < figures["offset_cells_units"] < 0.02


def test_planted_coupling(tt, tmp_path):
    # 1 fF from each input pin to the output on its own side, added to a copy of the netlist
    run, outputs, sweep, _ = tt

    def plant(text):
        extra = "".join(f"Cplanted{index} {net} {output} {PLANTED:g}\n"
                        for index, (net, output) in enumerate((("IP", "OUTP"), ("IN", "OUTN"), ("QP", "OUTP"),
                                                               ("QN", "OUTN"))))
        return re.sub(r"^\.ends", extra + ".ends", text, count=1, flags=re.MULTILINE | re.IGNORECASE)

    planted, _, _ = rerun(run, tmp_path / "planted", change_cells=plant)
    pairs = [(item.code_i, item.code_q) for item in ENTRIES]
    bare_fit, planted_fit = offset.fit_cells(outputs, pairs), offset.fit_cells(planted, pairs)
    moved = abs(planted_fit.constant - bare_fit.constant) / bare_fit.unit
    hand = offset_by_hand((PLANTED, PLANTED), low_frequency_unit(sweep))
    print(f"\nplanted 1 fF an axis: the constant moved by {moved:.4f} unit weights, by hand {hand:.4f}")
    assert moved == pytest.approx(hand, rel=0.30)


def test_klu_against_the_default_solver(tt, tmp_path):
    # the kit's own start-up file warns that KLU does not serve every simulation, so the first
    # two entries run again with the default solver
    _, outputs, _, _ = tt
    marker = f"wrdata {decks.ENTRIES_FILE} out\n"

    def without_klu(text):
        text = text.replace(".options klu\n", "", 1)
        second = text.index(marker, text.index(marker) + 1) + len(marker)
        return text[:second] + ".endc\n.end\n"

    plain, _, _ = rerun(tt[0], tmp_path / "sparse", change_deck=without_klu, count=2)
    print(f"\nentries 1 and 2 with the default solver: {plain}, with KLU: {outputs[:2]}")
    assert numpy.max(numpy.abs(plain - outputs[:2]) / numpy.abs(outputs[:2])) < 1e-5


def test_rc_extraction_beside(tt, tmp_path):
    # the sign-off sweeps on the c extraction; the rc figures at tt stand beside it
    _, _, _, figures = tt
    run = simulate(tmp_path / "rc", "-D", "core_parasitics=rc")
    with open(os.path.join(run, "cells.spice")) as handle:
        assert len(re.findall(r"^R", handle.read(), re.MULTILINE)) > 10000
    _, _, rc = read(run)
    print("\nfigure        c        rc")
    for name in ("ipe_max_deg", "dpe_max_deg", "amp_min_mvpp", "bw_ghz", "unit_gain", "offset_units"):
        print(f"{name:<14}{figures[name]:<9.4f}{rc[name]:.4f}")
    assert abs(rc["ipe_max_deg"] - figures["ipe_max_deg"]) < 0.25
    assert abs(rc["dpe_max_deg"] - figures["dpe_max_deg"]) < 0.25
    assert rc["unit_gain"] == pytest.approx(figures["unit_gain"], rel=0.05)
