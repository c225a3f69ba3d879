"""Output amplitude of the summing core at 2 GHz: its bench, the wiring estimate and the check.

The bench runs the schematic summing core rotator_sum on the schematic tail array with ideal bias
and select levels, and lumps the output wiring into capacitors: the cells' own wiring, read from
their extracted netlists, the output bus that the assembled core will need, and the comparator's
input. The check wants every corner of the specification, the smallest table code at 250 mVpp
or more, and every conducting pair device at the largest code 0.1 V or more clear of saturation.
"""

import argparse
import os
import resource
import sys
import tomllib
from dataclasses import dataclass

from serac import bench, build, coupling, measure, params, tech
from serac.rotator import codes, table

FREQUENCY = 2e9
INPUT = 0.2              # V, differential peak to peak on each axis
COMMON_MODE = 1.0        # V, inputs and the replica gate VCM
BIAS = 25e-6             # A, into IBIAS
AMPLITUDE_LIMIT = 0.25   # V peak to peak, at the smallest table code
HEADROOM_LIMIT = 0.1     # V, VDS - vdss of a conducting pair device at the largest code
SMALL_SIGNAL_LIMIT = 0.10   # transient against .ac times the input, relative
EXTRACTED_LIMIT = 0.05      # lumped estimate against the extracted cells in .ac, relative
SETTLE_CYCLES = 3
READ_CYCLES = 2
STEPS_PER_CYCLE = 100
INPUTS = ("IP", "IN", "QP", "QN")
OUTPUTS = ("OUTP", "OUTN")
# printed by a transient deck, beside the headroom of each conducting pair device
RESULTS = ("amplitude_small", "amplitude_large", "common_mode", "ac_magnitude")


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str          # section of cornerMOSlv.lib
    res: str          # section of cornerRES.lib
    temperature: float
    supply: float


# the crossings of the operating range where the plan asks for a run before the corners close
CROSSINGS = (Corner("ss_cold_low", "mos_ss", "res_typ", -40, 1.14),
             Corner("ss_hot_low", "mos_ss", "res_typ", 125, 1.14),
             Corner("ff_hot_low", "mos_ff", "res_typ", 125, 1.14),
             Corner("ss_res_bcs", "mos_ss", "res_bcs", 27, 1.2),
             Corner("ff_res_wcs", "mos_ff", "res_wcs", 27, 1.2))


@dataclass(frozen=True)
class Wiring:
    outp: float       # F, OUTP to ground
    outn: float       # F, OUTN to ground
    between: float    # F, OUTP to OUTN

    def __add__(self, other):
        return Wiring(self.outp + other.outp, self.outn + other.outn, self.between + other.between)

    def __str__(self):
        return (f"{self.outp * 1e15:.2f} fF on OUTP, {self.outn * 1e15:.2f} fF on OUTN, "
                f"{self.between * 1e15:.2f} fF between")


@dataclass(frozen=True)
class Bus:
    length: float     # um
    width: float      # um
    space: float      # um, to the shield on each side
    area: float       # aF/um
    fringe: float     # aF/um, both edges
    sidewall: float   # aF/um, to both shields

    @property
    def capacitance(self):
        """F, one output line to ground."""
        return (self.area + self.fringe + self.sidewall) * self.length * 1e-18

    def __str__(self):
        return (f"{self.length:g} um of Metal3, {self.width:g} um wide between shields at {self.space:g} um: "
                f"{self.area:.2f} aF/um area, {self.fringe:.2f} aF/um fringe and {self.sidewall:.2f} aF/um "
                f"sidewall, {self.capacitance * 1e15:.2f} fF a side")


