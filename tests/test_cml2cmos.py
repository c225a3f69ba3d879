"""The comparator cml2cmos: its duty at the plan's failing point, its loop, its supply step and its inputs.

The duty cases run `signoff sim` as the sign-off does, on the extracted netlist now that the cell
is drawn. The others run the comparator's own decks (serac/comparator/benches.py) with the kit's
models, on the schematic netlist, and the supply step and the input again on the extracted one.
"""

import os
import shutil
import subprocess

import pytest

from serac import params
from serac.comparator import benches, duty

CONFIG = "signoff/rotator.toml"
TIME_LIMIT = 600        # s, one signoff sim
SETTLE_LIMIT = 20.0     # ns from the operating point
RATIO_OFFSET_LIMIT = 1.0  # mV, sensed node against reference at 50 %
VOLTS_PER_DUTY = 0.6    # the sensed node moves by VDD/2 times the duty
MARGIN_LIMIT = 45.0     # degrees
EDGE_SHIFT_LIMIT = 2.0  # degrees of the LO edge for a 50 mV step, the stretch row phase_step
INPUT_LIMIT = 30e-15    # F a side
SMALL_PEAK = 0.025      # V on each pin, 100 mVpp differential
KLU_LIMIT = 0.01        # points of duty between the two solvers
LONG_STOP = 60e-9       # s, a record long enough for the loop to settle


def figures_of(text):
    """Every "name = value" line of a post script's output, values of one name in order."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found.setdefault(name.strip(), []).append(float(value))
    return found


def simulate(folder, temp):
    """The duty bench at mos_ss, 1.14 V and TEMP, run by signoff as the sign-off does; its run folder."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, "duty", "--corner", "mos_ss", "--samples", "0",
               "--at", f"temp={temp}", "--at", "vdd=1.14", "--out", str(folder)]
    result = subprocess.run(command, cwd=params.ROOT, capture_output=True, text=True, timeout=TIME_LIMIT)
    runs = os.listdir(os.path.join(folder, "spec", "duty"))
    assert result.returncode == 0 and len(runs) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    return os.path.join(folder, "spec", "duty", runs[0])


def rerun(run, signoff_folder, folder, old, new, count=1):
    """The sign-off's run folder RUN copied to FOLDER, its deck with OLD (COUNT times) made NEW,
    run again by ngspice; FOLDER."""
    shutil.copytree(run, folder)
    shutil.copy(os.path.join(signoff_folder, "spice", ".spiceinit"), folder)
    os.remove(os.path.join(folder, duty.WAVE_FILE))
    deck_path = os.path.join(folder, "run.sp")
    with open(deck_path) as handle:
        deck = handle.read()
    assert deck.count(old) == count, f"{old!r} is in the deck {deck.count(old)} times, expected {count}"
    with open(deck_path, "w") as handle:
        handle.write(deck.replace(old, new))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


@pytest.fixture(scope="module")
def cold_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cold")
    return simulate(folder, -40), folder


def test_duty_where_the_plans_converter_stopped(cold_run):
    """mos_ss, -40 C and 1.14 V, the first case: both outputs within 45 % to 55 %, settled by 20 ns."""
    run, _ = cold_run
    with open(os.path.join(run, "post.log")) as handle:
        found = figures_of(handle.read())
    print(f"\n{os.path.basename(run)}: duty {found['duty_pct']} %, settled at {found['settle_ns']} ns, "
          f"skew {found['skew_ps']} ps")
    assert len(found["duty_pct"]) == 2
    assert all(45 <= value <= 55 for value in found["duty_pct"])
    assert found["settle_ns"][0] <= SETTLE_LIMIT


