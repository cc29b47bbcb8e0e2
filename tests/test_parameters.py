"""Tests of the block parameter writer"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import parameters  # noqa: E402

KEYS = ["fref_hz", "vdd_v", "pump_vout_v", "pump_up_a", "pump_down_a", "pump_bit_a", "pump_step_gain", "pump_leak_a",
        "pump_charge_v", "pump_charge_offset_s", "pump_charge_low_c", "pump_charge_high_c",
        "filter_r_ohm", "filter_c1_f", "filter_c2_f", "filter_r3_ohm", "filter_c3_f", "filter_vp_v", "filter_rp_ohm",
        "pfd_reset_s", "pfd_skew_s", "pfd_window_s", "pfd_miss_s", "osc_vtune_v"] + \
       [f"osc_band{band}_hz" for band in range(8)] + ["osc_input_f", "div_delay_s", "bias_start_s", "ring_start_s"]
COUNTS = {"pump_vout_v": 13, "pump_up_a": 13, "pump_charge_offset_s": 9, "pump_charge_low_c": 9, "pump_charge_high_c": 9, "pump_down_a": 13, "pump_bit_a": 5, "pump_step_gain": 4,
          "filter_r_ohm": 4, "pfd_window_s": 2, "osc_vtune_v": 9, **{f"osc_band{band}_hz": 9 for band in range(8)}}


def logs():
    """Bench logs with a distinct value for every figure, so that a swap or a wrong scale shows."""
    volts = [30 + 5 * k for k in range(13)]
    cp = [f"iup_v{v:03d}_ua = {20 + k}" for k, v in enumerate(volts)]
    cp += [f"idn_v{v:03d}_ua = {40 + k}" for k, v in enumerate(volts)]
    cp += ["iup_c1_ua = 1.5", "iup_c2_ua = 3.1", "iup_c4_ua = 6.2", "iup_c8_ua = 12.5", "iup_c16_ua = 25.5",
           "iup_ua = 25", "iup_s1_ua = 50", "iup_s2_ua = 75", "iup_s3_ua = 100", "ileak_na = 0.007", "ilock_na = 8"]
    lpf = ["r_s0_kohm = 16", "r_s1_kohm = 11.5", "r_s2_kohm = 9.25", "r_s3_kohm = 8", "c1_pf = 38", "c2_pf = 0.7",
           "r3_kohm = 10", "c3_pf = 0.3", "vp_mv = 401", "rp_kohm = 1.42", "vtest_v = 0.82"]
    pfd = ["tpulse_ps = 197", "tfb_minus_ref_ps = -1.85", "skew_ps = 2.03", "thr_early_ns = 1.02", "thr_late_ns = 1.1",
           "tmiss_ns = 16.3", "tfb_dn_ps = 850", "tclear_ns = 0.74", "trelease_ns = 0.85"]
    vco = [f"f_b{band}_v{v:03d}_mhz = {300 + 40 * band + 10 * j}" for band in range(8) for j, v in enumerate([10] + list(range(30, 91, 10)) + [110])]
    vco += ["cin_ff = 8.5"]
    start = ["ring_start_ns = 287.5", "search_margin_ns = 140.2"]
    gain = ["vctrl_low_v = 0.5", "vctrl_high_v = 0.5004"]
    gain += [f"offset_{run}_ps_c{cycle} = {-270 + 45 * cycle + shift}" for cycle in range(2, 11)
             for run, shift in (("low", 0), ("high", 0.5))]
    gain += [f"charge_low_fc_c{cycle} = {-3.2 + 0.5 * cycle}" for cycle in range(2, 11)]
    gain += [f"charge_high_fc_c{cycle} = {-12 + 2 * cycle}" for cycle in range(2, 11)]
    return {"cp": cp, "lpf": lpf, "pfd": pfd, "vco": vco, "div": ["tclk_fb_ps = 180", "tbuf_ps = 65"], "bias": ["tstart_ns = 35.7"],
            "pfd_cp_gain": gain, "vco_start": start}


def figures_of(logs):
    return {bench: measure.figure_map("\n".join(lines)) for bench, lines in logs.items()}


def read(path):
    """Entries of a parameter file, checked against the file format's own rules."""
    entries = {}
    for line in Path(path).read_text().splitlines():
        text = line.split("#")[0].strip()
        if not text:
            continue
        key, _, values = text.partition("=")
        key = key.strip()
        assert key in KEYS and key not in entries, f"unknown or repeated key {key}"
        entries[key] = [float(value) for value in values.split()]
    return entries


