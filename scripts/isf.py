#!/usr/bin/env python3
"""Ring phase noise from its impulse sensitivity"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import ROOT, Corner, SimulationError, deck_body, fill, kit_cells, say  # noqa: E402

RING_NODES = ("p0", "p45", "p90", "p135", "n0", "n45", "n90", "n135")
CELLS = ("vco", "bias", "qbuf")
DECK_CELLS = ("sg13g2_buf_1",)
TARGET = 562.5e6

# Both copies start from the parked pattern, and their period settles with a time constant of about
# 16 ns at tt, so it is still 0.03% short at 40 ns. Kicks start there and are timed on the period that
# the settling trend points to.
SETTLE = 40e-9
STEPS_PER_CYCLE = 200

# 3 fC is under 1% of a ring node's charge swing. The pulse is a 12 ps trapezoid with 2 ps ramps, so
# its area is that of a 10 ps rectangle.
KICKS = 20
KICK_CHARGE = 3e-15
KICK_WIDTH = 10e-12
KICK_RAMP = 2e-12
KICK_SPACING = 10
LEAD_CYCLES = 2

# Every kick also moves the kicked ring's frequency a little, most at ff through the band plates' weak
# holds, so each step is read between straight lines fitted to the phase difference on either side of it,
# whose slopes take that drift. The fits leave out the two cycles next to a kick, in which the ring's own
# amplitude settles.
GUARD_CYCLES = 2
FIT_EDGES = 4

# Every one of the eight ring nodes has its own devices with the same sensitivity and noise, shifted in
# phase, so the phase noise of p0 is taken eight times.
NODES = 8
INSTANTS = 24
CAPACITANCE_FREQUENCY = 10e6
SPOT_FREQUENCIES = (1e4, 1e7)
SPOT_DEVICES = ("xminv_n_p0", "xminv_p_p0", "xmstarve_n_p0", "xmstarve_p_p0")
SPOT_TOLERANCE = 0.1

KICK_WAVES = ("kicked_p0",) + tuple(f"quiet_{node}" for node in RING_NODES)

INSTANT = """
echo "isf instant {index}"
{holds}
ac lin 1 {capacitance_frequency:g} {capacitance_frequency:g}
let capacitance = -imag(i(vhold_p0))/(2*pi*{capacitance_frequency:g})
echo "capacitance_{index} = $&capacitance"
noise v(probe) vhold_p0 dec 10 {low:g} {high:g} 1
setplot noise{spectra}
print {spots}
setplot noise{totals}
print all
"""


def ring_inputs(band, volts):
    if not 0 <= band <= 7:
        raise SimulationError(f"band {band} is not a 3-bit code")
    values = {f"BAND{bit}": "{vdd}" if band >> bit & 1 else "0" for bit in range(3)}
    values["VTUNE"] = f"{volts:.6f}"
    values["RING"] = (ROOT / "benches" / "isf_ring.inc").read_text()
    return values


def with_cells(corner, text):
    return kit_cells(DECK_CELLS, corner.netlist) + "\n" + deck_body(text)


# Kick transient

def kick_waveform(kicks, stop):
    """PWL points of the kick current: one trapezoid per (centre, charge)."""
    points = [(0.0, 0.0)]
    half = (KICK_WIDTH + KICK_RAMP) / 2
    for centre, charge in sorted(kicks):
        current = charge / KICK_WIDTH
        start = centre - half
        if start <= points[-1][0]:
            raise MeasureError("kicks overlap or start before the run")
        points += [(start, 0.0), (start + KICK_RAMP, current), (centre + half - KICK_RAMP, current),
                   (centre + half, 0.0)]
    points.append((max(stop, points[-1][0] + KICK_RAMP), 0.0))
    return "\n+ ".join(f"{when:.6e} {value:.6e}" for when, value in points)


def kick_window(centre):
    half = (KICK_WIDTH + KICK_RAMP) / 2
    return centre - half, centre + half


def kick_run(corner, name, band, volts, kicks, stop, period):
    """Run the two rings with the given kicks and return their waves and the run's CPU."""
    step = f"{period / STEPS_PER_CYCLE:.4e}"
    values = ring_inputs(band, volts) | {"KICKS": kick_waveform(kicks, stop), "STEP": step,
                                         "STOP": f"{stop:.6e}", "OUTPUT": f"{name}.txt"}
    _, _, cpu = corner.run(name, with_cells(corner, fill("vco_isf.sp", values)))
    time, waves = measure.read_wrdata(corner.folder / f"{name}.txt", KICK_WAVES)
    return time, waves, cpu


