"""Judgement of the tail array's group currents in one DC run, and their spread over mismatch runs.

A DC bench prints current_<port>, vds_<port> and vdss_<port> for every group of both axes, with
an optional suffix per run. The judgement holds every group's current to its weight times the
weight-1 group of the I axis and to its nominal, and every tail's VDS above its saturation voltage.
"""

import math
from typing import NamedTuple

from serac import params
from serac.measure import Judgement, MeasureError

RATIO_LIMIT = 0.005    # of weight times the current of the reference group
NOMINAL_LIMIT = 0.05   # of weight times the unit current
REFERENCE_GROUP = "TI0"
AXES = ("I", "Q")


class Tail(NamedTuple):
    current: float
    vds: float
    vdss: float


def groups(root=params.ROOT):
    """(port, weight) of every tail group of both axes, in the order of cells/tail_array.toml."""
    return [(f"T{axis}{group['suffix']}", group["units"]) for axis in AXES
            for group in params.load("tail_array", root)["group"]]


def unit_current(root=params.ROOT):
    """Nominal current of a weight-1 group, I_u."""
    return params.load("selector", root)["unit"]["tail_current"]


def result_names(group_list, suffix=""):
    return [f"{kind}_{port.lower()}{suffix}" for port, _ in group_list for kind in ("current", "vds", "vdss")]


def _value(results, name):
    if name not in results:
        raise MeasureError(f"{name} is missing from the results")
    value = results[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _checked_groups(group_list):
    if not group_list:
        raise MeasureError("no tail groups given")
    for port, weight in group_list:
        if isinstance(weight, bool) or not isinstance(weight, int) or weight <= 0:
            raise MeasureError(f"group {port} has weight {weight!r}, not a positive integer")
    return list(group_list)


def read(results, group_list, suffix=""):
    """Current, VDS and vdss of every group as a mapping port: Tail, refusing any missing value."""
    tails = {}
    for port, _ in _checked_groups(group_list):
        tail = Tail(*(_value(results, f"{kind}_{port.lower()}{suffix}") for kind in ("current", "vds", "vdss")))
        if tail.current <= 0:
            raise MeasureError(f"group {port} carries {tail.current!r} A, not a positive current")
        tails[port] = tail
    return tails


def _worst(errors):
    port = max(errors, key=lambda name: abs(errors[name]))
    return port, errors[port]


def judge(results, group_list, nominal, reference=REFERENCE_GROUP, ratio_limit=RATIO_LIMIT,
          nominal_limit=NOMINAL_LIMIT, suffix=""):
    """Every group against its weight times REFERENCE's current and times NOMINAL, and its headroom.

    With ratio_limit None the ratio error is still reported but not judged, as for mismatch runs.
    """
    tails = read(results, group_list, suffix)
    weights = dict(group_list)
    if reference not in tails:
        raise MeasureError(f"reference group {reference} is not among the groups")
    if isinstance(nominal, bool) or not isinstance(nominal, (int, float)) or not nominal > 0:
        raise MeasureError(f"nominal unit current {nominal!r} is not positive")

    # errors per group
    per_unit = {port: tail.current / weights[port] for port, tail in tails.items()}
    ratio = {port: value / per_unit[reference] - 1 for port, value in per_unit.items()}
    off_nominal = {port: value / nominal - 1 for port, value in per_unit.items()}
    headroom = {port: tail.vds - tail.vdss for port, tail in tails.items()}

    # worst of each limit
    ratio_port, ratio_error = _worst(ratio)
    nominal_port, nominal_error = _worst(off_nominal)
    headroom_port = min(headroom, key=headroom.get)
    lowest = min(per_unit, key=per_unit.get)
    highest = max(per_unit, key=per_unit.get)
    judgement = Judgement(
        {"unit_current_min": per_unit[lowest], "unit_current_max": per_unit[highest], "ratio_error": ratio_error,
         "nominal_error": nominal_error, "headroom": headroom[headroom_port]},
        worst={"unit_current_min": lowest, "unit_current_max": highest, "ratio_error": ratio_port,
               "nominal_error": nominal_port, "headroom": headroom_port})

    if ratio_limit is not None and abs(ratio_error) > ratio_limit:
        judgement.failures.append(f"{ratio_port} is {ratio_error:+.3%} off {weights[ratio_port]} times "
                                  f"{reference}, beyond {ratio_limit:.3%}")
    if abs(nominal_error) > nominal_limit:
        judgement.failures.append(f"{nominal_port} is {nominal_error:+.3%} off its nominal "
                                  f"{weights[nominal_port] * nominal * 1e6:.4g} uA, beyond {nominal_limit:.3%}")
    if not headroom[headroom_port] > 0:
        tail = tails[headroom_port]
        judgement.failures.append(f"tail of {headroom_port} has VDS {tail.vds:.4f} V, not above its vdss "
                                  f"{tail.vdss:.4f} V")
    return judgement


def _pooled_sigma(columns):
    squares = sum(sum((value - sum(column) / len(column)) ** 2 for value in column) for column in columns)
    return math.sqrt(squares / sum(len(column) - 1 for column in columns))


def sigma_per_unit(samples, group_list, ports):
    """Pooled relative sigma of the current per unit of weight of PORTS over SAMPLES (port: Tail each).

    Returns (matching, absolute). Matching takes each group's current per unit relative to its
    own sample's mean current per unit over all groups, so an error common to the sample (the
    reference's) drops out. Absolute takes it relative to that group's mean over the samples.
    """
    group_list = _checked_groups(group_list)
    weights = dict(group_list)
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} samples, at least two are needed for a spread")
    unknown = [port for port in ports if port not in weights]
    if not ports or unknown:
        raise MeasureError(f"ports {unknown or ports} are not tail groups")
    for index, sample in enumerate(samples):
        missing = [port for port in weights if port not in sample]
        if missing:
            raise MeasureError(f"sample {index} has no {', '.join(missing)}")
        for port in weights:
            current = sample[port].current
            if isinstance(current, bool) or not isinstance(current, (int, float)) or not current > 0 \
                    or not math.isfinite(current):
                raise MeasureError(f"sample {index}: {port} carries {current!r} A, not a positive current")

    # current per unit, and each sample's mean over all its units
    per_unit = [{port: sample[port].current / weight for port, weight in weights.items()} for sample in samples]
    means = [sum(sample[port].current for port in weights) / sum(weights.values()) for sample in samples]

    matching = [[run[port] / mean for run, mean in zip(per_unit, means)] for port in ports]
    absolute = []
    for port in ports:
        column = [run[port] for run in per_unit]
        average = sum(column) / len(column)
        absolute.append([value / average for value in column])
    return _pooled_sigma(matching), _pooled_sigma(absolute)
