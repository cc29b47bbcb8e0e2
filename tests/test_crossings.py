"""Tests of the crossings script's own helpers"""

import importlib.machinery
import importlib.util
import math
import sys
import types
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
loader = importlib.machinery.SourceFileLoader("crossings", str(SCRIPTS / "crossings"))
crossings = importlib.util.module_from_spec(importlib.util.spec_from_loader("crossings", loader))
loader.exec_module(crossings)
import measure  # noqa: E402

LABELS = crossings.TUNE_LABELS


def ring_bench(bottom=300.0, tuning=0.4, step=0.1):
    """vco bench figures of eight bands, each tuning by `tuning` of its bottom, each band `step` above the last."""
    figures = {}
    for band in range(8):
        low = bottom * (1 + step) ** band
        for k, label in enumerate(LABELS):
            figures[f"f_b{band}_v{label}_mhz"] = low * (1 + tuning * k / 6)
        figures[f"f_b{band}_lo_mhz"] = low
        figures[f"f_b{band}_hi_mhz"] = low * (1 + tuning)
    return figures


# Judging

def test_judge_limits():
    requirement = crossings.Requirement(150, 250, "150 to 250 ps", "source")
    assert crossings.judge(200.0, requirement) == (True, "")
    assert crossings.judge(150.0, requirement) == (True, "")
    assert crossings.judge(260.6, requirement) == (False, "over 150 to 250 ps")
    assert crossings.judge(149.9, requirement) == (False, "under 150 to 250 ps")
    assert crossings.judge(-200.0, requirement)[0] is False


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "260.6", True])
def test_judge_missing_or_garbled_fails(value):
    requirement = crossings.Requirement(None, 250, "at most 250 ps", "source")
    met, note = crossings.judge(value, requirement, "the pfd bench failed")
    print(f"{value!r}: {note}")
    assert met is False
    assert note == "the pfd bench failed"
    assert crossings.judge(value, requirement)[0] is False


def test_smallest_and_largest_in_both_orders():
    first = {"ss_1v14_m40_wcs": 14.0, "ff_1v14_125_bcs": 9.0, "tt": 18.0}
    second = dict(reversed(list(first.items())))
    for values in (first, second):
        assert crossings.smallest(values) == ("ff_1v14_125_bcs", 9.0)
        assert crossings.largest(values) == ("tt", 18.0)


def test_smallest_skips_what_is_not_a_number():
    values = {"a": None, "b": math.nan, "c": 13.0}
    assert crossings.smallest(values) == ("c", 13.0)
    assert crossings.smallest({"a": None}) is None


def test_smallest_code_names_case_and_ratio():
    results = {"one": {"loop": {"figures": {"code_n6": 15, "code_n7": 16, "code_n8": 17, "code_n9": 18}}},
               "two": {"loop": {"figures": {"code_n7": 11, "code_n8": 12, "code_n9": 13}}}}
    assert crossings.smallest_code(results) == (("two", 7), 11)
    results["two"]["loop"]["figures"] = {}
    assert crossings.smallest_code(results) == (("one", 6), 15)


# Ring figures

def test_ring_figures_known_answer():
    figures = crossings.ring_figures(ring_bench(300.0, 0.4, 0.1))
    assert figures["band0_bottom_mhz"] == pytest.approx(300.0)
    assert figures["band7_top_mhz"] == pytest.approx(300.0 * 1.1 ** 7 * 1.4)
    for band in range(8):
        assert figures[f"tuning_b{band}_pct"] == pytest.approx(40.0)
    for band in range(7):
        assert figures[f"step_b{band}_b{band + 1}_pct"] == pytest.approx(10.0)
        assert figures[f"overlap_b{band}_b{band + 1}_pct"] == pytest.approx(100 * (1.4 / 1.1 - 1))


def test_band_steps_take_the_largest_point_of_each_pair():
    lower = [100.0, 110.0, 120.0, 130.0, 140.0, 150.0, 160.0]
    upper = [112.0, 121.0, 132.0, 143.0, 154.0, 165.0, 184.0]
    assert crossings.band_steps([lower, upper]) == [pytest.approx(15.0)]
    assert crossings.band_steps([upper, lower])[0] < 0


def test_ring_figures_need_every_point():
    figures = ring_bench()
    del figures["f_b3_v060_mhz"]
    with pytest.raises(measure.MeasureError, match="f_b3_v060_mhz"):
        crossings.ring_figures(figures)
    figures = ring_bench()
    figures["f_b5_v090_mhz"] = math.nan
    with pytest.raises(measure.MeasureError, match="f_b5_v090_mhz"):
        crossings.ring_figures(figures)


