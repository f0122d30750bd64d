"""Tests of the bias measurement."""

import os
import shutil

import numpy as np
import pytest

import bias
import measure
import records

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_loop_gain_of_a_known_loop():
    frequency = np.logspace(3, 9, 1201)
    s = 1j * frequency
    loop = 100 / ((1 + s / 2e4) * (1 + s / 2e7))
    found = bias.loop_gain(loop / (1 + loop))
    assert np.allclose(found, loop, rtol=1e-9)


def test_loop_gain_sign():
    # a closed loop above one belongs to positive feedback, which gives a negative loop gain
    assert bias.loop_gain(np.array([2.0 + 0j]))[0].real == pytest.approx(-2.0)


def test_loop_gain_of_a_wire_fails():
    with pytest.raises(measure.MeasureError):
        bias.loop_gain(np.array([1.0 + 0j]))


def test_startup_of_a_known_settling():
    time = np.linspace(0, 3e-6, 30001)
    values = np.where(time < 0.4e-6, 0.0, 0.3 * (1 - np.exp(-(time - 0.4e-6) / 0.1e-6)))
    final, settle = bias.startup(time, values, 0.1e-6)
    assert final == pytest.approx(0.3, rel=1e-6)
    assert settle == pytest.approx(0.3e-6 + 0.1e-6 * np.log(50), abs=1e-9)


def test_startup_twice_as_slow_reads_twice_the_tail():
    time = np.linspace(0, 3e-6, 30001)
    values = np.where(time < 0.4e-6, 0.0, 0.3 * (1 - np.exp(-(time - 0.4e-6) / 0.2e-6)))
    _, settle = bias.startup(time, values, 0.1e-6)
    assert settle == pytest.approx(0.3e-6 + 0.2e-6 * np.log(50), abs=1e-9)


def test_a_dead_reference_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(measure.MeasureError):
        bias.startup(time, np.zeros_like(time), 0.1e-6)


def test_supply_up_time_of_a_known_ramp():
    time = np.linspace(0, 12e-6, 1201)
    supply = np.minimum(time / 10e-6, 1.0) * 1.35
    assert bias.supply_up_time(time, supply, 1.35) == pytest.approx(9.9e-6, abs=1e-12)


def test_a_supply_short_of_its_level_fails():
    time = np.linspace(0, 12e-6, 1201)
    supply = np.minimum(time / 10e-6, 1.0) * 1.33
    with pytest.raises(measure.MeasureError):
        bias.supply_up_time(time, supply, 1.35)


def test_supply_at_settle_of_a_start_during_the_ramp():
    time = np.linspace(0, 12e-6, 1201)
    supply = np.minimum(time / 10e-6, 1.0) * 1.35
    values = np.where(time < 6e-6, 0.0, 0.3 * (1 - np.exp(-(time - 6e-6) / 0.2e-6)))
    # V(vr1) enters 2 % at 6.782 us, the next sample is 6.79 us
    assert bias.supply_at_settle(time, values, supply) == pytest.approx(1.35 * 0.679, abs=1e-9)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    with pytest.raises(SystemExit) as stop:
        measure.main(bias.body)
        raise SystemExit(0)
    return stop.value.code, capsys.readouterr().out


def test_case_files_give_their_known_figures(monkeypatch, capsys):
    code, out = run_post(os.path.join(CASES, "bias"), monkeypatch, capsys)
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    # EN crosses 0.6 V at 0.095 us; V(vr1) enters 2 % at 0.79 us, the next sample is 0.80 us
    assert float(figures["bias_startup_us"]) == pytest.approx(0.705, abs=1e-6)
    assert float(figures["iref2_ua"]) == pytest.approx(0.6, abs=1e-6)
    assert float(figures["bank_startup_us"]) == pytest.approx(1.195, abs=1e-6)
    assert float(figures["iref_fc_hz"]) == pytest.approx(1.99e6, rel=0.01)
    assert float(figures["iref_pm_deg"]) == pytest.approx(84.9, abs=0.3)
    # two poles never reach -180 deg, so no gain margin is printed
    assert "iref_gm_db" not in figures
    # VIN is up at 9.9 us; V(vr1) enters 2 % at 10.782 us, the next sample is 10.80 us
    assert float(figures["ramp_startup_us"]) == pytest.approx(0.90, abs=1e-6)
    assert float(figures["ramp_bank_startup_us"]) == pytest.approx(1.48, abs=1e-6)
    assert float(figures["ramp_settle_vin_v"]) == pytest.approx(1.5, abs=1e-6)


def ramp_folder(folder, ramp):
    """A record folder with the bias case's EN step and .ac, and the given VIN ramp."""
    for name in ("bias_tran.txt", "bias_ac.txt"):
        shutil.copy(os.path.join(CASES, "bias", name), folder / name)
    shutil.copy(os.path.join(CASES, "bias", ramp), folder / "bias_ramp.txt")
    return folder


def test_a_late_core_reads_late(tmp_path, monkeypatch, capsys):
    code, out = run_post(ramp_folder(tmp_path, "ramp_late.txt"), monkeypatch, capsys)
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["ramp_startup_us"]) == pytest.approx(2.90, abs=1e-6)
    assert float(figures["ramp_bank_startup_us"]) == pytest.approx(3.48, abs=1e-6)


def test_a_ringing_core_fails(tmp_path, monkeypatch, capsys):
    code, _ = run_post(ramp_folder(tmp_path, "ramp_ringing.txt"), monkeypatch, capsys)
    assert code == 1


def test_a_ramp_without_vin_fails(tmp_path, monkeypatch, capsys):
    ramp_folder(tmp_path, "bias_ramp.txt")
    table = measure.load_table(str(tmp_path / "bias_ramp.txt"))
    names = ["time", "v(xvi.vr1)", "i(vthreshold)"]
    records.write_table(tmp_path / "bias_ramp.txt", names, [table[name] for name in names])
    code, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    code, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_garbled_data_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), tmp_path / "bias_tran.txt")
    shutil.copy(os.path.join(CASES, "bias", "bias_ac.txt"), tmp_path / "bias_ac.txt")
    code, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
