"""Hualock noise sources and the file that hands them to the loop model"""

import math
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from measure import MeasureError, NUMBER, key_lines
from spice import deck_body, fill, say

# Every source is given on one grid, ten points a decade from 1 kHz to 100 MHz, which holds the jitter
# band of 10 kHz to 31.25 MHz with a decade to spare below it.
FREQUENCIES = np.logspace(3, 8, 51)

# One noise source, its densities on FREQUENCIES, its printed figures and the CPU seconds of its runs
Source = namedtuple("Source", "kind name densities figures cpu")

# Where each kind of source enters the loop, and its unit
KINDS = {
    "oscillator": "rad^2/Hz, single-sided phase noise of the free-running ring at its 562.5 MHz point",
    "vtune": "V^2/Hz at the ring's control input, with the pump's output open",
    "pump": "A^2/Hz at the pump's output, averaged over the reference cycle",
    "input": "rad^2/Hz of reference-cycle phase at the PFD's input",
}

# Devices of the ring's own half-stages and band bank. Every other device in a ring deck (the bias block,
# the V-to-I and the reference mirrors) is shared by all the stages and belongs to the bias chain.
RING_DEVICES = ("xmstarve", "xminv", "xmlatch", "xmband", "xmhold", "xcband", "xmpark", "xwire")


def device_instance(name):
    """The instance path of a device noise name without its model and part (xvco.xmtune)."""
    parts = name.split(".")
    if len(parts) < 3:
        raise MeasureError(f"{name} is no device noise name")
    return ".".join(parts[1:-1])


def in_ring(instance):
    """Whether an instance path names one of the ring's own devices rather than the bias chain."""
    return instance.split(".")[-1].startswith(RING_DEVICES)


