"""Tests of the characterise script's own helpers"""

import importlib.machinery
import importlib.util
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
loader = importlib.machinery.SourceFileLoader("characterise", str(SCRIPTS / "characterise"))
characterise = importlib.util.module_from_spec(importlib.util.spec_from_loader("characterise", loader))
loader.exec_module(characterise)
import measure  # noqa: E402
import parameters  # noqa: E402
import spice  # noqa: E402
import test_parameters  # noqa: E402


def test_lock_voltage_interpolates_the_right_segment():
    curve = [400e6, 450e6, 500e6, 550e6, 600e6, 650e6, 700e6]
    assert characterise.lock_voltage(curve, 562.5e6) == pytest.approx(0.625)
    assert characterise.lock_voltage(curve, 400e6) == pytest.approx(0.3)


def test_lock_voltage_outside_the_curve_fails():
    curve = [400e6, 450e6, 500e6, 550e6, 600e6, 650e6, 700e6]
    with pytest.raises(spice.SimulationError):
        characterise.lock_voltage(curve, 710e6)
    with pytest.raises(spice.SimulationError):
        characterise.lock_voltage(list(reversed(curve)), 562.5e6)


def test_band_table_needs_every_band():
    figures = {f"f_b{k}_lo_mhz": 300 + k for k in range(8)}
    figures.update({f"f_b{k}_hi_mhz": 400 + k for k in range(8)})
    bands = characterise.band_table(figures)
    assert bands[0] == (300e6, 400e6) and bands[7] == (307e6, 407e6)
    del figures["f_b3_hi_mhz"]
    with pytest.raises(spice.SimulationError):
        characterise.band_table(figures)


def test_initial_conditions_reach_the_inner_capacitor_nodes():
    line = characterise.initial_conditions(0.5)
    assert line.startswith(".ic ")
    assert "v(vctrl)=0.500000" in line and "v(xlpf.zero)=0.500000" in line
    assert "v(xcp.rep)=0.500000" in line
    assert any(item.startswith("v(xlpf.xc") and ".1)=" in item for item in line.split())


def test_bits_most_significant_first():
    assert characterise.bits(9, 5) == [0, 1, 0, 0, 1]
    assert characterise.bits(6, 3) == [1, 1, 0]


def test_kit_cells_takes_only_missing_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    text = spice.kit_cells(["sg13g2_buf_1", "sg13g2_inv_1"], netlist)
    assert ".subckt sg13g2_inv_1" in text and ".subckt sg13g2_buf_1" not in text
    with pytest.raises(spice.SimulationError):
        spice.kit_cells(["sg13g2_nokit_1"], netlist)


def test_tuning_slope_of_the_segment():
    curve = [400e6, 450e6, 500e6, 560e6, 600e6, 650e6, 700e6]
    assert characterise.tuning_slope(curve, 0.55) == pytest.approx(600e6)
    assert characterise.tuning_slope(curve, 0.65) == pytest.approx(400e6)
    with pytest.raises(spice.SimulationError):
        characterise.tuning_slope(curve, 0.95)


# Loop model call, against a stand-in for the model's command line

STAND_IN = Path(__file__).resolve().parent / "cases" / "model_stand_in"


@pytest.fixture
def model_run(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, name="tt", vdd=1.2)
    parameter_file = tmp_path / "hualock.params"
    parameter_file.write_text("# stand-in\nfref_hz = 62500000\n")
    return corner, parameter_file


def test_model_rows_and_own_cpu(model_run, monkeypatch):
    monkeypatch.setenv("STAND_IN_MODE", "pass")
    figures, cpu, problem, misses = characterise.run_model(*model_run, STAND_IN)
    assert problem is None and misses == []
    assert set(characterise.MODEL_ROWS) <= set(figures)
    assert figures["cold_lock_us"] == 4.1 and figures["bw_high_n9_mhz"] == 5.3 and figures["code_n9"] == 19
    assert cpu == pytest.approx(0.25, abs=0.12)


def test_failed_model_run_is_a_miss_with_its_message_and_passed_figures(model_run, monkeypatch):
    monkeypatch.setenv("STAND_IN_MODE", "fail")
    figures, _, problem, misses = characterise.run_model(*model_run, STAND_IN)
    assert problem is None
    assert len(misses) == 1 and "lock lost 0.4 us after its first rise" in misses[0]
    assert "cold_lock_us" not in figures and figures["relock_us"] == 0.72


def test_failed_model_run_without_a_reason_fails(model_run, monkeypatch):
    monkeypatch.setenv("STAND_IN_MODE", "silent")
    _, _, problem, _ = characterise.run_model(*model_run, STAND_IN)
    assert "named no failed run" in problem


def test_model_crash_fails(model_run, monkeypatch):
    monkeypatch.setenv("STAND_IN_MODE", "crash")
    _, _, problem, _ = characterise.run_model(*model_run, STAND_IN)
    assert "exited 3" in problem and "segmentation fault" in problem


def test_model_leaving_a_row_out_fails(model_run, monkeypatch):
    monkeypatch.setenv("STAND_IN_MODE", "partial")
    _, _, problem, _ = characterise.run_model(*model_run, STAND_IN)
    assert problem.startswith("the model printed no cold_lock_us")


def test_model_rejecting_its_parameters_fails(model_run, monkeypatch):
    corner, parameter_file = model_run
    parameter_file.write_text("vdd_v = 1.2\n")
    monkeypatch.setenv("STAND_IN_MODE", "pass")
    _, _, problem, _ = characterise.run_model(corner, parameter_file, STAND_IN)
    assert "exited 2" in problem and "no fref_hz" in problem


def test_missing_model_fails(model_run):
    with pytest.raises(spice.SimulationError, match="missing"):
        characterise.run_model(*model_run, model_run[0].folder / "nokit-model")


