# Sizing table script tests

import importlib.machinery
import importlib.util
import math
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "tables"


def load_script():
    loader = importlib.machinery.SourceFileLoader("tables_script", str(SCRIPT))
    spec = importlib.util.spec_from_loader("tables_script", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


tables = load_script()


def trapezoid(times, edges, low, high):
    """Return a waveform that starts at low and ramps linearly at each (start, duration, rising) edge."""
    values = []
    for t in times:
        value = low
        for start, duration, rising in edges:
            if t <= start:
                break
            fraction = min(1.0, (t - start) / duration)
            value = low + (high - low) * (fraction if rising else 1 - fraction)
        values.append(value)
    return values


def grid(stop, step):
    return [i * step for i in range(int(round(stop / step)) + 1)]


# wrdata files

WRDATA = (" time            in_a            out_a          \n"
          " 0.00000000e+00  0.00000000e+00  1.20000000e+00 \n"
          " 1.00000000e-10  6.00000000e-01  1.19000000e+00 \n"
          " 2.00000000e-10  1.20000000e+00 -1.50000000e-03 \n")


def test_read_wrdata_known_file(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(WRDATA)
    columns = tables.read_wrdata(path)
    assert list(columns) == ["time", "in_a", "out_a"]
    assert columns["time"] == [0.0, 1e-10, 2e-10]
    assert columns["in_a"][1] == pytest.approx(0.6, rel=1e-6, abs=0)
    assert columns["out_a"][2] == pytest.approx(-1.5e-3, rel=1e-6, abs=0)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time in_a out_a\n", "no data rows"),
    (WRDATA.replace("6.00000000e-01", "6.0000nan0e-01x"), "not a number"),
    (WRDATA.replace("  1.19000000e+00 ", ""), "fields"),
    (WRDATA.replace("1.20000000e+00 -1.5", "inf -1.5"), "not finite"),
    (" 0.0 1.0 2.0\n 1.0 2.0 3.0\n", "no vector names"),
])
def test_read_wrdata_garbled_file(tmp_path, text, message):
    path = tmp_path / "tran.txt"
    path.write_text(text)
    with pytest.raises(tables.TableError, match=message):
        tables.read_wrdata(path)


# Waveform measurements

def test_crossing_time_interpolates_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert tables.crossing_time(times, values, 0.25, True) == pytest.approx(0.25, rel=1e-6, abs=0)
    assert tables.crossing_time(times, values, 0.25, False) == pytest.approx(2.75, rel=1e-6, abs=0)
    with pytest.raises(tables.TableError, match="rising crossing"):
        tables.crossing_time(times, values, 0.25, True, after=1.5)
    with pytest.raises(tables.TableError, match="falling crossing"):
        tables.crossing_time(times, values, 0.25, False, after=2.8)


def test_inverting_edges_known_delays():
    vdd = 1.2
    times = grid(6e-9, 1e-12)

    # Make unequal delays and edges so that a swap shows
    input_wave = trapezoid(times, [(1e-9, 40e-12, True), (3e-9, 60e-12, False)], 0.0, vdd)
    fall_start = 1e-9 + 20e-12 + 30e-12 - 50e-12
    rise_start = 3e-9 + 30e-12 + 70e-12 - 100e-12
    output_wave = trapezoid(times, [(0.0, 1e-15, True), (fall_start, 100e-12, False),
                                    (rise_start, 200e-12, True)], 0.0, vdd)

    edges = tables.inverting_edges(times, input_wave, output_wave, vdd, after=0.5e-9)
    assert edges["delay_fall"] == pytest.approx(30e-12, abs=0.05e-12)
    assert edges["delay_rise"] == pytest.approx(70e-12, abs=0.05e-12)
    assert edges["fall_time"] == pytest.approx(60e-12, abs=0.05e-12)
    assert edges["rise_time"] == pytest.approx(120e-12, abs=0.05e-12)


def test_inverting_edges_fails_without_output_edge():
    vdd = 1.2
    times = grid(6e-9, 1e-12)
    input_wave = trapezoid(times, [(1e-9, 40e-12, True), (3e-9, 60e-12, False)], 0.0, vdd)
    stuck = [vdd] * len(times)
    with pytest.raises(tables.TableError, match="falling crossing"):
        tables.inverting_edges(times, input_wave, stuck, vdd, after=0.5e-9)


def test_supply_energy_known_pulse():
    times = grid(4e-9, 10e-12)

    # Draw 1 mA from 1 to 2 ns and 0.5 mA from 2 to 3 ns
    current = [-1e-3 if 1e-9 <= t < 2e-9 else -0.5e-3 if 2e-9 <= t < 3e-9 else 0.0 for t in times]
    energy = tables.supply_energy(times, current, 1.2, 0.5e-9, 3.5e-9)
    assert energy == pytest.approx(1.2 * 1.5e-12, rel=0.01, abs=0)
    assert tables.supply_energy(times, current, 1.2, 0.0, 1e-9) == pytest.approx(0.0, abs=1e-18)


def test_supply_energy_window_outside_waveform():
    times = grid(1e-9, 10e-12)
    with pytest.raises(tables.TableError, match="outside"):
        tables.supply_energy(times, [0.0] * len(times), 1.2, 0.5e-9, 2e-9)


