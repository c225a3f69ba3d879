"""Start-up of cml2cmos from a supply ramp and from either extreme state of its duty loops.

Each of the three points of the operating range is started three ways by
benches/cml2cmos_startup.sp.j2, and the nine runs go side by side in folders of their own. From
the moment the supply is complete, LO and LOB are cut into cycles at half the supply, and each
output must stay within 45 % to 55 % and within 0.2 points of its final duty within 1 us, and
still toggle at the end of the record. The longest pause on the way is printed, because a start
from a rail may stall for some nanoseconds before the loop takes hold. Outside CI, through
`make startup`.
"""

import argparse
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy

from serac import bench
from serac.comparator import benches, duty
from serac.measure import MeasureError

POINTS = (benches.TT, benches.SS_COLD_LOW, benches.FF_HOT_HIGH)
STARTS = ("ramp", "low", "high")
LOOP_NODES = ("SEN", "REF", "AD", "AE", "AZ", "CTL")

RAMP_TIME = 1e-6
RUN_AFTER_SUPPLY = 1e-6
MAX_STEP = 10e-12
SETTLE_LIMIT = 1e-6
DUTY_LOW = 45.0
DUTY_HIGH = 55.0
FINAL_BAND = 0.2         # percentage points around the final duty
FINAL_CYCLES = 8
LOCK_PERIODS = 10
WAVE_FILE = "startup_wave.txt"
WORKERS = 6
TIME_LIMIT = 3600        # s, one run


@dataclass(frozen=True)
class Output:
    """The start-up figures of one output, times in seconds from the moment the supply is complete."""
    name: str
    band: float | None       # into DUTY_LOW to DUTY_HIGH for good, None if the last cycle is out
    settled: float | None    # into FINAL_BAND of the final duty for good
    final: float
    gap: float               # the longest time without a crossing
    gap_start: float
    end_gap: float           # from the last crossing to the end of the record

    @property
    def in_time(self):
        return all(value is not None and value <= SETTLE_LIMIT for value in (self.band, self.settled))

    @property
    def locked(self):
        return self.end_gap > LOCK_PERIODS * duty.PERIOD

    @property
    def failures(self):
        found = []
        for label, value in ((f"{DUTY_LOW:g} % to {DUTY_HIGH:g} %", self.band),
                             (f"{FINAL_BAND:g} points of {self.final:.2f} %", self.settled)):
            if value is None:
                found.append(f"never stays within {label}")
            elif value > SETTLE_LIMIT:
                found.append(f"stays within {label} only from {value * 1e9:.1f} ns")
        if self.locked:
            found.append(f"locked up: no crossing in the last {self.end_gap * 1e9:.2f} ns, "
                         f"more than {LOCK_PERIODS} periods")
        return found

    @property
    def passed(self):
        return not self.failures


def supply_time(start):
    return RAMP_TIME if start == "ramp" else 0.0


def stop_time(start):
    return supply_time(start) + RUN_AFTER_SUPPLY


# per-cycle judging

def _numbers(name, values):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} are not numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} are not a sequence")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} hold a value that is not finite")
    return array


def _per_cycle(starts, duties):
    starts = _numbers("the cycle starts", starts)
    duties = _numbers("the duties", duties)
    if starts.size == 0:
        raise MeasureError("no cycles")
    if starts.size != duties.size:
        raise MeasureError(f"{starts.size} cycle starts and {duties.size} duties")
    if numpy.any(numpy.diff(starts) <= 0):
        raise MeasureError("the cycle starts do not rise strictly")
    return starts, duties


def stays_within_from(starts, duties, low, high):
    """Start of the first cycle from which every duty lies within LOW to HIGH, or None when the
    last cycle lies outside."""
    starts, duties = _per_cycle(starts, duties)
    outside = numpy.flatnonzero((duties < low) | (duties > high))
    if outside.size == 0:
        return float(starts[0])
    if outside[-1] == starts.size - 1:
        return None
    return float(starts[outside[-1] + 1])


