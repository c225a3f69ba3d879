"""The schematic summing core rotator_sum in ngspice .ac at 2 GHz on the 32 table codes.

Ideal tail sinks and select levels stand in for the tail array and the code drivers. The
phases are held against the weighted-sum model, the sign of the first step is checked, and the
gain per unit weight must be the same at every entry and match a hand calculation.
"""

import numpy
import pytest

from serac import bench, build, measure, params
from serac.rotator import codes, model, phase, table

FREQUENCY = 2e9
SUPPLY = 1.2
COMMON_MODE = 1.0


def render_bench(entries, folder):
    netlists = [build.render_netlist("selector", name, folder) for name in build.cells_of("selector")]
    loads = build.render_netlist("loads", "loads", folder)
    core = build.render_netlist("rotator", "rotator_sum", folder)
    _, ports, instances = bench.read_subcircuit(core)

    unit = params.load("selector")["unit"]["tail_current"]
    weights = {name: params.cell_params("selector", name)["cell"]["weight"] for name in build.cells_of("selector")}
    tails = [(nodes[0], weights[cell] * unit) for _, nodes, cell in instances if cell in weights]
    rows = [{"number": item.entry, "gain_i": item.gain_i, "gain_q": item.gain_q,
             "levels": codes.select_levels("I", item.code_i, SUPPLY) + codes.select_levels("Q", item.code_q, SUPPLY)} for item in entries]
    selects = [port for port, _ in rows[0]["levels"]]

    wired = {"IP", "IN", "QP", "QN", "OUTP", "OUTN", "VDD", "VSS", *selects, *(port for port, _ in tails)}
    assert set(ports) == wired, f"rotator_sum ports {sorted(set(ports) ^ wired)} are not wired by the bench"
    # a pair device of the weight-1 I cell that conducts at entry 1: pair A with D[0] high
    probe = "xi0.xpa1" if codes.bits(entries[0].code_i)[0] else "xi0.xpb2"
    units = round(sum(current for _, current in tails) / unit)
    deck = bench.render("rotator_schematic.sp.j2", folder, entries=rows, netlists=[*netlists, loads, core], ports=ports,
                        tails=tails, selects=selects, supply=SUPPLY, common_mode=COMMON_MODE,
                        frequency=f"{FREQUENCY:g}", probe=probe)
    return units, deck


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    entries = table.read()
    units, deck = render_bench(entries, str(tmp_path_factory.mktemp("rotator_schematic")))
    names = [f"{part}_{item.entry}" for item in entries for part in ("real", "imag")]
    names += ["common_mode", "load_current", "gm_probe", "gds_probe", "low_magnitude"]
    try:
        results = bench.run(deck, names)
    except measure.MeasureError as error:
        pytest.fail(str(error))
    outputs = numpy.array([complex(results[f"real_{item.entry}"], results[f"imag_{item.entry}"]) for item in entries])
    results["units"] = units
    return entries, outputs, results


def test_first_step_sign(simulated):
    _, outputs, _ = simulated
    phases = numpy.degrees(numpy.angle(outputs))
    judgement = phase.judge_first_step(phases[0], phases[1])
    assert judgement.passed, str(judgement)


def test_model_agrees(simulated):
    entries, outputs, _ = simulated
    judgement = model.compare_entries(entries, outputs)
    print(judgement)
    assert judgement.passed, str(judgement)


def test_table_errors(simulated):
    _, outputs, _ = simulated
    judgement = phase.judge(numpy.degrees(numpy.angle(outputs)))
    print(judgement)
    assert judgement.passed, str(judgement)


def test_gain_per_unit_weight(simulated):
    # Every entry must give the same gain per unit of its ideal amplitude, or the weights are off.
    entries, outputs, _ = simulated
    per_unit = numpy.abs(outputs) / numpy.array([item.amplitude for item in entries])
    spread = per_unit.max() / per_unit.min() - 1
    print(f"gain per unit weight at {FREQUENCY:g} Hz: {per_unit.min():.5f} to {per_unit.max():.5f}")
    assert spread < 1e-3, f"gain per unit weight spreads by {spread:.3%} over the table"


def test_gain_per_unit_weight_by_hand(simulated):
    # At entry 1 every unit has one pair device conducting I_u / 2 on each output, 32 a side, so
    # the gain per unit weight is gm / (1/R_L + 32 gds), with R_L from the load's DC drop.
    entries, _, results = simulated
    load = (SUPPLY - results["common_mode"]) / results["load_current"]
    devices = results["units"]
    hand = measure.hand_gain(results["gm_probe"], load, devices * results["gds_probe"])
    simulated_gain = results["low_magnitude"] / entries[0].amplitude
    print(f"R_L {load:.1f} Ohm, gm {results['gm_probe'] * 1e3:.4f} mS, gds {results['gds_probe'] * 1e6:.3f} uS, "
          f"{devices} devices a side: hand {hand:.5f}, simulated {simulated_gain:.5f} at 1 kHz")
    assert devices == 32
    assert abs(simulated_gain / hand - 1) < 0.01
