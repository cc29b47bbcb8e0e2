#!/usr/bin/env python3
"""Loop block noise sources"""

import argparse
import math
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from noise import FREQUENCIES, Source, device_parts, interpolate, output_totals, write_sources  # noqa: E402
from spice import ROOT, Corner, SimulationError, bench_body, say, with_kit_cells  # noqa: E402

CELLS = ("bias", "cp", "lpf", "pfd", "div")
SPOTS = {"10khz": 1e4, "1mhz": 1e6, "10mhz": 1e7}

# The pump is also run to 100 GHz, which covers the inverse of a reset pulse, and so are the edge stages,
# whose white noise spreads over the whole bandwidth of a switching node. ngspice integrates between its
# points along a power law, so five points a decade are enough for the stage totals.
WIDE_FREQUENCIES = np.logspace(3, 11, 81)
FLICKER_BAND = (1e3, 1e8)
STAGE_POINTS = 5

# Instances of the filter's zero resistor at step 0 and of R3
ZERO_RESISTORS = ("xfilter.xr1", "xfilter.xr2", "xfilter.xr3", "xfilter.xr4")
POLE_RESISTOR = "xfilter.xr5"

# A held node sits behind a noiseless resistor that a stage run closes to 1 mohm and opens to 1e15 ohm.
HOLD_CLOSED = 1e-3
HOLD_OPEN = 1e15
COARSE_STEP = 10e-3
FINE_STEP = 0.5e-3

# Each stage is one gate on the path of the edge that the PFD acts on. Its input node (drive) or a deck
# source is swept to put its output node at half the supply, and the side inputs in fixed are held at a
# supply fraction as they stand during that edge.
Stage = namedtuple("Stage", "name node edge drive source fixed")

REFERENCE_STAGES = (
    Stage("ref_n", "xdut.ref_n", "fall", None, "vref", {}),
    Stage("ref_buf", "xdut.ref_buf", "rise", "xdut.ref_n", None, {}),
)
FEEDBACK_STAGES = (
    Stage("fb_n", "xdut.fb_n", "fall", "fb", None, {}),
    Stage("fb_buf", "xdut.fb_buf", "rise", "xdut.fb_n", None, {}),
)

# The TSPC flip-flops of the first cell pass their inputs while the clock sits between the rails, and their
# dynamic nodes float at DC while it is high. Their first stages and the other two states are therefore
# held at their levels during the edge, which opens the state loops and gives every stage run an operating
# point, and the clock is held high once the edge has passed it.
TSPC_STATE = {"xdut.xcell0.xfff.x": 1.0, "xdut.xcell0.xffq.x": 0.0, "xdut.xcell0.xffr.x": 0.0,
              "xdut.xcell0.state_q": 0.0, "xdut.xcell0.state_r_n": 1.0}
CLOCK_HIGH = {**TSPC_STATE, "clk": 1.0}
DIVIDER_STAGES = (
    Stage("tspc_y", "xdut.xcell0.xfff.y", "fall", "clk", None, TSPC_STATE),
    Stage("tspc_q", "xdut.xcell0.state_f", "rise", "xdut.xcell0.xfff.y", None, CLOCK_HIGH),
    Stage("mod_n", "xdut.mod0_n", "fall", "xdut.xcell0.state_f", None, CLOCK_HIGH),
    Stage("mod", "xdut.mod0", "rise", "xdut.mod0_n", None, CLOCK_HIGH),
    Stage("outbuf_n", "xdut.xoutbuf.net1", "fall", "xdut.mod0", None, CLOCK_HIGH),
    Stage("fb", "fb", "rise", "xdut.xoutbuf.net1", None, CLOCK_HIGH),
)

# The PFD deck runs 2.5 ns around one reference edge, and the divider deck three feedback periods from its
# reset state, of which the first is short.
PFD_TRANSIENT = "tran 2p 2.5n 0 2p"
DIVIDER_TRANSIENT = "tran 5p 30n 0 5p uic"


# Spectra

