"""Sizes of the code drivers, and the switch bench that judges where their selects cross.

Every bit has an SB inverter and a splitter on the bit, and an S inverter on the splitter's
output.  The switch bench drives one bit of the product netlist from a standard cell and
prints where S and SB cross after a rising and after a falling bit, and how far each selector's
tail dips.  Both crossings must lie above half the supply, so that the switch that turns on
conducts before the other turns off and no tail is ever left with both switches open.
"""

import argparse
import os
import shutil
import sys

from serac import bench, build, coupling, measure, params
from serac.cells.code_drivers import AXES, CELL, FAMILY, nets, parameters, ports
from serac.measure import Judgement, MeasureError

# the bench's operating point, as in the selector benches
LOAD = 400.0
COMMON_MODE = 1.0
BENCH_BIT = 3
# timing of the bench, in ns: the bit rises at RISE_AT and falls at FALL_AT
RISE_AT = 1.0
FALL_AT = 4.0
STOP = 7.0
EDGE = "50p"

# bench
def stdcells():
    path = os.path.join(bench.pdk_root(), bench.KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"no standard-cell netlist at {path}")
    return path


def result_names(cells):
    names = ["time_rise", "time_fall", "cross_rise", "cross_fall"]
    return names + [f"dip_{edge}_{index}" for index in range(cells) for edge in ("rise", "fall")]


def render_bench(folder, corner="mos_tt", temperature=27, supply=1.2, bit_index=BENCH_BIT, root=params.ROOT,
                 netlist=None):
    """Write the switch bench of one I bit into FOLDER and return (deck, bit).

    NETLIST replaces the drivers' schematic, for instance with the extracted one.
    """
    p = parameters(root)
    bits = {bit["index"]: bit for bit in p["bit"]}
    if bit_index not in bits:
        raise MeasureError(f"{CELL} has no bit {bit_index}")
    bit = bits[bit_index]
    if netlist is None:
        drivers = build.render_netlist(FAMILY, CELL, folder, root)
    else:
        if not os.path.isfile(netlist):
            raise MeasureError(f"no drivers' netlist at {netlist}")
        os.makedirs(folder, exist_ok=True)
        drivers = os.path.join(folder, f"{CELL}_given.spice")
        shutil.copy(netlist, drivers)
    selector = build.render_netlist("selector", bit["load"], folder, root)
    _, driver_ports, _ = bench.read_subcircuit(drivers)
    if driver_ports != ports(p):
        raise MeasureError(f"{CELL} has ports {driver_ports}, the bench expects {ports(p)}")

    # the bit under test on its own node, every other input and VSS on ground
    names = nets(bit, "I")
    nodes = []
    for port in driver_ports:
        if port == names["input"]:
            nodes.append(port)
        elif port.startswith("D") and port[1:2] in AXES and port[2:].isdigit() or port == "VSS":
            nodes.append("0")
        else:
            nodes.append(port)

    weights = {cell["name"]: cell["weight"] for cell in params.load("selector", root)["cell"]}
    tail = weights[bit["load"]] * params.load("selector", root)["unit"]["tail_current"]
    deck = bench.render("driver_switch.sp.j2", folder, bit=bit, corner=corner, temperature=temperature,
                        supply=supply, stdcells=stdcells(), netlists=[os.path.basename(drivers), os.path.basename(selector)], driver_nodes=nodes,
                        input=names["input"], s=names["s"], sb=names["sb"], tail_current=f"{tail:g}",
                        load=f"{LOAD:g}", common_mode=COMMON_MODE, edge=EDGE,
                        rise_at=f"{RISE_AT:g}n", fall_at=f"{FALL_AT:g}n", high_for=f"{FALL_AT - RISE_AT:g}n",
                        period=f"{2 * (FALL_AT - RISE_AT):g}n", before_rise=f"{RISE_AT - 0.05:g}n",
                        before_fall=f"{FALL_AT - 0.05:g}n", step="5p", stop=f"{STOP:g}n")
    return deck, bit


def read(results, cells):
    """Crossings and the worst tail dip of each edge from the printed RESULTS of CELLS selector cells.

    A crossing found outside its own half period belongs to another edge and is refused.
    """
    missing = [name for name in result_names(cells) if name not in results]
    if missing:
        raise MeasureError(f"missing from the results: {', '.join(missing)}")
    values = {name: measure._number(name, results[name]) for name in result_names(cells)}
    for edge, start, end in (("rise", RISE_AT, FALL_AT), ("fall", FALL_AT, STOP)):
        moment = values[f"time_{edge}"] * 1e9
        if not start < moment < end:
            raise MeasureError(f"the crossing after the {edge} of the bit is at {moment:.4f} ns, "
                               f"outside {start:g} ns to {end:g} ns")
    return {"crossing_rise": values["cross_rise"], "crossing_fall": values["cross_fall"],
            "dip_rise": max(values[f"dip_rise_{index}"] for index in range(cells)),
            "dip_fall": max(values[f"dip_fall_{index}"] for index in range(cells))}


