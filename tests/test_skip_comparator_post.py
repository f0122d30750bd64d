"""Tests of the skip comparator bench's measurements."""

import os
import shutil

import numpy as np
import pytest

import measure
import records
import skip_comparator

CASES = os.path.join(os.path.dirname(__file__), "cases")
LEVEL = 0.6
STEP = 2e-9
RECOVERY_STEP = 48.5e-6


def tap_source(time):
    """The deck's tap source, in volts."""
    points = [(0, 0.304), (2e-6, 0.304), (18e-6, 0.296), (20e-6, 0.296), (36e-6, 0.304),
              (36.001e-6, 0.305), (39e-6, 0.305), (39.001e-6, 0.295), (42e-6, 0.295),
              (42.001e-6, 0.305), (45e-6, 0.305), (45.001e-6, 0.320), (48.5e-6, 0.320),
              (48.501e-6, 0.295), (50e-6, 0.295)]
    return np.interp(time, *zip(*points))


def comparator(time, tap, fall, rise, request_delay, release_delay, recovery_delay=None):
    """PUMP_REQ of a comparator with the given trip points (mV) and delays. A request after
    the recovery step takes recovery_delay instead."""
    state = tap[0] - 0.3 < 1e-3 * fall
    output = np.zeros_like(time)
    pending, due = None, None
    for index, now in enumerate(time):
        wanted = state
        if state and tap[index] - 0.3 > 1e-3 * rise:
            wanted = False
        if not state and tap[index] - 0.3 < 1e-3 * fall:
            wanted = True
        if wanted != state and pending is None:
            delay = request_delay if wanted else release_delay
            if wanted and recovery_delay is not None and now > RECOVERY_STEP:
                delay = recovery_delay
            pending, due = wanted, now + delay
        if pending is not None and now >= due:
            state, pending = pending, None
        output[index] = 1.2 if state else 0.0
    return output


def tables(fall=-0.4, rise=0.7, request_delay=30e-9, release_delay=50e-9, recovery_delay=80e-9):
    time = np.arange(0, 50e-6 + STEP / 2, STEP)
    tap = tap_source(time)
    request = comparator(time, tap, fall, rise, request_delay, release_delay, recovery_delay)
    ramp = {"scale": time, "v(tap_source)": tap, "v(vref_source)": np.full_like(time, 0.3),
            "v(pump_req)": request, "i(vcell)": np.full_like(time, -5.2e-6)}
    step = {"scale": time, "v(tap_source)": tap, "v(vref_source)": np.full_like(time, 0.3),
            "v(pump_req)": request}
    return ramp, step


# The ramp runs at 0.5 mV/us, so each delay moves the reading on by 0.5 uV/ns
SLOPE_MV_PER_NS = 0.5e-3


def test_thresholds_and_hysteresis():
    found = skip_comparator.figures(*tables(), LEVEL)
    fall = -0.4 - 30 * SLOPE_MV_PER_NS
    rise = 0.7 + 50 * SLOPE_MV_PER_NS
    assert found["threshold_fall_mv"] == pytest.approx(fall, abs=0.003)
    assert found["threshold_rise_mv"] == pytest.approx(rise, abs=0.003)
    assert found["hysteresis_mv"] == pytest.approx(rise - fall, abs=0.005)
    assert found["threshold_mv"] == pytest.approx(0.5 * (rise + fall), abs=0.003)
    assert found["supply_ua"] == pytest.approx(5.2, abs=1e-6)


def test_offset_sign_follows_the_comparator():
    found = skip_comparator.figures(*tables(fall=-1.5, rise=-0.5), LEVEL)
    assert found["threshold_mv"] == pytest.approx(-1.0 + 10 * SLOPE_MV_PER_NS, abs=0.003)


@pytest.mark.parametrize("request_delay, release_delay", [(30e-9, 50e-9), (60e-9, 20e-9)])
def test_delay_takes_the_slower_edge(request_delay, release_delay):
    found = skip_comparator.figures(*tables(request_delay=request_delay,
                                            release_delay=release_delay), LEVEL)
    assert found["delay_request_ns"] == pytest.approx(1e9 * request_delay, abs=2 * 1e9 * STEP)
    assert found["delay_release_ns"] == pytest.approx(1e9 * release_delay, abs=2 * 1e9 * STEP)
    assert found["delay_ns"] == pytest.approx(1e9 * max(request_delay, release_delay),
                                              abs=2 * 1e9 * STEP)


def test_inverted_output_fails():
    ramp, step = tables()
    ramp["v(pump_req)"] = 1.2 - ramp["v(pump_req)"]
    with pytest.raises(measure.MeasureError):
        skip_comparator.figures(ramp, step, LEVEL)