def settled_period(edges, block=4):
    """Period that the last three blocks of periods point to, for a ring still settling geometrically."""
    periods = np.diff(np.asarray(edges, dtype=float))
    if periods.size < 3 * block:
        raise MeasureError(f"{periods.size} periods are too few to find the settled period")
    first, second, third = (periods[-3 * block + k * block:][:block].mean() for k in range(3))
    rising, falling = second - first, third - second
    if rising != 0 and 0 < falling / rising < 0.9:
        ratio = falling / rising
        return third + falling * ratio / (1 - ratio)
    return third


def kick_schedule(anchor, period, kicks=KICKS, spacing=KICK_SPACING, lead=LEAD_CYCLES):
    """Centre and charge of each kick, one on each of `kicks` phases spread over the cycle.

    The doubled kick follows the first on the same phase, p0's rising edge, where the sensitivity is
    large, so that the two see the ring in nearly the same state.
    """
    plan = [(0.0, KICK_CHARGE), (0.0, 2 * KICK_CHARGE)] + [(k / kicks, KICK_CHARGE) for k in range(1, kicks)]
    return [(anchor + (lead + spacing * k + phase) * period, charge) for k, (phase, charge) in enumerate(plan)]


def edge_offsets(kicked, quiet, period):
    """Time of each kicked edge less the nearest quiet edge."""
    kicked = np.asarray(kicked, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    if quiet.size < 2:
        raise MeasureError("the quiet ring has fewer than two edges")
    index = np.clip(np.searchsorted(quiet, kicked), 1, quiet.size - 1)
    earlier, later = quiet[index - 1], quiet[index]
    nearest = np.where(kicked - earlier < later - kicked, earlier, later)
    offsets = kicked - nearest
    if np.any(np.abs(offsets) > period / 4):
        raise MeasureError("a kicked edge has no quiet edge within a quarter period")
    return offsets


def increasing_edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"the {name} ring's edges are not finite times in increasing order")
    return edges


def fitted_line(times, offsets, centre):
    """Value at the centre and slope per second of the straight line through the offsets."""
    slope, value = np.polyfit(times - centre, offsets, 1)
    return value, slope


def kick_response(kicked, quiet, window, period, previous=None, following=None, guard=GUARD_CYCLES,
                  reach=KICK_SPACING, least=FIT_EDGES):
    """Advance of the kicked ring over the quiet one across a kick, the kick's phase and the drift after it.

    A straight line is fitted to the offset of the kicked ring's edges from the quiet ring's on each side of
    the kick, from `guard` periods off the kick to `reach` periods from it or to the neighbouring kick's
    window (`previous` is the end of the kick before, `following` the start of the kick after), and both
    lines are taken at the kick's centre. The advance, in seconds, is positive when the kick brings the
    edges earlier. The phase, in cycles, is the kick's centre after p0's last rising edge of the unkicked
    waveform. The drift is the after-line's slope in seconds per cycle.
    """
    kicked = increasing_edges(kicked, "kicked")
    quiet = increasing_edges(quiet, "quiet")
    start, stop = window
    centre = (start + stop) / 2

    # take the edges on each side, clear of both kicks
    earliest = start - reach * period
    if previous is not None:
        earliest = max(earliest, previous + guard * period)
    latest = stop + reach * period
    if following is not None:
        latest = min(latest, following)
    before = kicked[(kicked > earliest) & (kicked < start)]
    after = kicked[(kicked > stop + guard * period) & (kicked < latest)]
    if before.size < least:
        raise MeasureError(f"{before.size} edges before the kick at {start:.4e} s are too few for a line")
    if after.size < least:
        raise MeasureError(f"{after.size} edges after the kick at {start:.4e} s are too few for a line")

    # fit a line to the offsets on each side and take both at the kick
    offset_before, _ = fitted_line(before, edge_offsets(before, quiet, period), centre)
    offset_after, slope_after = fitted_line(after, edge_offsets(after, quiet, period), centre)

    unkicked = quiet + offset_before
    earlier = unkicked[unkicked <= centre]
    if earlier.size == 0:
        raise MeasureError(f"no edge ahead of the kick at {start:.4e} s")
    phase = ((centre - earlier[-1]) / period) % 1.0
    return offset_before - offset_after, phase, slope_after * period