def read_spectrum(path, frequencies=FREQUENCIES):
    """Densities of a wrdata noise spectrum, which must lie exactly on the given frequencies."""
    grid, columns = read_wrdata(path, ["density"])
    densities = columns["density"]
    if grid.size != np.size(frequencies) or not np.allclose(grid, frequencies, rtol=1e-6):
        raise MeasureError(f"{path} is not on the expected {np.size(frequencies)} frequencies")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise MeasureError(f"{path} has a density that is negative or not finite")
    return densities


def read_listing(path):
    """Thermal and flicker output noise of a `print all` listing file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing noise listing {path}")
    try:
        return output_totals(path.read_text())
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def spot_figures(prefix, densities, scale=1.0, frequencies=FREQUENCIES):
    return {f"{prefix}_{label}": scale * float(interpolate(frequencies, densities, at))
            for label, at in SPOTS.items()}


# Conversions

def gated_density(frequencies, on_frequencies, on_density, duty, fref, harmonics=4000):
    """Time-averaged density of a stationary noise that a switch passes for duty of every reference period.

    The product of the noise and a rectangular window has the density sum |c_k|^2 S(f - k fref), where
    c_k = duty sinc(k duty) are the window's Fourier coefficients. A flat density therefore scales by the
    duty cycle, but noise much slower than the pulse (flicker) by its square, and noise near the reference
    harmonics folds down. The on density is single-sided on on_frequencies and held at its end values
    beyond them, and the harmonics past the last one add its flat share.
    """
    if not 0 < duty < 1 or fref <= 0:
        raise MeasureError("the duty cycle must lie between 0 and 1 and fref must be positive")
    frequencies = np.asarray(frequencies, dtype=float)
    on_frequencies = np.asarray(on_frequencies, dtype=float)
    order = np.arange(-harmonics, harmonics + 1)
    weights = (duty * np.sinc(order * duty)) ** 2
    offsets = np.abs(frequencies[:, None] - order[None, :] * fref)
    offsets = np.clip(offsets, on_frequencies[0], on_frequencies[-1])
    folded = interpolate(on_frequencies, on_density, offsets.ravel()).reshape(offsets.shape)
    tail = max(duty - weights.sum(), 0.0) * float(on_density[-1])
    return folded @ weights + tail


def edge_slew(time, value, level, edge, before=None):
    """Time and slope in V/s of the last crossing of level in the direction edge, before a time if given.

    The slope comes from the two samples around the crossing and is negative on a falling edge.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    times = crossings(time, value, level, edge)
    if before is not None:
        times = times[times < before]
    if times.size == 0:
        where = "" if before is None else f" before {before:g} s"
        raise MeasureError(f"no {edge} crossing of {level:g} V{where}")
    at = times[-1]
    k = int(np.searchsorted(time, at))
    k = min(max(k, 1), time.size - 1)
    return at, (value[k] - value[k - 1]) / (time[k] - time[k - 1])


def edge_jitter(sigma_v, slew):
    """Timing error in s of an edge that carries sigma_v of noise through a node slewing at slew V/s."""
    if slew == 0:
        raise MeasureError("an edge without slope has no timing")
    return sigma_v / abs(slew)


def sampled_phase(sigma_t, fref):
    """White density in rad^2/Hz of reference phase from independent edge errors of sigma_t at fref.

    The phase error of every edge is 2 pi fref sigma_t, and independent samples at fref spread their
    variance evenly from 0 to fref / 2, so the single-sided density is 2 (2 pi fref sigma_t)^2 / fref.
    """
    return 2 * (2 * math.pi * fref * sigma_t) ** 2 / fref


def flicker_phase(coefficient, fref, frequencies=FREQUENCIES):
    """Density in rad^2/Hz of reference phase from a timing flicker whose density is coefficient / f.

    Flicker is slow against the reference, so the edges sample it without folding.
    """
    return (2 * math.pi * fref) ** 2 * coefficient / np.asarray(frequencies, dtype=float)


# Runs

def clear(folder, names):
    """Remove the output files that a run is about to write, so that a run that fails to write one never
    leaves an older copy to be read."""
    for name in names:
        Path(folder, name).unlink(missing_ok=True)


def bench(corner, deck, values=None):
    """A bench deck's body with its kit cells and parameter values that override the deck's own."""
    body = bench_body(ROOT / "benches" / deck)
    if values:
        body += "\n.param " + " ".join(f"{key}={value:.6g}" for key, value in values.items())
    return with_kit_cells(corner, body)


