"""The schematic rotator core, whole: its netlist, and its first run at tt on the 32 table codes.

The netlist test checks every instance of rotator_core against the tail groups, the code drivers'
bits and the selector weights. The run drives the core with ideal bias, code bits and inputs,
simulates every table code in one ngspice session (.ac at 2 GHz) and holds the phases to the
specification's IPE and DPE rows, the sign of the first step and the weighted-sum model.
"""

import os
import tomllib

import numpy
import pytest

from serac import bench, build, measure, params, tails
from serac.rotator import codes, model, phase, table

FREQUENCY = 2e9
SUPPLY = 1.2
COMMON_MODE = 1.0
INPUT = 0.2  # V, differential peak to peak on each axis
HAND_LIMIT = 0.01
LIMITS = os.path.join(params.ROOT, "signoff", "rotator.limits.toml")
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


# the first run

def spec_limits(path=LIMITS, names=("ipe_max", "dpe_max")):
    """The max of each named row of the specification."""
    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
        return {name: measure._number(name, rows[name]["max"]) for name in names}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"cannot read the rows {', '.join(names)} of {path}: {error!r}") from None


def outputs_of(results, entries):
    """The output phasor of every entry, refusing a missing or non-numeric part."""
    outputs = []
    for item in entries:
        parts = []
        for part in ("real", "imag"):
            name = f"{part}_{item.entry}"
            if name not in results:
                raise measure.MeasureError(f"{name} is missing from the results")
            parts.append(measure._number(name, results[name]))
        outputs.append(complex(*parts))
    return numpy.array(outputs)


def judge_table(phases, limits):
    """The largest IPE and DPE of the table, each against its own row, with the entry that gave it."""
    ipe, dpe = phase.errors(phases)
    judgement = measure.Judgement({})
    for row, figure, label, errors in (("ipe_max", "ipe_max_deg", "IPE", ipe), ("dpe_max", "dpe_max_deg", "DPE", dpe)):
        at = int(numpy.argmax(numpy.abs(errors)))
        judgement.figures[figure] = float(abs(errors[at]))
        judgement.worst[figure] = f"entry {at + 1}"
        if abs(errors[at]) > limits[row]:
            judgement.failures.append(f"{label}({at + 1}) is {errors[at]:+.4f} deg, beyond {limits[row]} deg")
    return judgement


def amplitudes(outputs, entries, swing=INPUT):
    """The smallest and the largest output over the table, in V peak to peak, with their entries."""
    values = numpy.abs(outputs) * swing
    if values.size != len(entries) or values.size == 0:
        raise measure.MeasureError(f"{values.size} outputs for {len(entries)} entries")
    small, large = int(numpy.argmin(values)), int(numpy.argmax(values))
    return (float(values[small]), entries[small].entry), (float(values[large]), entries[large].entry)


def code_levels(item):
    return [(f"D{axis}{index}", SUPPLY * bit) for axis, code in (("I", item.code_i), ("Q", item.code_q))
            for index, bit in enumerate(codes.bits(code))]


def render_bench(entries, folder):
    cells, core = render_cells(folder)
    _, ports, _ = bench.read_subcircuit(core)
    rows = [{"number": item.entry, "gain_i": item.gain_i, "gain_q": item.gain_q, "levels": code_levels(item)}
            for item in entries]
    bits = [port for port, _ in rows[0]["levels"]]
    wired = {"IP", "IN", "QP", "QN", "IBIAS", "OUTP", "OUTN", "VDD", "VSS", *bits}
    assert set(ports) == wired, f"rotator_core ports {sorted(set(ports) ^ wired)} are not wired by the bench"
    # a pair device of the weight-1 I cell that conducts at entry 1: pair A with D[0] high
    probe = "xi0.xpa1" if codes.bits(entries[0].code_i)[0] else "xi0.xpb2"
    bias = params.load("tail_array")["reference"]["current"]
    deck = bench.render("core_schematic.sp.j2", folder, entries=rows, netlists=[*cells.values(), core], ports=ports,
                        bits=bits, bias=f"{bias:g}", supply=SUPPLY, common_mode=COMMON_MODE,
                        frequency=f"{FREQUENCY:g}", probe=probe)
    return deck, bias


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    entries = table.read()
    deck, bias = render_bench(entries, str(tmp_path_factory.mktemp("core_schematic")))
    names = [f"{part}_{item.entry}" for item in entries for part in ("real", "imag")]
    names += ["common_mode", "supply_current", "sense", "gm_probe", "gds_probe", "low_magnitude"]
    try:
        results = bench.run(deck, names)
        outputs = outputs_of(results, entries)
    except measure.MeasureError as error:
        pytest.fail(str(error))
    results["bias"] = bias
    return entries, outputs, results


