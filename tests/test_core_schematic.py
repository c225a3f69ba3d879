"""The schematic rotator core, whole: every instance of rotator_core against the tail groups, the
code drivers' bits and the selector weights.
"""

import pytest

from serac import bench, build, measure, params, tails
from serac.rotator import codes

PORTS = ["IP", "IN", "QP", "QN", "DI0", "DI1", "DI2", "DI3", "DI4", "DQ0", "DQ1", "DQ2", "DQ3", "DQ4",
         "IBIAS", "OUTP", "OUTN", "VDD", "VSS"]
AXES = (("I", "IP", "IN"), ("Q", "QP", "QN"))
OTHERS = ("tail_array", "loads", "code_drivers")


def render_cells(folder):
    """The netlists of every cell that rotator_core instantiates, by name, and the core's own."""
    cells = {name: build.render_netlist("selector", name, folder) for name in build.cells_of("selector")}
    for family in OTHERS:
        cells[family] = build.render_netlist(family, family, folder)
    return cells, build.render_netlist("rotator_core", "rotator_core", folder)


# wiring of the netlist

def expected_instances(cells):
    """(cell, pins) of every subcircuit instance the core must hold, from the cells' own parameters.

    The selector on a tail group has the group's weight, and its select pins take the lines of the
    code bit that the group's suffix names (bit 4 for X); the other cells sit on nets named as
    their ports.
    """
    bits = {bit["index"]: bit for bit in params.load("code_drivers")["bit"]}
    selectors = {}
    for name in build.cells_of("selector"):
        cell = params.cell_params("selector", name)["cell"]
        selectors[cell["weight"], bool(cell.get("dump", False))] = name

    expected = []
    for axis, positive, negative in AXES:
        for group in params.load("tail_array")["group"]:
            suffix = group["suffix"]
            dump = suffix == "X"
            bit = bits[codes.BITS - 1 if dump else int(suffix[0])]
            name = selectors[group["units"], dump]
            _, ports, _ = bench.read_subcircuit(cells[name])
            select = dict(zip(ports[1:3], (bit["s"].format(axis=axis), bit["sb"].format(axis=axis))))
            pins = {"TAIL": f"T{axis}{suffix}", **select, "INP": positive, "INN": negative,
                    "OUTP": "OUTP", "OUTN": "OUTN", "VSS": "VSS"}
            expected.append((name, pins))
    for name in OTHERS:
        _, ports, _ = bench.read_subcircuit(cells[name])
        expected.append((name, {port: port for port in ports}))
    return expected


def wiring_problems(core, cells):
    """Everything in the netlist CORE that differs from the rotator core as it must be wired."""
    name, ports, instances = bench.read_subcircuit(core)
    with open(core) as handle:
        lines = [line.split() for line in handle.read().splitlines()]
    problems = []
    if name != "rotator_core":
        problems.append(f"the subcircuit is {name}, not rotator_core")
    if ports != PORTS:
        problems.append(f"ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    stray = [" ".join(words) for words in lines
             if words and words[0].startswith(".") and words[0].lower() not in (".subckt", ".ends")]
    if stray:
        problems.append(f"the netlist holds {stray}, not the rotator_core subckt alone")
    elements = [" ".join(words) for words in lines if words and words[0][0] not in "Xx*+."]
    if elements:
        problems.append(f"the netlist holds lines other than subcircuit instances: {elements}")

    # subcircuit instances against the cells' parameters, whatever their names
    found = []
    for instance, nodes, cell in instances:
        if cell == "rppd":
            continue
        if cell not in cells:
            problems.append(f"{instance} is a {cell}, which is no cell of the core")
            continue
        _, cell_ports, _ = bench.read_subcircuit(cells[cell])
        if len(nodes) != len(cell_ports):
            problems.append(f"{instance} ({cell}) has {len(nodes)} nodes for {len(cell_ports)} ports")
            continue
        found.append((cell, dict(zip(cell_ports, nodes))))
    expected = expected_instances(cells)
    for cell, pins in expected:
        if expected.count((cell, pins)) != found.count((cell, pins)):
            problems.append(f"{found.count((cell, pins))} of {cell} on {pins}, expected {expected.count((cell, pins))}")
    for cell, pins in found:
        if (cell, pins) not in expected:
            problems.append(f"unexpected {cell} on {pins}")

    # weight of every select pair: two weight-4 cells on the weight-8 lines
    weights = {}
    for cell, pins in found:
        if cell in build.cells_of("selector"):
            lines_of_cell = tuple(node for port, node in pins.items() if port not in ("TAIL", "INP", "INN", "OUTP",
                                                                                     "OUTN", "VSS"))
            weight = params.cell_params("selector", cell)["cell"]["weight"]
            weights[lines_of_cell] = weights.get(lines_of_cell, 0) + weight
    bits = {bit["index"]: bit for bit in params.load("code_drivers")["bit"]}
    for axis, _, _ in AXES:
        for index, weight in enumerate((*codes.WEIGHTS, 1)):
            bit = bits[index]
            lines_of_bit = (bit["s"].format(axis=axis), bit["sb"].format(axis=axis))
            if weights.get(lines_of_bit) != weight:
                problems.append(f"{' and '.join(lines_of_bit)} reach weight {weights.get(lines_of_bit)}, "
                                f"expected {weight}")

    # common-mode sense: two rppd across each axis input, at the sizes of cells/rotator_core.toml
    sense = params.load("rotator_core")["vcm"]
    size = [f"w={sense['w']:g}u", f"l={sense['l']:g}u", "m=1", "b=0"]
    resistors = sorted((words[1], words[2], words[3], words[4], words[5:])
                       for words in lines if words and words[0][0] in "Xx" and len(words) > 4 and words[4] == "rppd")
    wanted = sorted((first, second, "VSS", "rppd", size)
                    for _, positive, negative in AXES for first, second in ((positive, "VCM"), ("VCM", negative)))
    if resistors != wanted:
        problems.append(f"common-mode sense {resistors}, expected {wanted}")

    # every port and every inner net reaches something, and inner nets are the named ones
    reached = {}
    for _, nodes, _ in instances:
        for node in nodes:
            reached[node] = reached.get(node, 0) + 1
    floating = [port for port in ports if port not in reached]
    if floating:
        problems.append(f"ports {' '.join(floating)} reach nothing")
    dangling = sorted(net for net, count in reached.items() if net not in ports and count < 2)
    if dangling:
        problems.append(f"inner nets {' '.join(dangling)} reach one terminal only")
    inner = {port for port, _ in tails.groups()} | {"VCM"}
    for axis, _, _ in AXES:
        inner |= {bit[kind].format(axis=axis) for bit in params.load("code_drivers")["bit"] for kind in ("s", "sb")}
    names = set(reached) - set(ports)
    if names != inner:
        problems.append(f"inner nets differ from the named ones by {sorted(names ^ inner)}")
    return problems


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    return render_cells(str(tmp_path_factory.mktemp("core_netlist")))


