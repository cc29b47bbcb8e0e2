"""Known-answer tests of the ring's impulse sensitivity and phase noise"""

import math
import os
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import isf  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1.78e-9
CHARGE = 3e-15


def edges(count=60, start=0.1):
    return (np.arange(count) + start) * PERIOD


def shifted(quiet, after, advance):
    """The quiet edges, with those after a time brought earlier by an advance."""
    kicked = quiet.copy()
    kicked[kicked > after] -= advance
    return kicked


# Reading one kick

def drifting(quiet, centre, advance, drift, ripple=0.0):
    """The quiet edges, brought earlier by an advance at a kick and then by a drift in seconds a cycle.

    The first edge after the kick is moved by a ripple as well, as the ring's own settling would.
    """
    kicked = quiet.copy()
    later = kicked > centre
    kicked[later] -= advance + drift * (kicked[later] - centre) / PERIOD
    kicked[np.argmax(later)] -= ripple
    return kicked


def test_earlier_edges_give_a_positive_sensitivity():
    quiet = edges()
    centre = 10.3 * PERIOD
    kicked = shifted(quiet, centre, 2e-12)
    advance, phase, drift = isf.kick_response(kicked, quiet, isf.kick_window(centre), PERIOD)
    assert advance == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert phase == pytest.approx(0.2, abs=1e-9)
    assert drift == pytest.approx(0, abs=1e-18)
    h = 2 * math.pi * advance / PERIOD / CHARGE
    assert h == pytest.approx(2 * math.pi * (2e-12 / PERIOD) / CHARGE, rel=1e-9)
    assert h > 0


def test_later_edges_give_a_negative_advance():
    quiet = edges()
    centre = 10.7 * PERIOD
    kicked = shifted(quiet, centre, -1.5e-12)
    advance, phase, _ = isf.kick_response(kicked, quiet, isf.kick_window(centre), PERIOD)
    assert advance == pytest.approx(-1.5e-12, rel=1e-9, abs=0)
    assert phase == pytest.approx(0.6, abs=1e-9)


def test_drift_after_a_kick_is_not_read_as_its_step():
    quiet = edges()
    centre = 20.3 * PERIOD
    kicked = drifting(quiet, centre, 2e-12, 60e-15, ripple=0.3e-12)
    advance, phase, drift = isf.kick_response(kicked, quiet, isf.kick_window(centre), PERIOD)
    assert advance == pytest.approx(2e-12, rel=1e-4, abs=0)
    assert phase == pytest.approx(0.2, abs=1e-9)
    assert drift == pytest.approx(-60e-15, rel=1e-3, abs=0)


def test_a_later_step_with_drift_reads_with_its_own_sign():
    quiet = edges()
    centre = 20.3 * PERIOD
    kicked = drifting(quiet, centre, -2e-12, 60e-15, ripple=-0.3e-12)
    advance, _, drift = isf.kick_response(kicked, quiet, isf.kick_window(centre), PERIOD)
    assert advance == pytest.approx(-2e-12, rel=1e-4, abs=0)
    assert drift == pytest.approx(-60e-15, rel=1e-3, abs=0)


def test_drift_before_a_kick_is_not_read_as_its_step():
    quiet = edges()
    centre = 20.3 * PERIOD
    kicked = drifting(quiet, 8.3 * PERIOD, 0.0, -40e-15)
    advance, _, drift = isf.kick_response(kicked, quiet, isf.kick_window(centre), PERIOD, previous=8.3 * PERIOD)
    assert advance == pytest.approx(0, abs=1e-18)
    assert drift == pytest.approx(40e-15, rel=1e-3, abs=0)


def test_phase_follows_the_kicked_ring_after_earlier_kicks():
    quiet = edges()
    kicked = shifted(quiet, 3 * PERIOD, 0.05 * PERIOD)
    centre = 20.1 * PERIOD
    _, phase, _ = isf.kick_response(kicked, quiet, isf.kick_window(centre), PERIOD)
    assert phase == pytest.approx(0.05, abs=1e-9)


def test_a_shift_at_the_kick_before_is_not_read_as_the_kick():
    quiet = edges()
    centre = 20.3 * PERIOD
    kicked = shifted(quiet, 12 * PERIOD, 2e-12)
    advance, _, _ = isf.kick_response(kicked, quiet, isf.kick_window(centre), PERIOD, previous=12 * PERIOD)
    assert advance == pytest.approx(0, abs=1e-18)


