"""Tests of the quadrature spacing and the mismatch script"""

import importlib.machinery
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import quadrature  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

loader = importlib.machinery.SourceFileLoader("mismatch", str(SCRIPTS / "mismatch"))
mismatch = importlib.util.module_from_spec(importlib.util.spec_from_loader("mismatch", loader))
loader.exec_module(mismatch)

FREQUENCY = 562.5e6
PERIOD = 1 / FREQUENCY
NOMINAL = {lane: 45.0 * k for k, lane in enumerate(quadrature.LANES)}


def lane_edges(phases=None, cycles=12, start=40e-9, periods=None):
    """Rising edges of every lane at the given phases in degrees, over cycles of the first lane."""
    phases = dict(NOMINAL, **(phases or {}))
    if periods is None:
        periods = np.full(cycles, PERIOD)
    reference = start + np.concatenate(([0.0], np.cumsum(periods)))
    edges = {lane: reference[:-1] + np.asarray(periods) * phase / 360 for lane, phase in phases.items()}

    # close the last cycle with one more edge of the first lane
    edges[quadrature.LANES[0]] = reference
    return edges


def sample(spacing, step, frequency=562.5):
    return quadrature.Sample(frequency, {}, [], spacing, [], step)


# Spacing of one sample

def test_one_late_lane_gives_its_lateness():
    result = quadrature.sample_figures(lane_edges({"lane_p90": 92.0}))
    print(f"spacings {result.spacings}, steps {result.steps}")
    assert result.frequency_mhz == pytest.approx(562.5, rel=1e-9)
    assert result.spacing_error_deg == pytest.approx(2.0, abs=1e-9)
    assert result.spacings == pytest.approx([2.0, -2.0, 0.0, 0.0], abs=1e-9)
    assert result.step_error_deg == pytest.approx(2.0, abs=1e-9)
    assert result.steps == pytest.approx([0.0, 2.0, -2.0, 0, 0, 0, 0, 0], abs=1e-9)


def test_early_lane_narrows_the_spacing_before_it():
    result = quadrature.sample_figures(lane_edges({"lane_n0": 178.5}))
    assert result.spacings == pytest.approx([0.0, -1.5, 1.5, 0.0], abs=1e-9)
    assert result.spacing_error_deg == pytest.approx(1.5, abs=1e-9)


def test_wrap_from_the_last_lane_counts():
    result = quadrature.sample_figures(lane_edges({"lane_n90": 273.0, "lane_n135": 317.0}))
    assert result.spacings == pytest.approx([0.0, 0.0, 3.0, -3.0], abs=1e-9)
    assert result.steps[-1] == pytest.approx(-2.0, abs=1e-9)
    assert result.step_error_deg == pytest.approx(3.0, abs=1e-9)


def test_quadrature_takes_alternate_lanes():
    # a late Q+ lane moves the quadrature spacings, a late 45-degree lane only the steps
    result = quadrature.sample_figures(lane_edges({"lane_p45": 48.0}))
    assert result.spacing_error_deg == pytest.approx(0.0, abs=1e-9)
    assert result.step_error_deg == pytest.approx(3.0, abs=1e-9)


def test_phase_holds_while_the_frequency_drifts():
    periods = PERIOD * np.linspace(1.0, 1.005, 12)
    result = quadrature.sample_figures(lane_edges({"lane_p90": 91.0}, periods=periods))
    assert result.spacing_error_deg == pytest.approx(1.0, abs=1e-9)
    assert result.frequency_mhz == pytest.approx(12 / periods.sum() / 1e6, rel=1e-9)