def pump(corner, code, vctrl, reset, fref):
    """Pump noise (`pump.pump`) at a code and gain step 0, averaged over the reference cycle in lock."""
    if not 0 <= code <= 31:
        raise MeasureError(f"code {code} lies outside 0 to 31")
    bits = {f"c{bit}": code >> bit & 1 for bit in range(5)}
    body = bench(corner, "cp_noise.sp", {**bits, "vctrl": vctrl})
    clear(corner.folder, ["cp_noise_spectrum.txt"])
    figures, _, cpu = corner.run("cp_noise", body, ("pump_up_ua", "pump_net_na"))
    on = read_spectrum(corner.folder / "cp_noise_spectrum.txt", WIDE_FREQUENCIES)

    # The pump drives the output only while the reset pulse holds up and down on in lock, so its noise
    # is the on-state density seen through that window: the duty cycle for white noise, its square for
    # flicker, and the reference harmonics folded down.
    duty = reset * fref
    densities = gated_density(FREQUENCIES, WIDE_FREQUENCIES, on, duty, fref)
    result = {"pump_up_ua": figures["pump_up_ua"], "pump_net_na": figures["pump_net_na"],
              "pump_duty_pct": 100 * duty}
    result.update(spot_figures("pump_on_pa2", on, 1e24, WIDE_FREQUENCIES))
    result.update(spot_figures("pump_pa2", densities, 1e24))
    return Source("pump", "pump", densities, result, cpu)


def filter_resistors(corner, vctrl):
    """Filter noise at vtune (`vtune.filter`) at step 0, with the pump's output open."""
    body = bench(corner, "lpf_noise.sp", {"vctrl": vctrl})
    clear(corner.folder, ["lpf_noise_spectrum.txt", "lpf_noise_listing.txt"])
    figures, _, cpu = corner.run("lpf_noise", body, ("vtune_v",))
    densities = read_spectrum(corner.folder / "lpf_noise_spectrum.txt")

    # share of the integrated vtune noise, 1 kHz to 100 MHz
    listing = corner.folder / "lpf_noise_listing.txt"
    if not listing.is_file():
        raise MeasureError(f"missing noise listing {listing}")
    parts = device_parts(listing.read_text())
    total = sum(white + flicker for white, flicker in parts.values())
    zero = sum(sum(parts[name]) for name in ZERO_RESISTORS if name in parts)
    pole = sum(parts.get(POLE_RESISTOR, (0.0, 0.0)))
    if not total > 0 or zero == 0 or pole == 0:
        raise MeasureError(f"{listing} lists no zero resistor or R3")
    result = {"filter_vtune_v": figures["vtune_v"], "filter_zero_share_pct": 100 * zero / total,
              "filter_r3_share_pct": 100 * pole / total}
    result.update(spot_figures("filter_nv2", densities, 1e18))
    return Source("vtune", "filter", densities, result, cpu)


def hold_nodes(stages):
    nodes = []
    for stage in stages:
        for node in ([stage.drive] if stage.drive else []) + list(stage.fixed):
            if node not in nodes:
                nodes.append(node)
    return nodes


