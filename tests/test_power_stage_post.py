"""Known-answer tests of the power stage's post scripts."""

import math
import os
import shutil

import numpy as np
import pytest

import measure
import power_stage
import power_stage_lag
import power_stage_startup
from records import write_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 50e-9


def run_body(body, folder, monkeypatch, capsys, vdd=1.5):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    body()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def fails(module, folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    with pytest.raises(SystemExit) as raised:
        measure.main(module.body)
    return raised.value.code != 0


# Output current that grows with the square of I_SUM above 0.15 uA, 10 uA at 0.2 uA
def law(isum):
    return 4e9 * np.maximum(isum - 0.15e-6, 0.0) ** 2


def stage_run(folder, drift=0.0, levels=(0.10e-6, 0.16e-6, 0.20e-6, 0.30e-6, 0.40e-6, 0.50e-6)):
    """A stepped run: each level 0.6 us, the last one at VOUT = 2.1 V with 600 uA."""
    step = 0.6e-6
    time = np.arange(0.0, step * (len(levels) + 1), 0.5e-9)
    index = np.minimum((time // step).astype(int), len(levels))
    isum = np.array(list(levels) + [1e-6])[index]
    hold = np.where(index == len(levels), 2.1, 2.19)
    into = time - index * step
    current = np.where(index == len(levels), 600e-6, law(isum)) * (1 + drift * into / step)
    # Pulses of the pump: twice the average in the clock-high half, none in the other
    clock_high = (time % PERIOD) < PERIOD / 2
    pulsed = np.where(clock_high, 2 * current, 0.0)
    clock = np.where(clock_high, 1.2, 0.0)
    write_table(os.path.join(folder, "power_stage.txt"),
                ["time", "v(level)", "v(hold)", "i(vhold)", "v(clk)"],
                [time, isum, hold, pulsed, clock])


def test_isum_interpolates_between_levels():
    isum = np.array([0.1, 0.2, 0.3, 0.4]) * 1e-6
    current = np.array([0.0, 20.0, 60.0, 120.0]) * 1e-6
    assert power_stage.isum_at(isum, current, 30e-6) == pytest.approx(0.225e-6, rel=1e-9)
    assert power_stage.isum_at(isum, current, 100e-6) == pytest.approx(0.4e-6 - 1e-7 / 3, rel=1e-9)


@pytest.mark.parametrize("target", [200e-6, -5e-6])
def test_isum_outside_the_table_fails(target):
    isum = np.array([0.1, 0.2, 0.3]) * 1e-6
    current = np.array([0.0, 20.0, 60.0]) * 1e-6
    with pytest.raises(measure.MeasureError):
        power_stage.isum_at(isum, current, target)


def test_isum_fails_when_current_falls():
    isum = np.array([0.1, 0.2, 0.3, 0.4]) * 1e-6
    current = np.array([0.0, 40.0, 30.0, 120.0]) * 1e-6
    with pytest.raises(measure.MeasureError):
        power_stage.isum_at(isum, current, 100e-6)


def test_stepped_run_gives_the_law(tmp_path, monkeypatch, capsys):
    stage_run(tmp_path)
    figures = run_body(power_stage.body, tmp_path, monkeypatch, capsys)
    assert figures["iout_0p20_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["iout_0p50_ua"] == pytest.approx(490.0, rel=1e-3)
    assert figures["full_drive_ua"] == pytest.approx(600.0, rel=1e-3)
    # 10 uA falls on a level, 30 and 100 uA between the 0.2, 0.3 and 0.4 uA levels
    assert figures["isum_at_10ua_ua"] == pytest.approx(0.20, rel=1e-3)
    assert figures["isum_at_30ua_ua"] == pytest.approx(0.2 + 0.1 * 20 / 80, rel=1e-3)
    assert figures["isum_at_100ua_ua"] == pytest.approx(0.3 + 0.1 * 10 / 160, rel=1e-3)
    assert "iout_0p10_ua" not in figures


def test_drifting_level_fails(tmp_path, monkeypatch):
    stage_run(tmp_path, drift=0.2)
    assert fails(power_stage, tmp_path, monkeypatch)


def test_run_without_full_drive_fails(tmp_path, monkeypatch):
    stage_run(tmp_path)
    path = os.path.join(tmp_path, "power_stage.txt")
    table = np.loadtxt(path, skiprows=1)
    table[:, 2] = 2.19
    write_table(path, ["time", "v(level)", "v(hold)", "i(vhold)", "v(clk)"], table.T)
    assert fails(power_stage, tmp_path, monkeypatch)


def test_garbled_stage_table_fails(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), os.path.join(tmp_path, "power_stage.txt"))
    assert fails(power_stage, tmp_path, monkeypatch)


def test_missing_stage_table_fails(tmp_path, monkeypatch):
    assert fails(power_stage, tmp_path, monkeypatch)


def pole(frequency, corner):
    return 1.0 / (1.0 + 1j * frequency / corner)


def test_lag_of_a_pole_at_nineteen_megahertz():
    frequency = np.logspace(4, 8, 81)
    assert power_stage_lag.lag_deg(frequency, pole(frequency, 19e6), 1e6) == pytest.approx(
        math.degrees(math.atan(1 / 19)), abs=0.01)
    assert power_stage_lag.lag_deg(frequency, pole(frequency, 9.5e6), 1e6) == pytest.approx(
        math.degrees(math.atan(1 / 9.5)), abs=0.01)


def test_lead_reads_as_negative_lag():
    frequency = np.logspace(4, 8, 81)
    lead = 1.0 + 1j * frequency / 19e6
    assert power_stage_lag.lag_deg(frequency, lead, 1e6) == pytest.approx(
        -math.degrees(math.atan(1 / 19)), abs=0.01)


def test_inverted_response_fails():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(measure.MeasureError):
        power_stage_lag.lag_deg(frequency, -pole(frequency, 19e6), 1e6)


def test_peaking_of_a_second_order_response():
    frequency = np.logspace(4, 8, 4001)
    s = 1j * frequency / 4e6
    damping = 0.3
    response = 1.0 / (1.0 + 2 * damping * s + s ** 2)
    expected = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    assert power_stage_lag.peak_db(frequency, response) == pytest.approx(expected, abs=0.02)


def lag_files(folder, node_corner, buffer_corner):
    frequency = np.logspace(4, 8, 81)
    for suffix, node in (("n", "isum_n"), ("p", "isum_p")):
        at_node = 2.5e5 * pole(frequency, node_corner)
        at_rail = at_node * pole(frequency, buffer_corner)
        at_gate = at_rail * pole(frequency, 1e9)
        names = ["frequency"]
        columns = [frequency]
        for probe, values in ((f"v({node})", at_node), ("v(xps.rail)", at_rail), ("v(xps.gate)", at_gate)):
            names += [f"real({probe})", f"imag({probe})"]
            columns += [values.real, values.imag]
        write_table(os.path.join(folder, f"power_stage_lag_{suffix}.txt"), names, columns)
        write_table(os.path.join(folder, f"power_stage_lag_skip_{suffix}.txt"), names, columns)
    write_table(os.path.join(folder, "power_stage_lag_op.txt"),
                ["xps.ena_b", "v(xps.ndrv)", "v(xps.pdrv)", "v(isum_n)", "v(isum_p)"],
                [np.array([0.0]), np.array([0.812]), np.array([0.655]),
                 np.array([0.809]), np.array([0.6555])])


def test_lag_bench_splits_node_and_buffer(tmp_path, monkeypatch, capsys):
    lag_files(tmp_path, 30e6, 12e6)
    figures = run_body(power_stage_lag.body, tmp_path, monkeypatch, capsys)
    assert figures["ndrv_node_lag_deg"] == pytest.approx(math.degrees(math.atan(1 / 30)), abs=0.01)
    assert figures["pdrv_buffer_lag_deg"] == pytest.approx(math.degrees(math.atan(1 / 12)), abs=0.01)
    assert figures["ndrv_lag_deg"] == pytest.approx(
        math.degrees(math.atan(1 / 30) + math.atan(1 / 12)), abs=0.02)
    assert figures["ndrv_offset_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["pdrv_offset_mv"] == pytest.approx(-0.5, abs=1e-6)


def test_lag_file_with_missing_columns_fails(tmp_path, monkeypatch):
    lag_files(tmp_path, 30e6, 12e6)
    path = os.path.join(tmp_path, "power_stage_lag_p.txt")
    table = np.loadtxt(path, skiprows=1)
    write_table(path, ["frequency", "real(v(isum_p))", "imag(v(isum_p))"], table[:, :3].T)
    assert fails(power_stage_lag, tmp_path, monkeypatch)


def test_garbled_lag_file_fails(tmp_path, monkeypatch):
    lag_files(tmp_path, 30e6, 12e6)
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), os.path.join(tmp_path, "power_stage_lag_n.txt"))
    assert fails(power_stage_lag, tmp_path, monkeypatch)


def startup_run(folder, ready_rises=True, final=2.6):
    time = np.linspace(0, 6e-6, 6001)
    ena = np.where(time > 0.2e-6, 1.5, 0.0)
    ready = np.where(time > 0.9e-6, 1.2, 0.0) if ready_rises else np.where(time > 0.9e-6, 0.0, 1.2)
    vout = np.clip((time - 1.0e-6) / 3.0e-6, 0, 1) * final
    vin = np.full(time.shape, 1.5)
    vmax = np.maximum(vin, vout) - 0.05
    load = np.where(vout > 0.3, 50e-6, vout / 0.3 * 50e-6)
    write_table(os.path.join(folder, "power_stage_startup.txt"),
                ["time", "v(vout)", "v(vin)", "v(ena)", "v(ready)", "v(xps.vmax)", "i(vmeter)"],
                [time, vout, vin, ena, ready, vmax, load])


def test_startup_times_from_enable(tmp_path, monkeypatch, capsys):
    startup_run(tmp_path)
    figures = run_body(power_stage_startup.body, tmp_path, monkeypatch, capsys)
    assert figures["ready_us"] == pytest.approx(0.7, abs=2e-3)
    # 2.1 V of a 2.6 V ramp from 1.0 us over 3 us, measured from ENA at 0.2 us
    assert figures["vout_2v1_us"] == pytest.approx(0.8 + 3.0 * 2.1 / 2.6, abs=2e-3)
    assert figures["vout_end_v"] == pytest.approx(2.6, abs=1e-6)
    assert figures["load_end_ua"] == pytest.approx(50.0, abs=1e-6)
    assert figures["vmax_margin_mv"] == pytest.approx(-50.0, abs=1e-3)


def test_startup_with_falling_ready_fails(tmp_path, monkeypatch):
    startup_run(tmp_path, ready_rises=False)
    assert fails(power_stage_startup, tmp_path, monkeypatch)


def test_startup_that_locks_fails(tmp_path, monkeypatch):
    startup_run(tmp_path, final=1.4)
    assert fails(power_stage_startup, tmp_path, monkeypatch)


def test_garbled_startup_file_fails(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"),
                os.path.join(tmp_path, "power_stage_startup.txt"))
    assert fails(power_stage_startup, tmp_path, monkeypatch)
