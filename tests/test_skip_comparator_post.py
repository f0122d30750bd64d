"""Tests of the skip comparator bench's measurements."""

import os
import shutil

import numpy as np
import pytest

import measure
import skip_comparator

CASES = os.path.join(os.path.dirname(__file__), "cases")
LEVEL = 0.6
STEP = 2e-9


def tap_source(time):
    """The deck's tap source, in volts."""
    points = [(0, 0.304), (2e-6, 0.304), (18e-6, 0.296), (20e-6, 0.296), (36e-6, 0.304),
              (36.001e-6, 0.305), (39e-6, 0.305), (39.001e-6, 0.295), (42e-6, 0.295),
              (42.001e-6, 0.305), (45e-6, 0.305)]
    return np.interp(time, *zip(*points))


def comparator(time, tap, fall, rise, request_delay, release_delay):
    """PUMP_REQ of a comparator with the given trip points (mV) and delays."""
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
            pending, due = wanted, now + (request_delay if wanted else release_delay)
        if pending is not None and now >= due:
            state, pending = pending, None
        output[index] = 1.2 if state else 0.0
    return output


def tables(fall=-0.4, rise=0.7, request_delay=30e-9, release_delay=50e-9):
    time = np.arange(0, 45e-6 + STEP / 2, STEP)
    tap = tap_source(time)
    request = comparator(time, tap, fall, rise, request_delay, release_delay)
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