def parse(text, cells):
    """The figures of READ from the ngspice output TEXT; anything unreadable is a MeasureError."""
    return read(measure.parse_results(text, result_names(cells)), cells)


def judge(crossing_rise, crossing_fall, supply=1.2):
    """Both crossings against half the supply; the figure is the lower one."""
    crossing_rise = measure._number("crossing_rise", crossing_rise)
    crossing_fall = measure._number("crossing_fall", crossing_fall)
    supply = measure._positive("supply", supply)
    for name, value in (("crossing_rise", crossing_rise), ("crossing_fall", crossing_fall)):
        if not 0 <= value <= supply:
            raise MeasureError(f"{name} of {value!r} V lies outside the rails 0 V to {supply:g} V")
    limit = supply / 2
    worst, edge = min((crossing_rise, "rising bit"), (crossing_fall, "falling bit"))
    judgement = Judgement({"crossing_min": worst, "crossing_rise": crossing_rise, "crossing_fall": crossing_fall,
                           "limit": limit}, worst={"crossing_min": edge})
    for value, name in ((crossing_rise, "rising bit"), (crossing_fall, "falling bit")):
        if not value > limit:
            judgement.failures.append(f"S and SB cross at {value:.4f} V after the {name}, "
                                      f"not above {limit:.4f} V")
    return judgement


def simulate(folder, corner="mos_tt", temperature=27, supply=1.2, bit_index=BENCH_BIT, netlist=None):
    """Run the bench and return (figures, judgement)."""
    deck, bit = render_bench(folder, corner, temperature, supply, bit_index, netlist=netlist)
    results = bench.run(deck, result_names(bit["cells"]))
    figures = read(results, bit["cells"])
    return figures, judge(figures["crossing_rise"], figures["crossing_fall"], supply)


def select_wiring(netlist, root=params.ROOT):
    """Wiring capacitance of every S and SB net and between the two, from an extracted NETLIST.

    Returns rows (axis, bit, S, SB, C(S), C(SB), C(S, SB)) in farad, where C(net) sums every
    capacitor with one end on the net.
    """
    rows = []
    for axis in AXES:
        for bit in parameters(root)["bit"]:
            names = nets(bit, axis)
            rows.append((axis, bit["index"], names["s"], names["sb"],
                         coupling.net_capacitance(netlist, names["s"]),
                         coupling.net_capacitance(netlist, names["sb"]),
                         netlist.capacitance(names["s"], names["sb"])))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the code drivers' switch bench at one point.")
    parser.add_argument("--corner", default="mos_tt", help="section of cornerMOSlv.lib")
    parser.add_argument("--temperature", type=float, default=27.0, help="C")
    parser.add_argument("--supply", type=float, default=1.2, help="V")
    parser.add_argument("--bit", type=int, default=BENCH_BIT)
    parser.add_argument("--folder", default=os.path.join("build", "benches", "driver_switch"))
    parser.add_argument("--netlist", help="the drivers' netlist to simulate, the schematic if left out")
    parser.add_argument("--extracted", help="print the select wiring of this extracted netlist instead")
    args = parser.parse_args(argv)
    if args.extracted:
        try:
            rows = select_wiring(coupling.read_netlist_file(args.extracted))
        except MeasureError as error:
            print(f"driver_switch: error: {error}")
            return 1
        print(f"{'S':<6}{'SB':<6}{'C(S)':>8}{'C(SB)':>8}{'C(S,SB)':>9}   (fF)")
        for _, _, s, sb, c_s, c_sb, c_pair in rows:
            print(f"{s:<6}{sb:<6}{c_s * 1e15:8.3f}{c_sb * 1e15:8.3f}{c_pair * 1e15:9.4f}")
        return 0
    source = "extracted" if args.netlist else "schematic"
    folder = os.path.join(args.folder, f"{args.corner}_{args.temperature:g}C_{args.supply:g}V_bit{args.bit}_{source}")
    try:
        figures, judgement = simulate(folder, args.corner, args.temperature, args.supply, args.bit, args.netlist)
    except MeasureError as error:
        print(f"driver_switch: error: {error}")
        return 1
    print(f"driver_switch bit {args.bit} ({source}), {args.corner} at {args.temperature:g} C and {args.supply:g} V: "
          f"crossing {figures['crossing_rise']:.4f} V after the rising bit, {figures['crossing_fall']:.4f} V "
          f"after the falling bit, tail dip {1e3 * figures['dip_rise']:.1f} mV and "
          f"{1e3 * figures['dip_fall']:.1f} mV; {judgement}")
    return 0 if judgement.passed else 1


if __name__ == "__main__":
    sys.exit(main())
