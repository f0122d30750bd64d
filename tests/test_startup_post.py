"""Start-up records through the startup bench's post script."""

import numpy as np
import pytest

import startup

PERIOD = 50e-9
STEP = 1e-9
ENABLE = 0.5e-6
STOP = 13e-6


def rise(time, start=1e-6, tau=1e-6, final=2.19):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def record(tmp_path, vout_of_time=rise, linear_of_time=None):
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    phase_in_cycle = np.mod(time, PERIOD) / PERIOD
    clock = np.where(phase_in_cycle < 0.5, 1.2, 0.0)
    en = np.where(time >= ENABLE, 1.2, 0.0)
    ph2 = np.where((time > ENABLE) & (phase_in_cycle > 0.02) & (phase_in_cycle < 0.48), 1.2, 0.0)
    linear = np.full_like(time, 1.2) if linear_of_time is None else linear_of_time(time)
    vout = vout_of_time(time) + 0.001 * np.sin(2 * np.pi * time / PERIOD)
    columns = {
        "time": time, "v(vout)": vout, "v(clk)": clock, "v(vin)": np.full_like(time, 1.5),
        "v(en)": en, "v(linear)": linear, "v(xemrip.ph2)": ph2,
        "v(xemrip.xps.vmax)": np.maximum(vout, 1.5) + 0.005,
    }
    names = list(columns)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")


def test_settle_time_of_a_known_rise(tmp_path, post_figures):
    record(tmp_path)
    found = post_figures(startup.body, tmp_path)
    assert found["final_v"] == pytest.approx(2.19, abs=1e-4)
    # Within 2 % once exp(-t/tau) < 0.02, ln(50) tau after 1 us, less EN at 0.5 us, give or take
    # the 1 mV ripple of 50 ns period
    assert found["settle_us"] == pytest.approx(0.5 + np.log(50), abs=0.04)
    assert found["vmax_margin_mv"] == pytest.approx(5.0, abs=0.01)


def test_final_window_that_still_rises_fails(tmp_path, post_figures):
    # The first testbench's case: 10 mV of rise left in the final window
    record(tmp_path, vout_of_time=lambda t: rise(t, tau=3e-6))
    with pytest.raises(startup.measure.MeasureError, match="not in steady state"):
        post_figures(startup.body, tmp_path)


def test_final_window_that_hunts_between_modes_fails(tmp_path, post_figures):
    record(tmp_path, linear_of_time=lambda t: np.where(np.mod(t, 1e-6) < 0.5e-6, 1.2, 0.0))
    with pytest.raises(startup.measure.MeasureError, match="not in steady state"):
        post_figures(startup.body, tmp_path)


def test_missing_record_fails(tmp_path, post_figures):
    with pytest.raises(startup.measure.MeasureError):
        post_figures(startup.body, tmp_path)


def test_final_window_of_every_cycle_in_skip_mode_counts_as_steady(tmp_path, post_figures):
    # The band above the floor: skip flag with every cycle running is judged by the linear rule
    record(tmp_path, linear_of_time=lambda t: np.zeros_like(t))
    found = post_figures(startup.body, tmp_path)
    assert found["final_v"] == pytest.approx(2.19, abs=1e-4)
