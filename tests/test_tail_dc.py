"""DC runs of the tail array under the schematic selector cells, at corners, crossings and in mismatch."""

import os
import resource

import pytest

from serac import bench, build, coupling, measure, params, tails
from serac.rotator import codes, table

BIAS = 25e-6
LOAD = 400.0
COMMON_MODE = 1.0
INPUTS = ("IP", "IN", "QP", "QN")

# point: MOS corner, temperature in C, supply in V
POINTS = {
    "tt": ("mos_tt", 27, 1.2),
    "ss": ("mos_ss", 27, 1.2),
    "ff": ("mos_ff", 27, 1.2),
    "ss_cold_low": ("mos_ss", -40, 1.14),
    "ss_hot_low": ("mos_ss", 125, 1.14),
}
MISMATCH = ("mos_tt_mismatch", 27, 1.2)
SEEDS = tuple(range(1, 41))
MISS = "serac:miss:tail_mismatch_nominal"

# a unit tail is two halves of 5 fingers, the reference two halves of 2, all 1.6 um wide
TAIL_FINGERS = 10
REFERENCE_FINGERS = 4


def render_bench(folder, corner, temperature, supply, seeds=()):
    """The DC deck of one point, one sample per seed or a single run without seeds."""
    selector_cells = build.cells_of("selector")
    netlists = [build.render_netlist("selector", name, folder) for name in selector_cells]
    array = build.render_netlist("tail_array", "tail_array", folder)
    core = build.render_netlist("rotator", "rotator_sum", folder)
    _, array_ports, _ = bench.read_subcircuit(array)
    _, _, instances = bench.read_subcircuit(core)

    # the core's selector cells with their TAIL moved onto the sensing source; the bench brings its own loads
    group_ports = [port for port, _ in tails.groups()]
    assert array_ports == [*group_ports, "IBIAS", "VCM", "VDD", "VSS"], f"tail_array ports {array_ports}"
    selectors = [(name, [f"{nodes[0]}_CELL", *nodes[1:]], cell) for name, nodes, cell in instances
                 if cell in selector_cells]
    others = sorted((nodes[0], nodes[1], cell) for _, nodes, cell in instances if cell not in selector_cells)
    assert others == [("OUTP", "OUTN", "loads")], f"rotator_sum also holds {others}"
    assert sorted(nodes[0] for _, nodes, _ in instances if nodes[0].startswith("T")) == sorted(group_ports)

    entry = table.read()[0]
    levels = codes.select_levels("I", entry.code_i, supply) + codes.select_levels("Q", entry.code_q, supply)
    if seeds:
        samples = [{"seed": seed, "suffix": f"_{index}"} for index, seed in enumerate(seeds)]
    else:
        samples = [{"seed": None, "suffix": ""}]
    return bench.render("tail_dc.sp.j2", folder, netlists=[*netlists, array], array_ports=array_ports,
                        tails=group_ports, selectors=selectors, load=f"{LOAD:g}", bias=f"{BIAS:g}",
                        common_mode=COMMON_MODE, supply=supply, inputs=INPUTS, levels=levels, corner=corner,
                        temperature=temperature, samples=samples)


def simulate(folder, corner, temperature, supply, seeds=()):
    deck = render_bench(folder, corner, temperature, supply, seeds)
    suffixes = [f"_{index}" for index in range(len(seeds))] if seeds else [""]
    required = [name for suffix in suffixes
                for name in [f"ibias{suffix}", f"refd{suffix}", *tails.result_names(tails.groups(), suffix)]]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        results = bench.run(deck, required)
    except measure.MeasureError as error:
        pytest.fail(str(error))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return results, cpu


@pytest.fixture(scope="module")
def point_run(tmp_path_factory):
    done = {}

    def run(point):
        if point not in done:
            done[point] = simulate(str(tmp_path_factory.mktemp(f"tail_dc_{point}")), *POINTS[point])
        return done[point]
    return run


@pytest.mark.parametrize("point", list(POINTS))
def test_point(point_run, point):
    results, cpu = point_run(point)
    judgement = tails.judge(results, tails.groups(), tails.unit_current())
    print(f"{point} {POINTS[point]}: {judgement}; IBIAS {results['ibias']:.4f} V, REFD {results['refd']:.4f} V, "
          f"{cpu:.2f} s of CPU")
    assert judgement.passed, str(judgement)


