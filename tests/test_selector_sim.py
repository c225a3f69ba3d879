"""Circuit check of the selector unit and -1 cells on their schematics, one ngspice run per state."""

import os

import pytest

from serac import bench, build, measure, params

SUPPLY = 1.2
HIGH = 1.2
LOW = 0.0
COMMON_MODE = 1.0
LOAD = 400.0

# state: cell, select lines, the pair device that carries the tail current
STATES = {
    "plus": ("selector_w1", (("S", HIGH), ("SB", LOW)), "xpa1"),
    "minus": ("selector_w1", (("S", LOW), ("SB", HIGH)), "xpb1"),
    "minus_one": ("selector_x", (("DX", HIGH), ("DXB", LOW)), "xpb1"),
    "zero": ("selector_x", (("DX", LOW), ("DXB", HIGH)), "xpd1"),
}


def render_bench(cell, controls, folder):
    netlist = build.render_netlist("selector", cell, folder)
    _, ports, instances = bench.read_subcircuit(netlist)
    devices = [name.lower() for name, _, _ in instances if name.upper().startswith("XP")]
    expected = ["TAIL", *(port for port, _ in controls), "INP", "INN", "OUTP", "OUTN", "VSS"]
    assert ports == expected, f"{cell} ports {ports}, the bench wires {expected}"

    deck = bench.render("selector_unit.sp.j2", folder, cell=cell, controls=controls, pairs=devices,
                        netlist=os.path.basename(netlist),
                        tail_current=params.load("selector")["unit"]["tail_current"],
                        load=LOAD, supply=SUPPLY, common_mode=COMMON_MODE)
    return deck, devices


def simulate(cell, controls, folder):
    deck, devices = render_bench(cell, controls, folder)
    required = ["common_mode", "gain", *(f"{kind}_{device}" for device in devices for kind in ("gm", "gds"))]
    try:
        return bench.run(deck, required)
    except measure.MeasureError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("selector_unit")
    return {state: simulate(cell, controls, str(root / state)) for state, (cell, controls, _) in STATES.items()}


def test_unit_polarity(runs):
    judgement = measure.judge_unit_polarity(runs["plus"]["gain"], runs["minus"]["gain"])
    assert judgement.passed, str(judgement)


def test_minus_one_cell(runs):
    judgement = measure.judge_minus_one(runs["minus_one"]["gain"], runs["zero"]["gain"],
                                        runs["minus_one"]["common_mode"], runs["zero"]["common_mode"],
                                        unit_gain=runs["minus"]["gain"])
    assert judgement.passed, str(judgement)


@pytest.mark.parametrize("state", ["plus", "minus"])
def test_unit_gain_by_hand(runs, state):
    # Hand figure gm (R_L || r_o), with gm and gds of the conducting pair device from the same
    # .op. For S high at tt, 27 C the run gives gm = 0.2646 mS and gds = 13.06 uS (r_o = 76.6 kOhm),
    # so gm R_L = 0.2646 mS * 400 Ohm = 0.1059 and gm (R_L || r_o) = 0.1053 against 0.1053 simulated.
    # The output conductance moves the figure by only 0.5 %, but it is kept.
    device = STATES[state][2]
    results = runs[state]
    judgement = measure.judge_hand_gain(results["gain"], results[f"gm_{device}"], LOAD,
                                        gds=results[f"gds_{device}"])
    assert judgement.passed, f"{device}: {judgement}"


@pytest.mark.parametrize("state", list(STATES))
def test_tail_current_in_one_pair(runs, state):
    # Every pair device but the conducting pair must be off, or the gains above mean little.
    device = STATES[state][2]
    results = runs[state]
    conducting = {device, device[:-1] + "2"}
    for name in results:
        if name.startswith("gm_") and name[3:] not in conducting:
            assert results[name] < 1e-3 * results[f"gm_{device}"], f"{name[3:]} conducts in state {state}"