def test_known_figures_give_known_file(tmp_path):
    path = tmp_path / "hualock.params"
    parameters.write(path, figures_of(logs()), "tt", 62.5e6, 1.2, "scripts/characterise blocks")
    text = path.read_text()
    print(text)

    # check the header
    lines = text.splitlines()
    assert lines[0] == "# Hualock block parameters at corner tt"
    assert "scripts/characterise blocks" in lines[1]

    # check every key, in order, with its count
    entries = read(path)
    assert list(entries) == KEYS
    for key, values in entries.items():
        assert len(values) == COUNTS.get(key, 1), key

    # check scales, order and signs
    expected = [
        "fref_hz = 62500000",
        "vdd_v = 1.2",
        "pump_vout_v = 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9",
        "pump_up_a = 2e-05 2.1e-05 2.2e-05 2.3e-05 2.4e-05 2.5e-05 2.6e-05 2.7e-05 2.8e-05 2.9e-05 3e-05 3.1e-05 3.2e-05",
        "pump_down_a = 4e-05 4.1e-05 4.2e-05 4.3e-05 4.4e-05 4.5e-05 4.6e-05 4.7e-05 4.8e-05 4.9e-05 5e-05 5.1e-05 5.2e-05",
        "pump_bit_a = 1.5e-06 3.1e-06 6.2e-06 1.25e-05 2.55e-05",
        "pump_step_gain = 1 2 3 4",
        "pump_leak_a = 7e-12",
        "pump_charge_v = 0.5",
        "pump_charge_offset_s = -1.8e-10 -1.35e-10 -9e-11 -4.5e-11 0 4.5e-11 9e-11 1.35e-10 1.8e-10",
        "pump_charge_low_c = -2.2e-15 -1.7e-15 -1.2e-15 -7e-16 -2e-16 3e-16 8e-16 1.3e-15 1.8e-15",
        "pump_charge_high_c = -8e-15 -6e-15 -4e-15 -2e-15 0 2e-15 4e-15 6e-15 8e-15",
        "filter_r_ohm = 16000 11500 9250 8000",
        "filter_c1_f = 3.8e-11",
        "filter_c2_f = 7e-13",
        "filter_r3_ohm = 10000",
        "filter_c3_f = 3e-13",
        "filter_vp_v = 0.401",
        "filter_rp_ohm = 1420",
        "pfd_reset_s = 1.97e-10",
        "pfd_skew_s = -1.85e-12",
        "pfd_window_s = 1.02e-09 1.1e-09",
        "pfd_miss_s = 1.63e-08",
        "osc_vtune_v = 0.1 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.1",
        "osc_band0_hz = 300000000 310000000 320000000 330000000 340000000 350000000 360000000 370000000 380000000",
        "osc_band7_hz = 580000000 590000000 600000000 610000000 620000000 630000000 640000000 650000000 660000000",
        "osc_input_f = 8.5e-15",
        "div_delay_s = 1.8e-10",
        "bias_start_s = 3.57e-08",
        "ring_start_s = 2.875e-07",
    ]
    for line in expected:
        assert line in lines


@pytest.mark.parametrize("bench, name", [("cp", "iup_v065_ua"), ("cp", "idn_v090_ua"), ("cp", "iup_c16_ua"),
                                         ("lpf", "c3_pf"), ("pfd", "tfb_minus_ref_ps"), ("vco", "f_b5_v070_mhz"),
                                         ("vco_start", "ring_start_ns"), ("div", "tclk_fb_ps"), ("bias", "tstart_ns"),
                                         ("pfd_cp_gain", "offset_low_ps_c7"), ("pfd_cp_gain", "offset_high_ps_c2"),
                                         ("pfd_cp_gain", "charge_low_fc_c10"), ("pfd_cp_gain", "charge_high_fc_c5"),
                                         ("pfd_cp_gain", "vctrl_high_v")])