# Block bench as a whole, with canned bench figures

def canned_results():
    """Bench figures as the block benches print them, from the typical corner's ring and a made-up pump."""
    figures = {bench: measure.figure_map("\n".join(lines)) for bench, lines in test_parameters.logs().items()}
    low = [298.2, 318.7, 341.7, 369.0, 400.0, 438.2, 483.7, 541.5]
    high = [470.6, 502.3, 537.9, 579.9, 627.2, 685.3, 754.1, 840.7]
    vco = figures["vco"]
    for band in range(8):
        curve = [low[band] + (high[band] - low[band]) * step / 6 for step in range(7)]
        vco[f"f_b{band}_lo_mhz"], vco[f"f_b{band}_hi_mhz"] = low[band], high[band]
        vco.update({f"f_b{band}_v{30 + 10 * step:03d}_mhz": value for step, value in enumerate(curve)})
        if band == 5:
            vco.update({f"f_tune_v{3 + step:02d}_mhz": value for step, value in enumerate(curve)})
    return {bench: (values, 1.0) for bench, values in figures.items()}


def run_blocks(tmp_path, monkeypatch, capsys, results, mode="pass"):
    corner = types.SimpleNamespace(folder=tmp_path, name="tt", vdd=1.2)
    # benches that the canned results leave out print nothing, but for the fine charge-per-cycle sweep
    slope = (measure.figure_map("\n".join(test_parameters.slope_lines())), 1.0)
    monkeypatch.setattr(characterise, "run_bench", lambda corner, name, **settings:
                        results.get(name, slope if name == "pfd_cp_slope" else ({}, 0.0)))
    run_blocks.early = []
    monkeypatch.setattr(characterise.isf, "ring_noise", lambda corner, band, volts: run_blocks.early.append((band, volts)))
    monkeypatch.setattr(characterise, "MODEL", STAND_IN)
    monkeypatch.setenv("STAND_IN_MODE", mode)
    error = None
    try:
        characterise.blocks(corner)
    except (spice.SimulationError, measure.MeasureError) as raised:
        error = raised
    captured = capsys.readouterr()
    names = [name for name, _ in measure.parse_figures(captured.out) if name != "band_overlap_pct"]
    assert len(names) == len(set(names)), "a figure printed twice"
    run_blocks.messages = captured.err
    return measure.figure_map(captured.out), error


def test_blocks_writes_parameters_and_prints_model_rows(tmp_path, monkeypatch, capsys):
    printed, error = run_blocks(tmp_path, monkeypatch, capsys, canned_results())
    assert error is None
    assert printed["cold_lock_us"] == 4.1 and printed["code_n6"] == 14
    assert printed["cpu_model_s"] == pytest.approx(0.25, abs=0.12)
    assert printed["cpu_vco_s"] == 1.0 and "lin_bw_low_n9_mhz" in printed
    assert printed["osc_min_mhz"] == pytest.approx(298.2) and printed["osc_max_mhz"] == pytest.approx(840.7)
    text = (tmp_path / "hualock.params").read_text()
    assert text.startswith("# Hualock block parameters at corner tt\n")
    assert "pfd_skew_s = -1.85e-12\n" in text


def test_blocks_starts_the_ring_noise_at_the_kept_band_and_lock_voltage_of_the_ring_bench(tmp_path, monkeypatch, capsys):
    # band 6 runs at 483.7 + 45.07 MHz for each 0.1 V from 0.3 V, so 562.5 MHz lies at 0.474852 V
    run_blocks(tmp_path, monkeypatch, capsys, canned_results())
    assert run_blocks.early == [(6, 0.474852)]
    assert "ring noise runs started early at band 6 and 0.474852 V" in run_blocks.messages


def test_early_ring_point_is_none_when_every_band_is_too_fast():
    vco = {key: value * 2 for key, value in canned_results()["vco"][0].items()}
    assert characterise.early_ring_point(vco) is None


def jitter_jobs(monkeypatch, calls):
    """Every noise job of the jitter estimate as a stand-in that records the ring's runs."""
    source = characterise.noise.Source("block", "stand_in", [1.0], {}, 0.0)
    monkeypatch.setattr(characterise.isf, "ring_noise", lambda corner, band, volts: calls.append((band, volts)) or
                        (None, [2.0], {"isf_kicks": 20}, {"isf_start": 1.0}))
    for module, name in ((characterise.loopnoise, "divider"), (characterise.loopnoise, "reference"),
                         (characterise.noise, "chain_noise"), (characterise.loopnoise, "pump"),
                         (characterise.loopnoise, "filter_resistors")):
        monkeypatch.setattr(module, name, lambda *arguments: source)


def test_jitter_takes_the_early_ring_runs_at_the_lock_point_alone(monkeypatch):
    from concurrent.futures import Future
    calls = []
    jitter_jobs(monkeypatch, calls)
    figures = {"pfd": {"tpulse_ps": 600.0}}
    early = Future()
    early.set_result((None, [3.0], {"isf_kicks": 20}, {"isf_start": 5.0}))
    sources = characterise.jitter_sources(None, figures, 6, 0.474851, 22, {(6, 0.474851): early})
    assert calls == [] and sources[0].densities == [3.0] and sources[0].cpu == 5.0
    # the model's lock point differs in band or in volts: the ring's runs are made again there
    for band, volts in ((5, 0.474851), (6, 0.474852)):
        sources = characterise.jitter_sources(None, figures, band, volts, 22, {(6, 0.474851): early})
        assert calls[-1] == (band, volts) and sources[0].densities == [2.0]
    sources = characterise.jitter_sources(None, figures, 6, 0.474851, 22)
    assert calls[-1] == (6, 0.474851) and len(calls) == 3


