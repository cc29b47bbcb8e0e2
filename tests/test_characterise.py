"""Tests of the characterise script's own helpers"""

import importlib.machinery
import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
loader = importlib.machinery.SourceFileLoader("characterise", str(SCRIPTS / "characterise"))
characterise = importlib.util.module_from_spec(importlib.util.spec_from_loader("characterise", loader))
loader.exec_module(characterise)
import spice  # noqa: E402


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
