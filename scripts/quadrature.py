"""Ring quadrature spacing and frequency spread"""

import math
from collections import namedtuple

import numpy as np

from measure import MeasureError, crossings, read_wrdata

# Buffered lanes in phase order, 45 degrees apart
LANES = ("lane_p0", "lane_p45", "lane_p90", "lane_p135", "lane_n0", "lane_n45", "lane_n90", "lane_n135")
# I+, Q+, I- and Q-, 90 degrees apart
QUADRATURE = ("lane_p0", "lane_p90", "lane_n0", "lane_n90")
MINIMUM_CYCLES = 4

Sample = namedtuple("Sample", "frequency_mhz phases spacings spacing_error_deg steps step_error_deg")


def lane_edges(path, level, start=0.0, lanes=LANES):
    """Rising edges of each lane at level from start on, from a wrdata file of the lanes in that order."""
    time, values = read_wrdata(path, lanes)
    edges = {}
    for lane in lanes:
        found = crossings(time, values[lane], level, "rise")
        edges[lane] = found[found >= start]
    return edges


def lane_phases(edges, lanes=LANES):
    """Mean frequency of the first lane and the phase of every lane after it, in degrees.

    Each whole cycle of the first lane must hold exactly one rising edge of every lane. A lane's phase is
    the mean over those cycles of its delay from the cycle's start in parts of that cycle, so a frequency
    that still drifts slowly does not bias it.
    """
    missing = [lane for lane in lanes if lane not in edges]
    if missing:
        raise MeasureError("no edges of " + ", ".join(missing))
    reference = np.asarray(edges[lanes[0]], dtype=float)
    if reference.size < MINIMUM_CYCLES + 1:
        raise MeasureError(f"{lanes[0]} has {reference.size} rising edges, fewer than {MINIMUM_CYCLES + 1}")
    periods = np.diff(reference)
    if not (np.all(np.isfinite(reference)) and np.all(periods > 0)):
        raise MeasureError(f"the edges of {lanes[0]} do not rise in time")

    # place each edge in its reference cycle
    phases = {}
    for lane in lanes:
        times = np.asarray(edges[lane], dtype=float)
        cycle = np.searchsorted(reference, times, side="right") - 1
        inside = (cycle >= 0) & (cycle < periods.size)
        counts = np.bincount(cycle[inside], minlength=periods.size)
        if np.any(counts != 1):
            first = int(np.nonzero(counts != 1)[0][0])
            raise MeasureError(f"{lane} has {counts[first]} rising edges in cycle {first + 1} of {lanes[0]}, "
                               "not one")
        cycle = cycle[inside]
        delays = (times[inside] - reference[cycle]) / periods[cycle]
        phases[lane] = 360.0 * float(np.mean(delays))

    frequency = periods.size / (reference[-1] - reference[0])
    return frequency, phases


def spacing_errors(phases, lanes):
    """Signed spacing from each lane to the next round the cycle, less 360 degrees over the lane count.

    A lane that comes late widens the spacing before it and narrows the one after it.
    """
    nominal = 360.0 / len(lanes)
    values = [phases[lane] for lane in lanes]
    return [(after - before) % 360.0 - nominal for before, after in zip(values, values[1:] + values[:1])]


def sample_figures(edges):
    """Frequency, quadrature spacings and 45-degree steps of one sample from its lane edges."""
    frequency, phases = lane_phases(edges)
    spacings = spacing_errors(phases, QUADRATURE)
    steps = spacing_errors(phases, LANES)
    return Sample(frequency / 1e6, phases, spacings, max(abs(value) for value in spacings), steps,
                  max(abs(value) for value in steps))


def usable_frequencies(frequencies):
    values = np.asarray(list(frequencies), dtype=float)
    if values.size < 2:
        raise MeasureError("a frequency spread needs two samples or more")
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise MeasureError("a frequency spread needs finite frequencies above zero")
    return values


def frequency_spread_pct(frequencies):
    """Highest less lowest frequency over their mean, in percent."""
    values = usable_frequencies(frequencies)
    return 100.0 * float(values.max() - values.min()) / float(values.mean())


def frequency_deviation_pct(frequencies):
    """Sample standard deviation of the frequencies over their mean, in percent."""
    values = usable_frequencies(frequencies)
    return 100.0 * float(np.std(values, ddof=1)) / float(values.mean())


def worst(figures):
    """Key and value of the largest figure in a mapping, such as seed to spacing error."""
    if not figures:
        raise MeasureError("no samples to take the worst of")
    bad = [key for key, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError("figures not finite for " + ", ".join(str(key) for key in bad))
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def summary(samples):
    """Worst and mean spacing error, worst step error and frequency spread over samples by seed."""
    seed, spacing = worst({seed: sample.spacing_error_deg for seed, sample in samples.items()})
    step_seed, step = worst({seed: sample.step_error_deg for seed, sample in samples.items()})
    frequencies = [sample.frequency_mhz for sample in samples.values()]
    return {
        "samples": len(samples),
        "spacing_error_worst_deg": spacing,
        "spacing_error_worst_seed": seed,
        "spacing_error_mean_deg": float(np.mean([sample.spacing_error_deg for sample in samples.values()])),
        "step_error_worst_deg": step,
        "step_error_worst_seed": step_seed,
        "frequency_lowest_mhz": min(frequencies),
        "frequency_highest_mhz": max(frequencies),
        "frequency_mean_mhz": float(np.mean(frequencies)),
        "frequency_spread_pct": frequency_spread_pct(frequencies),
        "frequency_deviation_pct": frequency_deviation_pct(frequencies),
    }