def edge_deck(run, stages, vdd, transient):
    """Hold elements and control section for the stage runs of an edge path."""
    nodes = hold_nodes(stages)
    lines = ["* stage holds, open until a stage run closes them"]
    if nodes:
        lines.append(".param " + " ".join(f"hr{k}={HOLD_OPEN:g} hv{k}=0" for k in range(1, len(nodes) + 1)))
    for k, node in enumerate(nodes, 1):
        lines += [f"vhold{k} hold{k} 0 dc {{hv{k}}} ac 1", f"rhold{k} {node} hold{k} r={{hr{k}}} noisy=0"]

    # time the edges first, with every hold open
    probes = " ".join(f"v({stage.node})" for stage in stages)
    lines += [".control", "set num_threads=1", "set sqrnoise", f"save {probes}", transient,
              f"wrdata {run}_edges.txt {probes}"]
    half = vdd / 2
    for stage in stages:
        held = [nodes.index(node) + 1 for node in ([stage.drive] if stage.drive else []) + list(stage.fixed)]
        mover = stage.source or f"vhold{nodes.index(stage.drive) + 1}"
        lines.append(f"* stage {stage.name}")
        lines += [f"alterparam hr{k}={HOLD_CLOSED:g}" for k in held]
        lines += [f"alterparam hv{nodes.index(node) + 1}={fraction * vdd:.6g}"
                  for node, fraction in stage.fixed.items()]
        lines += ["reset",
                  f"dc {mover} 0 {vdd:.6g} {COARSE_STEP:g}",
                  f"let half = {half:.6g}", "let coarse = -1",
                  f"meas dc coarse when v({stage.node})=half cross=1",
                  "if coarse < 0", f"  echo \"error: {stage.name} never crosses half the supply\"", "end",
                  f"let low = coarse - {2 * COARSE_STEP:g}", f"let high = coarse + {2 * COARSE_STEP:g}",
                  f"dc {mover} $&low $&high {FINE_STEP:g}",
                  f"let half = {half:.6g}", "let fine = -1",
                  f"meas dc fine when v({stage.node})=half cross=1",
                  "if fine < 0", f"  echo \"error: {stage.name} never crosses half the supply\"", "end",
                  f"echo \"{stage.name}_vin = $&fine\"",
                  f"alter {mover} dc = $&fine",
                  "op",
                  f"let out = v({stage.node})",
                  f"echo \"{stage.name}_vout = $&out\"",
                  f"noise v({stage.node}) {mover} dec {STAGE_POINTS} {FLICKER_BAND[0]:g} {FLICKER_BAND[1]:g} 1",
                  f"print all > {run}_{stage.name}_low.txt",
                  f"noise v({stage.node}) {mover} dec {STAGE_POINTS} {WIDE_FREQUENCIES[0]:g} "
                  f"{WIDE_FREQUENCIES[-1]:g} 1",
                  f"print all > {run}_{stage.name}_wide.txt"]
        lines += [f"alterparam hr{k}={HOLD_OPEN:g}" for k in held]
        lines += [f"alterparam hv{nodes.index(node) + 1}=0" for node in stage.fixed]
    lines.append(".endc")
    return "\n".join(lines)


def stage_slews(path, stages, level):
    """Time and slope of each stage's edge, walking back from the last edge at the end of the path."""
    time, waves = read_wrdata(path, [stage.name for stage in stages])
    result, before = {}, None
    for stage in reversed(stages):
        at, slope = edge_slew(time, waves[stage.name], level, stage.edge, before)
        if (slope > 0) != (stage.edge == "rise"):
            raise MeasureError(f"{stage.name}: its {stage.edge} edge has a slope of the wrong sign")
        result[stage.name] = (at, slope)
        before = at
    return result


def edge_path(corner, deck, run, stages, transient):
    """White timing variance (s^2) and timing flicker coefficient (s^2) of one edge along a path of stages.

    Each stage's input is held at the level that puts its output at half the supply, and its output noise
    is divided by the slope of its own edge in the transient. The white part is integrated to 100 GHz, and
    the flicker part is taken as a 1/f density from its integral over 1 kHz to 100 MHz. A static stage at
    its switching point has more gain and bandwidth than it has during an edge, so the estimate is high.
    """
    body = bench(corner, deck) + "\n" + edge_deck(run, stages, corner.vdd, transient)
    required = [f"{stage.name}_{figure}" for stage in stages for figure in ("vin", "vout")]
    clear(corner.folder, [f"{run}_edges.txt"] + [f"{run}_{stage.name}_{band}.txt" for stage in stages
                                                  for band in ("low", "wide")])
    figures, _, cpu = corner.run(run, body, required)
    slews = stage_slews(corner.folder / f"{run}_edges.txt", stages, corner.vdd / 2)
    white, flicker, result = 0.0, 0.0, {}
    for stage in stages:
        level = figures[f"{stage.name}_vout"]
        if abs(level - corner.vdd / 2) > 0.05 * corner.vdd:
            raise MeasureError(f"{run}: {stage.name} sits at {level:.3f} V, off half the supply")
        wide_white, _ = read_listing(corner.folder / f"{run}_{stage.name}_wide.txt")
        _, low_flicker = read_listing(corner.folder / f"{run}_{stage.name}_low.txt")
        slope = slews[stage.name][1]
        white += wide_white / slope ** 2
        flicker += low_flicker / math.log(FLICKER_BAND[1] / FLICKER_BAND[0]) / slope ** 2
        result[f"{stage.name}_noise_mv"] = 1e3 * math.sqrt(wide_white)
        result[f"{stage.name}_slew_v_per_ns"] = abs(slope) * 1e-9
        result[f"{stage.name}_jitter_fs"] = 1e15 * edge_jitter(math.sqrt(wide_white), slope)
    return white, flicker, result, cpu


