"""The extracted rotator core driving the extracted comparator, with no bus between them.

The deck benches/core_comparator.sp.j2 holds one code table entry through standard-cell buffers,
drives I and Q at 2 GHz and runs a transient from the operating point. LO and LOB are judged over
the duty bench's window (serac.comparator.duty) against 50 % +/- 5 points and the 500 ps period,
beside the differential amplitude that the core delivers to the comparator.
"""

import argparse
import os
import resource
import shutil
import sys
import time
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor

import numpy

from serac import bench, params
from serac.comparator import benches, duty
from serac.measure import Judgement, MeasureError, read_columns
from serac.rotator import codes, decks, table

CORE = os.path.join(params.ROOT, "build", "extracted", "rotator_core.spice")
CORE_PORTS = decks.PORTS.split()
COMPARATOR_PORTS = ["INP", "INN", "LO", "LOB", "IREF", "VDD", "VSS"]

WAVE_FILE = "core_comparator_wave.txt"
NAMES = ("v(lo)", "v(lob)", "v(vdd)", "v(inp)", "v(inn)", "i(vdut)")
STOP = 25e-9
# The two extracted cells together took ngspice 48 minutes for the 25 ns at tt and 80 minutes
# at mos_ff, -40 C, 1.26 V, far longer than bench.run allows by default, so a run here gets four
# hours.
TIME_LIMIT = 14400     # s
DUTY_LIMIT = 5.0       # percentage points either side of the target
WINDOW_END = duty.WINDOW_START + duty.WINDOW_CYCLES * duty.PERIOD
OUTPUTS = ("LO", "LOB")

SS_HOT_LOW = benches.Point("ss_hot_low", "ss", temp=125, vdd=1.14)
FF_COLD_HIGH = benches.Point("ff_cold_high", "ff", temp=-40, vdd=1.26)
# the smallest entry at tt and at the two extreme points, and at tt the two entries of 14 units
# whose edges the chain once set furthest apart
SMALLEST = 3
CASES = [(benches.TT, SMALLEST), (SS_HOT_LOW, SMALLEST), (FF_COLD_HIGH, SMALLEST), (benches.TT, 1), (benches.TT, 5)]

Wave = namedtuple("Wave", "times lo lob vdd inp inn current")


def smallest_entry(entries=None):
    """The table entry of the smallest amplitude."""
    entries = entries if entries is not None else table.read()
    return min(entries, key=lambda item: item.amplitude).entry


def code_bits(number, entries=None):
    """Table entry NUMBER and the level of every code bit, DI0 to DQ4, that it sets."""
    entries = entries if entries is not None else table.read()
    if not 1 <= number <= len(entries):
        raise table.TableError(f"no entry {number} in the code table of {len(entries)}")
    item = entries[number - 1]
    return item, list(zip(decks.BITS, codes.bits(item.code_i) + codes.bits(item.code_q)))


def copy_netlist(path, folder, name, ports):
    """Copy the extracted netlist PATH into FOLDER after checking its subcircuit and ports."""
    if not os.path.isfile(path):
        raise MeasureError(f"no extracted netlist {path}; make extracted writes it")
    found, found_ports, _ = bench.read_subcircuit(path)
    if found != name or found_ports != ports:
        raise MeasureError(f"{path}: subcircuit {found} {' '.join(found_ports)}, expected {name} {' '.join(ports)}")
    return shutil.copy(path, os.path.join(folder, f"{name}_extracted.spice"))


def render(folder, point, entry):
    os.makedirs(folder, exist_ok=True)
    item, bits = code_bits(entry)
    core = copy_netlist(CORE, folder, "rotator_core", CORE_PORTS)
    comparator = copy_netlist(benches.EXTRACTED, folder, "cml2cmos", COMPARATOR_PORTS)
    stdcells = os.path.join(bench.pdk_root(), bench.KIT, benches.STDCELLS)
    return bench.render("core_comparator.sp.j2", folder, point=point, entry=item, bits=bits,
                        code_i=codes.bit_string(item.code_i), code_q=codes.bit_string(item.code_q),
                        stdcells=stdcells, core=core, comparator=comparator, bias=f"{decks.BIAS:g}",
                        iref=f"{benches.IREF:g}", common_mode=f"{decks.COMMON_MODE:g}", peak=decks.INPUT_PEAK,
                        frequency=f"{decks.FREQUENCY:g}", stop=f"{STOP:g}", wave_file=WAVE_FILE)


def run(folder, point, entry):
    """Render and run the deck in FOLDER and judge its record, with ngspice's wall and CPU time."""
    deck = render(folder, point, entry)
    wave = os.path.join(folder, WAVE_FILE)
    if os.path.exists(wave):
        os.remove(wave)

    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.run(deck, time_limit=TIME_LIMIT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    judgement = figures(wave)
    judgement.figures.update(ngspice_wall_s=wall, ngspice_cpu_s=cpu)
    return judgement


def read_wave(path):
    """The columns of the deck's wrdata file."""
    rows = read_columns(path, len(NAMES) + 1, NAMES)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} samples")
    wave = Wave(*numpy.array(rows).T)
    steps = numpy.diff(wave.times)
    if not numpy.all(steps > 0):
        raise MeasureError(f"{path} row {int(numpy.argmin(steps > 0)) + 2}: the time does not increase")
    return wave


def figures(path):
    return judge(read_wave(path))