def test_blocks_leaves_the_rows_of_a_failed_model_run_unmet(tmp_path, monkeypatch, capsys):
    printed, error = run_blocks(tmp_path, monkeypatch, capsys, canned_results(), mode="fail")
    assert error is None
    assert "rows are left unmet: cold start failed: lock lost 0.4 us" in run_blocks.messages
    assert "cold_lock_us" not in printed and printed["relock_us"] == 0.72 and "cpu_model_s" in printed


def test_blocks_fails_when_the_model_crashes(tmp_path, monkeypatch, capsys):
    printed, error = run_blocks(tmp_path, monkeypatch, capsys, canned_results(), mode="crash")
    assert isinstance(error, spice.SimulationError) and "segmentation fault" in str(error)
    assert "cold_lock_us" not in printed and "cpu_model_s" in printed


def test_blocks_fails_on_a_missing_pump_figure_before_the_model(tmp_path, monkeypatch, capsys):
    results = canned_results()
    del results["cp"][0]["idn_v045_ua"]
    printed, error = run_blocks(tmp_path, monkeypatch, capsys, results)
    assert isinstance(error, measure.MeasureError) and "idn_v045_ua" in str(error)
    assert "cpu_model_s" not in printed and not (tmp_path / "hualock.params").exists()


# The loop bench's band and tuning curve from the ring bench, and its phase-step comparison

def ring_figures():
    """Band curves 40 MHz apart, each rising by 50 MHz for each 0.1 V, band 0 at 400 MHz at 0.3 V."""
    return {f"f_b{band}_v{30 + 10 * k:03d}_mhz": 400 + 40 * band + 50 * k for band in range(8) for k in range(7)}


def test_kept_band_is_the_fastest_at_or_below_the_target_at_vp():
    # At 0.4 V the bands run at 450 + 40 b MHz, and the target at N = 9 is 62.5 (144 - 2) / 16 = 554.7 MHz.
    vco = ring_figures()
    assert characterise.kept_band(vco, 9) == 2
    # raising band 3 to exactly the target keeps it; one kHz over does not
    vco["f_b3_v040_mhz"] = 62.5 * 142 / 16
    assert characterise.kept_band(vco, 9) == 3
    vco["f_b3_v040_mhz"] += 0.001
    assert characterise.kept_band(vco, 9) == 2


def test_kept_band_fails_when_every_band_is_too_fast_or_one_is_missing():
    vco = {key: value + 1000 for key, value in ring_figures().items()}
    with pytest.raises(spice.SimulationError):
        characterise.kept_band(vco, 9)
    vco = ring_figures()
    del vco["f_b5_v040_mhz"]
    with pytest.raises(spice.SimulationError):
        characterise.kept_band(vco, 9)


def test_band_curve_in_hertz_in_voltage_order():
    assert characterise.band_curve(ring_figures(), 2) == pytest.approx([480e6 + 50e6 * k for k in range(7)])
    vco = ring_figures()
    del vco["f_b2_v090_mhz"]
    with pytest.raises(spice.SimulationError):
        characterise.band_curve(vco, 2)


class Done:
    """A finished future."""

    def __init__(self, value=None, error=None):
        self.value, self.error = value, error

    def result(self):
        if self.error:
            raise self.error
        return self.value


def step_trace(path, overshoot, settle_edges):
    """A 1.333 ns phase step whose error falls linearly to -overshoot of the step over settle_edges edges,
    then returns to zero at once and stays for 16 edges."""
    period, step = 16e-9, 1.333e-9
    errors = [0.0] * 8 + [step]
    errors += [step * (1 - (1 + overshoot) * k / settle_edges) for k in range(1, settle_edges + 1)]
    errors += [0.0] * 16
    measure.write_trace(path, [k * period for k in range(len(errors))], errors)
    return path