def periodic_interpolate(phases, values, at):
    """Linear interpolation of a function of phase in cycles, periodic in one cycle."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 or phases.shape != values.shape:
        raise MeasureError("a periodic function needs two or more points with one value each")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    phases = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    values = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.mod(at, 1.0), phases, values)


def largest_gap(phases):
    """Widest span of the cycle, in cycles, between neighbouring phases."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if phases.size == 0:
        raise MeasureError("no phases to space")
    return float(np.max(np.diff(np.concatenate([phases, phases[:1] + 1]))))


def sensitivity(kicked, quiet, kicks, period):
    """Phases in cycles and sensitivity in rad/C of the single kicks, the doubled kick's linearity, and the
    largest drift after a kick in seconds per cycle."""
    responses, drift = [], 0.0
    for k, (centre, charge) in enumerate(kicks):
        previous = kick_window(kicks[k - 1][0])[1] if k > 0 else None
        following = kick_window(kicks[k + 1][0])[0] if k + 1 < len(kicks) else None
        advance, phase, moving = kick_response(kicked, quiet, kick_window(centre), period, previous, following)
        responses.append((phase, 2 * math.pi * advance / period / charge, advance, charge))
        drift = max(drift, abs(moving))
    singles = [(phase, h) for phase, h, _, charge in responses if charge == KICK_CHARGE]
    doubled = [(phase, h) for phase, h, _, charge in responses if charge == 2 * KICK_CHARGE]
    if len(doubled) != 1 or len(singles) < 2:
        raise MeasureError("the kicks hold no two single kicks and one doubled kick")
    phases, values = (np.array(column) for column in zip(*singles))

    # Compare the doubled kick with the singles at its own phase, which the kick before it and the
    # period's last settling move by some thousandths of a cycle from the single kick's.
    single = periodic_interpolate(phases, values, doubled[0][0])
    if single == 0:
        raise MeasureError("the single kicks show no sensitivity at the doubled kick's phase")
    return phases, values, doubled[0][1] / single, drift


# Node noise at held instants

def hold_points(time, waves, edges, period, count=INSTANTS):
    """Times and ring node voltages at `count` instants spread over the quiet ring's last full cycle."""
    edges = np.asarray(edges, dtype=float)
    full = edges[edges + period <= time[-1]]
    if full.size == 0:
        raise MeasureError("the quiet ring has no full cycle")
    start = full[-1]
    instants = start + period * np.arange(count) / count
    voltages = {node: np.interp(instants, time, waves[f"quiet_{node}"]) for node in RING_NODES}
    inside = (time >= start) & (time <= start + period)
    swing = float(np.ptp(waves["quiet_p0"][inside]))
    return instants, voltages, swing


def spot_vector(device, index):
    return f"onoise_n.xring.xvco.{device}.nsg13_lv_{'n' if '_n_' in device else 'p'}mos[{index}]"


