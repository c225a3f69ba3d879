"""Limits, worst cases and bad input of the tail-current judgement, and the mismatch spread."""

import math

import pytest

from serac import tails
from serac.measure import MeasureError

NOMINAL = 62.5e-6
GROUPS = tails.groups()
WEIGHTS = dict(GROUPS)
VDS = 0.25
VDSS = 0.15


def results(scale=None, vds=None, suffix=""):
    """Printed results with every group at NOMINAL per unit times SCALE (port: factor)."""
    scale, vds = scale or {}, vds or {}
    values = {}
    for port, weight in GROUPS:
        name = port.lower() + suffix
        values[f"current_{name}"] = weight * NOMINAL * scale.get(port, 1.0)
        values[f"vds_{name}"] = vds.get(port, VDS)
        values[f"vdss_{name}"] = VDSS
    return values


def judge(values, **options):
    return tails.judge(values, GROUPS, NOMINAL, **options)


# the groups of cells/tail_array.toml

def test_groups_of_both_axes():
    assert [port for port, _ in GROUPS] == ["TI0", "TI1", "TI2", "TI3A", "TI3B", "TIX",
                                            "TQ0", "TQ1", "TQ2", "TQ3A", "TQ3B", "TQX"]
    assert [weight for _, weight in GROUPS] == [1, 2, 4, 4, 4, 1] * 2
    assert tails.unit_current() == pytest.approx(NOMINAL)


# figures

def test_ideal_groups_pass():
    judgement = judge(results())
    assert judgement.passed, str(judgement)
    assert judgement.figures == pytest.approx({"unit_current_min": NOMINAL, "unit_current_max": NOMINAL,
                                               "ratio_error": 0.0, "nominal_error": 0.0, "headroom": 0.1})


def test_figures_by_hand():
    # TI2 carries 4 * 62.5 uA * 1.003 = 250.75 uA, so 62.6875 uA a unit: +0.3 % against 4 times TI0
    # and against 4 times 62.5 uA. Its tail at 0.18 V against 0.15 V leaves 30 mV.
    values = results({"TI2": 1.003}, {"TI2": 0.18})
    assert values["current_ti2"] == pytest.approx(250.75e-6)
    judgement = judge(values)
    assert judgement.passed, str(judgement)
    assert judgement.figures["ratio_error"] == pytest.approx(0.003)
    assert judgement.figures["nominal_error"] == pytest.approx(0.003)
    assert judgement.figures["unit_current_max"] == pytest.approx(62.6875e-6)
    assert judgement.figures["headroom"] == pytest.approx(0.03)
    assert judgement.worst == {"unit_current_min": "TI0", "unit_current_max": "TI2", "ratio_error": "TI2",
                               "nominal_error": "TI2", "headroom": "TI2"}
    assert "ratio_error = 0.003 at TI2" in str(judgement)


def test_ratio_counts_from_the_reference_group():
    # TI0 0.4 % high puts every other group 0.398 % low against its ratio, but 0 % off nominal
    judgement = judge(results({"TI0": 1.004}))
    assert judgement.figures["ratio_error"] == pytest.approx(1 / 1.004 - 1)
    assert judgement.figures["nominal_error"] == pytest.approx(0.004)
    assert judgement.worst["nominal_error"] == "TI0"


# limits, a case just inside and just past each

@pytest.mark.parametrize("port", ["TQ2", "TIX"])
@pytest.mark.parametrize("factor, passed", [(1.0049, True), (0.9951, True), (1.0051, False), (0.9949, False)])
def test_ratio_limit(port, factor, passed):
    judgement = judge(results({port: factor}))
    assert judgement.passed is passed, str(judgement)
    assert judgement.worst["ratio_error"] == port


@pytest.mark.parametrize("factor, passed", [(1.0499, True), (0.9501, True), (1.0501, False), (0.9499, False)])
def test_nominal_limit(factor, passed):
    # every group scaled alike, so the ratios stay exact
    judgement = judge(results({port: factor for port in WEIGHTS}))
    assert judgement.figures["ratio_error"] == pytest.approx(0.0, abs=1e-12)
    assert judgement.passed is passed, str(judgement)


