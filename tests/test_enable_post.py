"""Enable bench records through its post script."""

import numpy as np
import pytest

import enable

PERIOD = 50e-9
OFF = 4e-6
ON = 6e-6
LOADED = 9e-6
OFF_LOADED = 10e-6
ON_LOADED = 10.5e-6
STOP = 12e-6


def record(tmp_path, enable_level=None, vmax_sag=0.0, lead_in=None, pumped=None, load=50e-6):
    time = np.linspace(0, STOP, 24001)
    disabled = ((time > OFF) & (time < ON)) | ((time > OFF_LOADED) & (time < ON_LOADED))
    en = np.where((time > 20e-9) & ~disabled, 1.2, 0.0)
    if enable_level is not None:
        en = enable_level(time)
    # 3 mV lost linearly while disabled, recovered 1 us after EN returns
    vout = 2.2 - 0.003 * np.clip((time - OFF) / (ON - OFF), 0, 1)
    vout = vout + 0.003 * np.clip((time - ON) / 1e-6, 0, 1)
    if lead_in is not None:
        vout = np.where(time < OFF, lead_in(time), vout)
    phase_in_cycle = np.mod(time, PERIOD) / PERIOD
    clock = np.where(phase_in_cycle < 0.5, 1.2, 0.0)
    # Cycles resume at the second clock edge after each restart by default
    if pumped is None:
        pumped = lambda t: (t > ON + 2 * PERIOD) & (t < ON + 12 * PERIOD) | (t > ON_LOADED + 2 * PERIOD)
    runs = pumped(time)
    ph2 = np.where(runs & (phase_in_cycle > 0.02) & (phase_in_cycle < 0.48), 1.2, 0.0)
    vin = np.full_like(time, 1.5)
    vmax = vout + 0.002 - vmax_sag * ((time > OFF) & (time < ON))
    meter = np.where(time > LOADED, load, 2e-12)
    # VREF dips 30 mV for 20 ns as EN rises, then stands 20 mV up for 0.2 us from 0.1 us after
    vref = np.full_like(time, 0.3)
    for start in (ON, ON_LOADED):
        vref = np.where((time > start) & (time <= start + 20e-9), 0.27, vref)
        vref = np.where((time > start + 0.1e-6) & (time <= start + 0.3e-6), 0.32, vref)
    names = ["time", "v(vref)", "v(vout)", "v(clk)", "v(vin)", "v(en)", "v(linear)", "v(xemrip.ph2)",
             "v(xemrip.xps.vmax)", "i(vmeter)"]
    data = np.column_stack([time, vref, vout, clock, vin, en, np.zeros_like(time), ph2, vmax, meter])
    np.savetxt(tmp_path / "enable.txt", data, header=" ".join(names), comments="")


def test_drop_and_margin_of_a_known_record(tmp_path, post_figures):
    record(tmp_path, vmax_sag=0.050)
    found = post_figures(enable.body, tmp_path)
    assert found["drop_mv"] == pytest.approx(3.0, abs=0.01)
    assert found["vmax_margin_mv"] == pytest.approx(-48.0, abs=0.01)
    assert found["final_v"] == pytest.approx(2.2, abs=1e-6)
    assert found["vout_before_v"] == pytest.approx(2.2, abs=1e-6)
    # 2 uA for 0.2 us in and 3 uA for 20 ns out through 10 kohm, to the record's 0.5 ns steps
    assert found["vref_charge_in_pc"] == pytest.approx(0.4, abs=0.005)
    assert found["vref_charge_out_pc"] == pytest.approx(0.06, abs=0.005)
    assert found["vref_rise_mv"] == pytest.approx(20.0, abs=1e-6)
    assert found["vref_dip_mv"] == pytest.approx(30.0, abs=1e-6)


def test_slow_rest_decay_counts_as_steady(tmp_path, post_figures):
    # 1.3 mV/us, the rest of a no-load skip cycle, moves the reference by under 4 mV
    record(tmp_path, lead_in=lambda t: 2.2 + 1.3e3 * (OFF - t))
    found = post_figures(enable.body, tmp_path)
    assert found["vout_before_v"] == pytest.approx(2.2 + 0.00065, abs=1e-5)
    assert found["drop_mv"] == pytest.approx(3.65, abs=0.01)


def test_decay_from_the_release_fails(tmp_path, post_figures):
    # VOUT still falls 10 mV/us through the reference window, as after a hold release
    record(tmp_path, lead_in=lambda t: 2.2 + 10e3 * (OFF - t))
    with pytest.raises(enable.measure.MeasureError, match="not in steady state"):
        post_figures(enable.body, tmp_path)


def test_burst_in_the_reference_fails(tmp_path, post_figures):
    # A burst that runs while EN falls leaves no rest to read the drop from
    record(tmp_path, pumped=lambda t: (t > OFF - 0.4e-6) & (t < OFF) | (t > ON_LOADED))
    with pytest.raises(enable.measure.MeasureError, match="not in steady state"):
        post_figures(enable.body, tmp_path)


def test_first_cycle_after_each_restart(tmp_path, post_figures):
    # PH2 rises 1 ns into the cycle that starts 250 ns (loaded) and 100 ns (no load) after EN
    record(tmp_path, pumped=lambda t: (t > ON + 2 * PERIOD) & (t < LOADED)
           | (t > ON_LOADED + 5 * PERIOD))
    found = post_figures(enable.body, tmp_path)
    assert found["first_cycle_us"] == pytest.approx(0.251, abs=0.002)
    assert found["first_cycle_noload_us"] == pytest.approx(0.101, abs=0.002)


def test_restart_without_a_cycle_fails(tmp_path, post_figures):
    record(tmp_path, pumped=lambda t: (t > ON + 2 * PERIOD) & (t < LOADED))
    with pytest.raises(enable.measure.MeasureError, match="no cycle runs"):
        post_figures(enable.body, tmp_path)


def test_restart_without_load_fails(tmp_path, post_figures):
    record(tmp_path, load=0.0)
    with pytest.raises(enable.measure.MeasureError, match="load never rises"):
        post_figures(enable.body, tmp_path)


def test_single_disabled_stretch_fails(tmp_path, post_figures):
    record(tmp_path, enable_level=lambda time: np.where((time > 20e-9) & ((time < OFF) | (time > ON)),
                                                        1.2, 0.0))
    with pytest.raises(enable.measure.MeasureError, match="fall and rise twice"):
        post_figures(enable.body, tmp_path)


def test_enable_that_never_falls_fails(tmp_path, post_figures):
    record(tmp_path, enable_level=lambda time: np.where(time > 20e-9, 1.2, 0.0))
    with pytest.raises(enable.measure.MeasureError):
        post_figures(enable.body, tmp_path)


def test_missing_record_fails(tmp_path, post_figures):
    with pytest.raises(enable.measure.MeasureError):
        post_figures(enable.body, tmp_path)