def test_output_that_never_changes_fails():
    ramp, step = tables()
    ramp["v(pump_req)"] = np.zeros_like(ramp["scale"])
    with pytest.raises(measure.MeasureError):
        skip_comparator.figures(ramp, step, LEVEL)


def run_body(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    with pytest.raises(SystemExit) as stop:
        measure.main(skip_comparator.body)
    return stop.value.code


def test_missing_data_fails(tmp_path, monkeypatch):
    assert run_body(tmp_path, monkeypatch) != 0


def test_garbled_data_fails(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "skip_ramp_garbled.txt"), tmp_path / "skip_ramp.txt")
    shutil.copy(os.path.join(CASES, "skip_ramp_garbled.txt"), tmp_path / "skip_step.txt")
    assert run_body(tmp_path, monkeypatch) != 0


@pytest.mark.parametrize("recovery_delay", [40e-9, 90e-9, 1e-6])
def test_recovery_reads_the_delay_after_the_hold(recovery_delay):
    found = skip_comparator.figures(*tables(recovery_delay=recovery_delay), LEVEL)
    assert found["recovery_ns"] == pytest.approx(1e9 * recovery_delay, abs=2 * 1e9 * STEP)
    assert found["delay_request_ns"] == pytest.approx(30, abs=2 * 1e9 * STEP)


def test_recovery_with_a_high_request_during_the_hold_fails():
    ramp, step = tables()
    late = step["scale"] > 45.5e-6
    step["v(pump_req)"] = np.where(late, 1.2, step["v(pump_req)"])
    with pytest.raises(measure.MeasureError):
        skip_comparator.figures(ramp, step, LEVEL)


def test_recovery_that_falls_instead_fails():
    ramp, step = tables()
    late = step["scale"] > 48.6e-6
    step["v(pump_req)"] = np.where(late, 0.0, step["v(pump_req)"])
    with pytest.raises(measure.MeasureError):
        skip_comparator.figures(ramp, step, LEVEL)


def record(name):
    return measure.load_table(os.path.join(CASES, "skip_comparator", name))


def test_recovery_record_known_answer():
    table = record("recovery_known.txt")
    delay = skip_comparator.recovery_delay(table["scale"], table["v(tap_source)"],
                                           table["v(pump_req)"], LEVEL)
    assert 1e9 * delay == pytest.approx(85.0, abs=0.5)


def test_recovery_record_without_a_step_fails():
    table = record("recovery_no_step.txt")
    with pytest.raises(measure.MeasureError):
        skip_comparator.recovery_delay(table["scale"], table["v(tap_source)"],
                                       table["v(pump_req)"], LEVEL)


def test_enable_kick_known_answer():
    assert skip_comparator.enable_kick(record("enable_known.txt")) == pytest.approx(4.0, abs=0.05)


def test_enable_kick_takes_the_larger_sign():
    table = record("enable_known.txt")
    mirrored = dict(table)
    mirrored["v(vfb_skip)"] = 2 * table["v(tap_source)"] - table["v(vfb_skip)"]
    assert skip_comparator.enable_kick(mirrored) == pytest.approx(4.0, abs=0.05)
    scaled = dict(table)
    scaled["v(vfb_skip)"] = table["v(tap_source)"] + 2 * (table["v(vfb_skip)"] - table["v(tap_source)"])
    assert skip_comparator.enable_kick(scaled) == pytest.approx(8.0, abs=0.1)


@pytest.mark.parametrize("name", ["enable_falling.txt", "enable_late.txt", "enable_no_tap.txt"])
def test_enable_records_that_must_fail(name):
    with pytest.raises(measure.MeasureError):
        skip_comparator.enable_kick(record(name))


def test_missing_enable_data_fails(tmp_path, monkeypatch, capsys):
    ramp, step = tables()
    columns = ["v(tap_source)", "v(vref_source)", "v(vfb_skip)", "v(vref)", "v(pump_req)"]
    for name, table in (("skip_ramp.txt", ramp), ("skip_step.txt", step)):
        extra = ["i(vcell)"] if name == "skip_ramp.txt" else []
        records.write_table(tmp_path / name, ["time"] + columns + extra,
                            [table["scale"]] + [table.get(column, table["v(tap_source)"])
                                                for column in columns + extra])
    assert run_body(tmp_path, monkeypatch) != 0
    shutil.copy(os.path.join(CASES, "skip_comparator", "enable_known.txt"), tmp_path / "skip_enable.txt")
    skip_comparator.body()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["enable_kick_mv"]) == pytest.approx(4.0, abs=0.05)