@dataclass
class Estimate:
    cells: list         # (instance, cell, Wiring) for every instance of the core
    bus: Bus
    comparator: float   # F, a side
    folder: str         # where the extracted netlists were read

    @property
    def cell_wiring(self):
        return sum((wiring for _, _, wiring in self.cells), Wiring(0.0, 0.0, 0.0))

    @property
    def total(self):
        added = self.bus.capacitance + self.comparator
        return self.cell_wiring + Wiring(added, added, 0.0)

    def capacitors(self, cells=True):
        """(name, node, node, value, comment) of every lumped capacitor, the cells' own first when CELLS."""
        found = []
        if cells:
            for instance, cell, wiring in self.cells:
                about = f"{instance} ({cell}), its own wiring"
                found += [(f"CP{instance}", "OUTP", "0", wiring.outp, f"{about} to ground and other nets"),
                          (f"CN{instance}", "OUTN", "0", wiring.outn, f"{about} to ground and other nets"),
                          (f"CD{instance}", "OUTP", "OUTN", wiring.between, f"{about} between the outputs")]
        for side in OUTPUTS:
            found += [(f"CBUS{side[-1]}", side, "0", self.bus.capacitance, f"output bus, {self.bus.length:g} um"),
                      (f"CCMP{side[-1]}", side, "0", self.comparator, "comparator input")]
        return [(name, first, second, f"{value:.6g}", about) for name, first, second, value, about in found]

    def lines(self):
        counts = {}
        for _, cell, wiring in self.cells:
            count, _ = counts.get(cell, (0, wiring))
            counts[cell] = (count + 1, wiring)
        text = [f"cells' own wiring, from {self.folder}:"]
        text += [f"  {cell} x{count}: {wiring} each" for cell, (count, wiring) in counts.items()]
        text += [f"  sum over the core: {self.cell_wiring}",
                 f"output bus: {self.bus}",
                 f"comparator input: {self.comparator * 1e15:.2f} fF a side",
                 f"lumped: {self.total}"]
        return text


@dataclass
class Deck:
    path: str
    devices: list       # (result name, ngspice device path) of the conducting pair devices at the largest code
    estimate: Estimate
    small: table.Entry
    large: table.Entry

    def result_names(self):
        if not self.devices:
            return ["ac_magnitude"]
        return [*RESULTS, *(name for name, _ in self.devices)]


EXTRACTED = os.path.join(params.ROOT, "build", "extracted")