def test_a_shift_at_the_next_kick_is_not_read_as_the_kick():
    quiet = edges()
    centre = 10.3 * PERIOD
    kicked = shifted(quiet, 19.5 * PERIOD, 2e-12)
    advance, _, _ = isf.kick_response(kicked, quiet, isf.kick_window(centre), PERIOD, following=19.5 * PERIOD)
    assert advance == pytest.approx(0, abs=1e-18)


def test_too_few_edges_before_the_next_kick_fail():
    quiet = edges()
    centre = 10.3 * PERIOD
    with pytest.raises(MeasureError):
        isf.kick_response(quiet, quiet, isf.kick_window(centre), PERIOD, following=15.5 * PERIOD)


def test_too_few_edges_after_the_kick_before_fail():
    quiet = edges()
    centre = 10.3 * PERIOD
    with pytest.raises(MeasureError):
        isf.kick_response(quiet, quiet, isf.kick_window(centre), PERIOD, previous=5.5 * PERIOD)


def test_no_edges_after_a_kick_fails():
    quiet = edges()
    centre = 10.3 * PERIOD
    kicked = quiet[quiet < centre]
    with pytest.raises(MeasureError):
        isf.kick_response(kicked, quiet, isf.kick_window(centre), PERIOD)


def test_no_edges_before_a_kick_fails():
    quiet = edges()
    with pytest.raises(MeasureError):
        isf.kick_response(quiet, quiet, isf.kick_window(1.3 * PERIOD), PERIOD)


def test_rings_out_of_step_fail():
    quiet = edges()
    kicked = quiet + 0.4 * PERIOD
    with pytest.raises(MeasureError):
        isf.kick_response(kicked, quiet, isf.kick_window(10.3 * PERIOD), PERIOD)


def test_garbled_edges_fail():
    quiet = edges()
    window = isf.kick_window(20.3 * PERIOD)
    missing = np.delete(quiet, 24)
    unordered = quiet.copy()
    unordered[[24, 25]] = unordered[[25, 24]]
    broken = quiet.copy()
    broken[24] = np.nan
    for kicked, reference in ((quiet, missing), (unordered, quiet), (quiet, unordered), (broken, quiet),
                              (quiet, broken), (quiet[:, None], quiet)):
        with pytest.raises(MeasureError):
            isf.kick_response(kicked, reference, window, PERIOD)


# A whole kick sequence

def kicked_edges(quiet, schedule, sensitivity, scale_doubled=1.0, drifts=None):
    """Edges of a ring that each kick advances by h(phase) q T / 2 pi.

    After kick k the ring drifts by drifts[k] seconds a cycle until the next kick.
    """
    kicked = quiet.copy()
    for k, (centre, charge) in enumerate(schedule):
        phase = ((centre - kicked[kicked <= centre][-1]) / PERIOD) % 1
        advance = sensitivity(phase) * charge * PERIOD / (2 * math.pi)
        if charge == 2 * isf.KICK_CHARGE:
            advance *= scale_doubled
        kicked[kicked > centre] -= advance
        if drifts and k in drifts:
            end = schedule[k + 1][0] if k + 1 < len(schedule) else kicked[-1]
            kicked -= drifts[k] * np.clip(kicked - centre, 0, end - centre) / PERIOD
    return kicked


def shape(phase):
    return 1e12 * (1.5 + math.cos(2 * math.pi * (phase + 0.02)))


def test_sequence_gives_the_sensitivity_and_linearity():
    quiet = edges(count=300)
    schedule = isf.kick_schedule(quiet[5], PERIOD, kicks=8)
    kicked = kicked_edges(quiet, schedule, shape)
    phases, values, linearity, drift = isf.sensitivity(kicked, quiet, schedule, PERIOD)
    assert len(phases) == 8
    assert np.allclose(np.sort(phases), np.arange(8) / 8, atol=0.01)
    assert np.allclose(values, [shape(phase) for phase in phases], rtol=1e-6)
    assert linearity == pytest.approx(1, abs=0.005)
    assert drift == pytest.approx(0, abs=1e-18)


def test_sequence_reads_past_the_drift_after_each_kick():
    quiet = edges(count=300)
    schedule = isf.kick_schedule(quiet[5], PERIOD, kicks=8)
    drifts = {k: 40e-15 * (-1) ** k for k in range(len(schedule))}
    kicked = kicked_edges(quiet, schedule, shape, drifts=drifts)
    phases, values, linearity, _ = isf.sensitivity(kicked, quiet, schedule, PERIOD)
    assert np.allclose(values, [shape(phase) for phase in phases], rtol=1e-4)
    assert linearity == pytest.approx(1, abs=0.005)


