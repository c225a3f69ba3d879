"""The comparator's own benches outside the sign-off: reference ratio, loop, supply step, input.

Each renders a deck from benches/ for one point of the operating range, runs it with the kit's
models on the schematic netlist, or for the supply step and the input on the extracted one too,
and returns the figures that serac.comparator.duty and serac.comparator.loop compute from what
it wrote.
"""

import os
import shutil
from dataclasses import dataclass

import numpy

from serac import bench, build, params
from serac.comparator import duty, loop
from serac.measure import MeasureError, read_columns

IREF = params.load("cml2cmos")["bias"]["iref"]
# the NMOS gate of side P that the loop biases
LOOP_GATE = "gn%dp" % params.load("cml2cmos")["stage"]["loop_stage"]
# half the core's tail current, 16 units of 63.0 uA at tt (the tail array's notes)
LOAD_CURRENT = 1.008e-3
LOAD_RESISTANCE = 310.0      # Ohm, the loads at res_typ
INPUT_PEAK = 0.05            # V on each pin, 200 mVpp differential
INPUT_COMMON_MODE = 0.89     # V, the rotator's output common mode at tt
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# written by `make extracted` (signoff extract), with the parasitics that the sign-off simulates
EXTRACTED = os.path.join(params.ROOT, "build", "extracted", "cml2cmos.spice")


@dataclass(frozen=True)
class Point:
    name: str
    process: str = "tt"
    res: str = "typ"
    temp: float = 27
    vdd: float = 1.2


TT = Point("tt")
SS_COLD_LOW = Point("ss_cold_low", "ss", temp=-40, vdd=1.14)
FF_HOT_HIGH = Point("ff_hot_high", "ff", temp=125, vdd=1.26)


def netlists(folder, extracted=False):
    """The netlists of cml2cmos and of the rotator's loads in FOLDER: the comparator's schematic,
    or with EXTRACTED a copy of its extracted netlist."""
    os.makedirs(folder, exist_ok=True)
    loads = build.render_netlist("loads", "loads", folder)
    if not extracted:
        return build.render_netlist("cml2cmos", "cml2cmos", folder), loads
    if not os.path.isfile(EXTRACTED):
        raise MeasureError(f"no extracted netlist {EXTRACTED}; make extracted writes it")
    return shutil.copy(EXTRACTED, os.path.join(folder, "cml2cmos_extracted.spice")), loads


def _render(template, folder, point, extracted=False, **values):
    netlist, loads = netlists(folder, extracted)
    stdcells = os.path.join(bench.pdk_root(), bench.KIT, STDCELLS)
    # KLU runs the extracted netlist about four times faster, with the duty bench's figures unchanged
    return bench.render(template, folder, point=point, netlist=netlist, loads=loads, stdcells=stdcells,
                        iref=IREF, load_current=LOAD_CURRENT, klu=extracted, **values)


def body(netlist, open_sense=False):
    """The lines of the cml2cmos subcircuit without its .subckt and .ends lines.

    With OPEN_SENSE the resistor from LO to side P's sensed node starts at LOS instead, so that
    a bench can open the loop there.
    """
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from None
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise MeasureError(f"{netlist} does not hold exactly one subcircuit")
    if lines[heads[0]].split()[2:] != ["INP", "INN", "LO", "LOB", "IREF", "VDD", "VSS"]:
        raise MeasureError(f"{netlist}: the ports are not INP INN LO LOB IREF VDD VSS")
    inner = lines[heads[0] + 1:ends[0]]
    if open_sense:
        found = [index for index, line in enumerate(inner) if line.split()[:3] == ["XRS1P", "LO", "SENP"]]
        if len(found) != 1:
            raise MeasureError(f"{netlist}: no single resistor XRS1P from LO to SENP")
        words = inner[found[0]].split()
        words[1] = "LOS"
        inner[found[0]] = " ".join(words)
    return "\n".join(inner)


def _cycles(name, times, values, threshold):
    record = duty.cycles(name, duty.crossings(times, values, threshold))
    if not record:
        raise MeasureError(f"{name}: no complete cycle")
    return record


def reference_ratio(folder, duty_pct, point=TT):
    """Sensed node minus reference in mV, with an ideal square wave of DUTY_PCT on LO."""
    high_time = duty_pct / 100 * 500e-12 - 20e-12
    deck = _render("cml2cmos_ratio.sp.j2", folder, point, duty=duty_pct, high_time=high_time,
                   input_cm=INPUT_COMMON_MODE)
    return bench.run(deck, ["difference_mv"])["difference_mv"]


def loop_step(folder, point=TT, step=0.2e-6, step_time=60e-9, stop=140e-9):
    """The closed loop's answer to a current STEP into side P's reference at STEP_TIME.

    Returns the step figures of LO's per-cycle duty and the plant's slope, volts of average LO
    per volt of CTL, from the duty and CTL before the step and at the end of the record.
    """
    netlist, _ = netlists(folder)
    deck = _render("cml2cmos_loop.sp.j2", folder, point, analysis="step", body=body(netlist),
                   step=step, step_time=step_time, stop=stop)
    bench.run(deck)
    rows = numpy.array(read_columns(os.path.join(folder, "loop_step.txt"), 4, ("v(lo)", "v(ctlp)", "v(vdd)")))
    times, lo, control, supply = rows.T
    # from 5 ns before the step, when the start from the operating point has settled
    record = [cycle for cycle in _cycles("LO", times, lo, supply / 2) if cycle[0] >= step_time - 5e-9]
    starts = numpy.array([cycle[0] for cycle in record])
    duties = numpy.array([duty.duty(cycle) for cycle in record])
    figures = loop.step_figures(starts, duties, step_time)

    def mean_control(first, last):
        inside = (times >= first) & (times <= last)
        if numpy.count_nonzero(inside) < 10:
            raise MeasureError(f"too few samples of CTL between {first} and {last}")
        return numpy.trapezoid(control[inside], times[inside]) / (times[inside][-1] - times[inside][0])

    settled = record[-1][2] - 10 * duty.PERIOD
    before = mean_control(step_time - 10 * duty.PERIOD, step_time)
    after = mean_control(settled, record[-1][2])
    slope = loop.plant_slope(before, figures.initial, after, figures.final, point.vdd)
    return figures, slope


