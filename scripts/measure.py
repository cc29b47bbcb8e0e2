"""Hualock waveform and loop measurements"""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data it was given."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUMBER + r")\s*$")


# Figures printed by a deck

def parse_figures(text):
    """Return the `name = number` lines of an ngspice log as a list of (name, value)."""
    figures = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.append((match.group(1).lower(), float(match.group(2))))
    return figures


def figure_map(text, required=()):
    """Return the last value printed under each name; every required name must be there and finite."""
    values = {}
    for name, value in parse_figures(text):
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    bad = [name for name in required if not math.isfinite(values[name])]
    if bad:
        raise MeasureError("figures not finite: " + ", ".join(bad))
    return values


# Files of key = numbers lines

def key_lines(path, what):
    """(line number, key, values) of each `key = numbers` line of a file, comments and blank lines left out.

    A missing file or a line that is not a key and one or more numbers fails; what names the file's kind.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {what} {path}")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        key, equals, rest = text.partition("=")
        try:
            values = [float(word) for word in rest.split()]
        except ValueError:
            values = []
        if not equals or not key.strip() or not values:
            raise MeasureError(f"{path}:{number}: not a key = numbers line: {line.strip()}")
        lines.append((number, key.strip(), values))
    return lines


# Waveforms written by wrdata

def read_wrdata(path, names):
    """Read an ngspice wrdata file holding one (time, value) column pair per vector, in the order of names."""
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    width = 2 * len(names)
    try:
        data = np.array([[float(x) for x in row] for row in rows if len(row) == width])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if len(data) != len(rows):
        raise MeasureError(f"{path} has lines of the wrong width (expected {width} columns)")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Interpolated times where value crosses level, rising or falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs equal time and value arrays of two points or more")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, when):
    """Value of a waveform at the given times (linear interpolation)."""
    return np.interp(when, time, value)


# Oscillator range

def oscillator_range(bands):
    """Lowest and highest frequency and the overlap of each adjacent band pair.

    bands is a list, slowest band first, of (bottom, top) frequencies. Overlap of a pair is
    (top of band k - bottom of band k+1) / bottom of band k+1, in percent.
    """
    if len(bands) < 2:
        raise MeasureError("need two bands or more")
    for bottom, top in bands:
        if not (bottom > 0 and top > bottom):
            raise MeasureError(f"band ({bottom}, {top}) does not tune upwards")
    if any(next_bottom <= bottom for (bottom, _), (next_bottom, _) in zip(bands, bands[1:])):
        raise MeasureError("bands must be given slowest first")
    overlaps = []
    for (bottom_k, top_k), (bottom_next, _) in zip(bands, bands[1:]):
        overlaps.append(100.0 * (top_k - bottom_next) / bottom_next)
    return bands[0][0], bands[-1][1], overlaps


# Tuning curves over temperature

def rising_curve(grid, curve):
    """grid and curve as float arrays, checked to be of one length and both rising."""
    grid = np.asarray(grid, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if grid.ndim != 1 or grid.shape != curve.shape or grid.size < 2:
        raise MeasureError("a tuning curve needs equal voltage and frequency arrays of two points or more")
    if not (np.all(np.isfinite(curve)) and np.all(np.diff(grid) > 0)):
        raise MeasureError("a tuning curve needs finite frequencies on a rising voltage grid")
    if np.any(np.diff(curve) <= 0):
        raise MeasureError("the tuning curve does not rise with the control voltage")
    return grid, curve


def frequency_at(grid, curve, volts):
    """Frequency of a tuning curve at a control voltage inside its grid, by linear interpolation."""
    grid, curve = rising_curve(grid, curve)
    if not grid[0] <= volts <= grid[-1]:
        raise MeasureError(f"{volts:.3f} V lies outside the tuning grid of {grid[0]:g} to {grid[-1]:g} V")
    return float(np.interp(volts, grid, curve))


def holding_voltage(grid, curve, frequency):
    """Control voltage at which a tuning curve reaches frequency, by linear interpolation.

    Beyond the curve's ends its end segment is extended, so that the voltage tells how far outside the
    curve the frequency lies.
    """
    grid, curve = rising_curve(grid, curve)
    segment = int(np.clip(np.searchsorted(curve, frequency) - 1, 0, grid.size - 2))
    slope = (grid[segment + 1] - grid[segment]) / (curve[segment + 1] - curve[segment])
    return float(grid[segment] + (frequency - curve[segment]) * slope)


def hold_margin(volts, low, high):
    """Distance of a control voltage inside the range low to high, negative outside, in volts."""
    return min(volts - low, high - volts)


def drift_pct(cold, hot):
    """Change of frequency from cold to hot at each point, in percent of the cold frequency."""
    cold = np.asarray(cold, dtype=float)
    hot = np.asarray(hot, dtype=float)
    if cold.shape != hot.shape or cold.size == 0:
        raise MeasureError("drift needs the same points at both temperatures")
    if not (np.all(cold > 0) and np.all(hot > 0)):
        raise MeasureError("drift needs frequencies above zero at both temperatures")
    return 100.0 * (hot / cold - 1)


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values to take the largest of")
    return float(values[np.argmax(np.abs(values))])


# Phase error at the PFD inputs

def edge_offsets(reference_edges, feedback_edges, period):
    """For each reference edge, the nearest feedback edge minus the reference edge.

    Positive means the feedback lags. Reference edges with no feedback edge within half a period give NaN.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size == 0:
        return np.full(reference_edges.size, np.nan)
    index = np.searchsorted(feedback_edges, reference_edges)
    offsets = np.full(reference_edges.size, np.nan)
    for k, (edge, position) in enumerate(zip(reference_edges, index)):
        best = None
        for candidate in (position - 1, position):
            if 0 <= candidate < feedback_edges.size:
                offset = feedback_edges[candidate] - edge
                if best is None or abs(offset) < abs(best):
                    best = offset
        if best is not None and abs(best) <= period / 2:
            offsets[k] = best
    return offsets