def test_sequence_reads_a_doubled_kick_that_is_not_linear():
    quiet = edges(count=300)
    schedule = isf.kick_schedule(quiet[5], PERIOD, kicks=8)
    _, _, linear, _ = isf.sensitivity(kicked_edges(quiet, schedule, shape), quiet, schedule, PERIOD)
    _, _, strong, _ = isf.sensitivity(kicked_edges(quiet, schedule, shape, 1.1), quiet, schedule, PERIOD)
    assert strong / linear == pytest.approx(1.1, rel=1e-4)


def test_sequence_reports_the_largest_drift_in_either_order():
    quiet = edges(count=300)
    schedule = isf.kick_schedule(quiet[5], PERIOD, kicks=8)
    for drifts in ({2: 3e-15, 5: -8e-15}, {2: -8e-15, 5: 3e-15}):
        kicked = kicked_edges(quiet, schedule, shape, drifts=drifts)
        phases, values, _, drift = isf.sensitivity(kicked, quiet, schedule, PERIOD)
        assert drift == pytest.approx(8e-15, rel=1e-3, abs=0)
        assert np.allclose(values, [shape(phase) for phase in phases], rtol=1e-4)


def test_sequence_without_a_doubled_kick_fails():
    quiet = edges(count=300)
    schedule = [(centre, isf.KICK_CHARGE) for centre, _ in isf.kick_schedule(quiet[5], PERIOD, kicks=4)]
    with pytest.raises(MeasureError):
        isf.sensitivity(quiet, quiet, schedule, PERIOD)


def test_schedule_spreads_phases_and_doubles_the_second_kick():
    schedule = isf.kick_schedule(1e-9, PERIOD, kicks=20)
    charges = [charge for _, charge in schedule]
    assert charges[1] == 2 * charges[0] and charges.count(charges[0]) == 20
    phases = sorted((((centre - 1e-9) / PERIOD) % 1) for centre, _ in schedule)
    assert np.allclose(phases[1:], np.arange(20) / 20, atol=1e-9)
    gaps = np.diff([centre for centre, _ in schedule]) / PERIOD
    assert np.all(gaps >= isf.KICK_SPACING)


def test_kick_waveform_holds_each_charge():
    kicks = [(5e-9, 3e-15), (25e-9, 6e-15)]
    text = isf.kick_waveform(kicks, 40e-9)
    points = np.array([[float(word) for word in line.strip("+ ").split()] for line in text.split("\n")])
    assert points[0].tolist() == [0, 0] and points[-1][0] == pytest.approx(40e-9, rel=1e-6, abs=0)
    for (centre, charge) in kicks:
        inside = (points[:, 0] >= centre - 20e-12) & (points[:, 0] <= centre + 20e-12)
        area = np.trapezoid(points[inside, 1], points[inside, 0])
        assert area == pytest.approx(charge, rel=1e-6, abs=0)


def test_overlapping_kicks_fail():
    with pytest.raises(MeasureError):
        isf.kick_waveform([(5e-9, 3e-15), (5.005e-9, 3e-15)], 10e-9)


def test_settled_period_follows_a_geometric_approach():
    periods = 1.78e-9 - 4e-12 * 0.8 ** np.arange(20)
    found = isf.settled_period(np.concatenate([[0], np.cumsum(periods)]))
    assert found == pytest.approx(1.78e-9, rel=1e-9, abs=0)


def test_settled_period_of_a_steady_ring_is_its_period():
    assert isf.settled_period(edges(count=20)) == pytest.approx(PERIOD, rel=1e-12, abs=0)


def test_settled_period_needs_enough_edges():
    with pytest.raises(MeasureError):
        isf.settled_period(edges(count=8))


def test_periodic_interpolation_wraps_around_the_cycle():
    values = isf.periodic_interpolate([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.3, 0.95, 1.1])
    assert np.allclose(values, [1.5, 2.0, 1.75, 1.0])


def test_ring_inputs_set_the_band_bits_top_first():
    values = isf.ring_inputs(6, 0.65)
    assert (values["BAND2"], values["BAND1"], values["BAND0"]) == ("{vdd}", "{vdd}", "0")
    assert float(values["VTUNE"]) == pytest.approx(0.65)
    with pytest.raises(isf.SimulationError):
        isf.ring_inputs(8, 0.65)


def test_largest_gap_wraps_around_in_any_order():
    assert isf.largest_gap([0.9, 0.1, 0.5]) == pytest.approx(0.4)
    assert isf.largest_gap([0.5, 0.1, 0.9]) == pytest.approx(0.4)
    assert isf.largest_gap([0.05, 0.3, 0.95]) == pytest.approx(0.65)
    assert isf.largest_gap([0.95, 0.3, 0.05]) == pytest.approx(0.65)