def final_duty(duties):
    """Mean duty of the last FINAL_CYCLES cycles."""
    duties = _numbers("the duties", duties)
    if duties.size < FINAL_CYCLES:
        raise MeasureError(f"{duties.size} complete cycles, need at least {FINAL_CYCLES}")
    return float(numpy.mean(duties[-FINAL_CYCLES:]))


def longest_gap(edges, begin, end):
    """Longest time without a crossing from BEGIN to END, crossings at the times EDGES, and the
    time it begins."""
    if not (math.isfinite(begin) and math.isfinite(end) and begin < end):
        raise MeasureError(f"no time between {begin!r} and {end!r}")
    edges = _numbers("the crossing times", edges)
    if numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError("the crossing times do not rise strictly")
    if edges.size and (edges[0] < begin or edges[-1] > end):
        raise MeasureError(f"a crossing lies outside {begin!r} to {end!r}")
    bounds = numpy.concatenate(([begin], edges, [end]))
    index = int(numpy.argmax(numpy.diff(bounds)))
    return float(bounds[index + 1] - bounds[index]), float(bounds[index])


def judge(name, starts, duties, edges, supply, stop):
    """Figures of one output, from its cycles and crossings between SUPPLY and STOP."""
    final = final_duty(duties)
    band = stays_within_from(starts, duties, DUTY_LOW, DUTY_HIGH)
    settled = stays_within_from(starts, duties, final - FINAL_BAND, final + FINAL_BAND)
    gap, gap_start = longest_gap(edges, supply, stop)
    end_gap = float(stop - (max(edges) if len(edges) else supply))

    def since_supply(found):
        return None if found is None else found - supply

    return Output(name, since_supply(band), since_supply(settled), final, gap, gap_start - supply, end_gap)


def slowest(rows):
    """The (label, Output) pair that settles last. One that never settles comes before any other,
    and of equal ones the first is kept."""
    def latest(row):
        times = (row[1].band, row[1].settled)
        return math.inf if None in times else max(times)

    if not rows:
        raise MeasureError("no outputs to compare")
    return max(rows, key=latest)


# a run

def loop_nodes(netlist):
    """The loop nodes of both sides in NETLIST, each side's ending with the NMOS gate that its CTL
    biases through a resistor."""
    _, _, instances = bench.read_subcircuit(netlist)
    # an extracted netlist names nets in lower case, and the pieces of a net that its wiring
    # resistors split as NET__...; the net's own name is still a node
    present = {node.lower() for _, nodes, _ in instances for node in nodes}
    found = []

    def net(node):
        return node.split("__")[0].lower()

    for side in "PN":
        # a resistor's two ends may come in either order, as an extraction lists them
        control = f"ctl{side}".lower()
        gates = sorted({net(ends[1 - ends.index(control)]) for ends in
                        ([net(node) for node in nodes[:2]] for _, nodes, cell in instances if cell == "rhigh")
                        if control in ends and ends[0] != ends[1]})
        if len(gates) != 1:
            raise MeasureError(f"{netlist}: {len(gates)} resistors from CTL{side}, expected one")
        found += [f"{node}{side}".lower() for node in LOOP_NODES] + gates
    # ngspice ignores an .ic on a node that is not there, with a warning only
    missing = [node for node in found if node not in present]
    if missing:
        raise MeasureError(f"{netlist} has no node {', '.join(missing)}")
    return found



def outputs(path, supply, stop):
    """LO and LOB judged from the deck's wrdata file, from SUPPLY to STOP."""
    times, lo, lob, vdd = duty.read_wave(path)
    if times[-1] < stop - MAX_STEP / 2:
        raise MeasureError(f"{path}: the record ends at {times[-1] * 1e9:.3f} ns, before {stop * 1e9:g} ns")

    judged = []
    for name, wave in (("LO", lo), ("LOB", lob)):
        edges = [edge for edge in duty.crossings(times, wave, vdd / 2) if edge[0] >= supply]
        record = duty.cycles(name, edges)
        if not record:
            raise MeasureError(f"{name}: no complete cycle after {supply * 1e9:g} ns")
        judged.append(judge(name, [cycle[0] for cycle in record], [duty.duty(cycle) for cycle in record],
                            [edge[0] for edge in edges], supply, times[-1]))
    return judged