def static_phase_error(reference_edges, feedback_edges, period, cycles=16):
    """Magnitude of the mean feedback-minus-reference offset over the last cycles reference edges."""
    offsets = edge_offsets(reference_edges, feedback_edges, period)[-cycles:]
    if offsets.size < cycles or np.any(np.isnan(offsets)):
        raise MeasureError(f"fewer than {cycles} reference edges with a feedback edge near them")
    return abs(float(np.mean(offsets)))


def count_per_period(feedback_edges, oscillator_edges):
    """Oscillator edges between each pair of consecutive feedback edges."""
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    oscillator_edges = np.asarray(oscillator_edges, dtype=float)
    if feedback_edges.size < 2:
        raise MeasureError("need two feedback edges or more")
    counts = np.searchsorted(oscillator_edges, feedback_edges[1:]) - np.searchsorted(oscillator_edges, feedback_edges[:-1])
    return counts


def count_errors(feedback_edges, oscillator_edges, ratio):
    """Feedback periods that do not hold exactly ratio oscillator periods."""
    return int(np.sum(count_per_period(feedback_edges, oscillator_edges) != ratio))


def lock_cycles(reference_edges, feedback_edges, period, lock_time, lock_value, threshold,
                counts=None, ratio=None, limit=0.5e-9):
    """Reference cycles at the end of a run held in lock.

    A cycle counts when the lock flag is high at its closing reference edge, its feedback edge lies within
    limit of the reference edge, and (where counts are given) its feedback period held ratio oscillator
    periods. Counting runs back from the last closed cycle and stops at the first cycle that fails.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < 2:
        raise MeasureError("need two reference edges or more")
    offsets = edge_offsets(reference_edges, feedback_edges, period)
    flag = level_at(lock_time, lock_value, reference_edges) > threshold
    good = flag & (np.abs(np.nan_to_num(offsets, nan=np.inf)) < limit)
    if counts is not None:
        feedback_edges = np.asarray(feedback_edges, dtype=float)
        right = np.zeros(reference_edges.size, dtype=bool)
        ends = np.searchsorted(feedback_edges, reference_edges + period / 2) - 1
        for k, end in enumerate(ends):
            if 1 <= end <= len(counts):
                right[k] = counts[end - 1] == ratio
        good &= right
    held = 0
    for value in good[::-1]:
        if not value:
            break
        held += 1
    return held


def correction_ratio(reference_edges, feedback_edges, period, cycles=10):
    """Phase error magnitude after cycles reference cycles over its value at the first reference edge."""
    offsets = edge_offsets(reference_edges, feedback_edges, period)
    if offsets.size <= cycles or np.isnan(offsets[0]) or np.isnan(offsets[cycles]):
        raise MeasureError(f"need a feedback edge near reference edges 0 and {cycles}")
    if offsets[0] == 0:
        raise MeasureError("the run starts with no phase error")
    return abs(offsets[cycles]) / abs(offsets[0])


def average_power(time, current, supply, start, stop):
    """Mean supply power between start and stop, from the current drawn from the supply."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the power window lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return abs(supply * charge / (stop - start))


# Linear loop response