def corners(root=params.ROOT):
    """Every corner of the specification, in its order."""
    path = os.path.join(root, "signoff", "rotator.limits.toml")
    try:
        with open(path, "rb") as handle:
            spec = tomllib.load(handle)
        return [Corner(entry["name"], f"mos_{entry['process']}", f"res_{entry['res']}", entry["temp"], entry["vdd"])
                for entry in spec["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"cannot read the corners of {path}: {error!r}") from None


# wiring estimate

def extracted_cells(core, schematics, folder):
    """The extracted netlist of every cell that the core instantiates, checked against its schematic ports."""
    _, _, instances = bench.read_subcircuit(core)
    found = {}
    for _, _, cell in instances:
        if cell in found:
            continue
        if cell not in schematics:
            raise measure.MeasureError(f"rotator_sum instantiates {cell}, which has no schematic here")
        path = os.path.join(folder, f"{cell}.spice")
        if not os.path.isfile(path):
            raise measure.MeasureError(f"{cell} has no extracted netlist {path}; `make extracted` writes it once "
                                       f"the cell is in the sign-off")
        netlist = coupling.read_netlist_file(path)
        _, ports, _ = bench.read_subcircuit(schematics[cell])
        if netlist.name != cell:
            raise measure.MeasureError(f"{path} holds .subckt {netlist.name}, not {cell}")
        if list(netlist.ports) != ports:
            raise measure.MeasureError(f"{path} has ports {' '.join(netlist.ports)}, the schematic {' '.join(ports)}")
        found[cell] = (path, netlist)
    return found


def instance_wiring(netlist, nodes):
    """Wiring of one instance on the core's outputs, its nodes given in the order of the cell's ports."""
    outputs = {}
    for output in OUTPUTS:
        ports = [port for port, node in zip(netlist.ports, nodes) if node == output]
        if len(ports) != 1:
            raise measure.MeasureError(f"{netlist.name} has {len(ports)} ports on {output}, expected one")
        outputs[output] = ports[0]
    between = netlist.capacitance(outputs["OUTP"], outputs["OUTN"])
    return Wiring(coupling.net_capacitance(netlist, outputs["OUTP"]) - between,
                  coupling.net_capacitance(netlist, outputs["OUTN"]) - between, between)


def bus_estimate(root=params.ROOT):
    values = params.cell_params("rotator", "rotator_sum", root)["bus"]
    metal = tech.PARASITICS["Metal3"]
    space = values["shield_space"]
    return Bus(values["length"], values["width"], space, metal["area_af"] * values["width"], 2 * metal["fringe_af"],
               2 * values["sidewall_af"] / (space + values["sidewall_offset"]))


def estimate(core, schematics, folder, root=params.ROOT):
    """The lumped output wiring of the core, from the extracted netlists in FOLDER and the stated bus."""
    netlists = extracted_cells(core, schematics, folder)
    _, _, instances = bench.read_subcircuit(core)
    cells = [(name, cell, instance_wiring(netlists[cell][1], nodes)) for name, nodes, cell in instances]
    comparator = params.cell_params("rotator", "rotator_sum", root)["comparator"]["input_capacitance"]
    return Estimate(cells, bus_estimate(root), comparator, folder)


# bench

def schematic_netlists(folder, root=params.ROOT):
    """Render the schematics into FOLDER: the core's cells by name, the core and the tail array."""
    cells = {name: build.render_netlist("selector", name, folder, root) for name in build.cells_of("selector", root)}
    cells["loads"] = build.render_netlist("loads", "loads", folder, root)
    return (cells, build.render_netlist("rotator", "rotator_sum", folder, root),
            build.render_netlist("tail_array", "tail_array", folder, root))


def conducting_pairs(core, schematics, levels, supply):
    """(instance, device) of every pair device of the core that carries current at LEVELS.

    A tail switch conducts when its gate is high, and the devices whose sources sit on its drain
    and whose drains sit on OUTP or OUTN are its pair. Every selector cell must have exactly one
    conducting pair.
    """
    high = {port for port, volts in levels if volts > supply / 2}
    _, _, instances = bench.read_subcircuit(core)
    found = []
    for instance, nodes, cell in instances:
        _, ports, devices = bench.read_subcircuit(schematics[cell])
        if "TAIL" not in ports:
            continue
        outside = dict(zip(ports, nodes))
        live = {inner[0] for _, inner, _ in devices if inner[2] == "TAIL" and outside.get(inner[1]) in high}
        pair = [(instance, name) for name, inner, _ in devices
                if len(inner) == 4 and inner[2] in live and outside.get(inner[0]) in OUTPUTS]
        if len(live) != 1 or len(pair) != 2:
            raise measure.MeasureError(f"{instance} ({cell}) has {len(live)} tail switches on and {len(pair)} pair "
                                       f"devices conducting, expected one and two")
        found += pair
    return found


def code_rows(entry, supply):
    return {"number": entry.entry, "gain_i": entry.gain_i, "gain_q": entry.gain_q,
            "levels": codes.select_levels("I", entry.code_i, supply) + codes.select_levels("Q", entry.code_q, supply)}


def render(folder, corner, extracted=False, root=params.ROOT, source=EXTRACTED):
    """The deck of one corner in FOLDER, with the cells' wiring read from the netlists in SOURCE.

    By default the cells are schematics with the whole estimate lumped, and the deck runs the
    transients and the .ac. With EXTRACTED the selector cells and the loads are the netlists of
    SOURCE, only the bus and the comparator are lumped, and the deck runs the .ac alone.
    """
    folder = os.path.abspath(folder)
    schematics, core, array = schematic_netlists(folder, root)
    _, core_ports, _ = bench.read_subcircuit(core)
    _, array_ports, _ = bench.read_subcircuit(array)

    # the estimate, read in either case so that a missing cell is never passed over
    wiring = estimate(core, schematics, source, root)
    if extracted:
        cells = [path for path, _ in extracted_cells(core, schematics, source).values()]
    else:
        cells = list(schematics.values())
    capacitors = wiring.capacitors(cells=not extracted)

    # codes
    entries = table.read()
    small = min(entries, key=lambda item: item.amplitude)
    large = max(entries, key=lambda item: item.amplitude)
    small_row, large_row = code_rows(small, corner.supply), code_rows(large, corner.supply)
    selects = [port for port, _ in small_row["levels"]]

    # every port of the core is driven
    tails = [port for port in array_ports if port.startswith("T")]
    wired = {*INPUTS, *OUTPUTS, "VDD", "VSS", *selects, *tails}
    if set(core_ports) != wired or array_ports != [*tails, "IBIAS", "VCM", "VDD", "VSS"]:
        raise measure.MeasureError(f"rotator_sum ports {' '.join(core_ports)} and tail_array ports "
                                   f"{' '.join(array_ports)} do not fit the bench")

    devices = []
    if not extracted:
        for instance, device in conducting_pairs(core, schematics, large_row["levels"], corner.supply):
            devices.append((f"headroom_{instance}_{device}".lower(),
                            f"@n.xdut.{instance}.{device}.nsg13_lv_nmos".lower()))

    period = 1 / FREQUENCY
    path = bench.render("output_amplitude.sp.j2", folder, corner=corner, extracted=extracted,
                        netlists=[*cells, core, array], core_ports=core_ports, array_ports=array_ports,
                        bias=f"{BIAS:g}", common_mode=COMMON_MODE, capacitors=capacitors, selects=selects,
                        swing=f"{INPUT / 4:g}", frequency=f"{FREQUENCY:g}", transient=not extracted, devices=devices,
                        small=small_row, large=large_row, read_cycles=READ_CYCLES,
                        step=f"{period / STEPS_PER_CYCLE:.6g}", start=f"{SETTLE_CYCLES * period:.6g}",
                        stop=f"{(SETTLE_CYCLES + READ_CYCLES) * period:.6g}")
    return Deck(path, devices, wiring, small, large)


# reading and judging

def figures(results, devices):
    """The figures of one corner from its printed results, and the pair device with the least headroom."""
    if not devices:
        raise measure.MeasureError("no pair device to hold to its headroom")
    values = {}
    for name in (*RESULTS, *(device for device, _ in devices)):
        if name not in results:
            raise measure.MeasureError(f"{name} is missing from the results")
        values[name] = measure._number(name, results[name])
    worst = min((device for device, _ in devices), key=lambda device: values[device])
    return {"amplitude": values["amplitude_small"], "headroom": values[worst],
            "amplitude_large": values["amplitude_large"], "ac_magnitude": values["ac_magnitude"],
            "common_mode": values["common_mode"]}, worst


def parse(text, devices):
    """The figures of one corner from the ngspice output TEXT; see figures."""
    return figures(measure.parse_results(text, [*RESULTS, *(device for device, _ in devices)]), devices)


def judge(runs, names=None, amplitude_limit=AMPLITUDE_LIMIT, headroom_limit=HEADROOM_LIMIT):
    """The amplitude and the headroom of every corner against their limits.

    RUNS maps each corner's name to its figures. The judgement's figures are the worst over the
    corners, with the corner that gave them. A limit of None leaves its figure unjudged.
    """
    names = list(names) if names is not None else [corner.name for corner in corners()]
    missing = [name for name in names if name not in runs]
    if missing:
        raise measure.MeasureError(f"no run at {', '.join(missing)}")
    unknown = [name for name in runs if name not in names]
    if unknown:
        raise measure.MeasureError(f"runs at {', '.join(map(str, unknown))}, which are no corners of the specification")

    values = {}
    for name in names:
        for figure in ("amplitude", "headroom"):
            if figure not in runs[name]:
                raise measure.MeasureError(f"{figure} is missing at {name}")
            values[name, figure] = measure._number(f"{figure} at {name}", runs[name][figure])

    worst = {figure: min(names, key=lambda name: values[name, figure]) for figure in ("amplitude", "headroom")}
    judgement = measure.Judgement({figure: values[corner, figure] for figure, corner in worst.items()}, worst=worst)
    for name in names:
        amplitude, headroom = values[name, "amplitude"], values[name, "headroom"]
        if amplitude_limit is not None and not amplitude >= amplitude_limit:
            judgement.failures.append(f"{name}: {amplitude * 1e3:.1f} mVpp at the smallest code, under "
                                      f"{amplitude_limit * 1e3:.0f} mVpp")
        if headroom_limit is not None and not headroom >= headroom_limit:
            judgement.failures.append(f"{name}: a pair device {headroom * 1e3:.1f} mV from saturation at the largest "
                                      f"code, under {headroom_limit * 1e3:.0f} mV")
    return judgement


def judge_small_signal(amplitude, ac_magnitude, swing=INPUT, limit=SMALL_SIGNAL_LIMIT):
    """The transient amplitude against the .ac magnitude times the input's peak-to-peak swing."""
    amplitude = measure._positive("amplitude", amplitude)
    ac_magnitude = measure._positive("ac_magnitude", ac_magnitude)
    ratio = amplitude / (ac_magnitude * swing)
    judgement = measure.Judgement({"amplitude": amplitude, "ac_amplitude": ac_magnitude * swing, "ratio": ratio})
    if abs(ratio - 1) > limit:
        judgement.failures.append(f"the transient gives {ratio:.4f} of the .ac figure, more than {limit:.0%} off")
    return judgement


def judge_extracted(lumped, extracted, limit=EXTRACTED_LIMIT):
    """The .ac magnitude with the lumped estimate against the one with the extracted cells."""
    lumped = measure._positive("lumped", lumped)
    extracted = measure._positive("extracted", extracted)
    ratio = lumped / extracted
    judgement = measure.Judgement({"lumped": lumped, "extracted": extracted, "ratio": ratio})
    if abs(ratio - 1) > limit:
        judgement.failures.append(f"the lumped estimate gives {ratio:.4f} of the extracted cells' gain, more than "
                                  f"{limit:.0%} off")
    return judgement


# runs

def simulate(folder, corner, extracted=False, source=EXTRACTED):
    """Render and run one corner: its deck, its printed results and the CPU time of ngspice."""
    deck = render(folder, corner, extracted, source=source)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = bench.run(deck.path, deck.result_names())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return deck, results, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the output amplitude bench at every corner and judges it.")
    parser.add_argument("--out", default=os.path.join(params.ROOT, "build", "output_amplitude"),
                        help="folder for the decks, one subfolder a corner")
    args = parser.parse_args(argv)

    runs, cpu = {}, 0.0
    try:
        for corner in corners():
            deck, results, seconds = simulate(os.path.join(args.out, corner.name), corner)
            if not runs:
                print("\n".join(deck.estimate.lines()))
                print(f"smallest code entry {deck.small.entry} ({deck.small.amplitude:g}), "
                      f"largest code entry {deck.large.entry} ({deck.large.amplitude:g})")
                print(f"{'corner':<10}{'small, mVpp':>13}{'large, mVpp':>13}{'.ac x 0.2 V':>13}{'CM, V':>8}"
                      f"{'headroom, mV':>14}  device")
            values, device = figures(results, deck.devices)
            runs[corner.name] = values
            cpu += seconds
            print(f"{corner.name:<10}{values['amplitude'] * 1e3:13.1f}{values['amplitude_large'] * 1e3:13.1f}"
                  f"{values['ac_magnitude'] * INPUT * 1e3:13.1f}{values['common_mode']:8.3f}"
                  f"{values['headroom'] * 1e3:14.1f}  {device}")
        judgement = judge(runs)
    except measure.MeasureError as error:
        print(f"output amplitude: {error}", file=sys.stderr)
        return 1
    print(f"{judgement}; {cpu:.2f} s of CPU in ngspice")
    return 0 if judgement.passed else 1


if __name__ == "__main__":
    sys.exit(main())
