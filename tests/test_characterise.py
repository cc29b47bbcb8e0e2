"""Tests of the characterise script's own helpers"""

import importlib.machinery
import importlib.util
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
    monkeypatch.setattr(characterise, "run_benches", lambda *arguments: results)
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
