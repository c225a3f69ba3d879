"""Figures of the duty-correction loop of cml2cmos and of its response to steps.

The amplifier's H(f) = v(gate)/v(x), to the NMOS gate of the push-pull stage that the loop
biases, comes from an .ac run with the loop opened for AC only, and the plant's slope K from two
transients at different gate biases. The return ratio T = -K H is positive real at low frequency when the
feedback is negative. The closed loop is checked apart
from that, on per-cycle sequences after a small step on the loop's reference.
"""

import cmath
import math
from dataclasses import dataclass

import numpy

from serac.measure import MeasureError, read_columns

MAX_START_ANGLE = 30.0        # degrees off positive real at the lowest frequency
MIN_STEP_OVER_SCATTER = 5.0
MIN_POINTS = 4                # on each side of the step
SETTLING_BAND = 0.05          # of the step


@dataclass(frozen=True)
class StepFigures:
    initial: float
    final: float
    step: float
    overshoot: float          # percent of the step
    rise_time: float          # 10 % to 90 %, in seconds
    settling_time: float      # from the step into the band, in seconds
    crossover: float          # 0.35 / rise_time, in hertz


def _real(name, value):
    if isinstance(value, (bool, str, bytes)):
        raise MeasureError(f"{name} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return value


def _positive(name, value):
    value = _real(name, value)
    if value <= 0:
        raise MeasureError(f"{name} must be positive: {value!r}")
    return value


def _complex(name, value):
    if isinstance(value, (bool, str, bytes)):
        raise MeasureError(f"{name} is not a number: {value!r}")
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not cmath.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return value


def _array(name, values, dtype=float):
    try:
        array = numpy.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is not a sequence of numbers, or is empty")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _rising(name, values):
    array = _array(name, values)
    if numpy.any(numpy.diff(array) <= 0):
        raise MeasureError(f"{name} do not rise strictly")
    return array


def _same_size(first_name, first, second_name, second):
    if first.size != second.size:
        raise MeasureError(f"{first.size} {first_name} and {second.size} {second_name}")


# amplifier and return ratio

def read_ac(path, names=("v(gn2)", "v(x)")):
    """The frequencies and one complex array for each of NAMES, from a file that wrdata wrote
    after an .ac run under wr_singlescale and wr_vecnames."""
    # A complex vector takes two columns, real then imaginary part, and both carry its name.
    header = [name for name in names for _ in range(2)]
    rows = read_columns(path, 1 + len(header), names=header)
    if not rows:
        raise MeasureError(f"{path} holds no points")
    table = numpy.array(rows)

    frequencies = table[:, 0]
    if frequencies[0] <= 0 or numpy.any(numpy.diff(frequencies) <= 0):
        raise MeasureError(f"{path}: the frequencies are not positive and rising")
    vectors = [table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index in range(len(names))]
    return (frequencies, *vectors)


def crossover(frequencies, return_ratio):
    """The first frequency where |T| falls through 1, and the phase margin 180 + angle(T) there
    in degrees, with the angle unwrapped from the lowest frequency."""
    frequencies = _rising("frequencies", frequencies)
    ratio = _array("return ratio", return_ratio, complex)
    _same_size("frequencies", frequencies, "values of T", ratio)
    if frequencies.size < 3:
        raise MeasureError(f"{frequencies.size} frequencies, need at least 3")
    if frequencies[0] <= 0:
        raise MeasureError(f"the lowest frequency is not positive: {frequencies[0]!r}")
    magnitude = numpy.abs(ratio)
    if numpy.any(magnitude == 0):
        raise MeasureError(f"T is zero at {frequencies[magnitude == 0][0]:.4g} Hz")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(ratio)))

    # starting point
    if abs(phase[0]) > MAX_START_ANGLE:
        raise MeasureError(f"T starts {phase[0]:.1f} degrees off positive real, more than "
                           f"{MAX_START_ANGLE:g}, so the feedback is not negative")
    if not magnitude[0] > 1:
        raise MeasureError(f"|T| starts at {magnitude[0]:.4g}, not above 1")

    # first fall through 1
    below = numpy.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError(f"|T| never falls through 1 up to {frequencies[-1]:.4g} Hz")
    upper = below[0]
    lower = upper - 1
    log_magnitude = numpy.log(magnitude[[lower, upper]])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    log_frequency = numpy.log(frequencies[[lower, upper]])
    frequency = math.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    angle = phase[lower] + fraction * (phase[upper] - phase[lower])
    return frequency, 180.0 + angle