def judge_output(name, times, values, threshold):
    """The figures of one output over the window and the limits that it breaks."""
    later = [edge for edge in duty.crossings(times, values, threshold) if edge[0] >= duty.WINDOW_START]
    # duty.cycles refuses a glitch, a second pair of crossings inside one period, anywhere from the
    # window's start to the end of the record. Here that is a failure of the comparator, not an
    # unreadable record, so it is listed with the other failures.
    try:
        found = duty.cycles(name, later)[:duty.WINDOW_CYCLES]
    except MeasureError as glitch:
        return {}, [str(glitch)]
    if not found:
        raise MeasureError(f"{name}: no complete cycle from {duty.WINDOW_START * 1e9:g} ns")

    duties = [duty.duty(cycle) for cycle in found]
    periods = [end - start for start, _, end in found]
    figures = {"duty_least_pct": min(duties), "duty_greatest_pct": max(duties),
               "spread_pct": max(duties) - min(duties), "period_least_ps": 1e12 * min(periods),
               "period_greatest_ps": 1e12 * max(periods),
               "period_error_pct": 100 * max(abs(period - duty.PERIOD) for period in periods) / duty.PERIOD}

    failures = []
    if len(found) < duty.WINDOW_CYCLES:
        failures.append(f"{name}: {len(found)} complete cycles from {duty.WINDOW_START * 1e9:g} ns, "
                        f"expected {duty.WINDOW_CYCLES}")
    if figures["period_error_pct"] > duty.PERIOD_LIMIT:
        failures.append(f"{name}: periods from {figures['period_least_ps']:.2f} ps to "
                        f"{figures['period_greatest_ps']:.2f} ps, more than {duty.PERIOD_LIMIT:g} % off "
                        f"{duty.PERIOD * 1e12:g} ps")
    if min(duties) < duty.TARGET_DUTY - DUTY_LIMIT or max(duties) > duty.TARGET_DUTY + DUTY_LIMIT:
        failures.append(f"{name}: duty from {min(duties):.2f} % to {max(duties):.2f} %, outside "
                        f"{duty.TARGET_DUTY:g} +/- {DUTY_LIMIT:g} %")
    return figures, failures


def judge(wave):
    """Judge LO and LOB over the window, with the input amplitude and the comparator's current."""
    if wave.times[-1] < WINDOW_END:
        raise MeasureError(f"the record ends at {wave.times[-1] * 1e9:.3f} ns, before the window's end "
                           f"at {WINDOW_END * 1e9:g} ns")
    inside = (wave.times >= duty.WINDOW_START) & (wave.times <= WINDOW_END)
    if numpy.count_nonzero(inside) < 10:
        raise MeasureError(f"{numpy.count_nonzero(inside)} samples in the window, expected at least 10")

    threshold = wave.vdd / 2
    outputs = {name: judge_output(name, wave.times, values, threshold)
               for name, values in zip(OUTPUTS, (wave.lo, wave.lob))}

    result = Judgement({})
    for name, (found, failures) in outputs.items():
        result.figures.update({f"{name.lower()}_{key}": value for key, value in found.items()})
        result.failures += failures

    # worst of the two outputs
    picks = {"duty_least_pct": min, "duty_greatest_pct": max, "spread_pct": max, "period_error_pct": max}
    for key, pick in picks.items():
        candidates = {name: found[key] for name, (found, _) in outputs.items() if key in found}
        if candidates:
            worst = pick(candidates, key=candidates.get)
            result.figures[key] = candidates[worst]
            result.worst[key] = worst

    # input and supply over the window
    difference = wave.inp[inside] - wave.inn[inside]
    span = wave.times[inside][-1] - wave.times[inside][0]
    result.figures["input_vpp_mv"] = 1e3 * (difference.max() - difference.min())
    result.figures["supply_ma"] = 1e3 * numpy.trapezoid(wave.current[inside], wave.times[inside]) / span
    return result


def _case(folder, point, entry):
    """One case in its own folder: (name, judgement or None, error text or None)."""
    name = f"{point.name}_entry{entry}"
    try:
        return name, run(os.path.join(folder, name), point, entry), None
    except (MeasureError, table.TableError) as error:
        return name, None, str(error)


def report(results):
    """Lines of the table of RESULTS, (name, judgement, error), and whether every case passed."""
    lines = [f"{'case':<22} {'input':>9} {'LO':>17} {'LOB':>17} {'periods':>17} {'current':>9}"]
    passed = True
    for name, judgement, error in results:
        if judgement is None:
            lines.append(f"{name:<22} refused: {error}")
            passed = False
            continue
        found = judgement.figures

        def span(first, second, unit):
            if first not in found:
                return "-"
            return f"{found[first]:.2f} to {found[second]:.2f}{unit}"

        periods = [found[key] for key in ("lo_period_least_ps", "lo_period_greatest_ps", "lob_period_least_ps",
                                          "lob_period_greatest_ps") if key in found]
        period = f"{min(periods):.1f} to {max(periods):.1f}" if periods else "-"
        lines.append(f"{name:<22} {found['input_vpp_mv']:6.1f} mV "
                     f"{span('lo_duty_least_pct', 'lo_duty_greatest_pct', ' %'):>17} "
                     f"{span('lob_duty_least_pct', 'lob_duty_greatest_pct', ' %'):>17} {period:>17} "
                     f"{found['supply_ma']:6.3f} mA")
        lines += [f"    {failure}" for failure in judgement.failures]
        passed = passed and judgement.passed
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="The extracted core driving the extracted comparator, "
                                                 "at the cases of CASES; exits 1 unless every case passes.")
    parser.add_argument("folder")
    parser.add_argument("--jobs", type=int, default=1, help="cases run side by side, one core each")
    args = parser.parse_args(argv)
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(_case, args.folder, point, entry) for point, entry in CASES]
        results = [future.result() for future in futures]
    lines, passed = report(results)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