def loop_ac(folder, point=TT):
    """Frequencies and H = v(gate) / v(LOS) with side P's loop opened for AC at its sensing
    resistor, where the gate is the NMOS gate that the loop biases."""
    netlist, _ = netlists(folder)
    deck = _render("cml2cmos_loop.sp.j2", folder, point, analysis="ac", body=body(netlist, open_sense=True),
                   gate=LOOP_GATE)
    bench.run(deck)
    frequencies, gate, drive = loop.read_ac(os.path.join(folder, "loop_ac.txt"), names=(f"v({LOOP_GATE})", "v(los)"))
    return frequencies, gate / drive


def stability(folder, point=TT):
    """Step figures, plant slope, and the crossover and phase margin from the .ac estimate."""
    figures, slope = loop_step(os.path.join(folder, "step"), point)
    frequencies, amplifier = loop_ac(os.path.join(folder, "ac"), point)
    crossover, margin = loop.crossover(frequencies, loop.return_ratio(frequencies, amplifier, slope))
    return {"step": figures, "plant_slope": slope, "crossover": crossover, "phase_margin": margin}


def supply_step(folder, point=TT, step=0.05, step_time=25e-9, stop=45e-9, extracted=False):
    """Largest duty deviation (points) and LO rising-edge shift (degrees) after a supply STEP."""
    signal_current = INPUT_PEAK / LOAD_RESISTANCE
    deck = _render("cml2cmos_supply.sp.j2", folder, point, extracted, step=step, step_time=step_time, stop=stop,
                   signal_current=signal_current)
    bench.run(deck)
    runs = {}
    for name in ("stepped", "steady"):
        path = os.path.join(folder, f"supply_{name}.txt")
        times, lo, lob, supply = duty.read_wave(path)
        runs[name] = _cycles(f"LO ({name})", times, lo, supply / 2)
    reference = [cycle for cycle in runs["steady"] if cycle[0] >= step_time]
    stepped = [cycle for cycle in runs["stepped"] if cycle[0] >= step_time]
    count = min(len(reference), len(stepped))
    if count < 8:
        raise MeasureError(f"{count} cycles after the step, expected at least 8")
    deviation = loop.duty_deviation([duty.duty(cycle) for cycle in reference[:count]],
                                    [duty.duty(cycle) for cycle in stepped[:count]])
    shift = loop.edge_shift_deg([cycle[0] for cycle in runs["steady"]], [cycle[0] for cycle in runs["stepped"]],
                                step_time)
    return {"duty_deviation_pct": deviation, "edge_shift_deg": shift}


TRAN_PEAK = 1e-3             # V, small enough for the first stage to stay linear


def input_capacitance(folder, point=TT, extracted=False):
    """Capacitance of INP and of INN at 2 GHz in farads, each with the other pin at AC ground,
    and of INP again from a transient with a small sine on it ("inp_transient")."""
    deck = _render("cml2cmos_input.sp.j2", folder, point, extracted, input_cm=INPUT_COMMON_MODE,
                   tran_peak=TRAN_PEAK)
    found = bench.run(deck, ["inp_real", "inp_imag", "inn_real", "inn_imag"])
    # ngspice's source current flows into the source's positive node, out of the pin
    capacitance = {pin: loop.input_capacitance(2e9, 1.0, -complex(found[f"{pin}_real"], found[f"{pin}_imag"]))
                   for pin in ("inp", "inn")}
    times, current = numpy.array(read_columns(os.path.join(folder, "input_tran.txt"), 2, ("i(vinp)",))).T
    capacitance["inp_transient"] = transient_capacitance(times, -current, 2e9, TRAN_PEAK)
    return capacitance


def transient_capacitance(times, current, frequency, peak, start=1e-9):
    """Capacitance from the current into a pin driven by PEAK sin(2 pi f t): the part of the
    current in quadrature with the drive, fitted after START with an offset and a linear drift."""
    times = numpy.asarray(times, dtype=float)
    current = numpy.asarray(current, dtype=float)
    later = times >= start
    if numpy.count_nonzero(later) < 20 or not numpy.all(numpy.isfinite(current[later])):
        raise MeasureError("too few finite samples of the pin current after the start")
    omega = 2 * numpy.pi * frequency
    span = times[later] - start
    basis = numpy.column_stack([numpy.sin(omega * times[later]), numpy.cos(omega * times[later]),
                                numpy.ones(span.size), span])
    (_, quadrature, _, _), *_ = numpy.linalg.lstsq(basis, current[later], rcond=None)
    return loop.input_capacitance(frequency, peak, 1j * quadrature)