def test_require_settled():
    times = [0.0, 1e-9, 2e-9]
    values = [0.0, 1.0, 1.19]
    tables.require_settled(times, values, 2e-9, 1.2, 1.2, "node")
    with pytest.raises(tables.TableError, match="not settled"):
        tables.require_settled(times, values, 1e-9, 1.2, 1.2, "node")


# Table rows

def gmid_columns(sign, points):
    sweep = [sign * 0.025 * i for i in range(points)]
    columns = {"v-sweep": sweep}
    for index in range(len(tables.GMID_LENGTHS_UM)):
        columns[f"ids_{index}"] = [sign * 10e-6] * points
        columns[f"gm_{index}"] = [100e-6] * points
        columns[f"gds_{index}"] = [5e-6] * points
        columns[f"cgg_{index}"] = [1e-15] * points
        columns[f"cgsol_{index}"] = [0.5e-15] * points
        columns[f"cgdol_{index}"] = [0.5e-15] * points
        columns[f"vdss_{index}"] = [sign * 0.2] * points
    return columns


@pytest.mark.parametrize("sign", [1, -1])
def test_gmid_rows_known_point(sign):
    corner = tables.CORNERS[0]
    rows = tables.gmid_rows(gmid_columns(sign, 49), corner, "gmid")
    assert len(rows) == 49 * len(tables.GMID_LENGTHS_UM)
    row = rows[2]
    assert row[:3] == ["tt", "0.13", "0.050"]
    assert float(row[3]) == pytest.approx(10.0, rel=1e-6, abs=0)
    assert float(row[4]) == pytest.approx(10.0, rel=1e-6, abs=0)
    assert float(row[5]) == pytest.approx(20.0, rel=1e-6, abs=0)
    assert float(row[6]) == pytest.approx(100e-6 / (2 * math.pi * 2e-15) / 1e9, rel=1e-3, abs=0)
    assert float(row[7]) == pytest.approx(0.2, rel=1e-6, abs=0)


def test_gmid_rows_short_sweep():
    with pytest.raises(tables.TableError, match="sweep points"):
        tables.gmid_rows(gmid_columns(1, 48), tables.CORNERS[0], "gmid")


def test_starved_bias_missing_point():
    columns = {"v-sweep": [0.3, 0.4, 0.5, 0.6, 0.7, 0.8],
               "bias_current": [1e-6] * 6, "pmos_gate": [0.8] * 6}
    with pytest.raises(tables.TableError, match="0.9 V"):
        tables.starved_bias(columns, "bias")


# Failing ngspice

@pytest.fixture
def fake_kit(tmp_path):
    spice = tmp_path / "kit" / tables.KIT / "libs.tech" / "ngspice"
    spice.mkdir(parents=True)
    (spice / ".spiceinit").write_text("* empty\n")
    return tmp_path / "kit"


def fake_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n"
                    "if [ \"$1\" = -v ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\n"
                    + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


def run_script(tmp_path, kit, binaries):
    environment = dict(os.environ)
    environment["PDK_ROOT"] = str(kit)
    environment["PATH"] = f"{binaries}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, str(SCRIPT), "--only", "gmid", "--jobs", "2",
                           "--work", str(tmp_path / "work"), "--output", str(tmp_path / "out")],
                          capture_output=True, text=True, timeout=120, env=environment)


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: unknown subckt' ; exit 1\n", "exited with status 1"),
    ("echo 'doAnalyses: TRAN: Timestep too small'; exit 0\n", "Timestep too small"),
    ("exit 0\n", "no data"),
    ("printf ' v-sweep ids_0\\n 0.0 garbage\\n' > gmid.txt; exit 0\n", "not a number"),
])
def test_script_fails_on_bad_run(tmp_path, fake_kit, body, message):
    binaries = fake_ngspice(tmp_path / "bin", body)
    result = run_script(tmp_path, fake_kit, binaries)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "tables: error:" in result.stderr
    assert message in result.stderr
    assert not (tmp_path / "out" / "gmid_nmos.csv").exists()


def test_script_fails_without_ngspice(tmp_path, fake_kit):
    empty = tmp_path / "empty"
    empty.mkdir()
    environment = {"PATH": str(empty), "PDK_ROOT": str(fake_kit)}
    result = subprocess.run([sys.executable, str(SCRIPT), "--only", "gmid", "--work", str(tmp_path / "work"),
                             "--output", str(tmp_path / "out")],
                            capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr


# Real run

KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / tables.KIT / "libs.tech" / "ngspice" / ".spiceinit"


def test_gmid_tables_from_ngspice(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--only", "gmid", "--jobs", "2",
                             "--work", str(tmp_path / "work"), "--output", str(tmp_path / "out")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out" / "gmid_nmos.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by scripts/tables")
    rows = [line.split(",") for line in lines if not line.startswith("#")][1:]
    assert len(rows) == 3 * 5 * 49

    # Check that current rises and gm/ID falls with gate voltage in strong inversion
    typical = [row for row in rows if row[0] == "tt" and row[1] == "0.26"]
    currents = [float(row[3]) for row in typical]
    assert all(b > a for a, b in zip(currents, currents[1:]))
    assert float(typical[24][4]) > float(typical[48][4])
