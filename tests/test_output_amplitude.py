"""Output amplitude and pair headroom of the summing core at the corners, and the check that judges them."""

import math
import os

import pytest

from serac import amplitude, coupling, measure, params

MISS = "serac:miss:output_amplitude"
NAMES = [corner.name for corner in amplitude.corners()]
PASSING = {"amplitude": 0.3, "headroom": 0.2}


def pending_reason():
    """The reason of the listed miss, or None while it is not listed."""
    return coupling.read_pending(os.path.join(params.ROOT, "signoff", "pending")).get(MISS)


@pytest.fixture(scope="module")
def corner_run(tmp_path_factory):
    done = {}

    def run(name, extracted=False):
        if (name, extracted) not in done:
            corner = next(corner for corner in amplitude.corners() if corner.name == name)
            folder = str(tmp_path_factory.mktemp(f"output_amplitude_{name}{'_extracted' if extracted else ''}"))
            try:
                done[name, extracted] = amplitude.simulate(folder, corner, extracted)
            except measure.MeasureError as error:
                pytest.fail(str(error))
        return done[name, extracted]
    return run


@pytest.fixture(scope="module")
def corner_figures(corner_run):
    runs, total = {}, 0.0
    for name in NAMES:
        deck, results, cpu = corner_run(name)
        try:
            values, device = amplitude.figures(results, deck.devices)
        except measure.MeasureError as error:
            pytest.fail(f"{name}: {error}")
        runs[name] = values
        total += cpu
        print(f"{name}: {values['amplitude'] * 1e3:.1f} mVpp at entry {deck.small.entry}, "
              f"{values['amplitude_large'] * 1e3:.1f} mVpp at entry {deck.large.entry}, .ac x 0.2 V "
              f"{values['ac_magnitude'] * amplitude.INPUT * 1e3:.1f} mVpp, headroom {values['headroom'] * 1e3:.1f} mV "
              f"({device}), output common mode {values['common_mode']:.3f} V at entry {deck.large.entry}, "
              f"{cpu:.2f} s of CPU")
    print(f"{len(NAMES)} corners, {total:.2f} s of CPU in ngspice")
    return runs


# the real runs

def test_estimate_parts(corner_run):
    deck, _, _ = corner_run(NAMES[0])
    print("\n".join(deck.estimate.lines()))
    cells = [cell for _, cell, _ in deck.estimate.cells]
    assert sorted(set(cells)) == ["loads", "selector_w1", "selector_w2", "selector_w4", "selector_x"]
    assert len(cells) == 13
    assert deck.estimate.bus.capacitance > 0 and deck.estimate.comparator > 0


def test_corners(corner_figures):
    judgement = amplitude.judge(corner_figures)
    print(judgement)
    # A listed miss keeps its case: while the row stands the corners must still fail, and the
    # row must go once they pass.
    if pending_reason() is not None:
        assert not judgement.passed, f"every corner passes, so the row {MISS} in signoff/pending is stale"
        pytest.xfail(f"listed miss {MISS}: {'; '.join(judgement.failures)}")
    assert judgement.passed, str(judgement)


def test_headroom(corner_figures):
    # The headroom is judged on its own, so that it gates whatever the amplitude does.
    judgement = amplitude.judge(corner_figures, amplitude_limit=None)
    print(judgement)
    assert judgement.passed, str(judgement)


@pytest.fixture(scope="module")
def crossing_figures(tmp_path_factory):
    runs = {}
    for corner in amplitude.CROSSINGS:
        folder = str(tmp_path_factory.mktemp(f"output_amplitude_{corner.name}"))
        try:
            deck, results, cpu = amplitude.simulate(folder, corner)
            values, device = amplitude.figures(results, deck.devices)
        except measure.MeasureError as error:
            pytest.fail(f"{corner.name}: {error}")
        runs[corner.name] = values
        print(f"{corner.name} ({corner.mos}, {corner.res}, {corner.temperature:g} C, {corner.supply:g} V): "
              f"{values['amplitude'] * 1e3:.1f} mVpp at entry {deck.small.entry}, headroom "
              f"{values['headroom'] * 1e3:.1f} mV ({device}), output common mode {values['common_mode']:.3f} V, "
              f"{cpu:.2f} s of CPU")
    return runs


