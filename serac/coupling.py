"""Differential input-to-output coupling of the selector cells and the core, read from their extracted netlists.

read_netlist parses the flat subcircuit that Magic extraction writes and sums the capacitors
between every pair of nets, refusing any line it cannot read; joined merges the nodes that the
wiring resistance of an "rc" extraction splits a net into. differential_coupling forms
C_diff = [C(INP,OUTP) + C(INN,OUTN) - C(INP,OUTN) - C(INN,OUTP)] / 2, and judge_coupling holds
its magnitude against the budget of 0.2 fF a selector cell, or 1.5 fF an axis of the core.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, DecimalException

from serac import build, measure

BUDGET = 0.2e-15  # F, abs(C_diff) of one selector cell
CORE = "rotator_core"
CORE_BUDGET = 1.5e-15  # F, abs(C_diff) of one axis of the core, bus included
AXES = (("I", "IP", "IN"), ("Q", "QP", "QN"))
TWIN_TOLERANCE = 0.01  # relative, between the wiring capacitances of two twin nets
MISS_KEY = "serac:miss:coupling_"
PAIRS = (("INP", "OUTP"), ("INN", "OUTN"), ("INP", "OUTN"), ("INN", "OUTP"))

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:e([+-]?\d+))?(meg|mil|[tgkmunpfa])?(f)?", re.IGNORECASE)
SCALES = {"t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
          "m": Decimal("1e-3"), "mil": Decimal("25.4e-6"), "u": Decimal("1e-6"), "n": Decimal("1e-9"),
          "p": Decimal("1e-12"), "f": Decimal("1e-15"), "a": Decimal("1e-18")}
VALUE_KEYS = ("c", "cap", "capacitance")
OUTSIDE_CONTROLS = (".end", ".option", ".options", ".global")


class CouplingError(measure.MeasureError):
    pass


@dataclass
class Netlist:
    name: str
    ports: tuple
    spellings: dict = field(default_factory=dict)      # lower case -> net as written
    capacitances: dict = field(default_factory=dict)   # sorted pair, lower case -> Decimal farad
    resistors: list = field(default_factory=list)      # node pairs, as written

    @property
    def nets(self):
        return set(self.spellings.values())

    def has_net(self, net):
        return net.lower() in self.spellings

    def capacitance(self, first, second):
        """Sum of every capacitor between FIRST and SECOND, in farad."""
        return float(self._sum(first, second))

    def _sum(self, first, second):
        return self.capacitances.get(tuple(sorted((first.lower(), second.lower()))), Decimal(0))


def parse_value(text):
    """A SPICE number as an exact Decimal, or None when TEXT is not one."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    mantissa, exponent, scale, unit = match.groups()
    # SPICE reads 1e-15F as 1e-30 F, because F is the femto suffix. Such a value is refused
    # rather than read that way, because it is nearly always meant as 1e-15 F.
    if exponent is not None and (scale or unit):
        return None
    try:
        value = Decimal(mantissa)
        if exponent is not None:
            value = value.scaleb(int(exponent))
        if scale:
            value *= SCALES[scale.lower()]
    except DecimalException:
        return None
    return value


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.sub(r"\s[$;].*$", "", raw).strip()
        line = re.sub(r"[ \t]*=[ \t]*", "=", line)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CouplingError(f"line {number}: continuation line with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
            continue
        lines.append((number, line))
    return lines


def _capacitor(tokens, where):
    if len(tokens) < 3 or any("=" in token for token in tokens[1:3]):
        raise CouplingError(f"{where}: capacitor {tokens[0]} needs two nodes and a value")
    first, second = tokens[1], tokens[2]
    rest = tokens[3:]

    # value
    value = None
    if rest and "=" not in rest[0]:
        value = parse_value(rest[0])
        if value is None:
            raise CouplingError(f"{where}: capacitor {tokens[0]} has value {rest[0]!r}, which cannot be read "
                                f"as a number (a model name, an expression or an exponent with a scale factor)")
        rest = rest[1:]
    multiplier = Decimal(1)
    for token in rest:
        key, _, text = token.partition("=")
        key = key.lower()
        if not key or not text:
            raise CouplingError(f"{where}: capacitor {tokens[0]} has an unreadable field {token!r}")
        if key == "ic":
            continue
        number = parse_value(text)
        if number is None:
            raise CouplingError(f"{where}: capacitor {tokens[0]} has {key} = {text!r}, which is not a number")
        if key in VALUE_KEYS:
            if value is not None:
                raise CouplingError(f"{where}: capacitor {tokens[0]} has its value twice")
            value = number
        elif key in ("m", "scale"):
            if number < 0 or not math.isfinite(float(number)):
                raise CouplingError(f"{where}: capacitor {tokens[0]} has {key} = {text!r}, which must be "
                                    f"finite and not negative")
            multiplier *= number
        else:
            raise CouplingError(f"{where}: capacitor {tokens[0]} has parameter {key}, which is not read")
    if value is None:
        raise CouplingError(f"{where}: capacitor {tokens[0]} has no value")

    value *= multiplier
    if not math.isfinite(float(value)):
        raise CouplingError(f"{where}: capacitor {tokens[0]} is not finite")
    if value < 0:
        raise CouplingError(f"{where}: capacitor {tokens[0]} is negative ({float(value):.6g} F)")
    return first, second, value


def _element_nodes(tokens, where):
    letter = tokens[0][0].lower()
    positional = [token for token in tokens[1:] if "=" not in token]
    # nodes, and how many positional fields must follow them (value or model)
    if letter in "crl":
        count, after = 2, 0
    elif letter == "d":
        count, after = 2, 1
    elif letter == "m":
        count, after = 4, 1
    elif letter == "x":
        count, after = len(positional) - 1, 1
    else:
        raise CouplingError(f"{where}: element {tokens[0]} is of a kind that is not read")
    if count < 0 or len(positional) < count + after:
        raise CouplingError(f"{where}: element {tokens[0]} has too few nodes")
    return positional[:count]


def read_netlist(text):
    """The one subcircuit of an extracted netlist, with its nets and summed capacitances."""
    if not text.strip():
        raise CouplingError("the netlist is empty")
    netlist = None
    inside = False
    for number, line in _logical_lines(text):
        where = f"line {number}"
        tokens = line.split()
        keyword = tokens[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if netlist is not None:
                raise CouplingError(f"{where}: a second .subckt, where only one is expected")
            if len(tokens) < 2 or "=" in tokens[1]:
                raise CouplingError(f"{where}: .subckt has no name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token)
            netlist = Netlist(tokens[1], tuple(ports))
            for port in ports:
                _add_net(netlist, port, where)
            inside = True
            continue
        if keyword == ".ends":
            if not inside:
                raise CouplingError(f"{where}: .ends with no open .subckt")
            if len(tokens) > 1 and tokens[1].lower() != netlist.name.lower():
                raise CouplingError(f"{where}: .ends {tokens[1]} closes .subckt {netlist.name}")
            inside = False
            continue

        # lines outside the subcircuit
        if not inside:
            if keyword in OUTSIDE_CONTROLS:
                continue
            raise CouplingError(f"{where}: {tokens[0]} outside the subcircuit cannot be read")
        if keyword.startswith("."):
            raise CouplingError(f"{where}: {tokens[0]} inside the subcircuit cannot be read")

        # elements
        if keyword.startswith("c"):
            first, second, value = _capacitor(tokens, where)
            pair = tuple(sorted((first.lower(), second.lower())))
            netlist.capacitances[pair] = netlist.capacitances.get(pair, Decimal(0)) + value
        nodes = _element_nodes(tokens, where)
        if keyword.startswith("r"):
            netlist.resistors.append(tuple(nodes))
        for net in nodes:
            _add_net(netlist, net, where)

    if netlist is None:
        raise CouplingError("the netlist has no .subckt")
    if inside:
        raise CouplingError(f".subckt {netlist.name} has no .ends")
    return netlist


def _add_net(netlist, net, where):
    # SPICE matches node names without regard to case but Magic does not, so a net written
    # two ways is refused rather than merged.
    spelled = netlist.spellings.setdefault(net.lower(), net)
    if spelled != net:
        raise CouplingError(f"{where}: net {net} is also written {spelled}")


def _read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read {what} {path}: {error}") from error


def read_netlist_file(path):
    text = _read_text(path, "netlist")
    try:
        return read_netlist(text)
    except CouplingError as error:
        raise CouplingError(f"{path}: {error}") from None


def joined(netlist):
    """NETLIST with every set of nodes tied by resistors merged into one net.

    An "rc" extraction splits a net into nodes joined by its wiring resistance, and couples
    capacitance to those nodes.  A merged net takes the name of the port among its nodes, or of
    its first node as written; two ports in one merged net are refused, because the coupling
    between them could no longer be told apart.
    """
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in netlist.resistors:
        a, b = root(first.lower()), root(second.lower())
        if a != b:
            parent[a] = b
    groups = {}
    for key in netlist.spellings:
        groups.setdefault(root(key), []).append(key)
    names = {}
    ports = {port.lower() for port in netlist.ports}
    for members in groups.values():
        inside = sorted(netlist.spellings[key] for key in members if key in ports)
        if len(inside) > 1:
            raise CouplingError(f"{netlist.name}: ports {' and '.join(inside)} are one net through wiring resistance")
        name = inside[0] if inside else netlist.spellings[members[0]]
        for key in members:
            names[key] = name
    merged = Netlist(netlist.name, netlist.ports)
    for name in sorted(set(names.values())):
        merged.spellings[name.lower()] = name
    for (first, second), value in netlist.capacitances.items():
        pair = tuple(sorted((names[first].lower(), names[second].lower())))
        merged.capacitances[pair] = merged.capacitances.get(pair, Decimal(0)) + value
    return merged


def differential_coupling(netlist, inputs=("INP", "INN")):
    """C_diff in farad for the input pair INPUTS, and the four capacitances it is made of, by net pair."""
    positive, negative = inputs
    pairs = ((positive, "OUTP"), (negative, "OUTN"), (positive, "OUTN"), (negative, "OUTP"))
    for net in (positive, negative, "OUTP", "OUTN"):
        if not netlist.has_net(net):
            raise CouplingError(f"{netlist.name} has no net {net}")
    # The sums stay exact decimals up to here, so that binary rounding never pushes a figure
    # that is exactly at the budget over it.
    sums = {pair: netlist._sum(*pair) for pair in pairs}
    difference = (sums[pairs[0]] + sums[pairs[1]] - sums[pairs[2]] - sums[pairs[3]]) / 2
    return float(difference), {pair: float(value) for pair, value in sums.items()}


def net_capacitance(netlist, net):
    """Sum of every capacitor with one end on NET, in farad."""
    if not netlist.has_net(net):
        raise CouplingError(f"{netlist.name} has no net {net}")
    key = net.lower()
    return float(sum((value for pair, value in netlist.capacitances.items() if key in pair and pair[0] != pair[1]),
                     Decimal(0)))


def judge_twins(netlist, pairs, tolerance=TWIN_TOLERANCE):
    """Each pair of twin nets must carry the same wiring capacitance within TOLERANCE.

    The difference is taken relative to the larger of the two, and the judgement names the
    pair that differs most.
    """
    if not pairs:
        raise CouplingError("no twin nets to compare")
    worst_name, worst = None, -1.0
    figures = {}
    for first, second in pairs:
        a, b = net_capacitance(netlist, first), net_capacitance(netlist, second)
        if max(a, b) <= 0:
            raise CouplingError(f"{first} and {second} carry no capacitance")
        difference = abs(a - b) / max(a, b)
        figures[f"{first}/{second}"] = difference
        if difference > worst:
            worst_name, worst = f"{first}/{second}", difference
    judgement = measure.Judgement({"worst": worst})
    if worst > tolerance:
        judgement.failures.append(f"{worst_name} differ by {worst:.2%} in wiring capacitance, more than "
                                  f"{tolerance:.0%}")
    judgement.figures.update(figures)
    return judgement


def judge_coupling(c_diff, budget=BUDGET):
    """C_diff against its budget. A negative figure is held to the same magnitude."""
    c_diff = measure._number("c_diff", c_diff)
    budget = measure._positive("budget", budget)
    judgement = measure.Judgement({"c_diff": c_diff})
    if abs(c_diff) > budget:
        judgement.failures.append(f"C_diff is {c_diff * 1e15:.4f} fF, beyond the budget of "
                                  f"{budget * 1e15:.4f} fF")
    return judgement


def coupling_from_gains(gain_plus, gain_minus, frequency, load):
    """Coupling in farad seen in the differential gains of the two polarities, in F.

    GAIN_PLUS and GAIN_MINUS are the complex v_od/v_id with S and with SB high, into resistive
    loads LOAD from the supply.  Their half-sum is the part that does not follow the code, and
    a direct capacitance C_diff puts j omega C_diff R_L there.
    """
    for name, gain in (("gain_plus", gain_plus), ("gain_minus", gain_minus)):
        if not isinstance(gain, complex) or not (math.isfinite(gain.real) and math.isfinite(gain.imag)):
            raise CouplingError(f"{name} is not a finite complex gain: {gain!r}")
    frequency = measure._positive("frequency", frequency)
    load = measure._positive("load", load)
    constant = (gain_plus + gain_minus) / 2
    return constant.imag / (2 * math.pi * frequency * load)


def judge_agreement(c_ac, c_netlist, limit=0.20):
    """The figure from an .ac run against the figure from the netlist, within LIMIT of the latter."""
    c_ac = measure._number("c_ac", c_ac)
    c_netlist = measure._number("c_netlist", c_netlist)
    if c_netlist == 0:
        raise CouplingError("the netlist figure is zero, so no relative error can be formed")
    error = abs(c_ac - c_netlist) / abs(c_netlist)
    judgement = measure.Judgement({"c_ac": c_ac, "c_netlist": c_netlist, "error": error})
    if (c_ac > 0) != (c_netlist > 0):
        judgement.failures.append("the two figures have opposite signs")
    if error > limit:
        judgement.failures.append(f"the .ac figure is {error:.1%} off the netlist figure, more than {limit:.0%}")
    return judgement


def read_pending(path):
    """Keys and reasons of the rows of a pending file."""
    text = _read_text(path, "pending file")
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split(None, 1)
        if not fields or fields[0].startswith("#"):
            continue
        key = fields[0]
        if key.startswith(MISS_KEY) and len(fields) < 2:
            raise CouplingError(f"{path} line {number}: {key} gives no reason")
        rows[key] = fields[1].strip() if len(fields) > 1 else ""
    return rows


def _verdict(row, judgement, pending, pending_path):
    """The printed verdict of one figure, and whether it fails the command."""
    key = f"{MISS_KEY}{row}"
    listed = key in pending
    if judgement.passed and listed:
        print(f"coupling: {row} is within budget, so its row in {pending_path} is stale", file=sys.stderr)
        return f"pass, but {key} is still listed (stale row, remove it)", True
    if judgement.passed:
        return "pass", False
    if listed:
        return "over budget, listed miss", False
    print(f"coupling: {row}: {judgement.failures[0]}, and {pending_path} has no row {key}", file=sys.stderr)
    return "over budget", True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Differential input-to-output coupling of the selector cells "
                                                 "and of each axis of the core.")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted CELL.spice")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--budget", type=float, default=BUDGET, help="F, limit on abs(C_diff) of a selector cell")
    parser.add_argument("--core-budget", type=float, default=CORE_BUDGET,
                        help="F, limit on abs(C_diff) of one axis of the core")
    args = parser.parse_args(argv)

    try:
        measure._positive("budget", args.budget)
        measure._positive("core budget", args.core_budget)
        cells = build.cells_of("selector")
        if not cells:
            raise CouplingError("cells/selector.toml lists no cell")
        pending = read_pending(args.pending)
    except measure.MeasureError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    rows = cells + [f"{CORE}_{axis}" for axis, _, _ in AXES]

    # rows of cells outside the family
    failed = False
    for key in pending:
        if key.startswith(MISS_KEY) and key[len(MISS_KEY):] not in rows:
            print(f"coupling: {args.pending} lists {key}, which is no selector cell or core axis", file=sys.stderr)
            failed = True

    # selector cells
    print(f"{'cell':<16}{'INP-OUTP':>10}{'INN-OUTN':>10}{'INP-OUTN':>10}{'INN-OUTP':>10}{'C_diff':>10}   (fF)")
    for name in cells:
        try:
            netlist = joined(read_netlist_file(os.path.join(args.netlists, f"{name}.spice")))
            if netlist.name.lower() != name.lower():
                raise CouplingError(f"{name}.spice holds .subckt {netlist.name}")
            c_diff, sums = differential_coupling(netlist)
        except measure.MeasureError as error:
            print(f"coupling: {error}", file=sys.stderr)
            failed = True
            continue
        verdict, fails = _verdict(name, judge_coupling(c_diff, args.budget), pending, args.pending)
        failed |= fails
        figures = "".join(f"{value * 1e15:10.4f}" for value in sums.values())
        print(f"{name:<16}{figures}{c_diff * 1e15:10.4f}   {verdict}")

    # the core, one figure an axis with the bus and every cell on it
    print(f"{'core axis':<16}{'P-OUTP':>10}{'N-OUTN':>10}{'P-OUTN':>10}{'N-OUTP':>10}{'C_diff':>10}   (fF)")
    try:
        netlist = joined(read_netlist_file(os.path.join(args.netlists, f"{CORE}.spice")))
        if netlist.name.lower() != CORE:
            raise CouplingError(f"{CORE}.spice holds .subckt {netlist.name}")
        figures = [(axis, *differential_coupling(netlist, (positive, negative))) for axis, positive, negative in AXES]
    except measure.MeasureError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for axis, c_diff, sums in figures:
        row = f"{CORE}_{axis}"
        verdict, fails = _verdict(row, judge_coupling(c_diff, args.core_budget), pending, args.pending)
        failed |= fails
        values = "".join(f"{value * 1e15:10.4f}" for value in sums.values())
        print(f"{row:<16}{values}{c_diff * 1e15:10.4f}   {verdict}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
