"""Tests of the ngspice run helpers"""

import os
import stat
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spice  # noqa: E402

# Burn CPU until this process has used the given seconds of its own, start-up included.
BURN = "import sys, time\nwhile time.process_time() < float(sys.argv[1]):\n    pass\n"


def burn(seconds):
    return [sys.executable, "-c", BURN, str(seconds)]


def test_overlapping_runs_count_their_own_cpu():
    barrier = threading.Barrier(2)
    results = {}

    def run(seconds):
        barrier.wait()
        start = time.monotonic()
        status, cpu = spice.run_measured(burn(seconds))
        results[seconds] = (status, cpu, start, time.monotonic())

    threads = [threading.Thread(target=run, args=(seconds,)) for seconds in (0.6, 0.3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # check that both ran at once
    (_, _, short_start, short_end), (_, _, long_start, long_end) = results[0.3], results[0.6]
    assert max(short_start, long_start) < min(short_end, long_end)

    # check each figure against its own length, far from the sum
    for seconds, (status, cpu, _, _) in results.items():
        print(f"child of {seconds} s took {cpu:.3f} s of CPU")
        assert status == 0
        assert cpu == pytest.approx(seconds, abs=0.12)


def test_exit_status_comes_through():
    status, cpu = spice.run_measured([sys.executable, "-c", "import sys; sys.exit(3)"])
    assert status == 3
    assert 0 < cpu < 1


def test_missing_command_fails():
    with pytest.raises(spice.SimulationError, match="nokit-ngspice"):
        spice.run_measured(["nokit-ngspice", "-b", "deck.sp"])


# Corner runs against a stand-in ngspice

STAND_IN = """#!{python}
import sys, time
deck = open(sys.argv[-1]).read()
while time.process_time() < 0.3:
    pass
if "CRASH" in deck:
    sys.exit(2)
if "FAIL" in deck:
    print("Error: no such vector v(out)")
print("figure_a = 1.5")
print("figure_b = -2e-3")
if "INFINITE" in deck:
    print("figure_c = 1e999")
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text(STAND_IN.format(python=sys.executable))
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path / "kit")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return spice.Corner(tmp_path / "run", header, netlist, "tt", 1.2, 27)


def test_corner_run_returns_figures_and_own_cpu(corner):
    figures, text, cpu = corner.run("stand_in", "* plain", required=("figure_a", "figure_b"))
    assert figures == {"figure_a": 1.5, "figure_b": -2e-3}
    assert "figure_a = 1.5" in text
    assert cpu == pytest.approx(0.3, abs=0.12)
    assert (corner.folder / "stand_in.sp").read_text().startswith("stand_in at tt\n")
    assert "set num_threads=1" in (corner.folder / ".spiceinit").read_text()


@pytest.mark.parametrize("body, message", [("* CRASH", "exited 2"), ("* FAIL", "no such vector"),
                                           ("* INFINITE", "not finite")])
def test_corner_run_failures(corner, body, message):
    with pytest.raises(spice.SimulationError, match=message) as caught:
        corner.run("stand_in", body, required=("figure_a", "figure_c"))
    assert caught.value.cpu == pytest.approx(0.3, abs=0.12)


def test_corner_run_needs_every_required_figure(corner):
    with pytest.raises(spice.SimulationError, match="missing figures: figure_z"):
        corner.run("stand_in", "* plain", required=("figure_a", "figure_z"))



# Standalone corners

def test_standalone_sign_off_corner_keeps_its_sections(tmp_path):
    corner = spice.Corner.standalone(tmp_path / "ss", "ss", ("bias",))
    header = (tmp_path / "ss" / "header.spice").read_text()
    assert "mos_ss" in header and "res_wcs" in header and "cap_wcs" in header
    assert ".temp 125" in header and ".param vdd=1.14" in header
    assert (corner.vdd, corner.temp) == (1.14, 125)


def test_standalone_crossing_takes_every_setting(tmp_path):
    corner = spice.Corner.standalone(tmp_path / "x", "ff_1v14_125_wcs", ("bias",), process="ff", vdd=1.14, temp=125,
                                     passives="wcs")
    header = (tmp_path / "x" / "header.spice").read_text()
    assert "mos_ff" in header and "res_wcs" in header and "cap_wcs" in header
    assert ".temp 125" in header and ".param vdd=1.14" in header
    assert corner.name == "ff_1v14_125_wcs"
    assert "set num_threads=1" in (tmp_path / "x" / ".spiceinit").read_text()


def test_standalone_mismatch_selects_the_kit_mismatch_section(tmp_path):
    spice.Corner.standalone(tmp_path / "plain", "tt", ("bias",))
    spice.Corner.standalone(tmp_path / "drawn", "ss", ("bias",), mismatch=True)
    plain = (tmp_path / "plain" / "header.spice").read_text()
    drawn = (tmp_path / "drawn" / "header.spice").read_text()
    assert "cornerMOSlv.lib mos_tt\n" in plain and "mismatch" not in plain
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in drawn
    assert "res_wcs" in drawn and "cap_wcs" in drawn and ".temp 125" in drawn


def test_standalone_crossing_needs_every_setting_and_a_kit_section(tmp_path):
    with pytest.raises(spice.SimulationError, match="needs its process"):
        spice.Corner.standalone(tmp_path / "x", "crossing", ("bias",), process="ss", vdd=1.14, temp=-40)
    with pytest.raises(spice.SimulationError, match="no kit corner section"):
        spice.Corner.standalone(tmp_path / "y", "crossing", ("bias",), process="sf", vdd=1.14, temp=-40,
                                passives="wcs")