def test_first_step_sign(simulated):
    _, outputs, _ = simulated
    phases = numpy.degrees(numpy.angle(outputs))
    judgement = phase.judge_first_step(phases[0], phases[1])
    print(judgement)
    assert judgement.passed, str(judgement)


def test_model_agrees(simulated):
    entries, outputs, _ = simulated
    judgement = model.compare_entries(entries, outputs)
    print(judgement)
    assert judgement.passed, str(judgement)


def test_table_errors(simulated):
    entries, outputs, results = simulated
    judgement = judge_table(numpy.degrees(numpy.angle(outputs)), spec_limits())
    (small, small_at), (large, large_at) = amplitudes(outputs, entries)
    block = results["supply_current"] - results["bias"]
    per_unit = abs(outputs[0]) / entries[0].amplitude
    print(f"{judgement}\noutput at {FREQUENCY / 1e9:g} GHz for {INPUT * 1e3:g} mVpp in: {small * 1e3:.1f} mVpp "
          f"(entry {small_at}) to {large * 1e3:.1f} mVpp (entry {large_at}), {abs(outputs[0]) * INPUT * 1e3:.1f} mVpp "
          f"at entry 1, {per_unit:.5f} per unit weight; output common mode "
          f"{results['common_mode']:.4f} V, VCM {results['sense']:.4f} V; supply current {block * 1e3:.4f} mA "
          f"into VDD, {results['supply_current'] * 1e3:.4f} mA from the source with IBIAS")
    assert judgement.passed, str(judgement)


def test_gain_by_hand(simulated):
    # At entry 1 every unit has one pair device conducting on each output, 32 a side, so the gain
    # per unit weight at 1 kHz is gm / (1/R_L + 32 gds), with R_L from the loads' DC drop. The
    # loads carry all that the block draws from VDD at DC, because the code drivers are static.
    entries, _, results = simulated
    devices = sum(units for _, units in tails.groups())
    load = (SUPPLY - results["common_mode"]) / ((results["supply_current"] - results["bias"]) / 2)
    simulated_gain = results["low_magnitude"] / entries[0].amplitude
    judgement = measure.judge_hand_gain(simulated_gain, results["gm_probe"], load, devices * results["gds_probe"],
                                        limit=HAND_LIMIT)
    print(f"R_L {load:.1f} Ohm, gm {results['gm_probe'] * 1e3:.4f} mS, gds {results['gds_probe'] * 1e6:.3f} uS, "
          f"{devices} devices a side: {judgement}")
    assert devices == 32
    assert judgement.passed, str(judgement)


def test_supply_current_by_hand(simulated):
    # Every unit tail mirrors IBIAS by its width over the reference's, both at the same length
    # and finger width, so the block draws the units of both axes times that from VDD.
    _, _, results = simulated
    array = params.load("tail_array")
    units = sum(units for _, units in tails.groups())
    hand = units * array["reference"]["current"] * array["tail"]["half_w"] / array["reference"]["half_w"]
    block = results["supply_current"] - results["bias"]
    print(f"supply current {block * 1e3:.4f} mA into VDD, hand {hand * 1e3:.4f} mA for {units} units, "
          f"{block / hand - 1:+.3%}")
    assert abs(block / hand - 1) < tails.NOMINAL_LIMIT


def test_sense_sits_at_the_input_common_mode(simulated):
    _, _, results = simulated
    assert abs(results["sense"] - COMMON_MODE) < 1e-3, f"VCM at {results['sense']:.4f} V"