def test_compare_steps_prints_both_runs_and_the_worse_mode(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(characterise, "STEP_SHIFT", 1.333e-9)
    spice_steps = {"low": Done((step_trace(tmp_path / "sl", 0.20, 20), 10.0)),
                   "high": Done((step_trace(tmp_path / "sh", 0.10, 10), 11.0))}
    model_steps = {"low": Done((step_trace(tmp_path / "ml", 0.20, 20), 0.1)),
                   "high": Done((step_trace(tmp_path / "mh", 0.15, 10), 0.1))}
    assert characterise.compare_steps(spice_steps, model_steps)
    figures = measure.figure_map(capsys.readouterr().out)
    assert figures["overshoot_low_spice_pct"] == pytest.approx(20.0, abs=0.5)
    assert figures["overshoot_high_model_pct"] == pytest.approx(15.0, abs=0.5)
    assert figures["cpu_step_high_spice_s"] == 11.0
    # the high mode disagrees by 50% of the transistor value, the low mode not at all
    assert figures["overshoot_error_pct"] == pytest.approx(50.0, abs=3)
    assert figures["settling_error_pct"] < 5


def test_compare_steps_leaves_the_agreement_rows_out_when_a_run_failed(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(characterise, "STEP_SHIFT", 1.333e-9)
    spice_steps = {"low": Done(error=measure.MeasureError("too few edges")),
                   "high": Done((step_trace(tmp_path / "sh", 0.10, 10), 11.0))}
    model_steps = {"low": Done((step_trace(tmp_path / "ml", 0.20, 20), 0.1)),
                   "high": Done((step_trace(tmp_path / "mh", 0.10, 10), 0.1))}
    assert not characterise.compare_steps(spice_steps, model_steps)
    captured = capsys.readouterr()
    figures = measure.figure_map(captured.out)
    assert "overshoot_error_pct" not in figures and "settling_error_pct" not in figures
    assert "overshoot_high_spice_pct" in figures and "overshoot_low_model_pct" in figures
    assert "too few edges" in captured.err


def test_ten_cycle_deck_runs_the_preset_code(monkeypatch):
    monkeypatch.setattr(characterise, "PRESET_CODE", 18)
    captured = {}

    def fake_fill(template, values):
        captured.update(values)
        return ""

    monkeypatch.setattr(characterise, "fill", fake_fill)
    monkeypatch.setattr(characterise, "write_parameters", lambda *arguments: None)
    class Stop(Exception):
        pass

    def stop(*arguments):
        raise Stop

    monkeypatch.setattr(characterise, "operating_point", stop)
    with pytest.raises(Stop):
        characterise.ten_cycle_deck(types.SimpleNamespace(netlist=None), 6, {}, "ten")
    assert captured["CODE"] == "high low low high low"
    assert (captured["BAND2"], captured["BAND1"], captured["BAND0"]) == ("high", "high", "low")
    line = next(line for line in (SCRIPTS.parent / "benches" / "loop_ten.sp").read_text().splitlines()
                if line.startswith("xcp "))
    assert "{{CODE}} low low hold_pump" in line


# The model's phase step, run on the hand-written typical parameters

TYPICAL = Path(__file__).resolve().parent / "cases" / "typical.params"


def test_model_phase_step_writes_a_trace_that_shows_the_step(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, name="tt")
    trace, cpu = characterise.model_phase_step(corner, TYPICAL, 6, "low")
    time, error = measure.read_trace(trace)
    jumps = np.diff(error)
    # the reference moves 30 degrees earlier, so the error jumps by about +T/12 = 1.333 ns once
    assert jumps.max() == pytest.approx(1.333e-9, rel=0.1)
    assert np.count_nonzero(np.abs(jumps) > 0.5e-9) == 1
    assert 0 <= cpu < 5


def test_model_phase_step_that_fails_raises(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, name="tt")
    broken = tmp_path / "broken.params"
    broken.write_text(TYPICAL.read_text().replace("fref_hz", "fref_mhz", 1))
    with pytest.raises(spice.SimulationError, match="exited 2"):
        characterise.model_phase_step(corner, broken, 6, "high")


def budget_figures(**changes):
    figures = {"bw_low_n6_mhz": 2.6, "peaking_low_n6_db": 0.9, "code_n6": 17,
               "bw_low_n9_mhz": 2.6, "peaking_low_n9_db": 0.9, "code_n9": 18}
    figures.update(changes)
    return figures


def test_budget_met_at_its_centre():
    assert characterise.budget_misses(budget_figures()) == []


@pytest.mark.parametrize("name, value, words", [
    ("bw_low_n9_mhz", 2.6 * 1.14, "N = 9: low-gain bandwidth"),
    ("bw_low_n9_mhz", 2.6 * 0.86, "N = 9: low-gain bandwidth"),
    ("bw_low_n6_mhz", 1.3, "N = 6: low-gain bandwidth"),
    ("peaking_low_n6_db", 1.01, "N = 6: low-gain peaking"),
    ("code_n9", 11, "N = 9: trimmed code 11"),
])
def test_budget_miss_is_named(name, value, words):
    misses = characterise.budget_misses(budget_figures(**{name: value}))
    assert len(misses) == 1 and misses[0].startswith(words)


def test_budget_edges_hold():
    assert characterise.budget_misses(budget_figures(bw_low_n9_mhz=2.6 * 1.12, bw_low_n6_mhz=2.6 * 0.88,
                                                     peaking_low_n9_db=1.0, code_n6=12)) == []


@pytest.mark.parametrize("changes", [{"code_n6": None}, {"bw_low_n9_mhz": float("nan")}, {"peaking_low_n9_db": "1.2"}])
def test_budget_without_a_usable_figure_fails(changes):
    figures = budget_figures(**changes)
    figures = {key: value for key, value in figures.items() if value is not None}
    with pytest.raises(measure.MeasureError):
        characterise.budget_misses(figures)


def test_budget_check_needs_the_typical_corner():
    corner = types.SimpleNamespace(name="ss")
    with pytest.raises(spice.SimulationError, match="typical"):
        characterise.budget(corner)


def test_ten_cycle_start_takes_the_two_periods_around_the_capture():
    feedback = np.array([144.0, 160.0, 176.0, 192.2, 208.2]) * 1e-9
    reference = np.array([191.98, 207.98]) * 1e-9
    edges, frequency = characterise.ten_cycle_start(feedback, reference, 170e-9)
    assert edges[0] == pytest.approx(176e-9) and edges.size == 3
    assert frequency == pytest.approx(18 / 32.2e-9)


@pytest.mark.parametrize("reference", [[175.9e-9], [192.3e-9], []])
def test_ten_cycle_start_needs_the_reference_after_the_capture(reference):
    feedback = np.array([160.0, 176.0, 192.0, 208.0]) * 1e-9
    with pytest.raises(measure.MeasureError, match="reference did not start"):
        characterise.ten_cycle_start(feedback, reference, 170e-9)


def test_ten_cycle_start_needs_an_edge_before_the_capture():
    feedback = np.array([176.0, 192.0, 208.0]) * 1e-9
    with pytest.raises(measure.MeasureError, match="before and two after"):
        characterise.ten_cycle_start(feedback, [190e-9], 170e-9)


# Temperature swing after calibration

def swing_curves(hot_scale=1.05):
    """Tuning curves of the made-up ring of ring_figures at cold, and the same ring hot_scale faster hot."""
    cold = [characterise.band_curve(ring_figures(), band) for band in range(8)]
    return {"cold": cold, "hot": [[hot_scale * value for value in curve] for curve in cold]}


def test_hold_margin_known_answer_in_both_directions():
    # At N = 9 the search keeps bands up to 554.69 MHz at VP. Cold at 0.40 V band 2 runs 530 MHz, and hot
    # band 2 reaches 562.5 MHz 6 MHz above its 556.5 MHz at 0.4 V, at 0.4 + 0.1 x 6 / 52.5 V. Hot at 0.42 V
    # band 1 runs 525 MHz, and cold band 1 reaches 562.5 MHz at 0.5 + 0.1 x 22.5 / 50 = 0.545 V.
    cases = characterise.hold_cases(swing_curves(), {"cold": 0.40, "hot": 0.42})
    band, volts, margin = cases[9, "cold", "hot"]
    assert band == 2 and volts == pytest.approx(0.4 + 0.1 * 6 / 52.5)
    assert margin == pytest.approx(1e3 * 0.1 * 6 / 52.5 + 100, abs=1e-6)
    band, volts, margin = cases[9, "hot", "cold"]
    assert band == 1 and volts == pytest.approx(0.545) and margin == pytest.approx(245)

    # At N = 8 the cold search keeps band 1 (490 MHz) and hot band 1 reaches 500 MHz at 0.3724 V.
    band, volts, margin = cases[8, "cold", "hot"]
    assert band == 1 and margin == pytest.approx(1e3 * 0.1 * 38 / 52.5, abs=1e-6)


def test_hold_margin_outside_the_band_is_negative_by_the_distance():
    # Hot band 2 runs 624 MHz at 0.3 V and rises 65 MHz for each 0.1 V, so 562.5 MHz lies 94.6 mV below it.
    cases = characterise.hold_cases(swing_curves(hot_scale=1.3), {"cold": 0.40, "hot": 0.40}, ratios=(9,))
    band, volts, margin = cases[9, "cold", "hot"]
    assert band == 2 and margin == pytest.approx(-1e3 * 0.1 * 61.5 / 65, abs=1e-6)


def test_hold_case_is_unmet_where_calibration_fails():
    # At N = 6 every band runs faster than 367.2 MHz at VP, and at N = 9 a ring at 0.6 of its speed leaves
    # band 7 (730 x 0.6 = 438 MHz at VP) under 7/8 of the target.
    cases = characterise.hold_cases(swing_curves(), {"cold": 0.40, "hot": 0.40}, ratios=(6,))
    assert isinstance(cases[6, "cold", "hot"], characterise.CalibrationFailed)
    assert "faster than 367.2 MHz" in str(cases[6, "hot", "cold"])
    slow = swing_curves(hot_scale=0.6)
    cases = characterise.hold_cases(slow, {"cold": 0.40, "hot": 0.40}, ratios=(9,))
    assert "band 7 runs 438.0 MHz at VP" in str(cases[9, "hot", "cold"])
    assert cases[9, "cold", "hot"][0] == 2


def test_hold_case_needs_vp_on_the_tuning_grid():
    with pytest.raises(measure.MeasureError):
        characterise.hold_cases(swing_curves(), {"cold": 0.25, "hot": 0.40})


def ring_at(scale, bottom_0=None, top_7=None):
    """Ring bench figures of ring_figures scaled, with the ends of each band and, if given, band 0's bottom
    and band 7's top moved."""
    figures = {key: scale * value for key, value in ring_figures().items()}
    if bottom_0:
        figures["f_b0_v030_mhz"] = bottom_0
    if top_7:
        figures["f_b7_v090_mhz"] = top_7
    for band in range(8):
        figures[f"f_b{band}_lo_mhz"] = figures[f"f_b{band}_v030_mhz"]
        figures[f"f_b{band}_hi_mhz"] = figures[f"f_b{band}_v090_mhz"]
    return figures


def test_range_over_temperature_takes_the_worse_end_in_either_order():
    first, second = ring_at(1.0, bottom_0=320, top_7=840), ring_at(1.0, bottom_0=300, top_7=800)
    for cold, hot in ((first, second), (second, first)):
        low, high, ranges = characterise.range_over_temperature({"cold": cold, "hot": hot})
        assert low == pytest.approx(320e6) and high == pytest.approx(800e6)
        assert len(ranges["cold"][2]) == 7 and len(ranges["hot"][2]) == 7
    # band 0 tops out at 700 MHz, band 1 starts at 440 MHz
    assert ranges["cold"][2][0] == pytest.approx(100 * 260 / 440)


def test_ring_drift_by_band_and_point():
    cold, hot = ring_at(1.0), ring_at(1.04)
    hot["f_b5_v060_mhz"] = cold["f_b5_v060_mhz"] * 0.93
    drifts = characterise.ring_drift({"cold": cold, "hot": hot})
    assert len(drifts) == 8 and all(len(values) == 7 for values in drifts)
    assert measure.largest(drifts[5]) == pytest.approx(-7.0)
    assert measure.largest(drifts[0]) == pytest.approx(4.0)
    assert abs(measure.largest(drifts)) == pytest.approx(7.0)


def test_missing_ring_figure_stops_the_range_and_the_drift():
    cold, hot = ring_at(1.0), ring_at(1.04)
    del hot["f_b7_hi_mhz"]
    with pytest.raises(spice.SimulationError, match="f_b7_hi_mhz"):
        characterise.range_over_temperature({"cold": cold, "hot": hot})
    del cold["f_b3_v050_mhz"]
    with pytest.raises(spice.SimulationError, match="f_b3_v050_mhz"):
        characterise.ring_drift({"cold": cold, "hot": hot})


# Trim at one extreme and loop at the other, on the real model

def pump_doubled(path):
    """A copy of the typical parameters with every pump current and its charge per cycle doubled."""
    entries = dict(parameters.read(TYPICAL))
    doubled = [(key, [2 * value for value in entries[key]])
               for key in ("pump_up_a", "pump_down_a", "pump_bit_a", "pump_charge_low_c", "pump_charge_high_c")]
    parameters.write_entries(path, parameters.replace(parameters.read(TYPICAL), doubled),
                             ["pump currents and charge per cycle doubled"])
    return path


def test_trim_across_has_the_gain_of_twice_the_code(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, name="tt")
    hot = pump_doubled(tmp_path / "hot.params")
    cases, cpu = characterise.trim_across(corner, {"cold": TYPICAL, "hot": hot})
    assert set(cases) == {(ratio, calibrated, running) for ratio in (6, 9)
                          for calibrated, running in characterise.DIRECTIONS}
    assert "model_trim_cold" in cpu and "model_linear_n9_hot_to_cold" in cpu
    for ratio in (6, 9):
        # trimmed cold and run hot, the pump gives the DC current of twice the cold code
        case = cases[ratio, "cold", "hot"]
        doubled, _, _ = characterise.linear_at(corner, TYPICAL, ratio, case["band"], 2 * case["code"], "check")
        assert case["bw_low_dc_mhz"] == pytest.approx(doubled["bw_low_dc_mhz"], rel=0.01)
        assert case["bw_high_dc_mhz"] == pytest.approx(doubled["bw_high_dc_mhz"], rel=0.01)
        assert case["bw_low_mhz"] != pytest.approx(case["bw_low_dc_mhz"], rel=0.05)

        # trimmed hot, the loop runs cold at the hot code
        back = cases[ratio, "hot", "cold"]
        assert back["band"] == case["band"]
        same, _, _ = characterise.linear_at(corner, TYPICAL, ratio, back["band"], back["code"], "check")
        assert back["bw_low_mhz"] == pytest.approx(same["bw_low_mhz"], rel=1e-6)
        assert case["bw_low_mhz"] > 1.5 * back["bw_low_mhz"]


def test_linear_loop_outside_the_band_is_an_unmet_case(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, name="tt")
    figures, failure, _ = characterise.linear_at(corner, TYPICAL, 9, 0, 9, "outside")
    assert figures is None and "band 0 cannot reach" in failure


def test_trim_without_a_parameter_file_fails(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, name="tt")
    with pytest.raises(spice.SimulationError, match="exited 2"):
        characterise.trim_across(corner, {"cold": TYPICAL, "hot": tmp_path / "absent.params"})


# Temperature bench as a whole, with canned bench figures and model cases

def canned_extremes():
    cold = canned_results()
    hot = {bench: (dict(values), 2.0) for bench, (values, _) in canned_results().items()}
    for key in hot["vco"][0]:
        if key.startswith("f_"):
            hot["vco"][0][key] *= 1.04
    hot["lpf"][0]["vp_mv"] = 420
    return {"cold": cold, "hot": hot}


def run_temperature(tmp_path, monkeypatch, capsys, extremes, cases):
    corner = types.SimpleNamespace(folder=tmp_path, name="tt", vdd=1.2)
    monkeypatch.setattr(characterise, "run_extremes", lambda *arguments: extremes)
    monkeypatch.setattr(characterise, "trim_across", lambda *arguments: (cases, {"model_trim_cold": 0.01}))
    error = None
    try:
        characterise.temperature(corner, model=STAND_IN)
    except (spice.SimulationError, measure.MeasureError) as raised:
        error = raised
    captured = capsys.readouterr()
    run_temperature.messages = captured.err
    return measure.parse_figures(captured.out), error


def linear_case(band, code, low, high):
    return {"band": band, "code": code, "vlock_v": 0.5, "kvco_mhz_per_v": 300, "bw_low_mhz": low,
            "peaking_low_db": 0.9, "bw_high_mhz": high, "peaking_high_db": 1.0, "bw_low_dc_mhz": low / 1.05,
            "peaking_low_dc_db": 0.8, "bw_high_dc_mhz": high / 1.05, "peaking_high_dc_db": 0.9}


def test_temperature_prints_every_case_then_fails_on_the_unmet(tmp_path, monkeypatch, capsys):
    cases = {(6, "cold", "hot"): linear_case(1, 14, 2.9, 5.8), (6, "hot", "cold"): linear_case(1, 7, 2.1, 4.3),
             (9, "cold", "hot"): linear_case(5, 18, 2.8, 5.6),
             (9, "hot", "cold"): "the trim at hot failed (its cold start failed)"}
    printed, error = run_temperature(tmp_path, monkeypatch, capsys, canned_extremes(), cases)
    assert isinstance(error, spice.SimulationError) and "1 temperature case(s)" in str(error)
    assert "N = 9 trimmed at hot and run at cold" in str(error)
    values = {}
    for name, value in printed:
        values.setdefault(name, []).append(value)
    assert len(values["band_overlap_pct"]) == 14 and len(values["hold_margin_mv"]) == 8
    assert values["bw_low_mhz"] == [2.9, 2.1, 2.8] and values["bw_high_mhz"] == [5.8, 4.3, 5.6]
    assert values["bw_low_n6_hot_to_cold_mhz"] == [2.1] and "bw_low_n9_hot_to_cold_mhz" not in values
    assert values["osc_min_mhz"] == [pytest.approx(298.2 * 1.04)] and values["osc_max_mhz"] == [pytest.approx(840.7)]
    assert values["drift_pct"] == [pytest.approx(4.0)]
    assert values["cpu_vco_hot_s"] == [2.0] and values["cpu_model_trim_cold_s"] == [0.01]
    assert "unmet: no bandwidth at N = 9 trimmed at hot and run at cold" in run_temperature.messages
    for extreme, celsius in (("cold", -40), ("hot", 125)):
        text = (tmp_path / f"hualock_{extreme}.params").read_text()
        assert text.startswith(f"# Hualock block parameters at corner tt and {celsius} C\n")
        assert "scripts/characterise temperature" in text


def test_temperature_passes_when_every_case_is_computed(tmp_path, monkeypatch, capsys):
    cases = {(ratio, calibrated, running): linear_case(1, 14, 2.5, 5.2)
             for ratio in (6, 9) for calibrated, running in characterise.DIRECTIONS}
    printed, error = run_temperature(tmp_path, monkeypatch, capsys, canned_extremes(), cases)
    assert error is None and len([name for name, _ in printed if name == "bw_low_mhz"]) == 4


def test_temperature_fails_where_calibration_at_one_extreme_fails(tmp_path, monkeypatch, capsys):
    extremes = canned_extremes()
    for key in extremes["hot"]["vco"][0]:
        if key.startswith("f_"):
            extremes["hot"]["vco"][0][key] *= 3
    cases = {(ratio, calibrated, running): linear_case(1, 14, 2.5, 5.2)
             for ratio in (6, 9) for calibrated, running in characterise.DIRECTIONS}
    printed, error = run_temperature(tmp_path, monkeypatch, capsys, extremes, cases)
    assert isinstance(error, spice.SimulationError) and "since calibration at hot fails" in str(error)
    assert "hold_margin_n6_cold_to_hot_mv" in dict(printed) and "hold_margin_n6_hot_to_cold_mv" not in dict(printed)


def test_temperature_stops_on_a_missing_filter_figure(tmp_path, monkeypatch, capsys):
    extremes = canned_extremes()
    del extremes["hot"]["lpf"][0]["vp_mv"]
    printed, error = run_temperature(tmp_path, monkeypatch, capsys, extremes, {})
    assert isinstance(error, measure.MeasureError) and "vp_mv" in str(error)
    assert "hold_margin_mv" not in dict(printed) and not (tmp_path / "hualock_cold.params").exists()


class Recorder:
    """A corner that records the decks it is given to run."""

    def __init__(self, netlist):
        self.name, self.netlist, self.runs = "tt", netlist, {}

    def run(self, name, body, required=(), title=None):
        self.runs[name] = (body, title)
        return {"f": 1.0}, "", 3.0


def test_bench_at_an_extreme_sets_its_temperature_first(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    corner = Recorder(netlist)
    results = characterise.run_extremes(corner, ("vco", "lpf"))
    assert set(corner.runs) == {"vco_cold", "vco_hot", "lpf_cold", "lpf_hot"}
    assert results["hot"]["lpf"] == ({"f": 1.0}, 3.0)
    body, title = corner.runs["vco_cold"]
    assert body.startswith(".temp -40\n") and title == "vco at tt and -40 C"
    assert corner.runs["lpf_hot"][0].startswith(".temp 125\n")


def test_bench_run_once_serves_both_extremes_at_the_corner_temperature(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    corner = Recorder(netlist)
    results = characterise.run_extremes(corner, ("lpf",), ("pfd",))
    assert set(corner.runs) == {"lpf_cold", "lpf_hot", "pfd"}
    assert not corner.runs["pfd"][0].startswith(".temp")
    assert results["cold"]["pfd"] == ({"f": 1.0}, 3.0)
    assert results["hot"]["pfd"] == ({"f": 1.0}, 0.0)


# Loop bench as a whole, with canned blocks and loop runs

def run_loop(tmp_path, monkeypatch, low_step):
    corner = types.SimpleNamespace(folder=tmp_path, name="tt", vdd=1.2)
    monkeypatch.setattr(characterise, "COSIM", STAND_IN)
    monkeypatch.setattr(characterise, "STEP_SHIFT", 1.333e-9)
    canned = canned_results()
    ring_runs = []

    def ring_bench(corner, name, extreme=None, switches=None, run_name=None):
        # the ring bench as vco.sp prints it under each scope: every band at VP alone, or the masked bands
        assert extreme is None
        if name != "vco":
            assert switches == ({"delays_only": 1} if name == "div" else None) and run_name is None
            return canned[name]
        ring = switches
        ring_runs.append((run_name, ring))
        whole = canned["vco"][0]
        if ring == {"vp_only": 1}:
            return {key: value for key, value in whole.items() if key.endswith("_v040_mhz")}, 2.0
        bands = [band for band in range(8) if ring["band_mask"] >> band & 1]
        return {key: value for key, value in whole.items()
                if key == "cin_ff" or any(key.startswith(f"f_b{band}_v") for band in bands)}, 3.0

    monkeypatch.setattr(characterise, "run_bench", ring_bench)

    def settling(corner, curve, band, cin, divider):
        assert band == 6
        assert curve[0] == pytest.approx(483.7e6, rel=1e-9, abs=0)
        assert divider == pytest.approx((115e-12, 180e-12), rel=1e-9, abs=0)
        return 40, 5e-12, None, 1.0

    monkeypatch.setattr(characterise, "settling_run", settling)
    monkeypatch.setattr(characterise, "ten_cycle_run", lambda *arguments: {"count_errors": 0})
    steps = {"low": low_step, "high": (step_trace(tmp_path / "sh", 0.10, 10), 1.0)}

    def phase_step(corner, curve, band, cin, divider, gain):
        assert cin == pytest.approx(8.5e-15, rel=1e-9, abs=0)
        assert divider == pytest.approx((115e-12, 180e-12), rel=1e-9, abs=0)
        if isinstance(steps[gain], Exception):
            raise steps[gain]
        return steps[gain]

    monkeypatch.setattr(characterise, "phase_step_run", phase_step)
    monkeypatch.setattr(characterise, "model_phase_step",
                        lambda corner, path, band, gain, model=None: (step_trace(tmp_path / f"m{gain}", 0.10, 10), 0.1))
    characterise.loop(corner)
    return ring_runs


def test_loop_passes_when_both_phase_steps_are_measured(tmp_path, monkeypatch, capsys):
    ring_runs = run_loop(tmp_path, monkeypatch, (step_trace(tmp_path / "sl", 0.10, 10), 1.0))
    figures = measure.figure_map(capsys.readouterr().out)
    assert figures["lock_cycles"] == 40 and "settling_error_pct" in figures
    # the band search at VP keeps band 6; the second ring run holds it and band 4, the band at reset
    assert ring_runs == [("vco_search", {"vp_only": 1}), ("vco_bands", {"band_mask": 80})]
    assert figures["search_band"] == 6
    assert figures["cpu_vco_search_s"] == 2.0 and figures["cpu_vco_bands_s"] == 3.0
    written = (tmp_path / "hualock.params").read_text()
    assert [line.split()[0] for line in written.splitlines() if line.startswith("osc_band")] == \
        ["osc_band4_hz", "osc_band6_hz"]
    assert "Ring bands measured: 4, 6" in written


def test_loop_fails_when_a_phase_step_simulation_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(spice.SimulationError, match="phase step was not measured"):
        run_loop(tmp_path, monkeypatch, spice.SimulationError("loop_step_low: timestep too small"))
    assert "timestep too small" in capsys.readouterr().err


# Divider delays for the settling deck

def test_divider_delays_split_at_the_output_buffer():
    figures = {"div": {"tclk_fb_ps": 310.0, "tbuf_ps": 72.0}}
    assert characterise.divider_delays(figures) == pytest.approx((238e-12, 310e-12), rel=1e-9, abs=0)


@pytest.mark.parametrize("buffer", [310.0, 400.0])
def test_buffer_delay_outside_the_divider_delay_fails(buffer):
    with pytest.raises(measure.MeasureError, match="not inside its clock-to-fb delay"):
        characterise.divider_delays({"div": {"tclk_fb_ps": 310.0, "tbuf_ps": buffer}})


@pytest.mark.parametrize("missing", ["tclk_fb_ps", "tbuf_ps"])
def test_missing_divider_delay_fails(missing):
    figures = {"div": {"tclk_fb_ps": 310.0, "tbuf_ps": 72.0}}
    del figures["div"][missing]
    with pytest.raises(measure.MeasureError, match=f"printed no {missing}"):
        characterise.divider_delays(figures)


def test_bench_scope_changes_only_the_switches_named():
    for name, defaults in characterise.SWITCHES.items():
        body = spice.bench_body(SCRIPTS.parent / "benches" / f"{name}.sp")
        for switch, value in defaults.items():
            assert body.count(f".csparam {switch}={value}") == 1
        assert characterise.bench_scope(name, body) == body
    body = spice.bench_body(SCRIPTS.parent / "benches" / "vco.sp")
    lean = characterise.bench_scope("vco", body, band_change=0)
    assert ".csparam band_change=0" in lean and ".csparam vp_only=0" in lean and ".csparam band_mask=255" in lean
    assert lean.replace(".csparam band_change=0", ".csparam band_change=1") == body
    bands = characterise.bench_scope("vco", body, band_mask=(1 << 6) | (1 << 4))
    assert ".csparam band_mask=80" in bands and ".csparam band_mask=255" not in bands
    assert characterise.bench_scope("vco", body, vp_only=1).replace(".csparam vp_only=1", ".csparam vp_only=0") == body
    body = spice.bench_body(SCRIPTS.parent / "benches" / "div.sp")
    delays = characterise.bench_scope("div", body, delays_only=1)
    assert delays.replace(".csparam delays_only=1", ".csparam delays_only=0") == body and delays != body


def test_bench_scope_without_its_switch_line_or_with_a_switch_the_bench_lacks_fails():
    with pytest.raises(spice.SimulationError, match="band_change"):
        characterise.bench_scope("vco", "vring vdd vdd_ring 0\n", band_change=0)
    with pytest.raises(spice.SimulationError, match="band_mask"):
        characterise.bench_scope("vco", ".csparam band_mask=255\n.csparam band_mask=255\n", band_mask=16)
    with pytest.raises(spice.SimulationError, match="the vco bench has no switch one_band"):
        characterise.bench_scope("vco", ".csparam band_mask=255\n", one_band=4)
    with pytest.raises(spice.SimulationError, match="the div bench has no switch band_mask"):
        characterise.bench_scope("div", ".csparam band_mask=255\n", band_mask=16)
    with pytest.raises(spice.SimulationError, match="the pfd bench has no switch delays_only"):
        characterise.bench_scope("pfd", ".csparam delays_only=0\n", delays_only=1)


def test_temperature_runs_its_ring_without_band_changes_and_its_divider_for_delays_alone(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    corner = Recorder(netlist)
    characterise.run_extremes(corner, ("vco",), ("div",))
    assert ".csparam band_change=0" in corner.runs["vco_cold"][0] and ".csparam band_mask=255" in corner.runs["vco_hot"][0]
    assert ".csparam delays_only=1" in corner.runs["div"][0]


def test_loop_bands_are_the_kept_band_and_the_band_at_reset():
    assert characterise.loop_bands(6) == (4, 6)
    assert characterise.loop_bands(2) == (2, 4)
    assert characterise.loop_bands(4) == (4,)


def test_wake_band_is_the_sequencers_band_at_reset():
    text = (SCRIPTS.parent / "rtl" / "hualock_sequencer.sv").read_text()
    match = re.search(r"localparam logic \[2:0\] BAND_RESET = 3'd(\d);", text)
    assert match, "rtl/hualock_sequencer.sv has no BAND_RESET"
    assert int(match.group(1)) == characterise.WAKE_BAND