def noise_control(voltages, count, low, high):
    lines = []
    spot_index = [round(10 * math.log10(frequency / low)) for frequency in SPOT_FREQUENCIES]
    spots = " ".join(spot_vector(device, index) for device in SPOT_DEVICES for index in spot_index)
    for j in range(count):
        holds = "\n".join(f"alter vhold_{node} dc = {voltages[node][j]:.6f}" for node in RING_NODES)
        lines.append(INSTANT.format(index=j, holds=holds, capacitance_frequency=CAPACITANCE_FREQUENCY, low=low,
                                    high=high, spectra=2 * j + 1, totals=2 * j + 2, spots=spots))
    return "".join(lines)


SPOT_LINE = re.compile(r"^\s*onoise_n\.xring\.xvco\.(\w+)\.nsg13_lv_[np]mos\[(\d+)\]\s*=\s*(" + measure.NUMBER
                       + r")\s*$", re.MULTILINE)


def instant_sections(text, count):
    """The log of each instant's runs, in order; every instant must be there once."""
    marks = list(re.finditer(r"^isf instant (\d+)\s*$", text, re.MULTILINE))
    if [int(mark.group(1)) for mark in marks] != list(range(count)):
        raise MeasureError(f"the noise log does not hold instants 0 to {count - 1} in order")
    ends = [mark.start() for mark in marks[1:]] + [len(text)]
    return [text[mark.end():end] for mark, end in zip(marks, ends)]


def ring_parts(section, low, high):
    """Thermal density in A^2/Hz and flicker coefficient in A^2 of each of the ring's own devices."""
    devices = {}
    for instance, (white, flicker) in noise.device_parts(section).items():
        if noise.in_ring(instance):
            devices[instance] = noise.per_hertz(white, flicker, low, high)
    if not devices:
        raise MeasureError("the noise listing holds none of the ring's own devices")
    return devices


def spot_check(sections, tables, low):
    """Largest error, in parts of one, of the white and flicker fit against one device's own spot densities.

    The device is the largest of the printed ones at the instant of most ring noise.
    """
    busiest = max(range(len(tables)), key=lambda j: sum(w for w, _ in tables[j].values()))
    spots = {}
    for device, index, value in SPOT_LINE.findall(sections[busiest]):
        spots[device, int(index)] = float(value)
    printed = [device for device in SPOT_DEVICES if any(f"xvco.{device}" in key for key in tables[busiest])]
    if not printed:
        raise MeasureError("no spot-checked device is among the ring's devices")
    device = max(printed, key=lambda name: sum(tables[busiest][key][0] for key in tables[busiest]
                                               if key.endswith("xvco." + name)))
    instance = next(key for key in tables[busiest] if key.endswith("xvco." + device))
    white, flicker = tables[busiest][instance]
    errors = []
    for frequency in SPOT_FREQUENCIES:
        index = round(10 * math.log10(frequency / low))
        if (device, index) not in spots:
            raise MeasureError(f"the noise log has no spot density of {device} at {frequency:g} Hz")
        fitted = white + flicker / frequency
        errors.append(abs(fitted / spots[device, index] - 1))
    return device, busiest, max(errors)


def node_noise(corner, name, band, volts, voltages, count, low=noise.FREQUENCIES[0], high=noise.FREQUENCIES[-1]):
    """Each instant's ring device table {instance: (white, flicker)}, p0's capacitance, the spot check and CPU."""
    values = ring_inputs(band, volts) | {"INSTANTS": noise_control(voltages, count, low, high)}
    labels = [f"capacitance_{j}" for j in range(count)]
    figures, text, cpu = corner.run(name, with_cells(corner, fill("vco_node_noise.sp", values)), labels)
    sections = instant_sections(text, count)
    tables = [ring_parts(section, low, high) for section in sections]
    capacitance = np.array([figures[label] for label in labels])
    if np.any(capacitance <= 0):
        raise MeasureError("p0 shows no positive capacitance at some instant")
    return tables, capacitance, spot_check(sections, tables, low), cpu


# Phase noise