def return_ratio(frequencies, amplifier, plant_slope):
    """T = -K H from the amplifier's H(f) and the plant's slope K (volts of average LO per volt)."""
    frequencies = _rising("frequencies", frequencies)
    amplifier = _array("amplifier", amplifier, complex)
    _same_size("frequencies", frequencies, "amplifier values", amplifier)
    plant_slope = _real("plant_slope", plant_slope)
    if plant_slope == 0:
        raise MeasureError("plant_slope is zero, so the gate does not move the duty")
    ratio = -plant_slope * amplifier
    if ratio[0].real <= 0:
        raise MeasureError(f"plant_slope {plant_slope:.4g} and the amplifier have the same sign at "
                           f"{frequencies[0]:.4g} Hz, so the loop would run away")
    return ratio


def plant_slope(control_low, duty_low, control_high, duty_high, vdd):
    """Slope K of average LO against the gate voltage in volts per volt, from the duties in
    percent at two gate voltages."""
    control_low = _real("control_low", control_low)
    duty_low = _real("duty_low", duty_low)
    control_high = _real("control_high", control_high)
    duty_high = _real("duty_high", duty_high)
    vdd = _positive("vdd", vdd)
    if control_high == control_low:
        raise MeasureError(f"both controls are {control_low!r} V")
    return vdd * (duty_high - duty_low) / 100 / (control_high - control_low)


# step response

