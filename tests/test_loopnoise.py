"""Known-answer tests of the loop block noise conversions"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loopnoise  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

FREF = 62.5e6
DUTY = 195e-12 * FREF


def ramp(time, start, width, high=1.2, falling=False):
    """A linear edge from 0 to high (or back) that starts at start and lasts width."""
    value = high * np.clip((time - start) / width, 0, 1)
    return high - value if falling else value


def write_columns(path, time, waves):
    """Write waveforms as wrdata does, one (time, value) pair of columns a vector."""
    rows = [" ".join(f"{t:.9e} {wave[k]:.9e}" for wave in waves) for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


# Pump window

def test_flat_pump_density_scales_by_duty():
    on = np.full(loopnoise.WIDE_FREQUENCIES.size, 4e-22)
    averaged = loopnoise.gated_density(noise.FREQUENCIES, loopnoise.WIDE_FREQUENCIES, on, DUTY, FREF)
    assert averaged == pytest.approx(np.full(noise.FREQUENCIES.size, DUTY * 4e-22), rel=1e-3, abs=0)

    # twice the pulse, twice the noise
    double = loopnoise.gated_density(noise.FREQUENCIES, loopnoise.WIDE_FREQUENCIES, on, 2 * DUTY, FREF)
    assert double == pytest.approx(2 * averaged, rel=1e-3, abs=0)


def test_pump_flicker_scales_by_duty_squared():
    on = 1e-18 / loopnoise.WIDE_FREQUENCIES
    averaged = loopnoise.gated_density(noise.FREQUENCIES, loopnoise.WIDE_FREQUENCIES, on, DUTY, FREF)
    at = int(np.argmin(np.abs(noise.FREQUENCIES - 1e4)))
    assert averaged[at] == pytest.approx(DUTY ** 2 * 1e-18 / noise.FREQUENCIES[at], rel=0.01, abs=0)


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.1, 1.5])
def test_pump_window_needs_a_duty_cycle_inside_the_period(duty):
    on = np.full(loopnoise.WIDE_FREQUENCIES.size, 1e-22)
    with pytest.raises(MeasureError):
        loopnoise.gated_density(noise.FREQUENCIES, loopnoise.WIDE_FREQUENCIES, on, duty, FREF)


# Edge timing

def test_edge_jitter_from_noise_and_slew():
    assert loopnoise.edge_jitter(2e-3, 20e9) == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert loopnoise.edge_jitter(2e-3, -20e9) == pytest.approx(100e-15, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        loopnoise.edge_jitter(2e-3, 0.0)


def test_sampled_phase_of_a_known_edge_error():
    # 1 ps at 62.5 MHz is 3.927e-4 rad a reference edge
    density = loopnoise.sampled_phase(1e-12, FREF)
    assert density == pytest.approx(4.9348e-15, rel=1e-4, abs=0)

    # the density over 0 to fref / 2 holds the whole variance of the edge phase
    assert density * FREF / 2 == pytest.approx((2 * math.pi * FREF * 1e-12) ** 2, rel=1e-12, abs=0)


def test_flicker_phase_of_a_known_coefficient():
    densities = loopnoise.flicker_phase(1e-27, FREF, np.array([1e4, 1e6]))
    assert densities == pytest.approx([1.54213e-14, 1.54213e-16], rel=1e-4, abs=0)


def test_edge_source_adds_paths_in_power():
    paths = [(1e-26, 0.0, {"a_jitter_fs": 100.0}, 2.0), (3e-26, 0.0, {"b_jitter_fs": 173.0}, 3.0)]
    densities, figures, cpu = loopnoise.edge_source("divider", FREF, paths)
    assert figures["divider_jitter_fs"] == pytest.approx(200.0, rel=1e-9, abs=0)
    assert densities == pytest.approx(np.full(noise.FREQUENCIES.size, loopnoise.sampled_phase(2e-13, FREF)), rel=1e-6, abs=0)
    assert figures["divider_a_jitter_fs"] == 100.0 and cpu == 5.0


# Slew

def test_slew_of_a_linear_rising_edge():
    time = np.arange(0, 3e-9, 1e-12)
    at, slope = loopnoise.edge_slew(time, ramp(time, 1e-9, 100e-12), 0.6, "rise")
    assert at == pytest.approx(1.05e-9, abs=1e-15)
    assert slope == pytest.approx(12e9, rel=1e-6, abs=0)


def test_slew_of_a_falling_edge_has_its_sign_and_no_rising_crossing():
    time = np.arange(0, 3e-9, 1e-12)
    value = ramp(time, 1e-9, 50e-12, falling=True)
    with pytest.raises(MeasureError):
        loopnoise.edge_slew(time, value, 0.6, "rise")
    _, slope = loopnoise.edge_slew(time, value, 0.6, "fall")
    assert slope == pytest.approx(-24e9, rel=1e-6, abs=0)


@pytest.mark.parametrize("widths", [(50e-12, 100e-12), (100e-12, 50e-12)])
def test_slew_takes_the_last_edge_before_a_time(widths):
    time = np.arange(0, 6e-9, 1e-12)
    value = ramp(time, 1e-9, widths[0]) - ramp(time, 2e-9, 10e-12) + ramp(time, 4e-9, widths[1])
    _, last = loopnoise.edge_slew(time, value, 0.6, "rise")
    _, earlier = loopnoise.edge_slew(time, value, 0.6, "rise", before=3e-9)
    assert last == pytest.approx(1.2 / widths[1], rel=1e-6, abs=0)
    assert earlier == pytest.approx(1.2 / widths[0], rel=1e-6, abs=0)


def test_stage_slews_follow_the_path_back_from_its_last_edge(tmp_path):
    stages = (loopnoise.Stage("first", "a", "fall", None, "vin", {}),
              loopnoise.Stage("second", "b", "rise", "a", None, {}))
    time = np.arange(0, 4e-9, 1e-12)
    first = 1.2 - ramp(time, 1.0e-9, 50e-12) + ramp(time, 2.0e-9, 50e-12) - ramp(time, 3.0e-9, 40e-12)
    second = ramp(time, 1.03e-9, 30e-12) - ramp(time, 2.03e-9, 30e-12) + ramp(time, 3.03e-9, 60e-12)
    path = tmp_path / "edges.txt"
    write_columns(path, time, [first, second])
    slews = loopnoise.stage_slews(path, stages, 0.6)
    assert slews["second"][1] == pytest.approx(20e9, rel=1e-6, abs=0)
    assert slews["first"][1] == pytest.approx(-30e9, rel=1e-6, abs=0)
    assert slews["first"][0] < slews["second"][0]


def test_stage_slews_fail_when_a_stage_never_switches(tmp_path):
    stages = (loopnoise.Stage("first", "a", "fall", None, "vin", {}),
              loopnoise.Stage("second", "b", "rise", "a", None, {}))
    time = np.arange(0, 2e-9, 1e-12)
    path = tmp_path / "edges.txt"
    write_columns(path, time, [np.full(time.size, 1.2), ramp(time, 1e-9, 50e-12)])
    with pytest.raises(MeasureError):
        loopnoise.stage_slews(path, stages, 0.6)


# Spectrum files and noise listings

def spectrum_text(frequencies, densities):
    return "\n".join(f" {f:.10e}  {d:.10e} " for f, d in zip(frequencies, densities)) + "\n"


def test_spectrum_reads_back(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(spectrum_text(noise.FREQUENCIES, 1e-16 * np.ones(noise.FREQUENCIES.size)))
    assert loopnoise.read_spectrum(path) == pytest.approx(np.full(noise.FREQUENCIES.size, 1e-16), rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["", "\n", " 1.0e+03  not-a-number \n",
                                  spectrum_text(noise.FREQUENCIES[:-1], np.ones(50)),
                                  spectrum_text(noise.FREQUENCIES * 1.01, np.ones(51)),
                                  spectrum_text(noise.FREQUENCIES, -np.ones(51))])
def test_spectrum_without_good_data_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        loopnoise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopnoise.read_spectrum(tmp_path / "absent.txt")


LISTING = """\
inoise_total = 4.0e-08
onoise_total = 1.5e-06
onoise_total_n.xdut.xp0.nsg13_lv_pmos = 4.0e+13
onoise_total_n.xdut.xp0.nsg13_lv_pmos_flicker = 0.0000000000e+00
onoise_total_n.xdut.xp0.nsg13_lv_pmos_flicker = 5.0e-07
onoise_total_n.xdut.xp0.nsg13_lv_pmos_idid = 4.0e-07
onoise_total_n.xdut.xr1.nr1 = 2.0e-08
onoise_total_n.xdut.xr1.nr1_body 1/f noise = 1.0e-07
onoise_total_n.xdut.xr1.nr1_body thermal noise = 2.0e-07
onoise_total_rref = 3.0e-07
onoise_total_rref_1overf = 0.0e+00
onoise_total_rref_thermal = 3.0e-07
"""


def test_listing_splits_flicker_from_thermal(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text(LISTING)
    white, flicker = loopnoise.read_listing(path)
    assert flicker == pytest.approx(6e-7, rel=1e-9, abs=0)
    assert white == pytest.approx(9e-7, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["", LISTING.replace("onoise_total = 1.5e-06\n", ""),
                                  LISTING.replace("onoise_total = 1.5e-06", "onoise_total = 1.0e-07"),
                                  "onoise_total = 0\n"])
def test_listing_without_a_usable_total_fails(tmp_path, text):
    path = tmp_path / "listing.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        loopnoise.read_listing(path)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopnoise.read_listing(tmp_path / "absent.txt")


# Stage runs

def test_stage_deck_closes_and_reopens_its_holds():
    stages = (loopnoise.Stage("first", "xdut.a", "fall", None, "vref", {}),
              loopnoise.Stage("second", "xdut.b", "rise", "xdut.a", None, {"clk": 1.0}))
    text = loopnoise.edge_deck("run", stages, 1.2, "tran 1p 1n")
    assert "rhold1 xdut.a hold1 r={hr1} noisy=0" in text
    assert "rhold2 clk hold2 r={hr2} noisy=0" in text
    second = text[text.index("* stage second"):]
    assert "alterparam hr1=0.001" in second and "alterparam hr2=0.001" in second
    assert "alterparam hv2=1.2" in second and "alter vhold1 dc = $&fine" in second
    assert second.rstrip().endswith("alterparam hv2=0\n.endc")
    first = text[text.index("* stage first"):text.index("* stage second")]
    assert "alterparam" not in first and "alter vref dc = $&fine" in first


def test_stage_deck_without_holds_has_no_empty_parameter_line():
    stages = (loopnoise.Stage("only", "xdut.a", "fall", None, "vref", {}),)
    text = loopnoise.edge_deck("run", stages, 1.2, "tran 1p 1n")
    assert ".param" not in text and "vhold" not in text