def render(folder, point, start, extracted=False):
    netlist, loads = benches.netlists(folder, extracted)
    nodes = loop_nodes(netlist)
    return bench.render("cml2cmos_startup.sp.j2", folder, point=point, start=start, netlist=netlist, klu=extracted,
                        loads=loads, body=benches.body(netlist),
                        stdcells=os.path.join(bench.pdk_root(), bench.KIT, benches.STDCELLS),
                        iref=benches.IREF, load_current=benches.LOAD_CURRENT,
                        signal_current=benches.INPUT_PEAK / benches.LOAD_RESISTANCE,
                        loop_nodes=nodes, ramp_time=RAMP_TIME, step=MAX_STEP, stop=stop_time(start))


def run_case(folder, point, start, extracted=False):
    """Outputs of one run, or the MeasureError that stopped it, and its wall time."""
    begun = time.monotonic()
    folder = os.path.abspath(folder)
    try:
        deck = render(folder, point, start, extracted)
        bench.run(deck, time_limit=TIME_LIMIT)
        found = outputs(os.path.join(folder, WAVE_FILE), supply_time(start), stop_time(start))
    except MeasureError as error:
        found = error
    return found, time.monotonic() - begun


# table

def _ns(value):
    return "never" if value is None else f"{value * 1e9:.1f}"


def _row(*fields):
    widths = (13, 7, 7, 9, 9, 8, 6, 7, 7, 7, 7)
    return "".join(f"{field:<{width}}" if index < 3 else f"{field:>{width}}"
                   for index, (field, width) in enumerate(zip(fields, widths)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start cml2cmos from a supply ramp and from either "
                                                 "extreme state of its duty loops, at three points.")
    parser.add_argument("folder", nargs="?", default=os.path.join("build", "startup"))
    parser.add_argument("--extracted", action="store_true",
                        help="the extracted netlist of make extracted, at tt only")
    args = parser.parse_args(argv)

    points = (benches.TT,) if args.extracted else POINTS
    cases = [(point, start) for point in points for start in STARTS]
    begun = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_case, os.path.join(args.folder, f"{point.name}_{start}"), point, start,
                               args.extracted)
                   for point, start in cases]
        results = [future.result() for future in futures]
    wall = time.monotonic() - begun
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print("times in ns from the moment the supply is complete, 1 us for the ramp and 0 otherwise")
    print(_row("point", "start", "output", "45-55 %", "final", "duty %", "1 us", "gap", "from", "locked", "run s")
          + "  result")
    judged = []
    failed = 0
    for (point, start), (found, seconds) in zip(cases, results):
        if isinstance(found, MeasureError):
            failed += 1
            print(_row(point.name, start, "", "", "", "", "", "", "", "", f"{seconds:.0f}")
                  + f"  cannot be read: {str(found).splitlines()[0]}")
            print(f"{point.name} {start}: {found}", file=sys.stderr)
            continue
        for output in found:
            judged.append((f"{point.name} {start} {output.name}", output))
            failed += not output.passed
            print(_row(point.name, start, output.name, _ns(output.band), _ns(output.settled), f"{output.final:.2f}",
                       "yes" if output.in_time else "no", f"{output.gap * 1e9:.2f}", f"{output.gap_start * 1e9:.2f}",
                       "yes" if output.locked else "no",
                       f"{seconds:.0f}") + "  " + ("pass" if output.passed else "fail: " + "; ".join(output.failures)))

    if judged:
        label, last = slowest(judged)
        print(f"slowest: {label}, within {DUTY_LOW:g} % to {DUTY_HIGH:g} % from {_ns(last.band)} ns and within "
              f"{FINAL_BAND:g} points of {last.final:.2f} % from {_ns(last.settled)} ns")
    simulated = sum(stop_time(start) for _, start in cases) * 1e9
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{len(cases)} runs, {simulated:g} ns simulated: ngspice CPU {cpu:.0f} s ({cpu / simulated:.3f} s a ns), "
          f"wall {wall:.0f} s with at most {WORKERS} at once")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
