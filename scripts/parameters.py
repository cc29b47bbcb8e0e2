"""Block parameter file for the loop model"""

import math
from pathlib import Path

from measure import MeasureError, key_lines

PUMP_VOLTS = [round(0.30 + 0.05 * k, 2) for k in range(13)]
# The ring's tuning curves run over the pump's whole output range: 0.3 to 0.9 V, where the pump is linear,
# and 0.1 and 1.1 V, which the trim's test step and acquisition can reach (design review U7).
TUNE_VOLTS = [0.1] + [round(0.3 + 0.1 * k, 1) for k in range(7)] + [1.1]
PUMP_BITS = (1, 2, 4, 8, 16)
BANDS = 8


def figure(figures, bench, name, scale=1.0, positive=True):
    """One printed figure in SI units; it must be there, finite and, unless told otherwise, above zero."""
    value = figures.get(bench, {}).get(name)
    if value is None:
        raise MeasureError(f"the {bench} bench printed no {name}, which the block parameters need")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"the {bench} bench printed {name} = {value!r}, which is not a finite number")
    if positive and value <= 0:
        raise MeasureError(f"the {bench} bench printed {name} = {value!r}, which must be above zero")
    return value * scale


def pump_entries(figures):
    """Pump entries of the parameter file from the cp bench's figures."""
    entries = [("pump_vout_v", PUMP_VOLTS)]
    for key, prefix in (("pump_up_a", "iup"), ("pump_down_a", "idn")):
        entries.append((key, [figure(figures, "cp", f"{prefix}_v{round(volts * 100):03d}_ua", 1e-6)
                              for volts in PUMP_VOLTS]))
    entries.append(("pump_bit_a", [figure(figures, "cp", f"iup_c{bit}_ua", 1e-6) for bit in PUMP_BITS]))
    base = figure(figures, "cp", "iup_ua")
    entries.append(("pump_step_gain", [1.0] + [figure(figures, "cp", f"iup_s{step}_ua") / base for step in (1, 2, 3)]))
    leakage = figure(figures, "cp", "ileak_na", 1e-9, positive=False)
    if leakage < 0:
        raise MeasureError(f"the cp bench printed ileak_na = {leakage * 1e9!r}, a magnitude below zero")
    entries.append(("pump_leak_a", [leakage]))
    return entries


CHARGE_BENCHES = ("pfd_cp_slope", "pfd_cp_gain")
CHARGE_SERIES = ("offset_low_ps", "offset_high_ps", "charge_low_fc", "charge_high_fc")
CHARGE_MIN_POINTS = 5


def charge_bench(figures):
    """The charge-per-cycle bench that the figures hold, the fine sweep ahead of the coarse one."""
    for bench in CHARGE_BENCHES:
        if bench in figures:
            return bench
    raise MeasureError("no charge-per-cycle bench printed figures (" + " or ".join(CHARGE_BENCHES) + ")")


def charge_cycles(figures, bench):
    """Cycle numbers that the bench printed, in order; each of the four series must have every one."""
    numbers = {}
    for name in CHARGE_SERIES:
        numbers[name] = sorted(int(key[len(name) + 2:]) for key in figures[bench]
                               if key.startswith(name + "_c") and key[len(name) + 2:].isdigit())
    cycles = sorted(set().union(*numbers.values()))
    for name, found in numbers.items():
        missing = [cycle for cycle in cycles if cycle not in found]
        if missing:
            raise MeasureError(f"the {bench} bench printed no {name}_c{missing[0]}, which the block parameters need")
    if len(cycles) < CHARGE_MIN_POINTS:
        raise MeasureError(f"the {bench} bench printed {len(cycles)} cycles, fewer than {CHARGE_MIN_POINTS}")
    return cycles


def charge_entries(figures):
    """Charge-per-cycle entries of the parameter file from the pfd_cp_slope or pfd_cp_gain bench's figures:
    the held vctrl, the phase offset at the PFD's pins of each measured cycle, and the net charge into vctrl
    of each cycle at code 16 in step 0 (low) and in step 3 (high). Both halves of the transient must hold the
    same vctrl and offsets."""
    bench = charge_bench(figures)
    cycles = charge_cycles(figures, bench)

    def series(name, scale):
        return [figure(figures, bench, f"{name}_c{cycle}", scale, positive=False) for cycle in cycles]

    offsets, repeated = series("offset_low_ps", 1e-12), series("offset_high_ps", 1e-12)
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise MeasureError(f"the {bench} bench's offsets do not increase from cycle to cycle")
    if any(abs(a - b) > 2e-12 for a, b in zip(offsets, repeated)):
        raise MeasureError(f"the {bench} bench's two runs have offsets more than 2 ps apart")
    volts = figure(figures, bench, "vctrl_low_v")
    if abs(figure(figures, bench, "vctrl_high_v") - volts) > 1e-3:
        raise MeasureError(f"the {bench} bench's two runs held vctrl more than 1 mV apart")
    return [("pump_charge_v", [volts]),
            ("pump_charge_offset_s", offsets),
            ("pump_charge_low_c", series("charge_low_fc", 1e-15)),
            ("pump_charge_high_c", series("charge_high_fc", 1e-15))]