# the run's own figures on made-up inputs

ENTRIES = table.read()
IDEAL = [11.25 * index for index in range(32)]


def test_limits_are_the_specification_rows():
    assert spec_limits() == {"ipe_max": 3.0, "dpe_max": 3.0}


def test_missing_or_garbled_limits_are_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        spec_limits(str(tmp_path / "none.toml"))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[spec]]\nname = "ipe_max"\nmax = 3.0\n')
    with pytest.raises(measure.MeasureError, match="cannot read"):
        spec_limits(str(garbled))
    garbled.write_text('[[spec]]\nname = "ipe_max"\nmax = "3"\n[[spec]]\nname = "dpe_max"\nmax = 3.0\n')
    with pytest.raises(measure.MeasureError, match="not a number"):
        spec_limits(str(garbled))


@pytest.mark.parametrize("row, entry, shift", [("ipe_max", 9, 1), ("dpe_max", 9, 2)])
def test_table_just_past_each_limit(row, entry, shift):
    # One entry late by D: IPE there is D, DPE is +D into it and -D out of it. A row's limit
    # just under and just over the figure, with the other row left wide.
    phases = list(IDEAL)
    phases[entry - 1] += 1.5 * shift
    figure = 1.5 * shift
    for limit, passed in ((figure + 1e-4, True), (figure - 1e-4, False)):
        limits = {"ipe_max": 90.0, "dpe_max": 90.0, row: limit}
        judgement = judge_table(phases, limits)
        assert judgement.passed is passed, str(judgement)
        assert judgement.worst[f"{row}_deg"] in (f"entry {entry}", f"entry {entry + 1}")


def test_table_worst_in_both_orders():
    for first, second in ((1.0, -2.0), (-2.0, 1.0)):
        phases = list(IDEAL)
        phases[4] += first
        phases[20] += second
        judgement = judge_table(phases, {"ipe_max": 3.0, "dpe_max": 3.0})
        assert judgement.figures["ipe_max_deg"] == pytest.approx(2.0)
        assert judgement.figures["dpe_max_deg"] == pytest.approx(2.0)
        assert judgement.worst["ipe_max_deg"] == ("entry 21" if abs(second) > abs(first) else "entry 5")
        assert judgement.worst["dpe_max_deg"] == ("entry 21" if abs(second) > abs(first) else "entry 5")


def test_table_with_a_missing_phase_is_refused():
    with pytest.raises(measure.MeasureError, match="31 phases"):
        judge_table(IDEAL[:-1], {"ipe_max": 3.0, "dpe_max": 3.0})


def test_amplitudes_in_both_orders():
    for values in ((1.0, 2.0, 3.0), (3.0, 2.0, 1.0)):
        outputs = numpy.array(values + (2.5,) * 29, dtype=complex) * 1j
        (small, small_at), (large, large_at) = amplitudes(outputs, ENTRIES)
        assert (small, large) == pytest.approx((INPUT * 1.0, INPUT * 3.0))
        assert (small_at, large_at) == ((1, 3) if values[0] == 1.0 else (3, 1))


def test_amplitudes_refuse_a_short_list():
    with pytest.raises(measure.MeasureError, match="31 outputs for 32 entries"):
        amplitudes(numpy.ones(31, dtype=complex), ENTRIES)


def test_outputs_refuse_a_missing_or_garbled_part():
    results = {f"{part}_{item.entry}": 1.0 for item in ENTRIES for part in ("real", "imag")}
    assert outputs_of(results, ENTRIES).shape == (32,)
    del results["imag_17"]
    with pytest.raises(measure.MeasureError, match="imag_17 is missing"):
        outputs_of(results, ENTRIES)
    results["imag_17"] = "1.0"
    with pytest.raises(measure.MeasureError, match="not a number"):
        outputs_of(results, ENTRIES)


def test_garbled_output_fails_to_parse():
    with pytest.raises(measure.MeasureError, match="no numeric value"):
        measure.parse_results("real_1 = 1.0\nimag_1 = nonsense\n", ["real_1", "imag_1"])
