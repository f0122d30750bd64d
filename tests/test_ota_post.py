"""Tests of the error amplifier bench's measurements."""

import math
import os
import shutil

import numpy as np
import pytest

import measure
import ota

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.logspace(3, np.log10(2e7), 401)


def amplifier(gm=100e-6, r_c=130e3, c_c=7.3e-12, c_out=0.15e-12, r_out=20e6):
    """EAOUT/VFB of a single-stage OTA into R_C*C_C, its output resistance and capacitance."""
    s = 2j * np.pi * FREQUENCY
    load = 1 / (1 / (r_c + 1 / (s * c_c)) + s * c_out + 1 / r_out)
    return gm * load


def test_lag_matches_the_zero_and_pole():
    gain = amplifier(r_out=1e12)
    zero = 1 / (2 * math.pi * 130e3 * 7.3e-12)
    expected = math.degrees(math.atan(zero / 1e6)) + math.degrees(math.atan(
        2 * math.pi * 1e6 * 130e3 * 0.15e-12 * 7.3 / 7.45))
    assert ota.eaout_lag(FREQUENCY, gain) == pytest.approx(expected, abs=0.3)


def test_lag_grows_with_the_output_capacitance():
    small = ota.eaout_lag(FREQUENCY, amplifier(c_out=0.1e-12))
    large = ota.eaout_lag(FREQUENCY, amplifier(c_out=0.2e-12))
    assert large - small == pytest.approx(math.degrees(2 * math.pi * 1e6 * 130e3 * 0.1e-12), abs=1.0)


def test_lag_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        ota.eaout_lag(FREQUENCY[FREQUENCY < 5e5], amplifier()[FREQUENCY < 5e5])


@pytest.mark.parametrize("c_c", [7.3e-12, 3.65e-12])
def test_zero_frequency(c_c):
    zero = 1 / (2 * math.pi * 130e3 * c_c)
    assert ota.zero_frequency(FREQUENCY, amplifier(c_c=c_c)) == pytest.approx(zero, rel=0.1)


def test_zero_of_a_flat_response_fails():
    with pytest.raises(measure.MeasureError):
        ota.zero_frequency(FREQUENCY, np.full(FREQUENCY.shape, 13.0 + 0j))


def test_swing_of_a_tanh_stage():
    vin = np.linspace(-8e-3, 8e-3, 401)
    eaout = 0.6 + 0.3 * np.tanh(vin / 2e-3)
    half = 0.3 * math.tanh(math.acosh(math.sqrt(2)))
    for order in (slice(None), slice(None, None, -1)):
        low, high = ota.swing(eaout[order], vin[order])
        assert low == pytest.approx(0.6 - half, abs=0.01)
        assert high == pytest.approx(0.6 + half, abs=0.01)


def test_swing_of_an_inverting_stage_fails():
    vin = np.linspace(-8e-3, 8e-3, 401)
    with pytest.raises(measure.MeasureError):
        ota.swing(0.6 - 0.3 * np.tanh(vin / 2e-3), vin)


def test_tap_kick_reads_the_larger_move_either_way():
    time = np.linspace(0, 11e-6, 1101)
    for first, second in ((-3e-3, 1e-3), (1e-3, -3e-3)):
        tap = 0.3 + first * np.exp(-(time - 1e-6) / 0.5e-6) * (time >= 1e-6) \
            + second * np.exp(-(time - 6e-6) / 0.5e-6) * (time >= 6e-6)
        assert ota.tap_kick(time, tap) == pytest.approx(3.0, abs=0.05)


def run_body(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        measure.main(ota.body)
    return stop.value.code


def test_missing_data_fails(tmp_path, monkeypatch):
    assert run_body(tmp_path, monkeypatch) != 0


def test_garbled_data_fails(tmp_path, monkeypatch):
    (tmp_path / "ota_op_linear.txt").write_text(
        "v(xea.vfb) v(vref) v(eaout) v(vout) i(vcell)\n0.3 0.3 0.8 2.19 -2e-05\n")
    shutil.copy(os.path.join(CASES, "ota_gm_garbled.txt"), tmp_path / "ota_gm_linear.txt")
    assert run_body(tmp_path, monkeypatch) != 0


def test_unsettled_servo_fails():
    point = {"v(eaout)": np.array([0.476])}
    with pytest.raises(measure.MeasureError):
        ota.settled(point)
    ota.settled({"v(eaout)": np.array([0.8002])})