def phase_noise(isf, tables, frequencies, nodes=NODES):
    """White and flicker phase noise in rad^2/Hz from the sensitivity at each instant and its device table.

    isf is in rad/C at instants spread evenly over one cycle; tables map each device to its thermal density
    in A^2/Hz and flicker coefficient in A^2 (density K/f) at that instant. The sum over nodes counts the
    eight ring nodes as equivalent, each with p0's sensitivity and noise shifted in phase.
    """
    isf = np.asarray(isf, dtype=float)
    if isf.size != len(tables) or isf.size == 0:
        raise MeasureError("phase_noise needs one device table for each instant")
    frequencies = np.asarray(frequencies, dtype=float)
    devices = sorted(set().union(*tables))
    white = np.array([sum(table[device][0] for device in table) for table in tables])
    flicker = np.array([[table.get(device, (0.0, 0.0))[1] for device in devices] for table in tables])
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("a device density is negative")
    omega = 2 * math.pi * frequencies
    white_part = nodes * np.mean(isf ** 2 * white) / omega ** 2
    flicker_part = nodes * np.sum(np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2) / frequencies / omega ** 2
    return white_part, flicker_part


def dbc(density):
    """L(f) in dBc/Hz of a single-sided phase noise density."""
    return 10 * math.log10(density / 2)


# Whole estimate

def ring_noise(corner, band, volts, instants=INSTANTS, kicks=KICKS):
    """The ring's own phase noise at a band and control voltage, as the oscillator.ring_devices source.

    Returns the frequencies, the densities in rad^2/Hz, the figures and the CPU seconds of each run. The
    densities are an estimate from the impulse sensitivity and .noise at held instants of the cycle, since
    ngspice has no periodic noise analysis and its devices are silent in a transient.
    """
    cpu = {}
    guess = 1 / TARGET

    # settle both copies and find the period and a p0 edge to time the kicks on
    time, waves, cpu["isf_start"] = kick_run(corner, "isf_start", band, volts, [], SETTLE, guess)
    half = corner.vdd / 2
    edges = measure.crossings(time, waves["quiet_p0"], half)
    period = settled_period(edges)
    schedule = kick_schedule(edges[-1], period, kicks)
    stop = schedule[-1][0] + (KICK_SPACING + 1) * period

    # kick one copy and read each kick against the quiet one
    time, waves, cpu["isf_kicks"] = kick_run(corner, "isf_kicks", band, volts, schedule, stop, period)
    quiet = measure.crossings(time, waves["quiet_p0"], half)
    kicked = measure.crossings(time, waves["kicked_p0"], half)
    settled = quiet[quiet > schedule[0][0]]
    if settled.size < 10:
        raise MeasureError("the quiet ring has too few edges after the first kick")
    period = (settled[-1] - settled[0]) / (settled.size - 1)
    phases, isf, linearity, drift = sensitivity(kicked, quiet, schedule, period)

    # hold the ring at instants of the quiet copy's last cycle and take each node's noise
    _, voltages, swing = hold_points(time, waves, quiet, period, instants)
    tables, capacitance, (device, busiest, spot_error), cpu["isf_noise"] = node_noise(
        corner, "isf_noise", band, volts, voltages, instants)
    if spot_error > SPOT_TOLERANCE:
        raise MeasureError(f"{device} at instant {busiest} differs from its spot densities by "
                           f"{100 * spot_error:.0f}%, so its white and flicker parts do not hold")
    instant_phases = np.arange(instants) / instants
    held_isf = periodic_interpolate(phases, isf, instant_phases)
    white, flicker = phase_noise(held_isf, tables, noise.FREQUENCIES)
    densities = white + flicker

    # normalise the sensitivity by the node's charge swing
    charge = float(np.mean(capacitance)) * swing
    grid = np.arange(1000) / 1000
    gamma = periodic_interpolate(phases, isf, grid) * charge
    one_mhz = int(np.argmin(np.abs(noise.FREQUENCIES - 1e6)))
    figures = {
        "isf_frequency_mhz": 1e-6 / period,
        "isf_kicks": len(isf),
        "isf_rms": float(np.sqrt(np.mean(gamma ** 2))),
        "isf_mean": float(np.mean(gamma)),
        "isf_linearity": linearity,
        "isf_drift_fs_per_cycle": drift * 1e15,
        "isf_largest_gap_deg": 360 * largest_gap(phases),
        "isf_node_capacitance_ff": float(np.mean(capacitance)) * 1e15,
        "isf_node_swing_v": swing,
        "isf_node_charge_fc": charge * 1e15,
        "isf_instants": instants,
        "isf_spot_error_pct": 100 * spot_error,
        "ring_noise_white_dbc": dbc(white[one_mhz]),
        "ring_noise_corner_khz": float(flicker[one_mhz] / white[one_mhz]) * 1e3,
    }
    for label, frequency in (("100khz", 1e5), ("1mhz", 1e6), ("10mhz", 1e7)):
        figures[f"ring_noise_{label}_dbc"] = dbc(float(noise.interpolate(noise.FREQUENCIES, densities, [frequency])[0]))

    say("instant  phase  p0 (V)  isf (rad/fC)  white (A^2/Hz)")
    for j in range(instants):
        total = sum(value[0] for value in tables[j].values())
        say(f"{j:7d}  {instant_phases[j]:5.3f}  {voltages['p0'][j]:6.3f}  {held_isf[j] * 1e-15:12.4f}  {total:.3e}")
    return noise.FREQUENCIES, densities, figures, cpu


