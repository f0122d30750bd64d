"""Known-answer tests of the power stage's shifter post script."""

import os
import shutil

import numpy as np
import pytest

import measure
import power_stage_shifters
from records import write_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 50e-9
ENABLE = 0.2e-6
READY = 0.9e-6


def dip(time, at, depth, width=1e-9):
    return -depth * np.exp(-((time - at) / width) ** 2)


def shifter_run(folder, stop=3e-6, drop=None):
    """A run with READY at 0.9 us and PH2 from 1.0 us, one dip of each kind in each window."""
    time = np.arange(0.0, stop, 0.25e-9)
    ena = np.where(time > ENABLE, 1.5, 0.0)
    ready = np.where(time > READY, 1.2, 0.0)
    pumping = time > 1.0e-6
    ph2 = np.where(pumping & ((time % PERIOD) < PERIOD / 2), 1.2, 0.0)
    ph1 = np.where(ph2 > 0, 0.0, 1.2) * (time > ENABLE)
    columns = {"time": time, "v(ena)": ena, "v(ready)": ready, "v(ph1)": ph1, "v(ph2)": ph2}
    for name in power_stage_shifters.SHIFTER_NODES[:6]:
        high = (ph2 > 0) if name.endswith("_b") else (ph2 == 0)
        columns[f"v(xps.{name})"] = np.where(high, 2.19, 0.0)
    columns["v(xps.ready_hv)"] = np.where(ready > 0, 2.19, 0.0)
    columns["v(xps.ready_hv_b)"] = 2.19 - columns["v(xps.ready_hv)"]

    # Settled dips: shift3_b 0.12 V below VSS at 2.0375 us, in PH1, and cb 0.18 V at 2.5 us
    columns["v(xps.shift3_b)"] = columns["v(xps.shift3_b)"] + dip(time, 2.0375e-6, 0.12)
    columns["v(xps.cb)"] = 0.6 + dip(time, 2.5e-6, 0.78)

    # Start-up: ready_hv 0.4 V below VSS at 0.5 us, ct 0.35 V over s1_well at 1.02 us
    columns["v(xps.ready_hv)"] = columns["v(xps.ready_hv)"] + dip(time, 0.5e-6, 0.4)
    columns["v(xps.ct)"] = np.full(time.shape, 1.5) - dip(time, 1.02e-6, 0.35)
    columns["v(xps.s1_well)"] = np.full(time.shape, 1.5)
    columns["v(xps.vmax)"] = np.full(time.shape, 2.19)
    columns["v(vout)"] = np.full(time.shape, 2.19)
    columns["v(vin)"] = np.full(time.shape, 1.5)
    if drop:
        del columns[drop]
    write_table(os.path.join(folder, "power_stage_shifters.txt"), list(columns), list(columns.values()))


def test_settled_and_startup_figures(tmp_path, post_figures, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    shifter_run(tmp_path)
    figures = post_figures(power_stage_shifters.body, tmp_path)
    assert figures["lowest_node_v"] == pytest.approx(-0.12, abs=2e-3)
    # cb falls 0.18 V below VSS, more than any shifter node
    assert figures["junction_bias_v"] == pytest.approx(0.18, abs=2e-3)
    assert figures["startup_lowest_node_v"] == pytest.approx(-0.4, abs=2e-3)
    assert figures["startup_junction_bias_v"] == pytest.approx(0.4, abs=2e-3)


def test_settled_window_starts_at_the_third_cycle():
    time = np.arange(0.0, 3e-6, 0.25e-9)
    ready = np.where(time > READY, 1.2, 0.0)
    ph2 = np.where((time > 1.0e-6) & ((time % PERIOD) < PERIOD / 2), 1.2, 0.0)
    start, ready_at = power_stage_shifters.settled_start(time, ready, ph2, ENABLE, 0.6)
    assert ready_at == pytest.approx(READY, abs=0.5e-9)
    assert start == pytest.approx(1.0e-6 + 2 * PERIOD, abs=0.5e-9)


def fails(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    with pytest.raises(SystemExit) as raised:
        measure.main(power_stage_shifters.body)
    return raised.value.code != 0


def test_missing_shifter_node_fails(tmp_path, monkeypatch):
    shifter_run(tmp_path, drop="v(xps.shift4_b)")
    assert fails(tmp_path, monkeypatch)


def test_missing_well_node_fails(tmp_path, monkeypatch):
    shifter_run(tmp_path, drop="v(xps.s1_well)")
    assert fails(tmp_path, monkeypatch)


def test_run_too_short_for_the_settled_window_fails(tmp_path, monkeypatch):
    shifter_run(tmp_path, stop=1.3e-6)
    assert fails(tmp_path, monkeypatch)


def test_missing_file_fails(tmp_path, monkeypatch):
    assert fails(tmp_path, monkeypatch)


def test_garbled_file_fails(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"),
                os.path.join(tmp_path, "power_stage_shifters.txt"))
    assert fails(tmp_path, monkeypatch)
