"""Regulation bench records through its post script."""

import numpy as np
import pytest

import regulation

PERIOD = 50e-9
STEP = 1e-9
STOP = 6e-6


def record(tmp_path, vout_of_time, linear_level=1.2):
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    phase_in_cycle = np.mod(time, PERIOD) / PERIOD
    clock = np.where(phase_in_cycle < 0.5, 1.2, 0.0)
    ph2 = np.where((phase_in_cycle > 0.02) & (phase_in_cycle < 0.48), 1.2, 0.0)
    load = np.where(time < 2.5e-6, 0.0, 100e-6)
    vout = vout_of_time(time)
    columns = {
        "time": time, "v(vout)": vout, "v(clk)": clock, "v(vin)": np.full_like(time, 1.5),
        "v(linear)": np.full_like(time, linear_level), "v(xemrip.ph2)": ph2,
        "v(xemrip.xps.vmax)": vout + 0.01, "i(vmeter)": load,
        "v(xemrip.xps.ct)": vout + 0.05, "v(xemrip.xps.cb)": vout - 1.26,
        "i(vcell)": np.full_like(time, -300e-6), "i(vlogic)": np.full_like(time, -5e-6),
    }
    names = list(columns)
    np.savetxt(tmp_path / "regulation.txt", np.column_stack([columns[n] for n in names]),
               header=" ".join(names), comments="")
    return tmp_path


def test_steady_linear_record(tmp_path, post_figures):
    record(tmp_path, lambda t: 2.19 + 0.002 * np.sin(2 * np.pi * t / PERIOD))
    found = post_figures(regulation.body, tmp_path)
    assert found["vout_v"] == pytest.approx(2.19, abs=1e-4)
    assert found["ripple_mv"] == pytest.approx(4.0, abs=0.05)
    assert found["iin_ua"] == pytest.approx(300.0, abs=0.01)
    # 219 uW out of 450 uW from the cell and 6 uW from the logic rail
    assert found["eff_pct"] == pytest.approx(100 * 219 / 456, abs=0.05)
    assert found["vmax_margin_mv"] == pytest.approx(10.0, abs=0.01)
    assert found["fly_v"] == pytest.approx(1.31, abs=1e-6)


def test_ramping_record_fails(tmp_path, post_figures):
    record(tmp_path, lambda t: 2.17 + 0.004e6 * t)
    with pytest.raises(regulation.measure.MeasureError, match="steady state"):
        post_figures(regulation.body, tmp_path)


def test_steady_window_of_every_cycle_in_skip_mode_passes(tmp_path, post_figures):
    # Skip flag, no cycle skipped and no burst, but flat: judged by the linear rule
    record(tmp_path, lambda t: 2.20 + 0.002 * np.sin(2 * np.pi * t / PERIOD), linear_level=0.0)
    found = post_figures(regulation.body, tmp_path)
    assert found["linear"] == pytest.approx(0.0, abs=1e-9)
    assert found["skipped_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["vout_v"] == pytest.approx(2.20, abs=1e-4)


def test_drifting_window_of_every_cycle_in_skip_mode_fails(tmp_path, post_figures):
    # The band above the floor at tt: -8.4 mV across the window
    record(tmp_path, lambda t: 2.205 - 8.4e-3 * np.clip((t - 4e-6) / 2e-6, 0, 1), linear_level=0.0)
    with pytest.raises(regulation.measure.MeasureError, match="steady state: halves, drift"):
        post_figures(regulation.body, tmp_path)