def test_unit_current_by_hand(point_run):
    # At tt the weight-1 tail mirrors IBIAS by its fingers, 25 uA * 10 / 4 = 62.5 uA, with the
    # reference at the tails' VDS through the replica leg.
    results, _ = point_run("tt")
    hand = BIAS * TAIL_FINGERS / REFERENCE_FINGERS
    simulated = results["current_ti0"]
    print(f"TI0 at tt: {simulated * 1e6:.3f} uA, hand {hand * 1e6:.3f} uA, {simulated / hand - 1:+.3%}")
    assert abs(simulated / hand - 1) < 0.05


@pytest.fixture(scope="module")
def mismatch_run(tmp_path_factory):
    results, cpu = simulate(str(tmp_path_factory.mktemp("tail_dc_mismatch")), *MISMATCH, seeds=SEEDS)
    samples = [tails.read(results, tails.groups(), f"_{index}") for index in range(len(SEEDS))]
    return results, samples, cpu


def test_mismatch_seed_repeats(tmp_path_factory):
    # The same seed must give the same draw after a reset, and the next seed another one.
    results, _ = simulate(str(tmp_path_factory.mktemp("tail_dc_seed")), *MISMATCH, seeds=(3, 3, 4))
    first, again, other = (tails.read(results, tails.groups(), f"_{index}") for index in range(3))
    assert first == again
    assert first["TI0"].current != other["TI0"].current


def test_mismatch_samples_differ(mismatch_run):
    _, samples, cpu = mismatch_run
    print(f"{len(SEEDS)} samples in one ngspice session, {cpu:.1f} s of CPU")
    for port, _ in tails.groups():
        currents = [sample[port].current for sample in samples]
        assert len(set(currents)) == len(currents), f"{port} repeats a current over the samples"


def test_mismatch_sigma_per_unit(mismatch_run):
    _, samples, _ = mismatch_run
    groups = tails.groups()
    single = [port for port, weight in groups if weight == 1]
    quadruple = [port for port, weight in groups if weight == 4]
    assert single == ["TI0", "TIX", "TQ0", "TQX"]
    for name, ports in (("weight 1", single), ("weight 4", quadruple)):
        matching, absolute = tails.sigma_per_unit(samples, groups, ports)
        print(f"sigma per unit, {name} ({', '.join(ports)}): {matching:.3%} against the sample's mean, "
              f"{absolute:.3%} against the group's mean over {len(samples)} samples")
        assert matching > 0 and absolute > 0


def test_mismatch_limits(mismatch_run):
    # Every sample against the nominal and headroom limits; the ratio is reported, not judged.
    results, _, _ = mismatch_run
    failing = []
    judgements = {}
    for index, seed in enumerate(SEEDS):
        judgement = tails.judge(results, tails.groups(), tails.unit_current(), ratio_limit=None,
                                suffix=f"_{index}")
        judgements[seed] = judgement
        if not judgement.passed:
            failing.append(f"seed {seed}: {'; '.join(judgement.failures)}")

    # worst of every figure over the samples
    for name, pick in (("ratio_error", abs), ("nominal_error", abs),
                       ("headroom", lambda value: -value)):
        seed = max(judgements, key=lambda key: pick(judgements[key].figures[name]))
        judgement = judgements[seed]
        print(f"worst {name} over the samples: {judgement.figures[name]:.6g} at {judgement.worst[name]}, seed {seed}")
    # A listed miss keeps its case: while the row stands the samples must still fail, and the
    # row must go once they pass.
    listed = MISS in coupling.read_pending(os.path.join(params.ROOT, "signoff", "pending"))
    if listed:
        assert failing, f"every sample passes, so the row {MISS} in signoff/pending is stale"
        pytest.xfail(f"listed miss {MISS}: {len(failing)} of {len(SEEDS)} samples fail")
    assert not failing, f"{len(failing)} of {len(SEEDS)} samples fail:\n" + "\n".join(failing)