def test_missing_figure_fails_and_leaves_no_file(tmp_path, bench, name):
    path = tmp_path / "hualock.params"
    path.write_text("# left from an earlier run\n")
    bench_logs = logs()
    bench_logs[bench] = [line for line in bench_logs[bench] if not line.startswith(name + " ")]
    with pytest.raises(measure.MeasureError, match=f"the {bench} bench printed no {name}"):
        parameters.write(path, figures_of(bench_logs), "tt", 62.5e6, 1.2, "test")
    assert not path.exists()


@pytest.mark.parametrize("line, message", [("iup_c4_ua = 6.2.1", "printed no iup_c4_ua"),
                                           ("iup_c4_ua = nan", "printed no iup_c4_ua"),
                                           ("iup_c4_ua = 1e999", "not a finite number"),
                                           ("iup_c4_ua = -6.2", "must be above zero"),
                                           ("iup_c4_ua = 0", "must be above zero")])
def test_garbled_figure_fails(tmp_path, line, message):
    bench_logs = logs()
    bench_logs["cp"] = [item for item in bench_logs["cp"] if not item.startswith("iup_c4_ua ")] + [line]
    with pytest.raises(measure.MeasureError, match=message):
        parameters.write(tmp_path / "hualock.params", figures_of(bench_logs), "tt", 62.5e6, 1.2, "test")


def test_zero_leakage_passes_and_negative_leakage_fails():
    figures = figures_of(logs())
    figures["cp"]["ileak_na"] = 0.0
    assert dict(parameters.block_parameters(figures, 62.5e6, 1.2))["pump_leak_a"] == [0.0]
    figures["cp"]["ileak_na"] = -0.5
    with pytest.raises(measure.MeasureError, match="ileak_na"):
        parameters.block_parameters(figures, 62.5e6, 1.2)


def test_value_that_is_not_a_number_fails():
    figures = figures_of(logs())
    figures["div"]["tclk_fb_ps"] = "180 ps"
    with pytest.raises(measure.MeasureError, match="tclk_fb_ps"):
        parameters.block_parameters(figures, 62.5e6, 1.2)


def test_signed_skew_keeps_its_sign():
    for skew in (-3.0, 4.0):
        figures = figures_of(logs())
        figures["pfd"]["tfb_minus_ref_ps"] = skew
        entries = dict(parameters.block_parameters(figures, 62.5e6, 1.2))
        assert entries["pfd_skew_s"] == [pytest.approx(skew * 1e-12, rel=1e-6, abs=0)]


def test_file_read_back_equals_what_was_written(tmp_path):
    path = tmp_path / "hualock.params"
    written = parameters.write(path, figures_of(logs()), "tt", 62.5e6, 1.2, "test")
    assert parameters.read(path) == [(key, [float(f"{v:.9g}") for v in values]) for key, values in written]


@pytest.mark.parametrize("line, message", [
    ("filter_c1_f = 38e-12 pF", "not a key = numbers"),
    ("filter_c1_f 38e-12", "not a key = numbers"),
    ("filter_c1_f =", "not a key = numbers"),
    ("filter_c1_f = nan", "not a key = numbers"),
    ("fref_hz = 62.5e6", "given twice"),
])
def test_garbled_file_fails(tmp_path, line, message):
    path = tmp_path / "bad.params"
    path.write_text("# comment\nfref_hz = 62.5e6\n" + line + "\n")
    with pytest.raises(measure.MeasureError, match=message):
        parameters.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        parameters.read(tmp_path / "none.params")


def test_replace_keeps_order_and_needs_known_keys():
    entries = [("a", [1.0]), ("b", [2.0, 3.0]), ("c", [4.0])]
    assert parameters.replace(entries, [("b", [5.0])]) == [("a", [1.0]), ("b", [5.0]), ("c", [4.0])]
    with pytest.raises(measure.MeasureError, match="no d"):
        parameters.replace(entries, [("d", [1.0])])


def test_sections_make_up_the_whole_file():
    figures = figures_of(logs())
    whole = parameters.block_parameters(figures, 62.5e6, 1.2)
    parts = (parameters.pump_entries(figures) + parameters.charge_entries(figures) + parameters.filter_entries(figures)
             + parameters.detector_entries(figures) + parameters.oscillator_entries(figures))
    assert whole == [("fref_hz", [62.5e6]), ("vdd_v", [1.2])] + parts


