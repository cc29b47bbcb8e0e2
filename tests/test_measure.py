"""Known-answer tests of the loop and waveform measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

PERIOD = 16e-9


def square(time, edges, width, high=1.2, edge_time=100e-12):
    """A clock with linear edges: rising at each edge time, falling width later."""
    value = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge + edge_time / 2) / edge_time, 0, 1)
        fall = np.clip((time - edge - width + edge_time / 2) / edge_time, 0, 1)
        value += high * (rise - fall)
    return value


def test_crossings_rise_and_fall():
    time = np.linspace(0, 10e-9, 10001)
    value = square(time, [2e-9, 6e-9], 1e-9)
    rises = measure.crossings(time, value, 0.6, "rise")
    falls = measure.crossings(time, value, 0.6, "fall")
    assert np.allclose(rises, [2e-9, 6e-9], atol=1e-12)
    assert np.allclose(falls, [3e-9, 7e-9], atol=1e-12)


def test_crossings_reject_unequal_arrays():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


def test_oscillator_range_and_overlap():
    bands = [(300e6, 420e6), (380e6, 530e6), (480e6, 670e6)]
    low, high, overlaps = measure.oscillator_range(bands)
    assert low == 300e6 and high == 670e6
    assert overlaps == pytest.approx([100 * 40 / 380, 100 * 50 / 480], rel=1e-6, abs=0)


def test_oscillator_range_needs_tuning_bands():
    with pytest.raises(measure.MeasureError):
        measure.oscillator_range([(400e6, 300e6), (500e6, 600e6)])
    with pytest.raises(measure.MeasureError):
        measure.oscillator_range([(400e6, 500e6)])


def test_edge_offsets_sign():
    reference = np.arange(10) * PERIOD
    lagging = measure.edge_offsets(reference, reference + 50e-12, PERIOD)
    leading = measure.edge_offsets(reference, reference - 80e-12, PERIOD)
    assert np.allclose(lagging, 50e-12, rtol=1e-5, atol=0)
    assert np.allclose(leading, -80e-12, rtol=1e-5, atol=0)


def test_static_phase_error_is_magnitude_of_mean():
    reference = np.arange(40) * PERIOD
    feedback = reference - 30e-12
    feedback[-16:] = reference[-16:] + np.where(np.arange(16) % 2, 70e-12, 50e-12)
    assert measure.static_phase_error(reference, feedback, PERIOD) == pytest.approx(60e-12, rel=1e-6, abs=0)
    assert measure.static_phase_error(reference, 2 * reference - reference - 60e-12, PERIOD) == pytest.approx(60e-12, rel=1e-6, abs=0)


def test_static_phase_error_needs_edges():
    reference = np.arange(40) * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error(reference, reference[:5], PERIOD)


def test_count_errors():
    feedback = np.arange(6) * 9.0
    oscillator = np.arange(0, 46)
    oscillator = oscillator[oscillator != 20]
    counts = measure.count_per_period(feedback, oscillator)
    assert list(counts) == [9, 9, 8, 9, 9]
    assert measure.count_errors(feedback, oscillator, 9) == 1
    assert measure.count_errors(feedback, np.arange(0, 46), 9) == 0


def test_lock_cycles_counts_back_from_end():
    reference = np.arange(50) * PERIOD
    feedback = reference + 20e-12
    lock_time = np.array([0, 29.5 * PERIOD, 29.6 * PERIOD, 60 * PERIOD])
    lock_value = np.array([0, 0, 1.2, 1.2])
    assert measure.lock_cycles(reference, feedback, PERIOD, lock_time, lock_value, 0.6) == 20
    feedback_far = feedback.copy()
    feedback_far[45] += 0.6e-9
    assert measure.lock_cycles(reference, feedback_far, PERIOD, lock_time, lock_value, 0.6) == 4


def test_lock_cycles_with_counts():
    reference = np.arange(30) * PERIOD
    feedback = reference + 10e-12
    counts = np.full(feedback.size - 1, 9)
    counts[-3] = 8
    lock_time = np.array([0, 30 * PERIOD])
    lock_value = np.array([1.2, 1.2])
    held = measure.lock_cycles(reference, feedback, PERIOD, lock_time, lock_value, 0.6, counts=counts, ratio=9)
    assert held == 2


def test_correction_ratio_both_orders():
    reference = np.arange(12) * PERIOD
    shrinking = reference + np.linspace(100e-12, 40e-12, 12)
    growing = reference - np.linspace(40e-12, 100e-12, 12)
    assert measure.correction_ratio(reference, shrinking, PERIOD, 10) == pytest.approx((100 - 60 * 10 / 11) / 100, rel=1e-6, abs=0)
    assert measure.correction_ratio(reference, growing, PERIOD, 10) == pytest.approx((40 + 60 * 10 / 11) / 40, rel=1e-6, abs=0)


def test_average_power():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -2e-3, -1e-3)
    assert measure.average_power(time, current, 1.2, 60e-9, 100e-9) == pytest.approx(1.2e-3, rel=1e-6, abs=0)
    assert measure.average_power(time, current, 1.2, 0, 100e-9) == pytest.approx(1.8e-3, rel=1e-3, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 1.2, 50e-9, 200e-9)


def test_bandwidth_of_second_order_loop():
    # Type-II second-order loop: H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2).
    # Its -3 dB frequency is wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).
    natural = 2 * math.pi * 1e6
    for damping in (0.5, 1 / math.sqrt(2), 1.0):
        # wn^2 = I Kv / (N C) with Kv in Hz/V, and zeta = R C wn / 2
        capacitor, pump = 100e-12, 1e-4
        resistor = 2 * damping / (capacitor * natural)
        kvco_over_n = natural ** 2 * capacitor / pump
        impedance = lambda s, r=resistor, c=capacitor: r + 1 / (s * c)  # noqa: E731
        bandwidth, _ = measure.bandwidth_and_peaking(pump, impedance, kvco_over_n)
        a = 1 + 2 * damping ** 2
        expected = natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
        assert bandwidth == pytest.approx(expected, rel=1e-3, abs=0)


def test_peaking_of_second_order_loop():
    # Peaking of the type-II loop at zeta = 1: |H|^2 = (1 + 4 x^2) / ((1 - x^2)^2 + 4 x^2) with x = w / wn,
    # whose maximum, at x^2 = 1/2, is 4/3, that is 1.25 dB.
    natural, capacitor, pump = 2 * math.pi * 1e6, 100e-12, 1e-4
    resistor = 2 / (capacitor * natural)
    impedance = lambda s: resistor + 1 / (s * capacitor)  # noqa: E731
    _, peaking = measure.bandwidth_and_peaking(pump, impedance, natural ** 2 * capacitor / pump)
    expected = 10 * math.log10(4 / 3)
    assert peaking == pytest.approx(expected, abs=0.01)
    assert 1.2 < peaking < 1.3


def test_loop_budget_example():
    # Hualock architecture, Loop budget: 25 uA, 16 k, 38 pF, 0.7 pF, 10 k, 0.3 pF and a band gain of
    # 0.45 f per volt give 2.45 MHz and 0.95 dB in low gain, and 5.1 MHz with four times the current and 8 k.
    kvco_over_n = 0.45 * 62.5e6
    low = lambda s: measure.filter_impedance(s, 16e3, 38e-12, 0.7e-12, 10e3, 0.3e-12)  # noqa: E731
    high = lambda s: measure.filter_impedance(s, 8e3, 38e-12, 0.7e-12, 10e3, 0.3e-12)  # noqa: E731
    bandwidth, peaking = measure.bandwidth_and_peaking(25e-6, low, kvco_over_n)
    assert bandwidth == pytest.approx(2.45e6, rel=0.01, abs=0)
    assert peaking == pytest.approx(0.95, abs=0.05)
    bandwidth, _ = measure.bandwidth_and_peaking(100e-6, high, kvco_over_n)
    assert bandwidth == pytest.approx(5.1e6, rel=0.01, abs=0)


def test_bandwidth_needs_positive_gain():
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_and_peaking(-1e-6, lambda s: 1e3 + 0 * s, 1e6)


def test_figures_parse_and_fail_when_missing():
    text = "noise\nf_b0_lo_mhz = 312.5\nidd_ma = 1.5e0\nerror line = x\nf_b0_lo_mhz = 313\n"
    values = measure.figure_map(text, ["f_b0_lo_mhz", "idd_ma"])
    assert values == {"f_b0_lo_mhz": 313.0, "idd_ma": 1.5}
    with pytest.raises(measure.MeasureError):
        measure.figure_map(text, ["f_b1_lo_mhz"])
    with pytest.raises(measure.MeasureError):
        measure.figure_map("x = nan\n", ["x"])


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1 0 2\n 1e-9 1.5 1e-9 2.5\n")
    time, values = measure.read_wrdata(good, ["a", "b"])
    assert list(time) == [0, 1e-9] and list(values["b"]) == [2, 2.5]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 1 0 2\n 1e-9 x 1e-9 2.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text(" 0 1 0 2\n 1e-9 1.5\n 2e-9 1 2e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_oscillator_range_needs_slowest_band_first():
    with pytest.raises(measure.MeasureError):
        measure.oscillator_range([(480e6, 670e6), (300e6, 420e6)])


STEP = 30 / 360 * PERIOD
# Error after the step as a fraction of it: the peak past zero is 25% and the last edge outside 5% is the
# seventh after the step (0.08), with 0.02 after it, so the band is crossed half an edge later.
RESPONSE = [1.0, 0.6, 0.2, -0.15, -0.25, -0.1, 0.08, 0.02] + [0.01] * 10


def phase_trace(response, sign=1.0, offset=20e-12, before=10):
    fractions = np.concatenate((np.zeros(before), response))
    time = (np.arange(fractions.size) + 3) * PERIOD
    return time, offset + sign * STEP * fractions


def test_phase_step_known_answer():
    time, error = phase_trace(RESPONSE)
    assert measure.step_overshoot(time, error, STEP) == pytest.approx(25.0, rel=1e-6, abs=0)
    assert measure.step_settling(time, error, STEP) == pytest.approx(6.5 * PERIOD, rel=1e-6, abs=0)


def test_phase_step_either_sign():
    time, error = phase_trace(RESPONSE, sign=-1.0, offset=-35e-12)
    assert measure.step_overshoot(time, error, STEP) == pytest.approx(25.0, rel=1e-6, abs=0)
    assert measure.step_settling(time, error, STEP) == pytest.approx(6.5 * PERIOD, rel=1e-6, abs=0)


def test_phase_step_exponential():
    # A first-order response crosses 5% at tau ln 20 and never passes zero.
    tau = 200e-9
    response = np.exp(-np.arange(125) * PERIOD / tau)
    time, error = phase_trace(response)
    assert measure.step_settling(time, error, STEP) == pytest.approx(tau * math.log(20), abs=0.5e-9)
    assert measure.step_overshoot(time, error, STEP) == 0.0


def test_phase_step_too_short_fails():
    time, error = phase_trace(RESPONSE[:10])
    with pytest.raises(measure.MeasureError):
        measure.step_settling(time, error, STEP)
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot(time, error, STEP)
    time, error = phase_trace(RESPONSE[:6])
    with pytest.raises(measure.MeasureError):
        measure.step_settling(time, error, STEP)


def test_phase_step_needs_the_step():
    time, error = phase_trace(RESPONSE)
    with pytest.raises(measure.MeasureError):
        measure.step_settling(time, np.full(time.size, 20e-12), STEP)
    with pytest.raises(measure.MeasureError):
        measure.step_settling(time, error, 2 * STEP)
    error[14] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.step_settling(time, error, STEP)


def test_trace_round_trip_and_garbled(tmp_path):
    time, error = phase_trace(RESPONSE)
    path = tmp_path / "trace.txt"
    measure.write_trace(path, time, error)
    read_time, read_error = measure.read_trace(path)
    assert np.allclose(read_time, time, rtol=1e-12, atol=0) and np.allclose(read_error, error, rtol=1e-6, atol=0)
    for text in ("0 1e-12\n1.6e-8 x\n", "0 1e-12\n1.6e-8\n", "0 1e-12\n0 2e-12\n", "0 1e-12\n1.6e-8 nan\n", ""):
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_trace(path)
    with pytest.raises(measure.MeasureError):
        measure.read_trace(tmp_path / "missing.txt")


def test_worst_disagreement_both_orders():
    assert measure.disagreement(20.0, 23.0) == pytest.approx(15.0, rel=1e-6, abs=0)
    assert measure.disagreement(-20.0, -17.0) == pytest.approx(15.0, rel=1e-6, abs=0)
    assert measure.worst_disagreement([(10.0, 11.0), (20.0, 30.0)]) == pytest.approx(50.0, rel=1e-6, abs=0)
    assert measure.worst_disagreement([(20.0, 30.0), (10.0, 11.0)]) == pytest.approx(50.0, rel=1e-6, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.disagreement(0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_disagreement([])


def test_phase_step_zero_from_the_last_edges():
    # The error before the step may still drift; zero is the mean of the last four edges before it.
    time, error = phase_trace(RESPONSE)
    error[:6] += 50e-12
    assert measure.step_overshoot(time, error, STEP) == pytest.approx(25.0, rel=1e-6, abs=0)
    assert measure.step_settling(time, error, STEP) == pytest.approx(6.5 * PERIOD, rel=1e-6, abs=0)


# Tuning curves over temperature

GRID = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
CURVE = [400e6, 450e6, 500e6, 560e6, 600e6, 650e6, 700e6]


def test_frequency_at_inside_the_grid():
    assert measure.frequency_at(GRID, CURVE, 0.55) == pytest.approx(530e6, rel=1e-6, abs=0)
    assert measure.frequency_at(GRID, CURVE, 0.3) == pytest.approx(400e6, rel=1e-6, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.frequency_at(GRID, CURVE, 0.95)


def test_holding_voltage_inside_and_beyond_the_curve():
    assert measure.holding_voltage(GRID, CURVE, 530e6) == pytest.approx(0.55, rel=1e-6, abs=0)
    assert measure.holding_voltage(GRID, CURVE, 450e6) == pytest.approx(0.4, rel=1e-6, abs=0)
    # beyond the ends the end segments carry on, at 0.1 V for 50 MHz
    assert measure.holding_voltage(GRID, CURVE, 725e6) == pytest.approx(0.95, rel=1e-6, abs=0)
    assert measure.holding_voltage(GRID, CURVE, 375e6) == pytest.approx(0.25, rel=1e-6, abs=0)


def test_holding_voltage_needs_a_rising_curve():
    with pytest.raises(measure.MeasureError):
        measure.holding_voltage(GRID, list(reversed(CURVE)), 500e6)
    with pytest.raises(measure.MeasureError):
        measure.holding_voltage(GRID, CURVE[:-1], 500e6)
    with pytest.raises(measure.MeasureError):
        measure.holding_voltage(GRID, CURVE[:-1] + [float("nan")], 500e6)


def test_hold_margin_inside_and_outside():
    assert measure.hold_margin(0.45, 0.3, 0.9) == pytest.approx(0.15, rel=1e-6, abs=0)
    assert measure.hold_margin(0.8, 0.3, 0.9) == pytest.approx(0.1, rel=1e-6, abs=0)
    assert measure.hold_margin(0.95, 0.3, 0.9) == pytest.approx(-0.05, rel=1e-6, abs=0)
    assert measure.hold_margin(0.25, 0.3, 0.9) == pytest.approx(-0.05, rel=1e-6, abs=0)


def test_drift_and_its_largest_either_way():
    drift = measure.drift_pct([400e6, 500e6, 600e6], [404e6, 490e6, 606e6])
    assert drift == pytest.approx([1.0, -2.0, 1.0], rel=1e-6, abs=0)
    assert measure.largest(drift) == pytest.approx(-2.0, rel=1e-6, abs=0)
    assert measure.largest([[1.0, 3.0], [-2.5, 0.0]]) == pytest.approx(3.0, rel=1e-6, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.drift_pct([400e6, 0.0], [400e6, 500e6])
    with pytest.raises(measure.MeasureError):
        measure.drift_pct([400e6], [400e6, 500e6])


# Charge per cycle near lock

SWEEP = np.arange(-100e-12, 101e-12, 20e-12)


def test_charge_slope_known_answer():
    # 25 uA through a balance point at +12 ps
    charges = 25e-6 * (SWEEP - 12e-12)
    slope, balance = measure.charge_slope(SWEEP, charges)
    assert slope == pytest.approx(25e-6, rel=1e-6, abs=0)
    assert balance == pytest.approx(12e-12, rel=1e-6, abs=0)

    # points beyond the span leave the fit
    wide = np.concatenate([[-300e-12, -200e-12], SWEEP, [200e-12, 300e-12]])
    bent = 25e-6 * (wide - 12e-12) + np.where(np.abs(wide) > 150e-12, np.sign(wide) * 3e-15, 0.0)
    slope, _ = measure.charge_slope(wide, bent)
    assert slope == pytest.approx(25e-6, rel=1e-6, abs=0)
    slope, _ = measure.charge_slope(wide, bent, span=400e-12)
    assert slope != pytest.approx(25e-6, rel=0.01, abs=0)


def test_charge_slope_of_least_squares_not_two_points():
    # a kink at the zero crossing: the two points that straddle it give 40 uA, the line over all gives less
    charges = np.where(SWEEP < 0, 20e-6 * SWEEP, 40e-6 * SWEEP)
    slope, balance = measure.charge_slope(SWEEP, charges)
    assert balance == pytest.approx(0.0, abs=1e-18)
    expected, _ = np.polyfit(SWEEP, charges, 1)
    assert slope == pytest.approx(expected, rel=1e-6, abs=0)
    assert slope < 35e-6


def test_charge_slope_keeps_its_sign_and_needs_rising_offsets():
    slope, balance = measure.charge_slope(SWEEP, -18e-6 * (SWEEP + 30e-12))
    assert slope == pytest.approx(-18e-6, rel=1e-6, abs=0)
    assert balance == pytest.approx(-30e-12, rel=1e-6, abs=0)
    with pytest.raises(measure.MeasureError, match="increase"):
        measure.charge_slope(SWEEP[::-1], 25e-6 * SWEEP[::-1])
    swapped = SWEEP.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    with pytest.raises(measure.MeasureError, match="increase"):
        measure.charge_slope(swapped, 25e-6 * SWEEP)


@pytest.mark.parametrize("offsets, charges, message", [
    (SWEEP[:2], 25e-6 * SWEEP[:2], "at least"),
    (SWEEP, 25e-6 * SWEEP[:-1], "equal length"),
    (SWEEP, np.where(SWEEP > 50e-12, np.nan, 25e-6 * SWEEP), "finite"),
    (SWEEP, 25e-6 * SWEEP + 1e-14, "does not cross zero"),
    (np.array([-100e-12, 0, 300e-12, 400e-12]), np.array([-1e-15, 1e-16, 2e-15, 3e-15]), "fewer than 3 points"),
])
def test_charge_slope_fails_on_bad_points(offsets, charges, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.charge_slope(offsets, charges)


def pump_entries(up_scale=1.0):
    grid = [round(0.30 + 0.05 * k, 2) for k in range(13)]
    return {"pump_vout_v": grid,
            "pump_up_a": [up_scale * (26e-6 - 4e-6 * (v - 0.6)) for v in grid],
            "pump_down_a": [24e-6 + 4e-6 * (v - 0.6) for v in grid],
            "pump_bit_a": [1.6e-6, 3.2e-6, 6.4e-6, 12.8e-6, 25e-6],
            "pump_step_gain": [1.0, 1.5, 2.0, 4.0],
            "pump_charge_v": [0.5],
            "pump_charge_offset_s": list(SWEEP),
            "pump_charge_low_c": list(27e-6 * (SWEEP - 5e-12)),
            "pump_charge_high_c": list(-88e-6 * (SWEEP + 5e-12))}


def test_pump_dc_current_known_answer():
    # at 0.5 V up is 26.4 uA and down 23.6 uA against 26 uA at 0.6 V, so the mean is 25 * 25 / 26 uA
    entries = pump_entries()
    assert measure.pump_dc_current(entries, 0, 0.5) == pytest.approx(25e-6 * 25 / 26, rel=1e-6, abs=0)
    assert measure.pump_dc_current(entries, 3, 0.5) == pytest.approx(4 * 25e-6 * 25 / 26, rel=1e-6, abs=0)

    # the bit current sets the level, not the up curve's own scale
    assert measure.pump_dc_current(pump_entries(2.0), 0, 0.5) == pytest.approx(25e-6 * (52.8 + 23.6) / 2 / 52, rel=1e-6, abs=0)


def test_near_lock_ratios_known_answer_and_sign():
    ratios = measure.near_lock_ratios(pump_entries())
    assert ratios["low"] == pytest.approx(27 / (25 * 25 / 26), rel=1e-6, abs=0)
    assert ratios["high"] == pytest.approx(-88 / (4 * 25 * 25 / 26), rel=1e-6, abs=0)


@pytest.mark.parametrize("change", [{"pump_charge_v": [0.95]}, {"pump_bit_a": [1e-6] * 4},
                                    {"pump_up_a": [0.0] * 13, "pump_down_a": [0.0] * 13},
                                    {"pump_charge_high_c": [1e-15] * 11}, {"pump_charge_low_c": list(SWEEP)[:-1]}])
def test_near_lock_ratios_fail_on_bad_entries(change):
    with pytest.raises(measure.MeasureError):
        measure.near_lock_ratios({**pump_entries(), **change})
    entries = pump_entries()
    del entries["pump_charge_offset_s"]
    with pytest.raises(measure.MeasureError, match="pump_charge_offset_s"):
        measure.near_lock_ratios(entries)
