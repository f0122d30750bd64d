"""Tests of the bench-level picks in the post scripts."""

import numpy as np
import pytest

import loop


def test_loop_margin_takes_the_worse_when_raw_is_worse():
    frequency = np.logspace(3, 9, 1201)
    s = 1j * frequency
    gain = 3000.0 / ((1 + s / 1e3) * (1 + s / 2e6) * (1 + s / 4e6))
    raw, averaged, worst = loop.margins(frequency, gain)
    assert raw[1] < averaged[1]
    assert worst == raw[1]
    assert averaged[0] < raw[0]


def test_loop_margin_takes_the_worse_when_averaged_is_worse():
    frequency = np.logspace(3, 9, 1201)
    s = 1j * frequency
    # Two integrators and a zero: the phase recovers above the zero, so the lower,
    # duty-scaled crossover has the smaller margin
    gain = (2e5 / s) ** 2 * (1 + s / 1e5)
    raw, averaged, worst = loop.margins(frequency, gain)
    assert averaged[1] < raw[1]
    assert worst == averaged[1]


def test_tap_flatness_of_a_pole_at_five_megahertz():
    frequency = np.logspace(4, 8, 401)
    response = 0.137 / (1 + 1j * frequency / 5e6)
    gain_db, phase_deg = loop.tap_flatness(frequency, response)
    top = frequency[frequency <= 5e6][-1] / 5e6
    assert gain_db == pytest.approx(10 * np.log10(1 + top ** 2), abs=0.01)
    assert phase_deg == pytest.approx(np.degrees(np.arctan(top) - np.arctan(1e4 / 5e6)), abs=0.02)
    assert gain_db > 2.8


def test_tap_flatness_of_a_flat_tap():
    frequency = np.logspace(4, 8, 401)
    gain_db, phase_deg = loop.tap_flatness(frequency, np.full(frequency.shape, 0.137 + 0j))
    assert gain_db == pytest.approx(0.0, abs=1e-9)
    assert phase_deg == pytest.approx(0.0, abs=1e-9)


def test_stage_lag_of_a_pole_and_an_inverting_pole():
    frequency = np.logspace(3, 8, 501)
    s = 1j * frequency
    pole = 2.0 / (1 + s / 1e6)
    assert loop.stage_lag(frequency, pole, 1e6, 0.0) == pytest.approx(45.0, abs=0.1)
    assert loop.stage_lag(frequency, -pole, 1e6, 180.0) == pytest.approx(45.0, abs=0.1)
    assert loop.stage_lag(frequency, pole, 3e6, 0.0) == pytest.approx(np.degrees(np.arctan(3.0)), abs=0.1)


def test_stage_lag_of_an_integrator_with_a_zero():
    frequency = np.logspace(3, 8, 501)
    s = 1j * frequency
    # A zero a decade below the frequency leaves 5.7 degrees of the integrator's 90
    stage = (1 + s / 1e5) / (s / 1e3)
    assert loop.stage_lag(frequency, stage, 1e6, 0.0) == pytest.approx(
        np.degrees(np.arctan(1e5 / 1e6)), abs=0.1)
    # An inverting integrator with a pole at 10 MHz lags its ideal by the pole alone
    output = -1e6 / (s * (1 + s / 1e7))
    assert loop.stage_lag(frequency, output, 1e6, 90.0) == pytest.approx(
        np.degrees(np.arctan(0.1)), abs=0.1)


def test_running_loop_gain_of_a_known_response(tmp_path, monkeypatch, capsys):
    import loop_running
    time = np.arange(0, 8e-6, 1e-9)
    frequency = 1e6
    start = 3e-6
    injected = np.where(time > start, 3e-3 * np.sin(2 * np.pi * frequency * (time - start)), 0.0)
    # The loop answers with gain 1.5 and a phase of -140 degrees, on top of 20 MHz ripple
    gain = 1.5 * np.exp(1j * np.radians(-140))
    # With T = -vout/top and top = vout + injected, vout = -T/(1+T) * injected
    ratio = -gain / (1 + gain)
    vout = 2.19 + 2e-3 * np.sin(2 * np.pi * 20e6 * time) + np.where(
        time > start, 3e-3 * np.abs(ratio) * np.sin(2 * np.pi * frequency * (time - start) + np.angle(ratio)), 0.0)
    names = ["time", "v(vout)", "v(divider_top)", "v(linear)"]
    data = np.column_stack([time, vout, vout + injected, np.full_like(time, 1.2)])
    np.savetxt(tmp_path / "loop_running.txt", data, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    loop_running.body()
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(found["gain_db"]) == pytest.approx(20 * np.log10(1.5), abs=0.05)
    assert float(found["phase_deg"]) == pytest.approx(-140.0, abs=0.5)


def test_running_loop_gain_fails_without_injection(tmp_path, monkeypatch):
    import loop_running
    time = np.arange(0, 8e-6, 1e-9)
    vout = np.full_like(time, 2.19)
    names = ["time", "v(vout)", "v(divider_top)", "v(linear)"]
    np.savetxt(tmp_path / "loop_running.txt", np.column_stack([time, vout, vout, vout]),
               header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(loop_running.measure.MeasureError):
        loop_running.body()


def loop_record(folder, vout, vfb):
    """A held-phase loop record: an integrator crossing near 1 MHz behind poles at 5 and 20 MHz."""
    frequency = np.logspace(4, 8, 161)
    s = 2j * np.pi * frequency
    gain = 2 * np.pi * 1e6 / s / (1 + s / (2 * np.pi * 5e6)) / (1 + s / (2 * np.pi * 20e6))
    flat = np.ones_like(frequency)
    zero = np.zeros_like(frequency)
    np.savetxt(folder / "loop.txt", np.column_stack([frequency, gain.real, gain.imag, flat, zero, flat, zero]),
               header="frequency loop_re loop_im fb_re fb_im skip_re skip_im", comments="")
    names = ["frequency"] + [f"{stage}_{part}" for stage in loop.STAGES for part in ("re", "im")]
    np.savetxt(folder / "loop_stages.txt", np.column_stack([frequency] + [flat, zero] * len(loop.STAGES)),
               header=" ".join(names), comments="")
    point = "cell v(eaout) v(vout) v(linear_v) i(vsense_p) v(xps.vmax) v(xps.pdrv) v(xea.vfb) v(vref) i(vmeter)"
    np.savetxt(folder / "loop_op.txt", [[1.5, 0.82, vout, 1.5, 0.23e-6, vout, 0.72, vfb, 0.3, 200e-6]],
               header=point, comments="")


def test_loop_margin_of_a_regulated_point(tmp_path, post_figures):
    loop_record(tmp_path, 2.1925, 0.3001)
    found = post_figures(loop.body, tmp_path)
    # The raw loop crosses near 1 MHz with 90 deg less the lag of the two poles
    crossing = found["fc_hz"]
    assert crossing == pytest.approx(0.98e6, rel=0.02)
    assert found["pm_raw_deg"] == pytest.approx(
        90 - np.degrees(np.arctan(crossing / 5e6) + np.arctan(crossing / 20e6)), abs=0.5)
    assert found["iheld_ua"] == pytest.approx(200.0)


def test_loop_at_a_point_that_does_not_regulate_fails(tmp_path, post_figures):
    # The state that a 2 ns transient fallback leaves: VOUT at 1.05 V and VFB far below VREF
    loop_record(tmp_path, 1.05, 0.144)
    with pytest.raises(loop.measure.MeasureError, match="does not regulate"):
        post_figures(loop.body, tmp_path)
