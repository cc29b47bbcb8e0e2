"""Known-answer tests of the noise-source file and the bias chain reading"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402


def spot(frequency, parts, gain=4.0):
    """A `spot F` marker and a noise2 listing whose output parts are parts (name to value) at that gain."""
    total = sum(parts.values())
    lines = [f"spot {frequency:g}", f"inoise_total = {total / gain:.10e}", f"onoise_total = {total:.10e}"]
    lines += [f"onoise_total_{name} = {value:.10e}" for name, value in parts.items()]
    return "\n".join(lines) + "\n"


def test_sources_round_trip(tmp_path):
    frequencies = noise.FREQUENCIES
    sources = {("vtune", "bias_chain"): np.full(frequencies.size, 4e-16),
               ("oscillator", "ring_devices"): 1e-3 / frequencies ** 2}
    path = noise.write_sources(tmp_path / "a.noise", frequencies, sources, ["test sources"])
    read_frequencies, read = noise.read_sources(path)
    assert np.allclose(read_frequencies, frequencies, rtol=1e-5, atol=0)
    assert set(read) == set(sources)
    assert np.allclose(read["oscillator", "ring_devices"], sources["oscillator", "ring_devices"], rtol=1e-5, atol=0)


@pytest.mark.parametrize("text", [
    "frequency_hz = 1e3 1e4\nvtune.chain = 1e-16 nan\n",
    "frequency_hz = 1e3 1e4\nvtune.chain = 1e-16\n",
    "frequency_hz = 1e4 1e3\nvtune.chain = 1e-16 1e-16\n",
    "frequency_hz = 1e3 1e4\nloop.chain = 1e-16 1e-16\n",
    "frequency_hz = 1e3 1e4\nvtune.chain = 1e-16 1e-16\nvtune.chain = 1e-16 1e-16\n",
    "vtune.chain = 1e-16 1e-16\nfrequency_hz = 1e3 1e4\n",
    "frequency_hz = 1e3 1e4\nvtune.chain = 1e-16 -1e-16\n",
    "frequency_hz = 1e3 1e4\n",
    "frequency_hz = 1e3 1e4\nvtune.chain = 1e-16 1p\n",
])
def test_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "bad.noise"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise.read_sources(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_sources(tmp_path / "absent.noise")


def test_interpolate_follows_a_power_law_and_stays_on_the_grid():
    frequencies = np.array([1e3, 1e5])
    densities = 1e-6 / frequencies ** 2
    assert noise.interpolate(frequencies, densities, [1e4])[0] == pytest.approx(1e-14, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        noise.interpolate(frequencies, densities, [2e5])


def test_per_hertz_known_answer():
    # 1e-18 V^2 of thermal noise over 1 MHz is 1e-24 V^2/Hz; a flicker total of ln(1000) 1e-12 is 1e-12/f
    white, flicker = noise.per_hertz(1e-18, 1e-12 * math.log(1000), 1e3, 1e6 + 1e3)
    assert white == pytest.approx(1e-24, rel=1e-9, abs=0)
    assert flicker == pytest.approx(1e-12 * math.log(1000) / math.log(1001), rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        noise.per_hertz(1e-18, 1e-12, 1e3, 1e3)


def test_chain_densities_keep_the_bias_chain_alone():
    # two spots 1% wide with the output parts of a chain device, a ring device and a bench load
    text = ""
    for frequency in (1e4, 1e6):
        band = frequency * 0.01
        text += spot(frequency, {"n.xvco.xmtune_diode.nsg13_lv_pmos_idid": 4.0 * 1e-16 * band,
                                 "n.xvco.xmstarve_p_p0.nsg13_lv_pmos_idid": 4.0 * 9e-16 * band,
                                 "n.xpump_input.nsg13_lv_nmos_idid": 4.0 * 5e-16 * band,
                                 "n.xbias.xm12.nsg13_lv_pmos_flicker": 4.0 * 1e-16 * band})
    frequencies, densities, shares = noise.chain_densities(text, span=1.01)
    assert np.allclose(frequencies, [1e4, 1e6], atol=0)
    assert np.allclose(densities, 2e-16, rtol=1e-6, atol=0)
    assert shares[0]["xvco.xmtune_diode"] == pytest.approx(0.5, rel=1e-6, abs=0)
    assert "xvco.xmstarve_p_p0" not in shares[0]


def test_chain_densities_refer_to_the_input():
    text = spot(1e5, {"n.xvco.xmtune_diode.nsg13_lv_pmos_idid": 1e-12}, gain=100.0)
    _, densities, _ = noise.chain_densities(text, span=1.01)
    assert densities[0] == pytest.approx(1e-12 / 100.0 / 1e3, rel=1e-6, abs=0)


def test_chain_densities_fail_without_spots_or_chain_devices():
    with pytest.raises(MeasureError):
        noise.chain_densities("onoise_total = 1e-12\ninoise_total = 1e-13\n")
    with pytest.raises(MeasureError):
        noise.chain_densities(spot(1e5, {"n.xvco.xminv_n_p0.nsg13_lv_nmos_idid": 1e-12}))
    with pytest.raises(MeasureError):
        noise.chain_densities(spot(1e6, {"n.xvco.xmtune.nsg13_lv_nmos_idid": 1e-12})
                              + spot(1e5, {"n.xvco.xmtune.nsg13_lv_nmos_idid": 1e-12}))


def test_ring_devices_are_told_from_the_chain():
    assert noise.in_ring("xvco.xmstarve_tune_p_n45")
    assert noise.in_ring("xvco.xmlatch_n_p0")
    assert not noise.in_ring("xvco.xmtune_diode")
    assert not noise.in_ring("xbias.xm12")


def test_largest_shares_in_order():
    figures = {"jitter_ps": 6.2, "jitter_ring_devices_pct": 35.6, "jitter_bias_chain_pct": 52.0,
               "jitter_filter_pct": 9.1, "jitter_pump_pct": 3.3, "jitter_filter_ps": 1.9}
    assert noise.largest_shares(figures) == [("bias_chain", 52.0), ("ring_devices", 35.6), ("filter", 9.1)]
    with pytest.raises(MeasureError):
        noise.largest_shares({"jitter_ps": 6.2})


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt"), ("ss", "ff", "tt")])
def test_worst_corner_in_any_order(order):
    values = {"tt": 6.2, "ss": 7.9, "ff": 5.1}
    assert noise.worst_corner({corner: values[corner] for corner in order}) == ("ss", 7.9)


@pytest.mark.parametrize("jitters", [{}, {"tt": float("nan")}, {"tt": 6.2, "ss": None}, {"tt": -1.0}])
def test_worst_corner_fails_on_a_missing_figure(jitters):
    with pytest.raises(MeasureError):
        noise.worst_corner(jitters)
