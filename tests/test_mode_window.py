"""Tests of the mode-window measurement."""

import os
import shutil

import numpy as np
import pytest

import measure
import mode_window

CASES = os.path.join(os.path.dirname(__file__), "cases")

STEP = 12.5e-9
PERIOD = 50e-9


def record(rise=5.5e-6, fall=8.5e-6, every_cycle=4.5e-6, flips=(), skip_lead_in=True):
    """Load 10 uA from 2.5 us, up 30 uA/us from 3 to 6 us, held to 6.5 us, then down 30 uA/us.

    Skip mode pumps three cycles in five until every_cycle, then every cycle; linear mode pumps
    every other cycle. flips lists extra times at which LINEAR toggles.
    """
    time = np.arange(801) * STEP
    load = np.interp(time, [0, 2.5e-6, 2.51e-6, 3e-6, 6e-6, 6.5e-6, 9.5e-6 + 1e-6 / 6, 10e-6],
                     [0, 0, 10e-6, 10e-6, 100e-6, 100e-6, 5e-6, 5e-6])
    cycle = np.floor(time / PERIOD + 1e-9).astype(int)
    clock = np.where(time - cycle * PERIOD < 25e-9 - 1e-12, 1.2, 0.0)
    linear = (time >= rise - 1e-12) & (time < fall - 1e-12)
    for moment in flips:
        linear ^= time >= moment - 1e-12
    bursts = (cycle % 5 < 3) if skip_lead_in else np.ones_like(cycle, dtype=bool)
    pumped = np.where(linear, cycle % 2 == 0, (time >= every_cycle - 1e-12) | bursts)
    return time, load, np.where(linear, 1.2, 0.0), np.where(pumped, clock, 0.0)


def figures(*args, **kwargs):
    time, load, linear, phase = record(*args, **kwargs)
    return mode_window.window_figures(time, load, linear, phase, 0.6, PERIOD)


def load_at(moment):
    """The record's load in uA at a time on one of its ramps, read half a step before the edge."""
    moment -= STEP / 2
    if moment <= 6e-6:
        return 10 + 30 * (moment - 3e-6) * 1e6
    return 100 - 30 * (moment - 6.5e-6) * 1e6


def test_known_window():
    result = figures()
    assert result["l_t_ua"] == pytest.approx(load_at(5.5e-6), abs=1e-6)
    assert result["l_b_ua"] == pytest.approx(load_at(4.5e-6), abs=1e-6)
    assert result["l_f_ua"] == pytest.approx(load_at(8.5e-6), abs=1e-6)
    # bursts start every 250 ns, 7.5 uA of load
    assert result["l_b_step_ua"] == pytest.approx(7.5, abs=1e-6)
    assert result["l_f_margin_ua"] == pytest.approx(result["l_f_ua"] - 12.5)
    assert result["l_b_margin_ua"] == pytest.approx(result["l_b_ua"] - 1.25 * result["l_f_ua"])
    assert result["l_t_margin_ua"] == pytest.approx(83 - result["l_t_ua"])
    assert result["mode_changes"] == 2


def test_edges_move_the_loads_the_right_way():
    early = figures(rise=4.0e-6, every_cycle=3.5e-6, fall=9.4e-6)
    assert early["l_t_ua"] == pytest.approx(load_at(4.0e-6), abs=1e-6)
    assert early["l_b_ua"] == pytest.approx(load_at(3.5e-6), abs=1e-6)
    assert early["l_f_ua"] == pytest.approx(load_at(9.4e-6), abs=1e-6)
    assert early["l_t_margin_ua"] == pytest.approx(83 - load_at(4.0e-6), abs=1e-6)
    assert early["l_f_margin_ua"] == pytest.approx(load_at(9.4e-6) - 12.5, abs=1e-6)
    assert early["l_b_margin_ua"] == pytest.approx(load_at(3.5e-6) - 1.25 * load_at(9.4e-6), abs=1e-6)


def test_the_last_rise_and_the_first_fall_are_taken():
    # LINEAR rises at 4.8 us, falls at 5.0 us and rises for good at 5.5 us; on the way down it
    # falls at 8.5 us, rises at 8.7 us and falls again at 8.9 us
    result = figures(rise=4.8e-6, flips=(5.0e-6, 5.5e-6, 8.7e-6, 8.9e-6), every_cycle=4.5e-6)
    assert result["l_t_ua"] == pytest.approx(load_at(5.5e-6), abs=1e-6)
    assert result["l_f_ua"] == pytest.approx(load_at(8.5e-6), abs=1e-6)
    assert result["mode_changes"] == 6


def test_the_floor_edge_is_the_last_burst_in_skip_mode():
    # linear-mode cycles from the early rise at 4.8 us to 5.0 us leave gaps too, and must not count
    result = figures(rise=4.8e-6, flips=(5.0e-6, 5.5e-6), every_cycle=4.2e-6)
    assert result["l_b_ua"] == pytest.approx(load_at(4.2e-6), abs=1e-6)


def test_a_later_floor_edge_is_found():
    # bursts go on until 5.2 us, where cycle 104 starts one
    late = figures(every_cycle=5.2e-6)
    assert late["l_b_ua"] == pytest.approx(load_at(5.2e-6), abs=1e-6)


def test_every_cycle_from_the_lead_in_fails():
    with pytest.raises(measure.MeasureError, match="no cycle is skipped"):
        figures(skip_lead_in=False, every_cycle=0.0)


def test_linear_in_the_lead_in_fails():
    with pytest.raises(measure.MeasureError, match="lead-in"):
        figures(rise=2.8e-6)


def test_linear_that_never_rises_fails():
    with pytest.raises(measure.MeasureError, match="never rises"):
        figures(rise=20e-6, fall=21e-6)


def test_linear_that_never_falls_fails():
    with pytest.raises(measure.MeasureError, match="never falls"):
        figures(fall=20e-6)


def test_linear_that_falls_at_the_top_fails():
    with pytest.raises(measure.MeasureError, match="falls again"):
        figures(flips=(6.2e-6,))


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    with pytest.raises(SystemExit) as stop:
        measure.main(mode_window.body)
        raise SystemExit(0)
    return stop.value.code, capsys.readouterr().out


def test_case_file_gives_its_known_figures(monkeypatch, capsys):
    code, out = run_post(os.path.join(CASES, "mode_window"), monkeypatch, capsys)
    assert code == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines()
                                                      if " = " in line)}
    assert printed["l_t_ua"] == pytest.approx(load_at(5.5e-6), abs=1e-4)
    assert printed["l_b_ua"] == pytest.approx(load_at(4.5e-6), abs=1e-4)
    assert printed["l_f_ua"] == pytest.approx(load_at(8.5e-6), abs=1e-4)


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    code, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_garbled_data_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), tmp_path / "window.txt")
    code, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