def test_charge_offsets_out_of_order_fail():
    figures = figures_of(logs())
    figures["pfd_cp_gain"]["offset_low_ps_c6"], figures["pfd_cp_gain"]["offset_low_ps_c7"] = 45.0, 0.0
    with pytest.raises(measure.MeasureError, match="offsets do not increase"):
        parameters.block_parameters(figures, 62.5e6, 1.2)


@pytest.mark.parametrize("name, value, message", [("offset_high_ps_c5", 48.0, "offsets more than 2 ps apart"),
                                                  ("vctrl_high_v", 0.52, "held vctrl more than 1 mV apart")])
def test_charge_runs_that_disagree_fail(name, value, message):
    figures = figures_of(logs())
    figures["pfd_cp_gain"][name] = value
    with pytest.raises(measure.MeasureError, match=message):
        parameters.block_parameters(figures, 62.5e6, 1.2)


def test_negative_charge_and_offset_pass_with_their_sign():
    entries = dict(parameters.block_parameters(figures_of(logs()), 62.5e6, 1.2))
    assert entries["pump_charge_offset_s"][0] == pytest.approx(-180e-12, rel=1e-6, abs=0)
    assert entries["pump_charge_low_c"][0] == pytest.approx(-2.2e-15, rel=1e-6, abs=0)
    assert entries["pump_charge_high_c"][0] == pytest.approx(-8e-15, rel=1e-6, abs=0)
    assert entries["pump_charge_high_c"][-1] == pytest.approx(8e-15, rel=1e-6, abs=0)


def slope_lines(cycles=range(4, 15)):
    """The fine sweep's figures: 20 ps a cycle from -100 ps, in cycles numbered from 4."""
    lines = ["vctrl_low_v = 0.5", "vctrl_high_v = 0.5002"]
    lines += [f"offset_{run}_ps_c{cycle} = {-180 + 20 * cycle + shift}" for cycle in cycles
              for run, shift in (("low", 0), ("high", -0.4))]
    lines += [f"charge_low_fc_c{cycle} = {0.025 * (-180 + 20 * cycle) + 0.3}" for cycle in cycles]
    lines += [f"charge_high_fc_c{cycle} = {0.1 * (-180 + 20 * cycle) - 0.1}" for cycle in cycles]
    return lines


def test_fine_sweep_is_taken_ahead_of_the_coarse_one(tmp_path):
    bench_logs = logs()
    bench_logs["pfd_cp_slope"] = slope_lines()
    entries = dict(parameters.block_parameters(figures_of(bench_logs), 62.5e6, 1.2))
    assert entries["pump_charge_offset_s"] == pytest.approx([k * 20e-12 for k in range(-5, 6)], rel=1e-6, abs=0)
    assert entries["pump_charge_low_c"][0] == pytest.approx(-2.2e-15, rel=1e-6, abs=0)
    assert entries["pump_charge_low_c"][-1] == pytest.approx(2.8e-15, rel=1e-6, abs=0)
    assert entries["pump_charge_high_c"][5] == pytest.approx(-0.1e-15, rel=1e-6, abs=0)

    # the fine sweep alone, without the coarse bench, is enough
    del bench_logs["pfd_cp_gain"]
    path = tmp_path / "hualock.params"
    parameters.write(path, figures_of(bench_logs), "tt", 62.5e6, 1.2, "test")
    assert len(read(path)["pump_charge_high_c"]) == 11


def test_charge_bench_missing_or_too_short_fails():
    bench_logs = logs()
    del bench_logs["pfd_cp_gain"]
    with pytest.raises(measure.MeasureError, match="no charge-per-cycle bench"):
        parameters.block_parameters(figures_of(bench_logs), 62.5e6, 1.2)
    bench_logs["pfd_cp_slope"] = slope_lines(range(4, 8))
    with pytest.raises(measure.MeasureError, match="4 cycles, fewer than 5"):
        parameters.block_parameters(figures_of(bench_logs), 62.5e6, 1.2)
    bench_logs["pfd_cp_slope"] = slope_lines(range(4, 9))
    assert len(dict(parameters.block_parameters(figures_of(bench_logs), 62.5e6, 1.2))["pump_charge_low_c"]) == 5


@pytest.mark.parametrize("name", ["offset_low_ps_c9", "offset_high_ps_c4", "charge_low_fc_c14", "charge_high_fc_c10",
                                  "vctrl_low_v"])