def filter_entries(figures):
    """Filter entries of the parameter file from the lpf bench's figures."""
    return [("filter_r_ohm", [figure(figures, "lpf", f"r_s{step}_kohm", 1e3) for step in range(4)]),
            ("filter_c1_f", [figure(figures, "lpf", "c1_pf", 1e-12)]),
            ("filter_c2_f", [figure(figures, "lpf", "c2_pf", 1e-12)]),
            ("filter_r3_ohm", [figure(figures, "lpf", "r3_kohm", 1e3)]),
            ("filter_c3_f", [figure(figures, "lpf", "c3_pf", 1e-12)]),
            ("filter_vp_v", [figure(figures, "lpf", "vp_mv", 1e-3)]),
            ("filter_rp_ohm", [figure(figures, "lpf", "rp_kohm", 1e3)])]


CLEAR_TOLERANCE_NS = 0.25


def detector_entries(figures):
    """Phase detector entries of the parameter file from the pfd bench's figures.

    The model takes the PFD's clear and its release at the flip-flops' clock edges, so the bench's clear and
    release times must match the ordinary feedback-to-down latency.
    """
    latency = figure(figures, "pfd", "tfb_dn_ps", 1e-3)
    for name in ("tclear_ns", "trelease_ns"):
        value = figure(figures, "pfd", name)
        if abs(value - latency) > CLEAR_TOLERANCE_NS:
            raise MeasureError(f"the pfd bench printed {name} = {value!r}, more than {CLEAR_TOLERANCE_NS} ns from "
                               f"the feedback-to-down latency of {latency:.3f} ns")
    return [("pfd_reset_s", [figure(figures, "pfd", "tpulse_ps", 1e-12)]),
            ("pfd_skew_s", [figure(figures, "pfd", "tfb_minus_ref_ps", 1e-12, positive=False)]),
            ("pfd_window_s", [figure(figures, "pfd", "thr_early_ns", 1e-9), figure(figures, "pfd", "thr_late_ns", 1e-9)]),
            ("pfd_miss_s", [figure(figures, "pfd", "tmiss_ns", 1e-9)])]


def oscillator_entries(figures, bands=tuple(range(BANDS))):
    """Oscillator, divider and bias entries of the parameter file from the vco, vco_start, div and bias benches.

    The ring's start comes from the vco_start bench, which enables the ring and its bias together from zero,
    so it counts from that joint enable and not from the bias block's readiness. bands lists the bands whose
    curves the file holds; the model refuses any run that reaches a band left out.
    """
    if not bands or any(band not in range(BANDS) for band in bands) or len(set(bands)) != len(bands):
        raise MeasureError(f"bands {bands!r} is not a list of distinct bands 0 to {BANDS - 1}")
    entries = [("osc_vtune_v", TUNE_VOLTS)]
    for band in sorted(bands):
        entries.append((f"osc_band{band}_hz", [figure(figures, "vco", f"f_b{band}_v{round(volts * 100):03d}_mhz", 1e6)
                                               for volts in TUNE_VOLTS]))
    entries.append(("osc_input_f", [figure(figures, "vco", "cin_ff", 1e-15)]))
    entries.append(("div_delay_s", [figure(figures, "div", "tclk_fb_ps", 1e-12)]))
    entries.append(("bias_start_s", [figure(figures, "bias", "tstart_ns", 1e-9)]))
    entries.append(("ring_start_s", [figure(figures, "vco_start", "ring_start_ns", 1e-9)]))
    return entries


def block_parameters(figures, fref, vdd, bands=tuple(range(BANDS))):
    """Entries of the parameter file in file order, as (key, list of values) in SI units.

    figures maps each bench name to the figures that it printed, and bands lists the ring's bands to hold.
    """
    return ([("fref_hz", [fref]), ("vdd_v", [vdd])] + pump_entries(figures) + charge_entries(figures) + filter_entries(figures)
            + detector_entries(figures) + oscillator_entries(figures, bands))


def read(path):
    """Entries of a parameter file, as (key, list of values), in file order.

    A missing file, a line that is not key = numbers, or a key given twice stops with a MeasureError.
    """
    entries, seen = [], set()
    for number, key, values in key_lines(path, "parameter file"):
        if not key.isidentifier() or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: not a key = numbers line: {key}")
        if key in seen:
            raise MeasureError(f"{path}:{number}: {key} is given twice")
        seen.add(key)
        entries.append((key, values))
    return entries


def replace(entries, fresh):
    """entries with the values of every key in fresh replaced; each fresh key must be there already."""
    known = {key for key, _ in entries}
    unknown = [key for key, _ in fresh if key not in known]
    if unknown:
        raise MeasureError("the parameter file has no " + ", ".join(unknown))
    values = dict(fresh)
    return [(key, values.get(key, old)) for key, old in entries]


def write_entries(path, entries, header):
    """Write entries under header lines (each given without its '# ')."""
    lines = [f"# {line}" for line in header]
    lines += [f"{key} = " + " ".join(f"{value:.9g}" for value in values) for key, values in entries]
    Path(path).write_text("\n".join(lines) + "\n")


def write(path, figures, corner, fref, vdd, generator, bands=tuple(range(BANDS))):
    """Write the parameter file from the benches' figures and return its entries.

    An earlier file at path is removed first, so that a failed run leaves none behind for the model. A file
    of fewer than every band says which bands it holds in its header.
    """
    path = Path(path)
    path.unlink(missing_ok=True)
    entries = block_parameters(figures, fref, vdd, bands)
    header = [f"Hualock block parameters at corner {corner}",
              f"Generated by {generator} from the block benches of the same run. Do not edit."]
    if len(bands) < BANDS:
        header.append("Ring bands measured: " + ", ".join(str(band) for band in sorted(bands))
                      + "; the model refuses a run that reaches any other band.")
    write_entries(path, entries, header)
    return entries