def test_ring_figures_refuse_bands_out_of_order():
    figures = ring_bench()
    for label in LABELS:
        figures[f"f_b0_v{label}_mhz"], figures[f"f_b1_v{label}_mhz"] = (figures[f"f_b1_v{label}_mhz"],
                                                                          figures[f"f_b0_v{label}_mhz"])
    with pytest.raises(measure.MeasureError):
        crossings.ring_figures(figures)


# Trim test step

def test_interpolation_is_held_at_the_ends():
    # 0.1, 0.3 to 0.9 and 1.1 V
    curve = [380.0, 400.0, 450.0, 500.0, 550.0, 600.0, 650.0, 700.0, 720.0]
    assert crossings.interpolate(curve, 0.45) == pytest.approx(475.0)
    assert crossings.interpolate(curve, 1.0) == pytest.approx(710.0)
    assert crossings.interpolate(curve, 0.2) == pytest.approx(390.0)
    assert crossings.interpolate(curve, 1.2) == 720.0
    assert crossings.interpolate(curve, 0.05) == 380.0
    with pytest.raises(measure.MeasureError):
        crossings.interpolate(curve[:7], 0.5)


def test_test_step_at_the_fixed_code():
    # 0.4 to 0.8 V on 500 MHz per volt is 200 MHz, so 64 cycles of 16 ns count 204.8 more
    curve = [400.0 + 500.0 * (volts - 0.3) for volts in (0.1, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.1)]
    lpf = {"vp_mv": 400.0, "vtest_v": 0.8, "vtest_half_v": 0.6}
    volts, code, difference = crossings.test_step(lpf, curve)
    assert difference == pytest.approx(204.8)
    assert (volts, code) == (0.6, crossings.TRIM_HALF_CODE)

    lpf["vtest_v"] = 0.7
    volts, code, difference = crossings.test_step(lpf, curve)
    assert difference == pytest.approx(153.6)
    assert (volts, code) == (0.7, crossings.TRIM_FIXED_CODE)


@pytest.mark.parametrize("name, value", [("vtest_v", None), ("vtest_half_v", math.nan), ("vp_mv", "0.4")])
def test_test_step_needs_its_figures(name, value):
    curve = [380.0, 400.0, 450.0, 500.0, 550.0, 600.0, 650.0, 700.0, 720.0]
    lpf = {"vp_mv": 400.0, "vtest_v": 0.8, "vtest_half_v": 0.6, name: value}
    with pytest.raises(measure.MeasureError, match=name):
        crossings.test_step(lpf, curve)


# Model runs

STAND_IN = """#!{python}
import sys
mode = "{mode}"
print("code_n6 = 14")
if mode == "fail":
    print("cold start N = 6, phase 0.0 failed: cal_fail, band 0 too fast", file=sys.stderr)
    print("cold start N = 6, phase 45.0 failed: cal_fail, band 0 too fast", file=sys.stderr)
    print("cold start N = 7, phase 0.0 failed: cal_fail, band 0 too fast", file=sys.stderr)
    sys.exit(1)
if mode == "broken":
    print("hualock-model: missing pump_up_a", file=sys.stderr)
    sys.exit(2)
if mode == "silent":
    sys.exit(1)
"""


@pytest.mark.parametrize("mode", ["pass", "fail", "broken", "silent"])
def test_model_run_outcomes(tmp_path, mode):
    model = tmp_path / "model"
    model.write_text(STAND_IN.format(python=sys.executable, mode=mode))
    model.chmod(0o755)
    corner = types.SimpleNamespace(folder=tmp_path, name="case")
    run = crossings.run_model(corner, tmp_path / "hualock.params", "cold-start", model)
    print(mode, run)
    assert run["figures"] == {"code_n6": 14.0}
    if mode == "pass":
        assert run["problem"] is None and run["failures"] == []
    if mode == "fail":
        assert run["problem"] is None
        assert crossings.failure_summary(run["failures"]) == ["cal_fail, band 0 too fast (N = 6, 7)"]
    if mode == "broken":
        assert "exited 2" in run["problem"] and "pump_up_a" in run["problem"]
    if mode == "silent":
        assert "named no failed run" in run["problem"]


# Document rows

def test_failed_bench_shows_as_missed():
    results = {"good": {"benches": {"pfd": {"figures": {"tpulse_ps": 200.0, "tmiss_ns": 15.0, "flags_zero": 0.0},
                                            "cpu": 1.0, "problem": None}}},
               "bad": {"benches": {"pfd": {"figures": {}, "cpu": None, "problem": "pfd: ngspice exited 1"}}}}
    rows = crossings.block_rows(results, "pfd")
    pulse = next(row for row in rows if row.label.startswith("Reset pulse"))
    assert crossings.cell_text(pulse, "good") == "200 met"
    assert crossings.cell_text(pulse, "bad") == "**missed** (pfd: ngspice exited 1)"
    plain = next(row for row in rows if row.label == "tpulse_ps")
    assert crossings.cell_text(plain, "bad").startswith("not given")