def ring_of_slope(monkeypatch, slope):
    """Replace the settling run by a ring whose frequency rises linearly with vtune from 540 MHz at 0.6 V."""
    runs = []

    def settling_run(corner, name, band, volts, kicks, stop, period):
        runs.append(volts)
        frequency = 540e6 + slope * (volts - 0.6)
        time = np.linspace(0, stop, 40001)
        return time, {"quiet_p0": 0.6 + 0.6 * np.sin(2 * math.pi * frequency * time)}, 1.0

    monkeypatch.setattr(isf, "kick_run", settling_run)
    return runs


def test_holding_volts_follows_the_secant(monkeypatch):
    runs = ring_of_slope(monkeypatch, 400e6)
    volts, frequency, cpu = isf.holding_volts(types.SimpleNamespace(vdd=1.2), 5, 0.6)
    assert volts == pytest.approx(0.65625, abs=1e-5)
    assert frequency == pytest.approx(562.5e6, rel=1e-4)
    assert len(runs) == 3 and cpu == 3.0


def test_holding_volts_that_never_lands_fails(monkeypatch):
    ring_of_slope(monkeypatch, 100e6)
    with pytest.raises(MeasureError):
        isf.holding_volts(types.SimpleNamespace(vdd=1.2), 5, 0.6, tries=2)


# Held instants

def test_hold_points_take_the_last_full_cycle():
    time = np.linspace(0, 10 * PERIOD, 20001)
    waves = {f"quiet_{node}": 0.6 + 0.6 * np.sin(2 * math.pi * (time / PERIOD - k / 8))
             for k, node in enumerate(isf.RING_NODES)}
    quiet = np.arange(10) * PERIOD
    instants, voltages, swing = isf.hold_points(time, waves, quiet, PERIOD, count=8)
    assert instants[0] == pytest.approx(9 * PERIOD, rel=1e-9, abs=0)
    assert np.allclose(voltages["p0"], 0.6 + 0.6 * np.sin(2 * math.pi * np.arange(8) / 8), atol=1e-4)
    assert np.allclose(voltages["p45"], 0.6 + 0.6 * np.sin(2 * math.pi * (np.arange(8) - 1) / 8), atol=1e-4)
    assert swing == pytest.approx(1.2, abs=1e-4)


# Phase noise

def test_phase_noise_known_answer():
    h = np.array([2e12, 0, -2e12, 0])
    tables = [
        {"a": (1e-22, 4e-14), "c": (0.0, 1e-14)},
        {"a": (1e-22, 0.0)},
        {"a": (1e-22, 0.0), "b": (3e-22, 1e-14), "c": (0.0, 1e-14)},
        {"a": (1e-22, 0.0)},
    ]
    white, flicker = isf.phase_noise(h, tables, [1e6, 1e7])
    omega = 2 * math.pi * np.array([1e6, 1e7])
    assert np.allclose(white, 4000 / omega ** 2, rtol=1e-9, atol=0)
    assert np.allclose(flicker, 1e11 / np.array([1e6, 1e7]) / omega ** 2, rtol=1e-9, atol=0)


def test_phase_noise_needs_a_table_for_each_instant():
    with pytest.raises(MeasureError):
        isf.phase_noise([1e12, 2e12], [{"a": (1e-22, 0.0)}], [1e6])


def test_dbc_halves_the_single_sided_density():
    assert isf.dbc(2e-10) == pytest.approx(-100)


# Noise listings

LISTING = """inoise_total_n.xring.xvco.xminv_n_p0.nsg13_lv_nmos = 5.0e-10
onoise_total = 1.0e-13
onoise_total_n.xring.xvco.xminv_n_p0.nsg13_lv_nmos = 2.8e-07
onoise_total_n.xring.xvco.xminv_n_p0.nsg13_lv_nmos_flicker = 0.0
onoise_total_n.xring.xvco.xminv_n_p0.nsg13_lv_nmos_flicker = 2.0e-14
onoise_total_n.xring.xvco.xminv_n_p0.nsg13_lv_nmos_idid = 3.0e-14
onoise_total_n.xring.xvco.xminv_n_p0.nsg13_lv_nmos_igig = 1.0e-14
onoise_total_n.xring.xvco.xmbias_in.nsg13_lv_nmos = 1.0e-06
onoise_total_n.xring.xvco.xmbias_in.nsg13_lv_nmos_flicker = 5.0e-14
onoise_total_n.xring.xvco.xmbias_in.nsg13_lv_nmos_idid = 1.0e-14
onoise_total_n.xring.xbias.xr1.nr1 = 8.0e-08
onoise_total_n.xring.xbias.xr1.nr1_body 1/f noise = 1.0e-19
onoise_total_n.xring.xbias.xr1.nr1_body thermal noise = 7.0e-16
onoise_total_r.xring.xvco.xcband0_p0.r1 = 4.0e-24
onoise_total_r.xring.xvco.xcband0_p0.r1_1overf = 0.0
onoise_total_r.xring.xvco.xcband0_p0.r1_thermal = 4.0e-24
"""