def write_lanes(path, phases, level_shift=0.0, cycles=10, points=4000):
    """A wrdata file of square lanes: each rises at its phase and falls at its nominal phase plus half a cycle."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    columns = []
    for lane in quadrature.LANES:
        rise = (time * FREQUENCY - phases.get(lane, NOMINAL[lane]) / 360) % 1
        fall = (time * FREQUENCY - NOMINAL[lane] / 360 - 0.5) % 1
        high = (rise < fall).astype(float) * 1.2 + level_shift
        columns += [time, high]
    np.savetxt(path, np.column_stack(columns))


def test_rising_edges_from_a_waveform_file(tmp_path):
    # the late lane's falling edge stays on time, so falling edges would give no error
    path = tmp_path / "lanes.txt"
    write_lanes(path, {"lane_p90": 92.0})
    edges = quadrature.lane_edges(path, 0.6, start=2 * PERIOD)
    result = quadrature.sample_figures(edges)
    assert result.frequency_mhz == pytest.approx(562.5, rel=1e-3)
    assert result.spacing_error_deg == pytest.approx(2.0, abs=0.2)
    assert result.spacings[0] == pytest.approx(2.0, abs=0.2)


# Failures

def test_missing_edge_fails():
    edges = lane_edges({"lane_p90": 92.0})
    edges["lane_p90"] = np.delete(edges["lane_p90"], 5)
    with pytest.raises(MeasureError, match="lane_p90 has 0 rising edges in cycle 6"):
        quadrature.sample_figures(edges)


def test_extra_edge_fails():
    edges = lane_edges()
    edges["lane_n45"] = np.sort(np.append(edges["lane_n45"], edges["lane_n45"][3] + PERIOD / 8))
    with pytest.raises(MeasureError, match="lane_n45 has 2 rising edges"):
        quadrature.sample_figures(edges)


def test_missing_lane_fails():
    edges = lane_edges()
    del edges["lane_n90"]
    with pytest.raises(MeasureError, match="no edges of lane_n90"):
        quadrature.sample_figures(edges)


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError, match="fewer than"):
        quadrature.sample_figures(lane_edges(cycles=3))


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "lanes.txt"
    write_lanes(path, {})
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numbers"):
        quadrature.lane_edges(path, 0.6)
    path.write_text("\n".join(line.rsplit(" ", 2)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError, match="wrong width"):
        quadrature.lane_edges(path, 0.6)
    with pytest.raises(MeasureError, match="cannot read"):
        quadrature.lane_edges(tmp_path / "missing.txt", 0.6)


def test_lanes_that_never_cross_fail(tmp_path):
    path = tmp_path / "lanes.txt"
    write_lanes(path, {}, level_shift=1.0)
    with pytest.raises(MeasureError):
        quadrature.sample_figures(quadrature.lane_edges(path, 0.6))


# Figures over the samples

def test_worst_is_picked_in_both_orders():
    assert quadrature.worst({1: 1.25, 2: 3.5}) == (2, 3.5)
    assert quadrature.worst({1: 3.5, 2: 1.25}) == (1, 3.5)
    with pytest.raises(MeasureError):
        quadrature.worst({})
    with pytest.raises(MeasureError, match="not finite for 2"):
        quadrature.worst({1: 1.0, 2: math.nan})


def test_frequency_spread_known_answer():
    assert quadrature.frequency_spread_pct([540.0, 560.0, 550.0]) == pytest.approx(100 * 20 / 550)
    assert quadrature.frequency_spread_pct([560.0, 540.0]) == pytest.approx(100 * 20 / 550)


def test_frequency_deviation_known_answer():
    # 540, 560 and 550 MHz: a sample deviation of 10 MHz on a mean of 550
    assert quadrature.frequency_deviation_pct([540.0, 560.0, 550.0]) == pytest.approx(100 * 10 / 550)
    assert quadrature.frequency_deviation_pct([560.0, 540.0]) == pytest.approx(100 * 10 * 2 ** 0.5 / 550)


@pytest.mark.parametrize("frequencies", [[550.0], [550.0, math.nan], [550.0, 0.0], []])
def test_frequency_spread_needs_two_usable_samples(frequencies):
    with pytest.raises(MeasureError):
        quadrature.frequency_spread_pct(frequencies)
    with pytest.raises(MeasureError):
        quadrature.frequency_deviation_pct(frequencies)


def test_summary_in_both_orders():
    first = {1: sample(1.0, 2.5, 540.0), 2: sample(3.0, 1.5, 560.0), 3: sample(2.0, 0.5, 550.0)}
    for samples in (first, dict(reversed(list(first.items())))):
        figures = quadrature.summary(samples)
        assert figures["spacing_error_worst_deg"] == 3.0 and figures["spacing_error_worst_seed"] == 2
        assert figures["step_error_worst_deg"] == 2.5 and figures["step_error_worst_seed"] == 1
        assert figures["spacing_error_mean_deg"] == pytest.approx(2.0)
        assert figures["frequency_spread_pct"] == pytest.approx(100 * 20 / 550)
        assert figures["frequency_deviation_pct"] == pytest.approx(100 * 10 / 550)
        assert figures["samples"] == 3


# Script helpers

def test_band_bits():
    assert mismatch.band_bits(5) == (1, 0, 1)
    assert mismatch.band_bits(6) == (1, 1, 0)
    with pytest.raises(spice.SimulationError):
        mismatch.band_bits(8)


def test_secant_step_from_the_nearest_runs():
    points = {0.5: sample(0, 0, 505.0), 0.7: sample(0, 0, 581.0), 0.3: sample(0, 0, 420.0)}
    assert mismatch.next_vtune(points) == pytest.approx(0.5 + 57.5 * 0.2 / 76)
    with pytest.raises(spice.SimulationError, match="does not speed up"):
        mismatch.next_vtune({0.5: sample(0, 0, 581.0), 0.7: sample(0, 0, 505.0)})


def test_sample_deck_carries_its_seed_band_and_voltage(tmp_path):
    circuit, used = mismatch.ring_circuit()
    assert ".control" not in circuit.lower() and "xvco" in circuit
    corner = spice.Corner.standalone(tmp_path / "seed", "tt", mismatch.CELLS, mismatch=True)
    deck = mismatch.sample_deck(corner, circuit, used, 5, 0.6492, 7, "lanes.txt")
    assert ".options seed=7" in deck
    assert ".param vtune_v=0.649200 band2_v=1 band1_v=0 band0_v=1" in deck
    assert deck.count(".control") == 1 and "wrdata lanes.txt v(lane_p0)" in deck
    plain = mismatch.sample_deck(corner, circuit, used, 5, 0.6492, None, "lanes.txt")
    assert "seed" not in plain
