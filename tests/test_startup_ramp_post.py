"""Start-up records with VIN ramped and EN already high."""

import numpy as np
import pytest

import startup_ramp

PERIOD = 50e-9
STEP = 1e-9
RAMP = 10e-6
STOP = 23e-6


def rise(time, start=11e-6, tau=1e-6, final=2.19):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def record(tmp_path, vout_of_time=rise, en_level=1.2, vin_top=1.5):
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    phase_in_cycle = np.mod(time, PERIOD) / PERIOD
    clock = np.where(phase_in_cycle < 0.5, 1.2, 0.0)
    vin = vin_top * np.clip(time / RAMP, 0, 1)
    ph2 = np.where((time > RAMP) & (phase_in_cycle > 0.02) & (phase_in_cycle < 0.48), 1.2, 0.0)
    vout = vout_of_time(time) + 0.001 * np.sin(2 * np.pi * time / PERIOD)
    columns = {
        "time": time, "v(vout)": vout, "v(clk)": clock, "v(vin)": vin,
        "v(en)": np.full_like(time, en_level), "v(linear)": np.full_like(time, 1.2),
        "v(xemrip.ph2)": ph2, "v(xemrip.xps.vmax)": np.maximum(vout, vin) + 0.005,
    }
    names = list(columns)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")


@pytest.fixture
def ramp_figures(post_figures, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    return lambda folder: post_figures(startup_ramp.body, folder)


def test_settle_time_counts_from_vin_up(tmp_path, ramp_figures):
    record(tmp_path)
    found = ramp_figures(tmp_path)
    # VIN is within 1 % of 1.5 V at 9.9 us, and VOUT within 2 % ln(50) tau after 11 us
    assert found["settle_us"] == pytest.approx(1.1 + np.log(50), abs=0.04)
    assert found["final_v"] == pytest.approx(2.19, abs=1e-4)


def test_later_start_reads_later(tmp_path, ramp_figures):
    record(tmp_path, vout_of_time=lambda t: rise(t, start=13e-6))
    found = ramp_figures(tmp_path)
    assert found["settle_us"] == pytest.approx(3.1 + np.log(50), abs=0.04)


def test_enable_low_at_the_start_fails(tmp_path, ramp_figures):
    record(tmp_path, en_level=0.0)
    with pytest.raises(startup_ramp.measure.MeasureError, match="EN is low"):
        ramp_figures(tmp_path)


def test_vin_short_of_its_level_fails(tmp_path, ramp_figures):
    record(tmp_path, vin_top=1.4)
    with pytest.raises(startup_ramp.measure.MeasureError, match="never reaches"):
        ramp_figures(tmp_path)


def test_final_window_that_still_rises_fails(tmp_path, ramp_figures):
    record(tmp_path, vout_of_time=lambda t: rise(t, tau=4e-6))
    with pytest.raises(startup_ramp.measure.MeasureError, match="not in steady state"):
        ramp_figures(tmp_path)