def _first_reach(times, values, level, direction):
    reached = numpy.nonzero(direction * (values - level) >= 0)[0]
    if reached.size == 0:
        raise MeasureError(f"the sequence never reaches {level:.6g}")
    index = reached[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + fraction * (times[index] - times[index - 1])


def step_figures(times, values, step_time):
    """Initial and final value, overshoot, rise and settling time of a settled sequence that gets
    a small step on the loop's reference at STEP_TIME, with the crossover 0.35 / rise time."""
    times = _rising("times", times)
    values = _array("values", values)
    _same_size("times", times, "values", values)
    step_time = _real("step_time", step_time)

    # both sides of the step
    before = times < step_time
    count_before = int(numpy.count_nonzero(before))
    count_after = times.size - count_before
    if count_before < MIN_POINTS or count_after < MIN_POINTS:
        raise MeasureError(f"{count_before} points before the step and {count_after} after it, "
                           f"need {MIN_POINTS} on each side")
    quarter = times.size - times.size // 4
    if quarter < count_before:
        raise MeasureError("the last quarter of the record starts before the step")

    initial = float(numpy.mean(values[before]))
    final = float(numpy.mean(values[quarter:]))
    step = final - initial
    scatter = float(numpy.ptp(values[before]))
    if not abs(step) > MIN_STEP_OVER_SCATTER * scatter:
        raise MeasureError(f"the step of {step:.4g} is not above {MIN_STEP_OVER_SCATTER:g} times the "
                           f"scatter of {scatter:.4g} before it, so it is lost in the ripple")
    direction = math.copysign(1.0, step)

    # The response is taken to leave the initial value at step_time, so that ripple on the
    # last point before the step cannot place a crossing before the step.
    response_times = numpy.concatenate([[step_time], times[count_before:]])
    response = numpy.concatenate([[initial], values[count_before:]])
    response_quarter = quarter - count_before + 1

    # rise and overshoot
    rise_time = (_first_reach(response_times, response, initial + 0.9 * step, direction)
                 - _first_reach(response_times, response, initial + 0.1 * step, direction))
    if not rise_time > 0:
        raise MeasureError("the step rises within one sample")
    excursion = float(numpy.max(direction * (response - final)))
    overshoot = max(excursion, 0.0) / abs(step) * 100

    # settling
    deviation = response - final
    band = SETTLING_BAND * abs(step)
    last_outside = numpy.nonzero(numpy.abs(deviation) > band)[0][-1]
    if last_outside + 1 >= response_quarter:
        raise MeasureError(f"the sequence does not settle within {SETTLING_BAND:.0%} of the step "
                           "before the last quarter of the record")
    edge = math.copysign(band, deviation[last_outside])
    fraction = (deviation[last_outside] - edge) / (deviation[last_outside] - deviation[last_outside + 1])
    settled = response_times[last_outside] + fraction * (response_times[last_outside + 1]
                                                        - response_times[last_outside])

    return StepFigures(initial, final, step, overshoot, float(rise_time), float(settled - step_time),
                       0.35 / float(rise_time))


def agree(first, second, factor=2.0):
    """True when two positive estimates are within FACTOR of each other."""
    first = _positive("first", first)
    second = _positive("second", second)
    factor = _real("factor", factor)
    if factor < 1:
        raise MeasureError(f"factor must be at least 1: {factor!r}")
    return max(first, second) <= factor * min(first, second)


# supply steps

def edge_shift_deg(reference_edges, stepped_edges, after, frequency=2e9):
    """Largest shift in degrees, with its sign, of the rising edges after AFTER in the run with a
    supply step against the nearest edges of the run without. A later edge gives a positive shift.

    An early stepped run can complete one more cycle than the reference before both records stop,
    so a stepped edge more than a quarter period past the last reference edge has no partner and
    is left out.
    """
    reference = _rising("reference_edges", reference_edges)
    stepped = _rising("stepped_edges", stepped_edges)
    after = _real("after", after)
    frequency = _positive("frequency", frequency)
    stepped = stepped[(stepped > after) & (stepped <= reference[-1] + 0.25 / frequency)]
    if stepped.size == 0:
        raise MeasureError(f"no edge of the stepped run after {after:.6g} s")

    nearest = numpy.array([numpy.argmin(numpy.abs(reference - edge)) for edge in stepped])
    shifts = stepped - reference[nearest]
    far = numpy.nonzero(numpy.abs(shifts) > 0.25 / frequency)[0]
    if far.size:
        raise MeasureError(f"the edge at {stepped[far[0]]:.6g} s is {shifts[far[0]]:.4g} s from the nearest "
                           "reference edge, more than a quarter period, so an edge was lost or added")
    # Consecutive stepped edges must take consecutive reference edges. A repeat means an added
    # edge and a gap a lost one, either of which a small shift can hide from the test above.
    if numpy.any(numpy.diff(nearest) != 1):
        raise MeasureError("the edges do not pair one to one with consecutive reference edges, "
                           "so an edge was lost or added")

    worst = int(numpy.argmax(numpy.abs(shifts)))
    return float(shifts[worst] * 360 * frequency)


def duty_deviation(reference_duties, stepped_duties):
    """Largest difference, with its sign, of the per-cycle duties of the stepped run from those of
    the reference run over the same window."""
    reference = _array("reference_duties", reference_duties)
    stepped = _array("stepped_duties", stepped_duties)
    _same_size("reference duties", reference, "stepped duties", stepped)
    differences = stepped - reference
    return float(differences[int(numpy.argmax(numpy.abs(differences)))])


# input pins

def input_capacitance(frequency, voltage, current):
    """Capacitance in farads of an input pin, Im(I/V) / (2 pi f), from the .ac current I into the pin."""
    frequency = _positive("frequency", frequency)
    voltage = _complex("voltage", voltage)
    current = _complex("current", current)
    if voltage == 0:
        raise MeasureError("the pin voltage is zero")
    capacitance = (current / voltage).imag / (2 * math.pi * frequency)
    if not math.isfinite(capacitance):
        raise MeasureError(f"the capacitance is not finite: {capacitance!r}")
    if capacitance == 0:
        raise MeasureError("no reactive current flows into the pin")
    if capacitance < 0:
        raise MeasureError(f"the capacitance is negative ({capacitance:.4g} F), so the current is "
                           "likely taken out of the pin rather than into it")
    return capacitance