def test_device_parts_add_parts_and_skip_device_lines():
    parts = noise.device_parts(LISTING)
    assert parts["xring.xvco.xminv_n_p0"] == pytest.approx((4.0e-14, 2.0e-14), rel=1e-9, abs=0)
    assert parts["xring.xvco.xmbias_in"] == pytest.approx((1.0e-14, 5.0e-14), rel=1e-9, abs=0)
    assert parts["xring.xbias.xr1"] == pytest.approx((7.0e-16, 1.0e-19), rel=1e-9, abs=0)
    assert parts["xring.xvco.xcband0_p0"] == pytest.approx((4.0e-24, 0.0), rel=1e-9, abs=0)


def test_ring_parts_keep_the_ring_alone_as_densities():
    devices = isf.ring_parts(LISTING, 1e3, 1e8)
    assert set(devices) == {"xring.xvco.xminv_n_p0", "xring.xvco.xcband0_p0"}
    white, flicker = devices["xring.xvco.xminv_n_p0"]
    assert white == pytest.approx(4.0e-14 / (1e8 - 1e3), rel=1e-9, abs=0)
    assert flicker == pytest.approx(2.0e-14 / math.log(1e5), rel=1e-9, abs=0)


def test_a_listing_without_devices_fails():
    with pytest.raises(MeasureError):
        noise.device_parts("onoise_total = 1.0e-13\ninoise_total = 2.0e-5\n")


def test_a_listing_without_ring_devices_fails():
    with pytest.raises(MeasureError):
        isf.ring_parts("onoise_total_n.xring.xbias.xm1.nsg13_lv_nmos_idid = 1e-14\n", 1e3, 1e8)


def test_instant_sections_need_every_instant_in_order():
    text = "isf instant 0\nfirst\nisf instant 1\nsecond\n"
    assert [section.strip() for section in isf.instant_sections(text, 2)] == ["first", "second"]
    with pytest.raises(MeasureError):
        isf.instant_sections(text, 3)
    with pytest.raises(MeasureError):
        isf.instant_sections("isf instant 1\nsecond\nisf instant 0\nfirst\n", 2)


def spot_lines(device, low_density, high_density):
    kind = "n" if "_n_" in device else "p"
    return (f"onoise_n.xring.xvco.{device}.nsg13_lv_{kind}mos[10] = {low_density:.6e}\n"
            f"onoise_n.xring.xvco.{device}.nsg13_lv_{kind}mos[40] = {high_density:.6e}\n")


def spot_case(busy_first):
    """Two instants: at the busier one the largest device (xmstarve_n_p0) is 5% off its spots, at the other 20%."""
    good = {"xring.xvco.xmstarve_n_p0": (2e-22, 1e-18), "xring.xvco.xminv_n_p0": (1e-22, 0.0)}
    poor = {"xring.xvco.xmstarve_n_p0": (1e-23, 1e-19), "xring.xvco.xminv_n_p0": (2e-23, 0.0)}
    good_text = (spot_lines("xmstarve_n_p0", (2e-22 + 1e-22) / 1.05, 2e-22 + 1e-25)
                 + spot_lines("xminv_n_p0", 1e-22, 1e-22))
    poor_text = spot_lines("xmstarve_n_p0", 1e-23 + 1e-23, 1e-23) + spot_lines("xminv_n_p0", 2e-23 / 1.2, 2e-23)
    if busy_first:
        return [good_text, poor_text], [good, poor]
    return [poor_text, good_text], [poor, good]


def test_spot_check_uses_the_busiest_instant_in_either_order():
    for busy_first, instant in ((True, 0), (False, 1)):
        sections, tables = spot_case(busy_first)
        device, busiest, error = isf.spot_check(sections, tables, 1e3)
        assert (device, busiest) == ("xmstarve_n_p0", instant)
        assert error == pytest.approx(0.05, rel=1e-4)


def test_spot_check_without_spot_lines_fails():
    _, tables = spot_case(True)
    with pytest.raises(MeasureError):
        isf.spot_check(["", ""], tables, 1e3)