def write_sources(path, frequencies, sources, header):
    """Write noise sources for the model.

    sources maps (kind, name) to densities on frequencies; header is a list of lines without their '# '.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    lines = [f"# {line}" for line in header]
    lines.append("frequency_hz = " + " ".join(f"{value:.6g}" for value in frequencies))
    for (kind, name), densities in sources.items():
        check_source(kind, name, frequencies, densities)
        lines.append(f"{kind}.{name} = " + " ".join(f"{value:.6g}" for value in densities))
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def check_source(kind, name, frequencies, densities):
    if kind not in KINDS:
        raise MeasureError(f"{kind} is no kind of noise source")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise MeasureError(f"{name} is no source name")
    densities = np.asarray(densities, dtype=float)
    if densities.shape != np.shape(frequencies):
        raise MeasureError(f"{kind}.{name} has {densities.size} densities for {np.size(frequencies)} frequencies")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise MeasureError(f"{kind}.{name} has a density that is negative or not finite")


def read_sources(path):
    """Frequencies and the sources by (kind, name) of a noise file; a missing or garbled file fails."""
    frequencies, sources = None, {}
    for number, key, values in key_lines(path, "noise file"):
        values = np.array(values)
        if key == "frequency_hz":
            if frequencies is not None:
                raise MeasureError(f"{path}:{number}: frequency_hz is given twice")
            if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(np.diff(values) <= 0):
                raise MeasureError(f"{path}:{number}: frequencies must be positive and rising")
            frequencies = values
            continue
        kind, dot, name = key.partition(".")
        if not dot or frequencies is None:
            raise MeasureError(f"{path}:{number}: {key} is no kind.name after frequency_hz")
        if (kind, name) in sources:
            raise MeasureError(f"{path}:{number}: {key} is given twice")
        check_source(kind, name, frequencies, values)
        sources[kind, name] = values
    if frequencies is None or not sources:
        raise MeasureError(f"{path} holds no frequencies or no sources")
    return frequencies, sources


def interpolate(frequencies, densities, at):
    """Density at the frequencies `at`, interpolated on log-log axes inside the grid alone."""
    frequencies = np.asarray(frequencies, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequencies[0] * (1 - 1e-9)) or np.any(at > frequencies[-1] * (1 + 1e-9)):
        raise MeasureError("a frequency lies outside the noise grid")
    floor = np.maximum(np.asarray(densities, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(floor)))


def per_hertz(white, flicker, low, high):
    """Thermal density and flicker coefficient of a source whose parts were integrated from low to high.

    The thermal part is flat and the flicker part falls as 1/f, as in PSP and the kit's resistors, so the
    density at f is the first plus the second over f.
    """
    if not (0 < low < high) or white < 0 or flicker < 0:
        raise MeasureError("per_hertz needs 0 < low < high and non-negative parts")
    return white / (high - low), flicker / math.log(high / low)


OUTPUT_PART = re.compile(r"^\s*onoise_total_(\S[^=\n]*?)\s*=\s*(" + NUMBER + r")\s*$", re.MULTILINE)
FLICKER_PARTS = ("flicker", "1/f", "1overf")


def device_parts(text):
    """Integrated output noise of each device in a `print all` listing as (thermal, flicker), by instance path.

    Only the output lines count, and each device is the sum of its parts. ngspice 45 integrates the line
    without a part suffix wrongly for the kit's compiled models (about 1e-6 A^2 for a device whose parts add
    up to 1e-14), so that line is used only for a device that lists no parts. PSP lists `_flicker` twice and
    both are added. A listing with no device lines fails.
    """
    values = {}
    for name, value in OUTPUT_PART.findall(text):
        name = name.lower()
        values[name] = values.get(name, 0.0) + float(value)
    if not values:
        raise MeasureError("the noise listing holds no device output lines")
    owners = {}
    for name in values:
        cuts = [k for k, letter in enumerate(name) if letter == "_" and name[:k] in values]
        if cuts:
            owners[name] = name[:cuts[-1]]
    totals = set(owners.values())
    parts = {}
    for name, value in values.items():
        if name in totals:
            continue
        owner = owners.get(name, name)
        suffix = name[len(owner) + 1:]
        instance = device_instance(owner)
        white, flicker = parts.get(instance, (0.0, 0.0))
        if any(word in suffix for word in FLICKER_PARTS):
            flicker += value
        else:
            white += value
        parts[instance] = (white, flicker)
    return parts


# Bias chain of the ring

CHAIN_SPOTS = np.logspace(3, 8, 16)
CHAIN_SPAN = 1.01
CHAIN_BLOCKS = ("xvco.", "xbias.")
SPOT_MARK = re.compile(r"^spot (\S+)\s*$", re.MULTILINE)


def spot_listings(text):
    """The `print all` listing after each `spot F` line of a log, as (F, listing)."""
    pieces = SPOT_MARK.split(text)
    spots = [(float(pieces[k]), pieces[k + 1]) for k in range(1, len(pieces), 2)]
    if not spots:
        raise MeasureError("the log holds no spot listings")
    return spots


def total_line(listing, name):
    match = re.search(r"^\s*" + name + r"\s*=\s*(" + NUMBER + r")\s*$", listing, re.MULTILINE)
    if not match:
        raise MeasureError(f"a spot listing has no {name}")
    return float(match.group(1))


def chain_densities(text, span=CHAIN_SPAN):
    """Input-referred density of the bias chain at each spot, and each chain device's share there.

    Each spot integrates from F to span F, so a device's density is its output part over the band, referred
    to the input by the spot's own gain. Devices outside the ring and bias blocks (testbench loads) and the
    ring's own devices are left out; the ring's own devices are counted from its impulse sensitivity.
    """
    frequencies, densities, shares = [], [], []
    for frequency, listing in spot_listings(text):
        gain = total_line(listing, "onoise_total") / total_line(listing, "inoise_total")
        if not gain > 0:
            raise MeasureError(f"the spot at {frequency:g} Hz has no gain from vtune")
        band = frequency * (span - 1)
        chain = {instance: (white + flicker) / gain / band
                 for instance, (white, flicker) in device_parts(listing).items()
                 if instance.startswith(CHAIN_BLOCKS) and not in_ring(instance)}
        if not chain:
            raise MeasureError(f"the spot at {frequency:g} Hz lists no bias chain device")
        total = sum(chain.values())
        frequencies.append(frequency)
        densities.append(total)
        shares.append({instance: value / total for instance, value in chain.items()})
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the spots are not in rising frequency")
    return np.array(frequencies), np.array(densities), shares


def chain_noise(corner, band, volts, name="vco_chain_noise"):
    """Bias chain noise of the ring referred to vtune, at a band and control voltage of the corner.

    Returns the `vtune` densities on FREQUENCIES, the figures to print and the run's CPU seconds.
    """
    levels = {f"BAND{bit}": "{vdd}" if band >> bit & 1 else "0" for bit in (2, 1, 0)}
    values = {**levels, "VTUNE": f"{volts:.4f}", "SPAN": f"{CHAIN_SPAN}",
              "FREQUENCIES": " ".join(f"{frequency:.6g}" for frequency in CHAIN_SPOTS)}
    body = deck_body(fill("vco_chain_noise.sp", values))
    figures, text, cpu = corner.run(name, body, ("pull_down_ua", "pull_up_ua"))
    spots, densities, shares = chain_densities(text)
    if spots[0] > FREQUENCIES[0] * (1 + 1e-9) or spots[-1] < FREQUENCIES[-1] * (1 - 1e-9):
        raise MeasureError("the chain's spots do not span the noise grid")

    # name the largest devices where the loop passes the most ring noise
    nearest = int(np.argmin(np.abs(np.log(spots / 3e6))))
    largest = sorted(shares[nearest].items(), key=lambda item: -item[1])[:3]
    result = {"chain_white_nv": math.sqrt(interpolate(spots, densities, 1e7)) * 1e9,
              "chain_1mhz_nv": math.sqrt(interpolate(spots, densities, 1e6)) * 1e9,
              "chain_100khz_nv": math.sqrt(interpolate(spots, densities, 1e5)) * 1e9,
              "chain_pull_down_ua": figures["pull_down_ua"], "chain_pull_up_ua": figures["pull_up_ua"]}
    for rank, (instance, share) in enumerate(largest, 1):
        result[f"chain_share{rank}_pct"] = 100 * share
        say(f"bias chain device {rank} near 3 MHz: {instance}, {100 * share:.1f}%")
    return Source("vtune", "bias_chain", interpolate(spots, densities, FREQUENCIES), result, cpu)


# Whole output noise

OUTPUT_TOTAL = re.compile(r"^\s*onoise_total\s*=\s*(" + NUMBER + r")\s*$", re.MULTILINE)


def output_totals(text):
    """Thermal and flicker parts of the whole output noise in a `print all` listing.

    The flicker part is the sum of the parts named as flicker, and the thermal part is onoise_total less
    that sum, so the faulty device lines of ngspice 45 never count. A listing without onoise_total, with a
    total that is not positive, or with more flicker than total fails.
    """
    match = OUTPUT_TOTAL.search(text)
    if not match:
        raise MeasureError("the noise listing holds no onoise_total")
    total = float(match.group(1))
    flicker = sum(float(value) for name, value in OUTPUT_PART.findall(text)
                  if any(word in name.lower().rsplit("_", 1)[-1] for word in FLICKER_PARTS))
    if not total > 0 or flicker > total * (1 + 1e-9):
        raise MeasureError(f"the noise listing's total {total:g} does not hold its flicker parts {flicker:g}")
    return max(total - flicker, 0.0), flicker


# Summary of the jitter rows

def largest_shares(figures, count=3):
    """The sources with the largest shares of the jitter variance, from a run's figures, largest first."""
    shares = [(key[len("jitter_"):-len("_pct")], value) for key, value in figures.items()
              if key.startswith("jitter_") and key.endswith("_pct")]
    if not shares:
        raise MeasureError("the figures hold no jitter shares")
    return sorted(shares, key=lambda item: -item[1])[:count]


def worst_corner(jitters):
    """The corner with the largest jitter of a map from corner to jitter; a missing or bad figure fails."""
    if not jitters:
        raise MeasureError("no corner has a jitter figure")
    for corner, value in jitters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the jitter at {corner} is {value!r}, not a positive number")
    corner = max(jitters, key=lambda name: jitters[name])
    return corner, jitters[corner]