@pytest.mark.parametrize("vds, passed", [(VDSS + 1e-4, True), (VDSS, False), (VDSS - 1e-4, False)])
def test_headroom_limit(vds, passed):
    judgement = judge(results(vds={"TQ3B": vds}))
    assert judgement.passed is passed, str(judgement)
    assert judgement.worst["headroom"] == "TQ3B"


def test_ratio_limit_can_be_left_unjudged():
    judgement = judge(results({"TQ1": 1.01}), ratio_limit=None)
    assert judgement.passed, str(judgement)
    assert judgement.figures["ratio_error"] == pytest.approx(0.01)


# the worst case, with unequal values in both orders

@pytest.mark.parametrize("first, second, worst", [(1.003, 0.996, "TQ3B"), (0.996, 1.003, "TI1")])
def test_worst_ratio_error(first, second, worst):
    judgement = judge(results({"TI1": first, "TQ3B": second}))
    assert judgement.worst["ratio_error"] == worst
    assert judgement.figures["ratio_error"] == pytest.approx(-0.004)


@pytest.mark.parametrize("first, second, worst", [(1.006, 1.008, "TQ3B"), (1.008, 1.006, "TI1")])
def test_failure_names_the_worst_ratio(first, second, worst):
    judgement = judge(results({"TI1": first, "TQ3B": second}))
    assert not judgement.passed
    assert len(judgement.failures) == 1
    assert judgement.failures[0].startswith(f"{worst} is +0.800% off")


@pytest.mark.parametrize("first, second, worst", [(1.06, 0.93, "TQX"), (0.93, 1.06, "TI0")])
def test_worst_nominal_error(first, second, worst):
    judgement = judge(results({"TI0": first, "TQX": second}), ratio_limit=None)
    assert judgement.worst["nominal_error"] == worst
    assert judgement.figures["nominal_error"] == pytest.approx(-0.07)
    assert judgement.failures == [f"{worst} is -7.000% off its nominal 62.5 uA, beyond 5.000%"]


@pytest.mark.parametrize("first, second, worst", [(0.17, 0.16, "TQ0"), (0.16, 0.17, "TI3A")])
def test_least_headroom(first, second, worst):
    judgement = judge(results(vds={"TI3A": first, "TQ0": second}))
    assert judgement.worst["headroom"] == worst
    assert judgement.figures["headroom"] == pytest.approx(0.01)


@pytest.mark.parametrize("first, second, lowest, highest", [(0.98, 1.01, "TI2", "TQ1"), (1.01, 0.98, "TQ1", "TI2")])
def test_current_range(first, second, lowest, highest):
    judgement = judge(results({"TI2": first, "TQ1": second}), ratio_limit=None)
    assert (judgement.worst["unit_current_min"], judgement.worst["unit_current_max"]) == (lowest, highest)
    assert judgement.figures["unit_current_min"] == pytest.approx(0.98 * NOMINAL)
    assert judgement.figures["unit_current_max"] == pytest.approx(1.01 * NOMINAL)


# missing and garbled input

@pytest.mark.parametrize("name", ["current_tqx", "vds_ti0", "vdss_tq3a"])
def test_missing_value_raises(name):
    values = results()
    del values[name]
    with pytest.raises(MeasureError, match=name):
        judge(values)


def test_missing_group_raises():
    values = {name: value for name, value in results().items() if not name.endswith("_ti3b")}
    with pytest.raises(MeasureError, match="ti3b"):
        judge(values)


@pytest.mark.parametrize("value", ["6.25e-05", None, math.nan, math.inf, True])
def test_garbled_value_raises(value):
    values = results()
    values["current_tq1"] = value
    with pytest.raises(MeasureError, match="current_tq1"):
        judge(values)


@pytest.mark.parametrize("current", [0.0, -62.5e-6])
def test_non_positive_current_raises(current):
    values = results()
    values["current_ti1"] = current
    with pytest.raises(MeasureError, match="TI1"):
        judge(values)


def test_suffix_selects_one_run():
    values = results({"TQ2": 1.02}, suffix="_7")
    assert judge(values, suffix="_7", ratio_limit=None).worst["nominal_error"] == "TQ2"
    with pytest.raises(MeasureError, match="current_ti0_6"):
        judge(values, suffix="_6")