def filter_impedance(s, resistor, c1, c2, r3, c3):
    """Transimpedance from pump current to vtune of the third-order filter."""
    admittance = s * c2 + 1 / (resistor + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return (1 / admittance) / (1 + s * r3 * c3)


def closed_loop(pump, impedance, kvco_over_n, frequency):
    """Closed-loop response normalised to one at DC: pump in A, kvco_over_n in Hz/V, impedance a function of s."""
    s = 2j * np.pi * frequency
    gain = pump * impedance(s) * kvco_over_n / s
    return gain / (1 + gain)


def bandwidth_and_peaking(pump, impedance, kvco_over_n, low=1e3, high=1e9, points=200001):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB."""
    if pump <= 0 or kvco_over_n <= 0:
        raise MeasureError("pump current and oscillator gain must be positive")
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    magnitude = np.abs(closed_loop(pump, impedance, kvco_over_n, frequency))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("no -3 dB point in the frequency range")
    k = below[0]
    f0, f1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    m0, m1 = magnitude[k - 1], magnitude[k]
    target = 1 / math.sqrt(2)
    bandwidth = 10 ** (f0 + (target - m0) * (f1 - f0) / (m1 - m0))
    return bandwidth, 20 * math.log10(max(1.0, float(magnitude.max())))


# Phase-step response

def read_trace(path):
    """Read a phase-error trace of `time_s error_s` lines, one per reference edge, with time increasing."""
    try:
        with open(path) as stream:
            lines = [line.split("#")[0].split() for line in stream]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = [fields for fields in lines if fields]
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no trace")
    try:
        data = np.array([[float(value) for value in fields] for fields in rows if len(fields) == 2])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if len(data) != len(rows):
        raise MeasureError(f"{path} has lines that are not two columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} has time that does not increase")
    return data[:, 0], data[:, 1]


def write_trace(path, time, error):
    """Write a phase-error trace in the form that read_trace reads."""
    lines = [f"{when:.12e} {value:.6e}" for when, value in zip(time, error)]
    Path(path).write_text("\n".join(lines) + "\n")


def step_response(time, error, step, hold=8):
    """Error after a phase step as a fraction of the step, from the first reference edge that shows the step.

    step is the size of the step in seconds. The step is found at the first edge whose error differs from the
    edge before by more than half of it, and its sign is taken from that jump, so a step either way gives the
    same response. The error before the step (the mean of up to four edges) is taken as zero. Returns the
    time of the first edge after the step, and the times and fractions from that edge on.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.shape != error.shape or time.ndim != 1:
        raise MeasureError("a trace needs equal time and error arrays")
    if not step > 0:
        raise MeasureError("the step must be above zero")
    if np.any(~np.isfinite(error)):
        raise MeasureError("the trace has an edge with no error")
    jumps = np.nonzero(np.abs(np.diff(error)) > step / 2)[0]
    if jumps.size == 0:
        raise MeasureError("the trace shows no step")
    first = jumps[0] + 1
    if first < 2:
        raise MeasureError("the trace needs two edges or more before the step")
    before = float(np.mean(error[max(0, first - 4):first]))
    jump = error[first] - before
    if not 0.75 * step < abs(jump) < 1.25 * step:
        raise MeasureError(f"the trace jumps by {jump * 1e12:.1f} ps at its step, not by {step * 1e12:.1f} ps")
    fraction = math.copysign(1.0, jump) * (error[first:] - before) / step
    if time.size - first < hold + 2:
        raise MeasureError("the trace ends too soon after its step")
    return time[first], time[first:], fraction


def step_overshoot(time, error, step, band=0.05, hold=8):
    """Peak excursion of the error past zero after a phase step, in percent of the step.

    The trace must settle (see step_settling), so that the peak cannot lie beyond its end.
    """
    step_settling(time, error, step, band, hold)
    _, _, fraction = step_response(time, error, step, hold)
    return 100.0 * max(0.0, float(-fraction.min()))


def step_settling(time, error, step, band=0.05, hold=8):
    """Time from the step to the last time the error lies outside band times the step, in seconds.

    The band crossing is interpolated between the last edge outside and the edge after it. The trace must end
    with hold edges or more inside the band, or it is too short to show settling.
    """
    start, times, fraction = step_response(time, error, step, hold)
    outside = np.nonzero(np.abs(fraction) > band)[0]
    last = outside[-1]
    if fraction.size - 1 - last < hold:
        raise MeasureError(f"the error is not inside {100 * band:g}% of the step for {hold} edges before the trace ends")
    level = math.copysign(band, fraction[last])
    share = (fraction[last] - level) / (fraction[last] - fraction[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def disagreement(transistor, model):
    """Magnitude of the model's difference from the transistor figure, in percent of the transistor figure."""
    if not (math.isfinite(transistor) and math.isfinite(model)):
        raise MeasureError("an agreement figure is not finite")
    if transistor == 0:
        raise MeasureError("the transistor figure is zero, so no percentage of it can be taken")
    return 100.0 * abs(model - transistor) / abs(transistor)


def worst_disagreement(pairs):
    """Worst disagreement over (transistor, model) pairs, one for each gain mode."""
    if not pairs:
        raise MeasureError("no figures to compare")
    return max(disagreement(transistor, model) for transistor, model in pairs)


# Pump charge per cycle near lock

SLOPE_SPAN = 100e-12
SLOPE_POINTS = 3


def charge_balance(offsets, charges):
    """Offset at which the charge per cycle, interpolated between its points, first crosses zero."""
    offsets, charges = charge_points(offsets, charges)
    for (x0, q0), (x1, q1) in zip(zip(offsets, charges), zip(offsets[1:], charges[1:])):
        if q0 == 0:
            return float(x0)
        if q0 * q1 < 0 or q1 == 0:
            return float(x0 + (x1 - x0) * q0 / (q0 - q1))
    raise MeasureError("the charge per cycle does not cross zero over the offsets")


def charge_slope(offsets, charges, span=SLOPE_SPAN):
    """Least-squares slope of the charge per cycle against phase offset (C/s, that is A) over the points
    within span of the balance point, and the balance point itself."""
    offsets, charges = charge_points(offsets, charges)
    balance = charge_balance(offsets, charges)
    near = np.abs(offsets - balance) <= span * (1 + 1e-9)
    if np.count_nonzero(near) < SLOPE_POINTS:
        raise MeasureError(f"fewer than {SLOPE_POINTS} points within {span * 1e12:g} ps of the balance point")
    slope, _ = np.polyfit(offsets[near], charges[near], 1)
    return float(slope), balance


def charge_points(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise MeasureError("the offsets and charges must be two lists of equal length")
    if offsets.size < SLOPE_POINTS:
        raise MeasureError(f"a charge slope needs at least {SLOPE_POINTS} points, not {offsets.size}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("the offsets and charges must be finite numbers")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("the offsets must increase from point to point")
    return offsets, charges


SLOPE_CODE_BIT = 4
SLOPE_STEPS = {"low": 0, "high": 3}
PUMP_REFERENCE_V = 0.6


def pump_dc_current(entries, step, volts):
    """Mean of the up and down DC currents at code 16, a gain step and an output voltage, scaled from the
    block parameters as the loop model scales them."""
    try:
        grid = np.asarray(entries["pump_vout_v"], dtype=float)
        up, down = (np.asarray(entries[key], dtype=float) for key in ("pump_up_a", "pump_down_a"))
        bit, gain = entries["pump_bit_a"][SLOPE_CODE_BIT], entries["pump_step_gain"][step]
    except (KeyError, IndexError) as error:
        raise MeasureError(f"the pump entries lack {error.args[0]}") from None
    if grid.shape != up.shape or grid.shape != down.shape or np.any(np.diff(grid) <= 0):
        raise MeasureError("the pump's output grid and currents do not match")
    if not grid[0] <= volts <= grid[-1]:
        raise MeasureError(f"{volts} V lies outside the pump's output grid")
    reference = np.interp(PUMP_REFERENCE_V, grid, up)
    if not (np.isfinite(reference) and reference > 0):
        raise MeasureError(f"the pump's up current at {PUMP_REFERENCE_V} V is not above zero")
    scale = bit * gain / reference
    current = 0.5 * scale * (np.interp(volts, grid, up) + np.interp(volts, grid, down))
    if not (np.isfinite(current) and current > 0):
        raise MeasureError("the pump's DC current at the held vctrl is not above zero")
    return float(current)


def near_lock_ratios(entries, span=SLOPE_SPAN):
    """Slope of the charge per cycle near lock over the pump's DC current, in step 0 (low) and step 3
    (high), from the pump and charge-per-cycle entries of the block parameters."""
    try:
        volts = entries["pump_charge_v"][0]
        offsets = entries["pump_charge_offset_s"]
        charges = {name: entries[f"pump_charge_{name}_c"] for name in SLOPE_STEPS}
    except (KeyError, IndexError) as error:
        raise MeasureError(f"the charge entries lack {error.args[0]}") from None
    ratios = {}
    for name, step in SLOPE_STEPS.items():
        slope, _ = charge_slope(offsets, charges[name], span)
        ratios[name] = slope / pump_dc_current(entries, step, volts)
    return ratios
