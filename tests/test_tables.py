"""Known answers for the device-table extraction in tables/sweep.py."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("sweep", ROOT / "tables" / "sweep.py")
sweep = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sweep)

THERMAL_VOLTAGE = 0.025852


def single_pole_h21(freq, beta, ft):
    return beta / (1 + 1j * freq * beta / ft)


def sweep_frequencies():
    return np.logspace(7, 11, 81)


# fT from h21

@pytest.mark.parametrize("beta, ft", [(500, 300e9), (100, 50e9), (800, 2e9)])
def test_ft_single_pole(beta, ft):
    freq = sweep_frequencies()
    found = sweep.ft_from_h21(freq, single_pole_h21(freq, beta, ft))
    assert found == pytest.approx(ft, rel=0.02)


def test_ft_ignores_phase_sign():
    freq = sweep_frequencies()
    h21 = single_pole_h21(freq, 400, 200e9)
    assert sweep.ft_from_h21(freq, np.conj(h21)) == pytest.approx(200e9, rel=0.02)


def test_ft_flat_h21_raises():
    freq = sweep_frequencies()
    with pytest.raises(sweep.ExtractionError):
        sweep.ft_from_h21(freq, np.full(freq.shape, 300.0 + 0j))


def test_ft_without_gain_raises():
    freq = sweep_frequencies()
    with pytest.raises(sweep.ExtractionError):
        sweep.ft_from_h21(freq, single_pole_h21(freq, 0.5, 1e6))


def test_ft_garbled_input_raises():
    freq = sweep_frequencies()
    h21 = single_pole_h21(freq, 500, 300e9)
    h21[10] = np.nan
    with pytest.raises(sweep.ExtractionError):
        sweep.ft_from_h21(freq, h21)
    with pytest.raises(sweep.ExtractionError):
        sweep.ft_from_h21(freq[::-1], single_pole_h21(freq[::-1], 500, 300e9))
    with pytest.raises(sweep.ExtractionError):
        sweep.ft_from_h21(freq[:-1], single_pole_h21(freq, 500, 300e9))


# gm/ID

def test_gm_over_id_exponential():
    vgs = np.linspace(0.1, 0.4, 61)
    slope_factor = 1.3
    id_ = 1e-9 * np.exp(vgs / (slope_factor * THERMAL_VOLTAGE))
    expected = 1 / (slope_factor * THERMAL_VOLTAGE)
    assert sweep.gm_over_id(vgs, id_) == pytest.approx(np.full(vgs.shape, expected), rel=1e-3)


def test_gm_over_id_square_law():
    vgs = np.linspace(0.6, 1.2, 121)
    threshold = 0.4
    id_ = 2e-4 * (vgs - threshold) ** 2
    inner = slice(1, -1)
    assert sweep.gm_over_id(vgs, id_)[inner] == pytest.approx(2 / (vgs[inner] - threshold), rel=1e-3)


def test_gm_over_id_rejects_bad_input():
    vgs = np.linspace(0.2, 1.2, 11)
    id_ = 1e-6 * np.exp(vgs / 0.04)
    with pytest.raises(sweep.ExtractionError):
        sweep.gm_over_id(vgs[::-1], id_[::-1])
    with pytest.raises(sweep.ExtractionError):
        sweep.gm_over_id(vgs, -id_)
    with pytest.raises(sweep.ExtractionError):
        sweep.gm_over_id(vgs, np.where(vgs > 0.5, np.nan, id_))
    with pytest.raises(sweep.ExtractionError):
        sweep.gm_over_id(vgs[:-1], id_)


# Peak fT

def fake_table():
    ic = np.logspace(-5, -2, 31)
    ft = 350e9 * np.exp(-np.log(ic / 2.5e-3) ** 2 / 4)
    return np.column_stack([ic, ic * 1e3 / 0.1152, np.linspace(0.7, 1.0, 31), ft, np.full(31, 500.0)])


def test_peak_ft_in_both_orders():
    rows = fake_table()
    forward = sweep.peak_ft(rows)
    backward = sweep.peak_ft(rows[::-1])
    assert forward == backward
    assert forward[0] == pytest.approx(2.5e-3, rel=0.15)
    assert sweep.ft_at(rows[::-1], 1e-3) == pytest.approx(sweep.ft_at(rows, 1e-3))


def test_peak_ft_at_sweep_edge_raises():
    rows = fake_table()
    rows[:, 3] = np.linspace(1e9, 300e9, len(rows))
    with pytest.raises(sweep.ExtractionError):
        sweep.peak_ft(rows)


# ngspice output

def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wrdata_reads_columns(tmp_path):
    path = write_lines(tmp_path / "good.dat", [
        " frequency h21 h21",
        " 1.0e7 5.0e2 -3.0e1",
        " 2.0e7 4.9e2 -6.0e1",
    ])
    data = sweep.read_wrdata(path, 3)
    assert data.shape == (2, 3)
    assert data[1, 2] == -60.0


def test_wrdata_missing_raises(tmp_path):
    with pytest.raises(sweep.ExtractionError):
        sweep.read_wrdata(tmp_path / "absent.dat", 3)


@pytest.mark.parametrize("lines", [
    [],
    [" frequency h21 h21"],
    [" frequency h21 h21", " 1.0e7 5.0e2 -3.0e1", " 2.0e7 4.9e2"],
    [" frequency h21 h21", " 1.0e7 5.0e2 -3.0e1", " 2.0e7 nan -6.0e1"],
    [" frequency h21 h21", " 1.0e7 5.0e2 -3.0e1", " 2.0e7 4.9e2 ***"],
    [" frequency h21 h21", " 1.0e7 5.0e2 -3.0e1", " 2.0e7 inf -6.0e1"],
    [" frequency h21 h21", " 1.0e7 5.0e2 -3.0e1 7.0", " 2.0e7 4.9e2 -6.0e1"],
    [" frequency h21", " 1.0e7 5.0e2"],
    [" 1.0e7 5.0e2 -3.0e1", " 2.0e7 4.9e2 -6.0e1", " 3.0e7 4.8e2 -9.0e1"],
])
def test_wrdata_garbled_raises(tmp_path, lines):
    path = write_lines(tmp_path / "bad.dat", lines)
    with pytest.raises(sweep.ExtractionError):
        sweep.read_wrdata(path, 3)


def test_dc_points_read_and_count():
    text = "noise\nDCPOINT 0.700 1.5e-06 2.1e-09\nDCPOINT 0.702 1.6e-06 2.2e-09\n"
    points = sweep.read_dc_points(text, 2)
    assert points[1, 1] == pytest.approx(1.6e-6)
    with pytest.raises(sweep.ExtractionError):
        sweep.read_dc_points(text, 3)
    with pytest.raises(sweep.ExtractionError):
        sweep.read_dc_points("DCPOINT 0.700 1.5e-06\n", 1)
    with pytest.raises(sweep.ExtractionError):
        sweep.read_dc_points("DCPOINT 0.700 1.5e-06 abc\n", 1)


# Committed tables

def test_committed_tables_are_generated():
    tables = sorted((ROOT / "tables").glob("*.csv"))
    assert len(tables) == 19
    for path in tables:
        lines = path.read_text().splitlines()
        assert lines[0] == sweep.HEADER
        data = np.loadtxt(path, delimiter=",", comments="#", skiprows=3)
        assert data.shape[0] > 20 and np.all(np.isfinite(data)) and np.all(data[:, 1] > 0)