@pytest.mark.xfail(strict=True, reason="listed miss serac:miss:comparator_settling")
def test_duty_settled_by_the_window(cold_run, tmp_path):
    """The first case run on to 60 ns: every cycle of the duty bench's window lies within 0.2
    points of the duty that LO and LOB settle to, the mean of the 8 cycles from 55 ns."""
    run, folder = cold_run
    longer = rerun(run, folder, tmp_path / "longer", "tran 10p 25n\n", f"tran 10p {LONG_STOP * 1e9:g}n\n")
    times, lo, lob, supply = duty.read_wave(str(longer / duty.WAVE_FILE))
    distances = {}
    for name, values in (("LO", lo), ("LOB", lob)):
        record = duty.cycles(name, duty.crossings(times, values, supply / 2))
        window = [duty.duty(cycle) for cycle in duty.window(name, record)]
        final = [duty.duty(cycle) for cycle in record if cycle[0] >= LONG_STOP - 5e-9][:duty.WINDOW_CYCLES]
        assert len(final) == duty.WINDOW_CYCLES, f"{name}: {len(final)} cycles from {LONG_STOP * 1e9 - 5:g} ns"
        settled = sum(final) / len(final)
        distances[name] = max(abs(value - settled) for value in window)
        print(f"\n{name}: window {min(window):.3f} % to {max(window):.3f} %, settled at {settled:.3f} %")
    assert max(distances.values()) <= duty.SETTLE_BAND


def test_klu_against_the_default_solver(cold_run, tmp_path):
    # the kit's start-up file warns that KLU does not serve every simulation, so the first case
    # runs again on the extracted netlist with the default solver
    run, folder = cold_run
    plain = rerun(run, folder, tmp_path / "plain", ".options klu\n", "")
    sparse = duty.figures(os.path.join(run, duty.WAVE_FILE))
    default = duty.figures(str(plain / duty.WAVE_FILE))
    print(f"\nLO and LOB with KLU {sparse['duty_lo_pct']:.4f} % and {sparse['duty_lob_pct']:.4f} %, "
          f"with the default solver {default['duty_lo_pct']:.4f} % and {default['duty_lob_pct']:.4f} %")
    for name in ("duty_lo_pct", "duty_lob_pct"):
        assert abs(sparse[name] - default[name]) < KLU_LIMIT


def test_duty_at_the_rotators_amplitude(tmp_path):
    """100 mVpp differential, about what the rotator's smallest table code gives with the
    comparator on its outputs, at mos_ss, 125 C and 1.14 V, the point where the loop hunted first
    as the input fell: the bench's deck rerun with the smaller sine."""
    run = simulate(tmp_path / "signoff", 125)
    # the peak of both sines, the second after a minus sign
    folder = rerun(run, tmp_path / "signoff", tmp_path / "small", "0.05 2G)", f"{SMALL_PEAK} 2G)", count=2)
    found = duty.figures(str(folder / duty.WAVE_FILE))
    print(f"\n{SMALL_PEAK * 4 * 1000:g} mVpp at mos_ss, 125 C, 1.14 V: LO {found['duty_lo_pct']:.3f} %, "
          f"LOB {found['duty_lob_pct']:.3f} %, spread {found['duty_spread_pct']:.3f} points, "
          f"settled at {found['settle_ns']:.1f} ns")
    assert all(45 <= found[name] <= 55 for name in ("duty_lo_pct", "duty_lob_pct"))


@pytest.mark.parametrize("duty_pct", [50, 45, 55])
def test_reference_ratio(tmp_path, duty_pct):
    """An ideal square wave on LO: the sensed node minus the reference is 0.6 V a unit of duty."""
    difference = benches.reference_ratio(str(tmp_path), duty_pct)
    expected = 1000 * VOLTS_PER_DUTY * (duty_pct - 50) / 100
    print(f"\n{duty_pct} %: sensed minus reference {difference:.3f} mV, {expected:.1f} mV by hand")
    assert abs(difference - expected) < RATIO_OFFSET_LIMIT


@pytest.mark.parametrize("point", [benches.TT, benches.SS_COLD_LOW, benches.FF_HOT_HIGH], ids=lambda point: point.name)
def test_loop_stability(tmp_path, point):
    """The reference step and the .ac estimate agree on the crossover, and the margin holds."""
    found = benches.stability(str(tmp_path), point)
    step = found["step"]
    print(f"\n{point.name}: step {step.step:.3f} points, overshoot {step.overshoot:.1f} %, "
          f"settled in {step.settling_time * 1e9:.1f} ns, crossover {step.crossover / 1e6:.1f} MHz from the step "
          f"and {found['crossover'] / 1e6:.1f} MHz from .ac, plant {found['plant_slope']:.3f} V/V, "
          f"phase margin {found['phase_margin']:.1f} degrees")
    assert benches.loop.agree(step.crossover, found["crossover"])
    assert found["phase_margin"] >= MARGIN_LIMIT


