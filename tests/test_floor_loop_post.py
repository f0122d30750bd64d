"""Known-answer tests of the floor-loop post script."""

import math
import os
import shutil

import numpy as np
import pytest

import floor_loop
import measure
from records import write_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
READY = 0.9e-6
HOLD = 3.5e-6
STOP = HOLD + 24e-6
PERIOD = 50e-9
FLOOR = 0.266
TAU = 0.2e-6
R_S = 2.5e5
TONE_V = 4.0

NAMES = ["time", "v(ready)", "v(ph2)", "v(ndrv_f)", "v(pdrv_f)", "v(xps.ndrv_rep)", "v(xps.pdrv_rep)",
         "v(xps.floor_tap_n)", "v(xps.floor_tap_p)", "v(xps.ref_rep_n)", "v(xps.ref_rep_p)", "v(ref_n)",
         "v(ref_p)", "v(xps.fn_source)", "v(xps.fp_source)", "v(tone_n)", "v(tone_p)", "i(vr_s)"]


def fails(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    with pytest.raises(SystemExit) as raised:
        measure.main(floor_loop.body)
    return raised.value.code != 0


def integrator_with_pole(frequency, crossover=3e5, pole=1e6):
    """Loop gain of an integrator crossing near crossover, with one more pole and a DC limit."""
    s = 2j * math.pi * frequency
    return 2 * math.pi * crossover / (s + 2 * math.pi * 1e3) / (1 + s / (2 * math.pi * pole))


def tones(time, side):
    """Tone node voltage and the voltage across R_s that the known loop gain returns."""
    frequencies = floor_loop.GRID_HZ * np.array(floor_loop.TONES[side], dtype=float)
    gain = integrator_with_pole(frequencies)
    returned = -floor_loop.TONE_A_PER_V * TONE_V * gain / (1 + gain)
    across = floor_loop.RETURN_SIGN[side] * returned * R_S
    on = time > HOLD
    tone = np.zeros(time.shape)
    source = np.zeros(time.shape)
    for f, value in zip(frequencies, across):
        tone += TONE_V * np.cos(2 * np.pi * f * time) * on
        source += np.real(value * np.exp(2j * np.pi * f * time)) * on
    return tone, source, frequencies, gain


def floor_run(folder, drift=0.0, held_error=0.0):
    """Pumping from READY to HOLD with both drives rising from 0.8 of the floor, then tones."""
    time = np.arange(0.0, STOP, 2e-9)
    after = np.clip(time - READY, 0.0, None)
    drive = FLOOR * (1.0 - 0.2 * np.exp(-after / TAU)) + drift * np.minimum(after, HOLD - READY)
    drive = drive + held_error * (time > HOLD)
    pumping = (time > READY) & (time < HOLD) & ((time % PERIOD) < PERIOD / 2)
    tone_n, source_n, _, _ = tones(time, "n")
    tone_p, source_p, _, _ = tones(time, "p")
    flat = np.ones(time.shape)
    columns = [time, 1.2 * (time > READY), 1.2 * pumping, 0.47 + drive, 1.02 - drive,
               0.47 * flat, 1.02 * flat, (0.475 + FLOOR) * flat, (1.015 - FLOOR) * flat,
               0.475 * flat, 1.015 * flat, 0.775 * flat, 0.715 * flat,
               1.46 + source_n, 0.035 + source_p, tone_n, tone_p, -floor_loop.PROBE_V / R_S * flat]
    write_table(os.path.join(folder, "floor_loop.txt"), NAMES, columns)


def test_loop_gain_comes_back_from_the_returned_current():
    frequency = np.logspace(5, 6, 11)
    gain = integrator_with_pole(frequency)
    returned = -1e-9 * gain / (1 + gain)
    assert floor_loop.loop_gain(-returned * R_S, 1.0, R_S, -1.0) == pytest.approx(gain, rel=1e-9)
    assert floor_loop.loop_gain(returned * R_S, 1.0, R_S, 1.0) == pytest.approx(gain, rel=1e-9)


def test_phasors_of_tones_on_a_drift():
    time = np.arange(0.0, 30e-6, 3e-9)
    frequencies = np.array([150e3, 450e3])
    values = (0.8 + 0.01 * time / 30e-6 - 0.004 * (time / 30e-6) ** 2
              + 2e-3 * np.cos(2 * np.pi * 150e3 * time + 0.5) + 1e-3 * np.sin(2 * np.pi * 450e3 * time))
    start = 8e-6
    found = floor_loop.phasors(time, values, frequencies, start)
    expected = [2e-3 * np.exp(1j * (0.5 + 2 * np.pi * 150e3 * start)),
                -1j * 1e-3 * np.exp(2j * np.pi * 450e3 * start)]
    assert found == pytest.approx(expected, abs=2e-6)


def test_period_mean_removes_a_clock_kick_and_lags_a_ramp():
    time = np.arange(0.0, 2e-6, 1e-9)
    kick = 0.5 + 0.04 * ((time % PERIOD) < PERIOD / 2)
    averaged = floor_loop.period_mean(time, kick, PERIOD)
    assert averaged[time > 0.2e-6] == pytest.approx(0.52, abs=1e-3)
    ramp = 0.3 + 1e4 * time
    averaged = floor_loop.period_mean(time, ramp, PERIOD)
    assert averaged[-1] == pytest.approx(ramp[-1] - 1e4 * PERIOD / 2, abs=1e-6)
    assert averaged[0] == ramp[0]


def test_period_mean_of_a_time_axis_that_steps_back_fails():
    with pytest.raises(measure.MeasureError):
        floor_loop.period_mean(np.array([0.0, 2e-9, 1e-9]), np.zeros(3), PERIOD)


def test_margin_and_settling_of_a_known_run(tmp_path, post_figures):
    floor_run(tmp_path)
    figures = post_figures(floor_loop.body, tmp_path)
    for side in ("n", "p"):
        _, _, frequencies, gain = tones(np.zeros(1), side)
        crossover, margin, _ = measure.loop_figures(frequencies, gain)
        assert figures[f"pm_{side}_deg"] == pytest.approx(margin, abs=0.05)
        assert figures[f"fc_{side}_hz"] == pytest.approx(crossover, rel=1e-3)
    # Near 0.3 MHz against a 1 MHz pole the margin is about 90 - atan(0.29) deg
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(0.29)), abs=2.0)
    assert figures["r_s_kohm"] == pytest.approx(250.0, rel=1e-9)
    # The drive starts 20 % below its level and must come within 2 %, so after TAU ln 10
    assert figures["ready_us"] == pytest.approx(0.9, abs=2e-3)
    assert figures["settle_n_us"] == pytest.approx(1e6 * TAU * math.log(10), abs=3e-3)
    assert figures["settle_us"] == pytest.approx(figures["settle_p_us"], abs=1e-9)
    assert figures["drive_n_v"] == pytest.approx(FLOOR, abs=1e-6)
    assert figures["chain_top_p_v"] == pytest.approx(0.3, abs=1e-9)


def test_drive_that_still_moves_fails(tmp_path, monkeypatch):
    floor_run(tmp_path, drift=0.02e6)
    assert fails(tmp_path, monkeypatch)


def test_held_rail_off_its_floor_fails(tmp_path, monkeypatch):
    floor_run(tmp_path, held_error=0.03)
    assert fails(tmp_path, monkeypatch)


def test_garbled_run_fails(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), os.path.join(tmp_path, "floor_loop.txt"))
    assert fails(tmp_path, monkeypatch)


def test_missing_run_fails(tmp_path, monkeypatch):
    assert fails(tmp_path, monkeypatch)