def edge_source(name, fref, paths):
    """Reference-phase density of an edge from the white variances and flicker coefficients of its paths."""
    white = sum(path[0] for path in paths)
    flicker = sum(path[1] for path in paths)
    densities = sampled_phase(math.sqrt(white), fref) + flicker_phase(flicker, fref)
    share = flicker_phase(flicker, fref, 1e4) / interpolate(FREQUENCIES, densities, 1e4)
    result = {f"{name}_jitter_fs": 1e15 * math.sqrt(white), f"{name}_flicker_share_10khz_pct": 100 * float(share)}
    for path in paths:
        result.update({f"{name}_{key}": value for key, value in path[2].items()})
    result.update(spot_figures(f"{name}_rad2", densities))
    return densities, result, sum(path[3] for path in paths)


def reference(corner, fref):
    """Reference input noise (`input.reference`): the 50 ohm source and the PFD's reference buffer."""
    path = edge_path(corner, "pfd_noise.sp", "pfd_noise_reference", REFERENCE_STAGES, PFD_TRANSIENT)
    densities, result, cpu = edge_source("reference", fref, [path])
    return Source("input", "reference", densities, result, cpu)


def divider(corner, fref):
    """Divider noise (`input.divider`): the last TSPC stage, the output buffers and the PFD's fb buffer."""
    own = edge_path(corner, "div_noise.sp", "div_noise", DIVIDER_STAGES, DIVIDER_TRANSIENT)
    detector = edge_path(corner, "pfd_noise.sp", "pfd_noise_feedback", FEEDBACK_STAGES, PFD_TRANSIENT)
    densities, result, cpu = edge_source("divider", fref, [own, detector])
    return Source("input", "divider", densities, result, cpu)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise of the pump, filter, reference input and divider")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=17, help="trimmed pump code")
    parser.add_argument("--vctrl", type=float, default=0.6, help="control voltage in lock, V")
    parser.add_argument("--reset", type=float, default=195e-12, help="PFD reset pulse, s")
    parser.add_argument("--fref", type=float, default=62.5e6, help="reference frequency, Hz")
    parser.add_argument("--output", default="loopnoise.noise", help="noise file, in the run folder")
    options = parser.parse_args(argv)

    try:
        if options.folder:
            corner = Corner.standalone(options.folder, options.corner, CELLS)
        else:
            corner = Corner.from_signoff()

        # run two benches at a time
        jobs = [lambda: pump(corner, options.code, options.vctrl, options.reset, options.fref),
                lambda: filter_resistors(corner, options.vctrl),
                lambda: reference(corner, options.fref),
                lambda: divider(corner, options.fref)]
        with ThreadPoolExecutor(2) as pool:
            sources = list(pool.map(lambda job: job(), jobs))
    except (MeasureError, SimulationError) as error:
        say(f"loopnoise: {error}")
        return 1

    # print each source's figures and write the noise file for the model's jitter scenario
    for source in sources:
        for key, value in source.figures.items():
            print(f"{key} = {value:.6g}")
        print(f"cpu_{source.name}_s = {source.cpu:.1f}")
    header = [f"Noise of the pump, filter, reference input and divider at {corner.name}, from scripts/loopnoise.py",
              f"code {options.code}, control voltage {options.vctrl} V, reset pulse {options.reset:.4g} s"]
    path = write_sources(corner.folder / options.output, FREQUENCIES,
                         {(source.kind, source.name): source.densities for source in sources}, header)
    say(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