@pytest.fixture(scope="module")
def supply_step(tmp_path_factory):
    found = benches.supply_step(str(tmp_path_factory.mktemp("supply_step")))
    print(f"\n50 mV supply step at tt: duty off by {found['duty_deviation_pct']:+.2f} points at worst, "
          f"LO rising edge moved by {found['edge_shift_deg']:+.2f} degrees")
    return found


@pytest.fixture(scope="module", params=[benches.TT, benches.SS_COLD_LOW], ids=lambda point: point.name)
def extracted_supply_step(request, tmp_path_factory):
    point = request.param
    found = benches.supply_step(str(tmp_path_factory.mktemp(f"supply_step_{point.name}")), point, extracted=True)
    print(f"\n50 mV supply step on the extracted netlist at {point.name}: duty off by "
          f"{found['duty_deviation_pct']:+.2f} points at worst, LO rising edge moved by "
          f"{found['edge_shift_deg']:+.2f} degrees")
    return found


def test_extracted_supply_step_is_measured(extracted_supply_step):
    assert abs(extracted_supply_step["duty_deviation_pct"]) > duty.SETTLE_BAND


@pytest.mark.xfail(strict=True, reason="listed miss serac:miss:comparator_supply_step, on the extracted netlist too")
def test_extracted_supply_step_edge_shift(extracted_supply_step):
    assert abs(extracted_supply_step["edge_shift_deg"]) <= EDGE_SHIFT_LIMIT


def test_supply_step_is_measured(supply_step):
    # the step must show, or the bench lost it; a real move is far above the ripple
    assert abs(supply_step["duty_deviation_pct"]) > duty.SETTLE_BAND


@pytest.mark.xfail(strict=True, reason="listed miss serac:miss:comparator_supply_step, about 18 degrees at tt")
def test_supply_step_edge_shift(supply_step):
    assert abs(supply_step["edge_shift_deg"]) <= EDGE_SHIFT_LIMIT


def test_input_capacitance(tmp_path):
    """Each pin at 2 GHz under the 30 fF budget, and INP's .ac figure against a transient's."""
    found = benches.input_capacitance(str(tmp_path))
    print(f"\ninput at 2 GHz: INP {found['inp'] * 1e15:.2f} fF, INN {found['inn'] * 1e15:.2f} fF, "
          f"INP from a transient {found['inp_transient'] * 1e15:.2f} fF")
    assert max(found["inp"], found["inn"]) <= INPUT_LIMIT
    assert abs(found["inp_transient"] / found["inp"] - 1) < 0.1


@pytest.fixture(scope="module")
def extracted_input(tmp_path_factory):
    folder = tmp_path_factory.mktemp("input")
    drawn = benches.input_capacitance(str(folder / "extracted"), extracted=True)
    schematic = benches.input_capacitance(str(folder / "schematic"))
    print(f"\ninput at 2 GHz, extracted: INP {drawn['inp'] * 1e15:.2f} fF, INN {drawn['inn'] * 1e15:.2f} fF, "
          f"INP from a transient {drawn['inp_transient'] * 1e15:.2f} fF; schematic INP {schematic['inp'] * 1e15:.2f} fF")
    return drawn, schematic


def test_extracted_input_capacitance(extracted_input):
    """Each pin of the drawn cell at 2 GHz under the 30 fF budget."""
    drawn, _ = extracted_input
    assert max(drawn["inp"], drawn["inn"]) <= INPUT_LIMIT


@pytest.mark.xfail(strict=True, reason="listed miss serac:miss:comparator_input_below_schematic")
def test_extracted_input_above_the_schematic(extracted_input):
    # the layout adds wiring and the capacitors' exits, so a passive input would only gain
    drawn, schematic = extracted_input
    assert min(drawn["inp"], drawn["inn"]) > schematic["inp"]


@pytest.mark.xfail(strict=True, reason="listed miss serac:miss:comparator_input_balance")
def test_extracted_inputs_alike(extracted_input):
    drawn, _ = extracted_input
    assert abs(drawn["inp"] / drawn["inn"] - 1) < 0.02


@pytest.mark.xfail(strict=True, reason="listed miss serac:miss:comparator_input_transient")
def test_extracted_input_against_a_transient(extracted_input):
    drawn, _ = extracted_input
    assert abs(drawn["inp_transient"] / drawn["inp"] - 1) < 0.1