def test_reset_pulse_is_judged_under_1200_ps():
    results = {case: {"benches": {"pfd": {"figures": {"tpulse_ps": pulse, "tmiss_ns": 15.0, "flags_zero": 0.0},
                                          "cpu": 1.0, "problem": None}}}
               for case, pulse in (("short", 200.0), ("long", 1150.0), ("over", 1250.0))}
    pulse = next(row for row in crossings.block_rows(results, "pfd") if row.label.startswith("Reset pulse"))
    assert crossings.cell_text(pulse, "short") == "200 met"
    assert crossings.cell_text(pulse, "long") == "1150 met"
    assert crossings.cell_text(pulse, "over") == "1250 **missed** (over under 1.2 ns)"


def slope_case(low_slope, high_slope, cp=True):
    """A case whose pump gives 25 uA at code 16 in step 0 and 100 uA in step 3 at every output voltage."""
    volts = [30 + 5 * k for k in range(13)]
    pump = {f"{side}_v{v:03d}_ua": 25.0 for v in volts for side in ("iup", "idn")}
    pump.update({"iup_c1_ua": 1.5, "iup_c2_ua": 3.1, "iup_c4_ua": 6.2, "iup_c8_ua": 12.5, "iup_c16_ua": 25.0,
                 "iup_ua": 25.0, "iup_s1_ua": 50.0, "iup_s2_ua": 75.0, "iup_s3_ua": 100.0, "ileak_na": 0.01})
    sweep = {"vctrl_low_v": 0.5, "vctrl_high_v": 0.5}
    for cycle in range(4, 15):
        offset = -180 + 20 * cycle
        sweep.update({f"offset_low_ps_c{cycle}": offset, f"offset_high_ps_c{cycle}": offset,
                      f"charge_low_fc_c{cycle}": low_slope * (offset - 8) * 1e-3,
                      f"charge_high_fc_c{cycle}": high_slope * (offset - 8) * 1e-3})
    benches = {"pfd_cp_slope": {"figures": sweep, "cpu": 1.0, "problem": None}}
    if cp:
        benches["cp"] = {"figures": pump, "cpu": 1.0, "problem": None}
    return {"benches": benches}


def test_near_lock_slope_is_judged_against_the_dc_current():
    # slopes in uA: 26 and 100 meet, 30 and 85 miss on either side, and a missing pump bench misses
    results = {"met": slope_case(26.0, 100.0), "steep": slope_case(30.0, 85.0), "nocp": slope_case(26.0, 100.0, cp=False)}
    rows = crossings.block_rows(results, "pfd_cp_slope")
    low = next(row for row in rows if row.label.endswith("pump_slope_low_ratio"))
    high = next(row for row in rows if row.label.endswith("pump_slope_high_ratio"))
    assert low.values["met"] == pytest.approx(1.04)
    assert high.values["met"] == pytest.approx(1.0)
    assert crossings.cell_text(low, "met") == "1.04 met"
    assert crossings.cell_text(low, "steep") == "1.2 **missed** (over 0.9 to 1.1 of the DC current)"
    assert crossings.cell_text(high, "steep") == "0.85 **missed** (under 0.9 to 1.1 of the DC current)"
    assert "printed no iup_v030_ua" in crossings.cell_text(low, "nocp")


def test_stopped_points_of_the_ring_bench():
    log = "band 0 vtune 0.3: 0 MHz\nband 0 vtune 0.4: 0 MHz\nband 0 vtune 0.5: 222.6 MHz\nband 6 vtune 0.4: 0 MHz\n"
    assert crossings.stopped_points(log) == " (no frequency measured at band 0 0.3, 0.4 V; band 6 0.4 V)"
    assert crossings.stopped_points("band 0 vtune 0.3: 298.2 MHz\n") == ""


def test_ring_start_margin_is_judged():
    results = {"early": {"benches": {"vco_start": {"figures": {"ring_start_ns": 231.0, "search_margin_ns": 204.5},
                                                   "cpu": 90.0, "problem": None}}},
               "late": {"benches": {"vco_start": {"figures": {"ring_start_ns": 512.0, "search_margin_ns": -61.3},
                                                  "cpu": 95.0, "problem": None}}},
               "failed": {"benches": {"vco_start": {"figures": {}, "cpu": 80.0,
                                                    "problem": "a measurement inside the bench failed"}}}}
    rows = crossings.block_rows(results, "vco_start")
    margin = next(row for row in rows if row.label.startswith("Ring start to the first count"))
    assert crossings.cell_text(margin, "early") == "204.5 met"
    assert crossings.cell_text(margin, "late").startswith("-61.3 **missed** (under")
    assert crossings.cell_text(margin, "failed") == "**missed** (a measurement inside the bench failed)"
    plain = next(row for row in rows if row.label == "ring_start_ns")
    assert crossings.cell_text(plain, "late") == "512"