def test_headroom_at_crossings(crossing_figures):
    # The pair drains keep their headroom over the operating range too, at the crossings that the
    # plan runs before the corners close; the amplitude there is printed, not judged.
    judgement = amplitude.judge(crossing_figures, [corner.name for corner in amplitude.CROSSINGS],
                                amplitude_limit=None)
    print(judgement)
    assert judgement.passed, str(judgement)


def test_transient_against_ac(corner_figures):
    # At tt the pairs compress a little at 200 mVpp, so the transient comes out slightly under
    # the .ac magnitude times the input.
    values = corner_figures["tt"]
    judgement = amplitude.judge_small_signal(values["amplitude"], values["ac_magnitude"])
    print(f"tt: transient {values['amplitude'] * 1e3:.2f} mVpp, .ac {values['ac_magnitude']:.5f} x 0.2 V = "
          f"{judgement.figures['ac_amplitude'] * 1e3:.2f} mVpp, ratio {judgement.figures['ratio']:.4f}")
    assert judgement.passed, str(judgement)


def test_lumped_against_extracted(corner_run):
    # The same core with the extracted cells and only the bus and the comparator lumped.
    lumped = corner_run("tt")[1]["ac_magnitude"]
    _, results, cpu = corner_run("tt", extracted=True)
    judgement = amplitude.judge_extracted(lumped, results["ac_magnitude"])
    print(f"tt, .ac at 2 GHz: lumped estimate {lumped:.5f}, extracted cells {results['ac_magnitude']:.5f}, "
          f"ratio {judgement.figures['ratio']:.4f}, {cpu:.2f} s of CPU")
    assert judgement.passed, str(judgement)


# the wiring estimate on stand-in netlists

def stand_ins(folder, leave_out=(), added=None):
    """The schematics of the core's cells, written as if extracted, with capacitors added to one cell."""
    cells, core, _ = amplitude.schematic_netlists(str(folder / "schematics"))
    extracted = folder / "extracted"
    extracted.mkdir()
    for name, path in cells.items():
        if name in leave_out:
            continue
        text = open(path).read()
        if added and name == added[0]:
            text = text.replace(".ends", "\n".join(added[1]) + "\n.ends")
        (extracted / f"{name}.spice").write_text(text)
    return cells, core, str(extracted)


def test_estimate_sums_each_instance(tmp_path):
    # selector_w4 has six instances in the core; its coupling to INP counts as ground
    cells, core, folder = stand_ins(tmp_path, added=("selector_w4", ["C90 OUTP VSS 2f", "C91 OUTP OUTN 1f",
                                                                     "C92 OUTN INP 0.5f"]))
    wiring = amplitude.estimate(core, cells, folder)
    print("\n".join(wiring.lines()))
    assert wiring.cell_wiring.outp == pytest.approx(12e-15, rel=1e-9, abs=0)
    assert wiring.cell_wiring.outn == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert wiring.cell_wiring.between == pytest.approx(6e-15, rel=1e-9, abs=0)
    side = wiring.bus.capacitance + wiring.comparator
    assert wiring.total.outp == pytest.approx(12e-15 + side, rel=1e-9, abs=0)
    assert wiring.total.between == pytest.approx(6e-15, rel=1e-9, abs=0)


def test_estimate_refuses_missing_cell(tmp_path):
    cells, core, folder = stand_ins(tmp_path, leave_out=["loads"])
    with pytest.raises(measure.MeasureError, match="loads has no extracted netlist"):
        amplitude.estimate(core, cells, folder)


def test_estimate_refuses_other_ports(tmp_path):
    cells, core, folder = stand_ins(tmp_path)
    path = os.path.join(folder, "loads.spice")
    text = open(path).read().replace(".subckt loads OUTP OUTN VDD VSS", ".subckt loads OUTN OUTP VDD VSS")
    open(path, "w").write(text)
    with pytest.raises(measure.MeasureError, match="ports"):
        amplitude.estimate(core, cells, folder)


def test_bus_by_hand():
    # 0.5 um x 11.994 aF/um2 + 2 x 31.352 aF/um + 2 x 37.679 aF um / (1.0 - 0.045) um, over 280 um
    bus = amplitude.bus_estimate()
    hand = (0.5 * 11.994 + 2 * 31.352 + 2 * 37.679 / 0.955) * 280 * 1e-18
    print(bus)
    assert bus.capacitance == pytest.approx(hand, rel=1e-9, abs=0)


