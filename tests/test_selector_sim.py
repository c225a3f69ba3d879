"""Circuit check of the selector unit and -1 cells on their schematics, one ngspice run per state."""

import os
import shutil
import subprocess

import jinja2
import pytest

from serac import build, measure, params

KIT = "ihp-sg13g2"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NGSPICE_DIR = os.path.join(PDK_ROOT, KIT, "libs.tech", "ngspice")
MODELS = os.path.join(NGSPICE_DIR, "models")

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


def subcircuit_ports(netlist):
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                return words[2:]
    raise AssertionError(f"{netlist} has no .subckt line")


def pair_devices(netlist):
    with open(netlist) as handle:
        return [line.split()[0].lower() for line in handle if line.upper().startswith("XP")]


def render_bench(cell, controls, folder):
    netlist = build.render_netlist("selector", cell, folder)
    devices = pair_devices(netlist)
    ports = subcircuit_ports(netlist)
    expected = ["TAIL", *(port for port, _ in controls), "INP", "INN", "OUTP", "OUTN", "VSS"]
    assert ports == expected, f"{cell} ports {ports}, the bench wires {expected}"

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(os.path.join(params.ROOT, "benches")),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    deck = environment.get_template("selector_unit.sp.j2").render(
        cell=cell, controls=controls, pairs=devices, models=MODELS,
        netlist=os.path.basename(netlist), tail_current=params.load("selector")["unit"]["tail_current"],
        load=LOAD, supply=SUPPLY, common_mode=COMMON_MODE)
    path = os.path.join(folder, "bench.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path, devices


def simulate(cell, controls, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    spiceinit = os.path.join(NGSPICE_DIR, ".spiceinit")
    if not os.path.isfile(spiceinit):
        pytest.fail(f"kit .spiceinit not found at {spiceinit}")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(spiceinit, folder)
    deck, devices = render_bench(cell, controls, folder)

    # The kit .spiceinit finds the OSDI models through PDK_ROOT and PDK, so both are set here
    # whatever the calling shell holds.
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=KIT)
    run = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, env=environment,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode} on {deck}\n{output[-3000:]}")

    required = ["common_mode", "gain", *(f"{kind}_{device}" for device in devices for kind in ("gm", "gds"))]
    try:
        return measure.parse_results(output, required)
    except measure.MeasureError as error:
        pytest.fail(f"{deck}: {error}\n{output[-3000:]}")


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
