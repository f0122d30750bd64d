"""Enable bench records through its post script."""

import numpy as np
import pytest

import enable

OFF = 4e-6
ON = 6e-6
STOP = 10e-6


def record(tmp_path, enable_level=None, vmax_sag=0.0):
    time = np.linspace(0, STOP, 10001)
    en = np.where((time > 20e-9) & ((time < OFF) | (time > ON)), 1.2, 0.0)
    if enable_level is not None:
        en = enable_level(time)
    # 3 mV lost linearly while disabled, recovered 1 us after EN returns
    vout = 2.2 - 0.003 * np.clip((time - OFF) / (ON - OFF), 0, 1)
    vout = vout + 0.003 * np.clip((time - ON) / 1e-6, 0, 1)
    vin = np.full_like(time, 1.5)
    vmax = vout + 0.002 - vmax_sag * ((time > OFF) & (time < ON))
    names = ["time", "v(vout)", "v(vin)", "v(en)", "v(linear)", "v(xemrip.xps.vmax)"]
    data = np.column_stack([time, vout, vin, en, np.zeros_like(time), vmax])
    np.savetxt(tmp_path / "enable.txt", data, header=" ".join(names), comments="")


def test_drop_and_margin_of_a_known_record(tmp_path, post_figures):
    record(tmp_path, vmax_sag=0.050)
    found = post_figures(enable.body, tmp_path)
    assert found["drop_mv"] == pytest.approx(3.0, abs=0.01)
    assert found["vmax_margin_mv"] == pytest.approx(-48.0, abs=0.01)
    assert found["final_v"] == pytest.approx(2.2, abs=1e-6)


def test_enable_that_never_falls_fails(tmp_path, post_figures):
    record(tmp_path, enable_level=lambda time: np.where(time > 20e-9, 1.2, 0.0))
    with pytest.raises(enable.measure.MeasureError):
        post_figures(enable.body, tmp_path)


def test_missing_record_fails(tmp_path, post_figures):
    with pytest.raises(enable.measure.MeasureError):
        post_figures(enable.body, tmp_path)