def test_fine_sweep_missing_figure_fails(name):
    bench_logs = logs()
    bench_logs["pfd_cp_slope"] = [line for line in slope_lines() if not line.startswith(name + " ")]
    with pytest.raises(measure.MeasureError, match=f"the pfd_cp_slope bench printed no {name}"):
        parameters.block_parameters(figures_of(bench_logs), 62.5e6, 1.2)


def test_fine_sweep_offsets_out_of_order_fail():
    figures = figures_of({**logs(), "pfd_cp_slope": slope_lines()})
    figures["pfd_cp_slope"]["offset_low_ps_c8"], figures["pfd_cp_slope"]["offset_low_ps_c9"] = 0.0, -20.0
    with pytest.raises(measure.MeasureError, match="pfd_cp_slope bench's offsets do not increase"):
        parameters.block_parameters(figures, 62.5e6, 1.2)


@pytest.mark.parametrize("name", ["tclear_ns", "trelease_ns"])
@pytest.mark.parametrize("value", [1.7, 0.3])
def test_clear_off_the_set_latency_fails(name, value):
    figures = figures_of(logs())
    figures["pfd"][name] = value
    with pytest.raises(measure.MeasureError, match=f"{name} = {value}"):
        parameters.block_parameters(figures, 62.5e6, 1.2)


@pytest.mark.parametrize("name", ["tclear_ns", "trelease_ns", "tfb_dn_ps"])
def test_missing_clear_figure_fails(name):
    figures = figures_of(logs())
    del figures["pfd"][name]
    with pytest.raises(measure.MeasureError, match=f"printed no {name}"):
        parameters.block_parameters(figures, 62.5e6, 1.2)


def test_ring_start_comes_from_the_start_bench_alone(tmp_path):
    bench_logs = logs()
    bench_logs["vco"].append("ring_start_ns = 3.2")
    entries = dict(parameters.write(tmp_path / "hualock.params", figures_of(bench_logs), "tt", 62.5e6, 1.2, "test"))
    assert entries["ring_start_s"] == [pytest.approx(287.5e-9, rel=1e-6, abs=0)]


def test_a_file_of_some_bands_holds_those_bands_alone_and_says_so(tmp_path):
    bench_logs = logs()
    # only the bands measured: 4 and 6, as the loop bench's ring run prints them
    bench_logs["vco"] = [line for line in bench_logs["vco"] if line.startswith(("f_b4_", "f_b6_", "cin_ff"))]
    path = tmp_path / "hualock.params"
    parameters.write(path, figures_of(bench_logs), "tt", 62.5e6, 1.2, "test", bands=(6, 4))
    entries = read(path)
    assert [key for key in entries if key.startswith("osc_band")] == ["osc_band4_hz", "osc_band6_hz"]
    # band 6 at 0.1, 0.3 and 1.1 V: 300 + 240 + 10 j MHz
    assert entries["osc_band6_hz"][0] == pytest.approx(540e6, rel=1e-9, abs=0)
    assert entries["osc_band6_hz"][1] == pytest.approx(550e6, rel=1e-9, abs=0)
    assert entries["osc_band6_hz"][-1] == pytest.approx(620e6, rel=1e-9, abs=0)
    assert entries["osc_band4_hz"][0] == pytest.approx(460e6, rel=1e-9, abs=0)
    assert "Ring bands measured: 4, 6" in path.read_text()

    whole = tmp_path / "whole.params"
    parameters.write(whole, figures_of(logs()), "tt", 62.5e6, 1.2, "test")
    assert len([key for key in read(whole) if key.startswith("osc_band")]) == 8
    assert "Ring bands measured" not in whole.read_text()


@pytest.mark.parametrize("bands, message", [((), "not a list"), ((8,), "not a list"), ((3, 3), "not a list"),
                                            ((-1,), "not a list"), ((5,), "printed no f_b5_v010_mhz")])
def test_bands_out_of_range_repeated_or_unmeasured_fail(bands, message):
    bench_logs = logs()
    bench_logs["vco"] = [line for line in bench_logs["vco"] if not line.startswith("f_b5_")]
    with pytest.raises(measure.MeasureError, match=message):
        parameters.block_parameters(figures_of(bench_logs), 62.5e6, 1.2, bands)
