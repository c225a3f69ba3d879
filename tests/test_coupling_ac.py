"""The coupling figure of an extracted selector cell against the constant part of its gain at 2 GHz.

The drawn cells couple too little for a ratio to mean much (about 0.005 fF), so a known
capacitance is added to a copy of the extracted netlist, once straight and once crossed, and
the copy is both read and simulated.  The bare cell is simulated too and held to the budget.
"""

import os

import pytest

from serac import bench, coupling, measure, params

EXTRACTED = os.path.join(params.ROOT, "build", "extracted")
CELL = "selector_w1"
FREQUENCY = 2e9
LOAD = 400.0
SUPPLY = 1.2
COMMON_MODE = 1.0
PLANTED = 1e-15
STATES = {"plus": (("S", SUPPLY), ("SB", 0.0)), "minus": (("S", 0.0), ("SB", SUPPLY))}
VARIANTS = {
    "bare": (),
    "straight": (("INP", "OUTP"), ("INN", "OUTN")),
    "crossed": (("INP", "OUTN"), ("INN", "OUTP")),
}


def netlist_copy(variant, folder):
    """The extracted netlist with the variant's capacitors added before .ends."""
    source = os.path.join(EXTRACTED, f"{CELL}.spice")
    if not os.path.isfile(source):
        pytest.fail(f"{source} is missing; `make extracted` writes it")
    with open(source) as handle:
        lines = handle.read().splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        pytest.fail(f"{source} has {len(ends)} .ends lines")
    added = [f"Cplanted{index} {first} {second} {PLANTED:g}" for index, (first, second) in enumerate(VARIANTS[variant])]
    lines[ends[0]:ends[0]] = added
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{CELL}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def ac_figure(netlist, folder):
    tail_current = params.cell_params("selector", CELL)["cell"]["weight"] * params.load("selector")["unit"]["tail_current"]
    gains = {}
    for state, controls in STATES.items():
        deck = bench.render("selector_coupling.sp.j2", os.path.join(folder, state), cell=CELL, controls=controls,
                            netlist=netlist, tail_current=tail_current, load=LOAD, supply=SUPPLY,
                            common_mode=COMMON_MODE, frequency=f"{FREQUENCY:g}")
        try:
            results = bench.run(deck, ["gain_real", "gain_imag"])
        except measure.MeasureError as error:
            pytest.fail(str(error))
        gains[state] = complex(results["gain_real"], results["gain_imag"])
    return coupling.coupling_from_gains(gains["plus"], gains["minus"], FREQUENCY, LOAD), gains


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    root = tmp_path_factory.mktemp("coupling_ac")
    found = {}
    for variant in VARIANTS:
        netlist = netlist_copy(variant, str(root / variant))
        from_netlist, _ = coupling.differential_coupling(coupling.read_netlist_file(netlist))
        from_ac, gains = ac_figure(netlist, str(root / variant))
        found[variant] = (from_netlist, from_ac, gains)
    return found


@pytest.mark.parametrize("variant", ["straight", "crossed"])
def test_netlist_figure_agrees_with_ac(figures, variant):
    from_netlist, from_ac, gains = figures[variant]
    judgement = coupling.judge_agreement(from_ac, from_netlist)
    assert judgement.passed, f"{variant}: {judgement}; gains {gains}"


def test_planted_sense(figures):
    # the straight capacitors add about +1 fF and the crossed ones about -1 fF, in both figures
    for variant, sign in (("straight", 1), ("crossed", -1)):
        from_netlist, from_ac, _ = figures[variant]
        bare = figures["bare"][0]
        assert abs(from_netlist - bare - sign * PLANTED) < 1e-21, variant
        assert sign * from_ac > 0.5 * PLANTED, variant


def test_bare_cell_within_budget_in_ac(figures):
    from_netlist, from_ac, gains = figures["bare"]
    judgement = coupling.judge_coupling(from_ac)
    assert judgement.passed, f"{judgement}; netlist figure {from_netlist * 1e15:.4f} fF; gains {gains}"