def holding_volts(corner, band, volts, target=TARGET, slope=370e6, tolerance=1e-3, tries=3):
    """Control voltage that holds the target frequency within the tolerance, from settling runs alone.

    slope in Hz/V starts the search and is replaced by the secant of the runs as they come.
    """
    cpu, seen = 0.0, []
    for attempt in range(tries):
        time, waves, seconds = kick_run(corner, f"isf_search_{attempt}", band, volts, [], SETTLE, 1 / target)
        cpu += seconds
        frequency = 1 / settled_period(measure.crossings(time, waves["quiet_p0"], corner.vdd / 2))
        say(f"band {band} at {volts:.4f} V: {frequency / 1e6:.3f} MHz")
        if abs(frequency / target - 1) <= tolerance:
            return volts, frequency, cpu
        if seen:
            last_volts, last_frequency = seen[-1]
            if volts != last_volts and frequency != last_frequency:
                slope = (frequency - last_frequency) / (volts - last_volts)
        seen.append((volts, frequency))
        volts += (target - frequency) / slope
    raise MeasureError(f"no control voltage within {100 * tolerance:g}% of {target / 1e6:g} MHz after {tries} runs")


def main():
    parser = argparse.ArgumentParser(description="The ring's own phase noise from its impulse sensitivity and .noise")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=5)
    parser.add_argument("--vtune", type=float, default=0.648)
    parser.add_argument("--search", action="store_true", help="first find the vtune that holds 562.5 MHz")
    parser.add_argument("--folder", default=str(ROOT / "build" / "isf"))
    parser.add_argument("--output", default="ring_noise.txt", help="noise file, in the run folder")
    arguments = parser.parse_args()

    corner = Corner.standalone(arguments.folder, arguments.corner, CELLS)
    volts, cpu = arguments.vtune, {}
    try:
        if arguments.search:
            volts, _, cpu["isf_search"] = holding_volts(corner, arguments.band, volts)
        frequencies, densities, figures, runs = ring_noise(corner, arguments.band, volts)
    except (SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cpu.update(runs)

    figures["isf_vtune_v"] = volts
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    header = [f"Ring's own devices at {corner.name}, band {arguments.band}, vtune {volts:.4f} V, "
              f"{figures['isf_frequency_mhz']:.2f} MHz",
              "Estimate from the impulse sensitivity of charge kicks and .noise at held instants of the cycle,",
              "not from a noisy transient, which ngspice cannot run."]
    noise.write_sources(corner.folder / arguments.output, frequencies, {("oscillator", "ring_devices"): densities},
                        header)
    return 0


if __name__ == "__main__":
    sys.exit(main())