@pytest.mark.parametrize("options", [{"reference": "TI9"}, {"nominal": 0.0}, {"nominal": "62.5e-6"}])
def test_bad_reference_or_nominal_raises(options):
    nominal = options.pop("nominal", NOMINAL)
    with pytest.raises(MeasureError):
        tails.judge(results(), GROUPS, nominal, **options)


@pytest.mark.parametrize("group_list", [[], [("TI0", 0)], [("TI0", 1.0)]])
def test_bad_groups_raise(group_list):
    with pytest.raises(MeasureError):
        tails.judge(results(), group_list, NOMINAL)


# spread over mismatch samples

def sample(currents):
    return {port: tails.Tail(current, VDS, VDSS) for port, current in currents.items()}


SPREAD_GROUPS = [("TA", 1), ("TB", 4)]


def test_sigma_by_hand():
    # Sample 1: TA 1.0 and TB 4.0, so 1.0 a unit each and a sample mean of 5.0 / 5 = 1.0 a unit.
    # Sample 2: TA 1.2 and TB 4.4, so 1.2 and 1.1 a unit and a sample mean of 5.6 / 5 = 1.12.
    # Matching: TA is 1.0 and 1.2 / 1.12 = 1.0714 of its sample's mean, sigma 0.0714 / sqrt(2) = 0.0505.
    # Absolute: TA is 1.0 and 1.2 against its mean of 1.1, sigma 0.2 / 1.1 / sqrt(2) = 0.1286.
    samples = [sample({"TA": 1.0, "TB": 4.0}), sample({"TA": 1.2, "TB": 4.4})]
    matching, absolute = tails.sigma_per_unit(samples, SPREAD_GROUPS, ["TA"])
    assert matching == pytest.approx((1.2 / 1.12 - 1) / math.sqrt(2))
    assert matching == pytest.approx(0.050508, rel=1e-4)
    assert absolute == pytest.approx(0.2 / 1.1 / math.sqrt(2))


def test_sigma_pools_the_groups():
    # TB a unit: 1.0 / 1.0 and 1.1 / 1.12 of the sample mean; pooled with TA over 1 + 1 degrees
    samples = [sample({"TA": 1.0, "TB": 4.0}), sample({"TA": 1.2, "TB": 4.4})]
    matching, _ = tails.sigma_per_unit(samples, SPREAD_GROUPS, ["TA", "TB"])
    squares = (1.2 / 1.12 - 1) ** 2 / 2 + (1.1 / 1.12 - 1) ** 2 / 2
    assert matching == pytest.approx(math.sqrt(squares / 2))


def test_common_error_drops_out_of_matching():
    samples = [sample({"TA": 1.0, "TB": 4.0}), sample({"TA": 1.1, "TB": 4.4})]
    matching, absolute = tails.sigma_per_unit(samples, SPREAD_GROUPS, ["TA", "TB"])
    assert matching == pytest.approx(0.0, abs=1e-12)
    assert absolute == pytest.approx(0.1 / 1.05 / math.sqrt(2))


@pytest.mark.parametrize("samples, ports", [
    ([sample({"TA": 1.0, "TB": 4.0})], ["TA"]),
    ([sample({"TA": 1.0, "TB": 4.0}), sample({"TA": 1.0})], ["TA"]),
    ([sample({"TA": 1.0, "TB": 4.0}), sample({"TA": 0.0, "TB": 4.0})], ["TA"]),
    ([sample({"TA": 1.0, "TB": 4.0}), sample({"TA": math.nan, "TB": 4.0})], ["TA"]),
    ([sample({"TA": 1.0, "TB": 4.0}), sample({"TA": 1.1, "TB": 4.0})], ["TC"]),
    ([sample({"TA": 1.0, "TB": 4.0}), sample({"TA": 1.1, "TB": 4.0})], []),
])
def test_sigma_bad_input_raises(samples, ports):
    with pytest.raises(MeasureError):
        tails.sigma_per_unit(samples, SPREAD_GROUPS, ports)