# the check on given figures

def runs(**changed):
    values = {name: dict(PASSING) for name in NAMES}
    for name, figures in changed.items():
        values[name].update(figures)
    return values


def test_corners_are_the_specification():
    assert NAMES == ["tt", "mos_ff", "mos_ss", "res_low", "res_high"]
    assert [(corner.mos, corner.res) for corner in amplitude.corners()] == [
        ("mos_tt", "res_typ"), ("mos_ff", "res_typ"), ("mos_ss", "res_typ"), ("mos_tt", "res_bcs"),
        ("mos_tt", "res_wcs")]


@pytest.mark.parametrize("figure, outside, inside", [("amplitude", 0.2499, 0.2501), ("headroom", 0.0999, 0.1001)])
def test_limits(figure, outside, inside):
    failing = amplitude.judge(runs(mos_ss={figure: outside}))
    passing = amplitude.judge(runs(mos_ss={figure: inside}))
    print(f"{figure} {outside}: {failing}\n{figure} {inside}: {passing}")
    assert not failing.passed and failing.worst[figure] == "mos_ss"
    assert passing.passed


@pytest.mark.parametrize("figure", ["amplitude", "headroom"])
def test_worst_corner_either_order(figure):
    first = amplitude.judge(runs(mos_ff={figure: 0.12}, res_high={figure: 0.11}))
    second = amplitude.judge(runs(mos_ff={figure: 0.11}, res_high={figure: 0.12}))
    backwards = amplitude.judge(dict(reversed(list(runs(mos_ff={figure: 0.11}, res_high={figure: 0.12}).items()))))
    assert (first.worst[figure], first.figures[figure]) == ("res_high", 0.11)
    assert (second.worst[figure], second.figures[figure]) == ("mos_ff", 0.11)
    assert (backwards.worst[figure], backwards.figures[figure]) == ("mos_ff", 0.11)


def test_missing_corner_fails():
    values = runs()
    del values["res_high"]
    with pytest.raises(measure.MeasureError, match="no run at res_high"):
        amplitude.judge(values)


def test_unknown_corner_fails():
    values = runs()
    values["tt_hot"] = dict(PASSING)
    with pytest.raises(measure.MeasureError, match="tt_hot"):
        amplitude.judge(values)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.3"])
def test_unreadable_value_fails(value):
    with pytest.raises(measure.MeasureError):
        amplitude.judge(runs(tt={"amplitude": value}))


def test_missing_value_fails():
    values = runs()
    del values["mos_ss"]["headroom"]
    with pytest.raises(measure.MeasureError, match="headroom is missing at mos_ss"):
        amplitude.judge(values)


DEVICES = [("headroom_xi0_xpa1", "@n.xdut.xi0.xpa1.nsg13_lv_nmos"),
           ("headroom_xq0_xpb2", "@n.xdut.xq0.xpb2.nsg13_lv_nmos")]
OUTPUT = """Circuit: rotator_sum output amplitude bench
ac_magnitude = 6.50000000e-01
amplitude_small = 1.26000000e-01
amplitude_large = 1.49000000e-01
common_mode = 7.00000000e-01
headroom_xi0_xpa1 = 1.40000000e-01
headroom_xq0_xpb2 = 1.20000000e-01
"""


def test_parse_output():
    values, device = amplitude.parse(OUTPUT, DEVICES)
    assert values == {"amplitude": 0.126, "headroom": 0.12, "amplitude_large": 0.149, "ac_magnitude": 0.65,
                      "common_mode": 0.7}
    assert device == "headroom_xq0_xpb2"


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("headroom_xq0_xpb2 = 1.20000000e-01\n", ""), "missing"),
    (OUTPUT.replace("1.26000000e-01", "nan"), "not finite"),
    (OUTPUT.replace("1.26000000e-01", "1.2.6"), "no numeric value"),
    (OUTPUT + "Error: no such vector amplitude_small\n", "error"),
    (OUTPUT.replace("Circuit", "doAnalyses: TRAN:  Timestep too small; aborted\nCircuit"), "error"),
])
def test_parse_refuses(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        amplitude.parse(text, DEVICES)


def test_parse_needs_devices():
    with pytest.raises(measure.MeasureError, match="no pair device"):
        amplitude.parse(OUTPUT, [])