def test_netlist_is_wired_as_the_core(rendered):
    cells, core = rendered
    problems = wiring_problems(core, cells)
    assert not problems, "\n".join(problems)


def test_netlist_instances(rendered):
    cells, core = rendered
    _, _, instances = bench.read_subcircuit(core)
    counts = {}
    for _, _, cell in instances:
        counts[cell] = counts.get(cell, 0) + 1
    assert counts == {"selector_w1": 2, "selector_w2": 2, "selector_w4": 6, "selector_x": 2, "tail_array": 1,
                      "loads": 1, "code_drivers": 1, "rppd": 4}
    # the weight-8 select pair of each axis reaches both weight-4 cells of its tails 3A and 3B
    for axis in "IQ":
        weight8 = sorted(nodes[0] for _, nodes, _ in instances if nodes[1:3] == [f"S{axis}3", f"SB{axis}3"])
        assert weight8 == [f"T{axis}3A", f"T{axis}3B"]


def tampered(rendered, tmp_path, old, new):
    cells, core = rendered
    with open(core) as handle:
        text = handle.read()
    assert text.count(old) == 1
    path = tmp_path / "rotator_core.spice"
    path.write_text(text.replace(old, new))
    return wiring_problems(str(path), cells)


@pytest.mark.parametrize("old, new, says", [
    ("XI3B TI3B SI3 SBI3", "XI3B TI3B SBI3 SI3", "SI3 and SBI3 reach weight 4"),
    ("XQ3A TQ3A SQ3 SBQ3", "XQ3A TQ3A SQ2 SBQ2", "SQ2 and SBQ2 reach weight 8"),
    ("XQ1 TQ1 SQ1 SBQ1 QP QN", "XQ1 TQ1 SQ1 SBQ1 QN QP", "0 of selector_w2"),
    ("XIX TIX", "XIX TQX", "0 of selector_x"),
    ("+ IBIAS VCM VDD VSS tail_array", "+ IBIAS VM VDD VSS tail_array", "inner nets VM reach one terminal only"),
    ("+ IBIAS VCM VDD VSS tail_array", "+ BIAS VCM VDD VSS tail_array", "ports IBIAS reach nothing"),
    ("XRQN VCM QN VSS rppd", "XRQN VCM QP VSS rppd", "common-mode sense"),
    ("XRIN VCM IN VSS rppd w=0.5u l=20u", "XRIN VCM IN VSS rppd w=0.5u l=10u", "common-mode sense"),
    ("XRIP IP VCM VSS rppd", "XRIP IP VCM VDD rppd", "common-mode sense"),
    ("XL OUTP OUTN VDD VSS loads", "XL OUTP OUTN VDD VSS loads_x", "no cell of the core"),
    ("XL OUTP OUTN VDD VSS loads", "XL OUTP OUTN VDD VSS loads\nXL2 OUTP OUTN VDD VSS loads", "2 of loads"),
    ("QP QN DI0", "QP QN DI1 DI0", "ports IP IN QP QN DI1 DI0"),
    (".ends", ".ends\n.include selector_w1.spice", "not the rotator_core subckt alone"),
    (".ends", "R1 OUTP OUTN 1k\n.ends", "lines other than subcircuit instances"),
    (".ends", "OUTP OUTN\n.ends", "lines other than subcircuit instances"),
    (".ends", ".option scale=1\n.ends", "not the rotator_core subckt alone"),
])
def test_netlist_faults_are_found(rendered, tmp_path, old, new, says):
    problems = tampered(rendered, tmp_path, old, new)
    assert any(says in problem for problem in problems), "\n".join(problems)


def test_netlist_with_a_second_subcircuit_is_refused(rendered, tmp_path):
    with pytest.raises(measure.MeasureError, match="2 .subckt lines"):
        tampered(rendered, tmp_path, ".ends", ".ends\n.subckt extra A B\n.ends")


def test_missing_netlist_is_refused(rendered, tmp_path):
    cells, _ = rendered
    with pytest.raises(measure.MeasureError, match="cannot read"):
        wiring_problems(str(tmp_path / "rotator_core.spice"), cells)
