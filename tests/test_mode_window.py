"""Tests of the mode-window measurement."""

import os
import shutil

import numpy as np
import pytest

import measure
import mode_window

CASES = os.path.join(os.path.dirname(__file__), "cases")


def window(floor=0.2e-6, rise_at=6.5e-6, fall_at=22e-6):
    """Floor to 4 us, I_SUM up 0.02 uA/us to 14 us, then down 0.03 uA/us, on a 10 ns grid."""
    time = np.arange(0, 24e-6, 10e-9)
    isum = np.where(time <= 4e-6, floor,
                    np.where(time <= 14e-6, 0.2e-6 + 0.02 * (time - 4e-6),
                             0.4e-6 - 0.03 * (time - 14e-6)))
    flag = np.where((time >= rise_at) & (time < fall_at), 1.5, 0.0)
    return time, isum, flag


def test_figures_of_a_known_window():
    time, isum, flag = window()
    figures = mode_window.window_figures(time, isum, flag, 1.5)
    # edges start 10 % into the 10 ns step, and I_SUM is read 50 ns before them
    rise = 6.5e-6 - 10e-9 + 1e-9 - 50e-9
    fall = 22e-6 - 10e-9 + 1e-9 - 50e-9
    assert figures["floor_ua"] == pytest.approx(0.2, abs=1e-6)
    assert figures["rising_ua"] == pytest.approx(0.2 + 0.02e6 * (rise - 4e-6), abs=1e-4)
    assert figures["falling_ua"] == pytest.approx(0.4 - 0.03e6 * (fall - 14e-6), abs=1e-4)
    assert figures["linear_gap_pct"] == pytest.approx(100 * (figures["rising_ua"] - 0.2) / 0.2, rel=1e-9)
    assert figures["floor_gap_pct"] == pytest.approx(100 * (0.2 - figures["falling_ua"]) / 0.2, rel=1e-9)


def test_gaps_follow_the_floor():
    time, isum, flag = window(floor=0.1e-6)
    figures = mode_window.window_figures(time, isum, flag, 1.5)
    assert figures["floor_ua"] == pytest.approx(0.1, abs=1e-6)
    # the same edges against half the floor: the rising edge sits far above it,
    # and the falling edge above it too, so the floor gap turns negative
    assert figures["linear_gap_pct"] == pytest.approx(100 * (figures["rising_ua"] - 0.1) / 0.1, rel=1e-9)
    assert figures["linear_gap_pct"] > 100
    assert figures["floor_gap_pct"] < -50


def test_a_flag_that_never_falls_fails():
    time, isum, flag = window(fall_at=30e-6)
    with pytest.raises(measure.MeasureError, match="never falls"):
        mode_window.window_figures(time, isum, flag, 1.5)


def test_a_flag_that_never_rises_fails():
    time, isum, _ = window()
    with pytest.raises(measure.MeasureError, match="never rises"):
        mode_window.window_figures(time, isum, np.zeros_like(time), 1.5)


def test_linear_mode_in_the_floor_window_fails():
    time, isum, flag = window(rise_at=3.5e-6)
    with pytest.raises(measure.MeasureError, match="not low"):
        mode_window.window_figures(time, isum, flag, 1.5)


def test_a_floor_still_settling_fails():
    time, isum, flag = window()
    isum = np.where(time <= 4e-6, 0.2e-6 * (1 - np.exp(-time / 2e-6)), isum)
    with pytest.raises(measure.MeasureError, match="still moves"):
        mode_window.window_figures(time, isum, flag, 1.5)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    with pytest.raises(SystemExit) as stop:
        measure.main(mode_window.body)
        raise SystemExit(0)
    return stop.value.code, capsys.readouterr().out


def test_case_file_gives_its_known_figures(monkeypatch, capsys):
    code, out = run_post(os.path.join(CASES, "mode_window"), monkeypatch, capsys)
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    # rising: 10 % into the 6.0 to 6.5 us step, less 50 ns; falling: the same at 21.5 us
    assert float(figures["floor_ua"]) == pytest.approx(0.2, abs=1e-6)
    assert float(figures["rising_ua"]) == pytest.approx(0.2 + 0.02 * 2.0, abs=1e-6)
    assert float(figures["falling_ua"]) == pytest.approx(0.4 - 0.03 * 7.5, abs=1e-6)


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    code, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_garbled_data_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), tmp_path / "window.txt")
    code, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
