"""Model bench fits and figures against known answers."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import common
import measure
import model_fit

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
UT = model_fit.thermal_voltage(27.0)


def switch_grid(k, threshold, slope, lam):
    gates = np.linspace(0.62, 1.0, 8)
    drains = np.linspace(0.04, 0.6, 15)
    vgs, vds = (array.ravel() for array in np.meshgrid(gates, drains))
    return vgs, vds, model_fit.switch_current(k, threshold, slope, lam, UT, vgs, vds)


def test_switch_fit_recovers_known_device():
    print("fitting a known EKV switch")
    vgs, vds, current = switch_grid(8e-3, 0.6, 1.4, 0.3)
    fit = model_fit.fit_switch(vgs, vds, current, UT)
    assert fit["threshold"] == pytest.approx(0.6, abs=0.005)
    assert fit["slope"] == pytest.approx(1.4, abs=0.05)
    assert fit["lambda"] == pytest.approx(0.3, abs=0.03)
    assert fit["k"] == pytest.approx(8e-3, rel=0.05)
    assert fit["rms"] < 0.01


def test_switch_fit_tells_two_devices_apart():
    print("fitting a switch of twice the width")
    vgs, vds, current = switch_grid(16e-3, 0.6, 1.4, 0.3)
    fit = model_fit.fit_switch(vgs, vds, current, UT)
    assert fit["k"] == pytest.approx(16e-3, rel=0.05)


def test_switch_current_saturates_and_reverses():
    low = model_fit.switch_current(8e-3, 0.6, 1.4, 0.0, UT, 0.9, 0.05)
    high = model_fit.switch_current(8e-3, 0.6, 1.4, 0.0, UT, 0.9, 0.6)
    assert 0 < low < high
    assert model_fit.switch_current(8e-3, 0.6, 1.4, 0.0, UT, 0.9, 0.8) == pytest.approx(high, rel=1e-3)
    # Square law well above threshold, I = k Vov^2 / (2 n)
    assert high == pytest.approx(8e-3 * 0.3 ** 2 / 2.8, rel=0.05)


def test_switch_fit_refuses_too_few_points():
    with pytest.raises(measure.MeasureError):
        model_fit.fit_switch([0.8, 0.9], [0.3, 0.3], [1e-4, 2e-4], UT)
    vgs, vds, current = switch_grid(8e-3, 0.6, 1.4, 0.3)
    with pytest.raises(measure.MeasureError):
        model_fit.fit_switch(vgs, vds, current * 1e-3, UT)


def test_line_and_crossing():
    slope, intercept = model_fit.fit_line([0.2e-6, 0.4e-6], [0.75, 0.95])
    assert slope == pytest.approx(1e6)
    assert intercept == pytest.approx(0.55)
    with pytest.raises(measure.MeasureError):
        model_fit.fit_line([0.3e-6, 0.3e-6], [0.8, 0.9])
    assert model_fit.crossing([0.0, 1.0, 2.0], [3.0, 1.0, -1.0], 0.0) == pytest.approx(1.5)
    assert model_fit.crossing([0.0, 1.0, 2.0], [-1.0, 1.0, 3.0], 0.0) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        model_fit.crossing([0.0, 1.0], [1.0, 2.0], 0.0)


def test_vi_fit_recovers_quadratic():
    eaout = np.linspace(0.3, 1.2, 91)
    isum = np.clip(0.3e-6 - 1.8e-6 * (eaout - 0.8) + 0.5e-6 * (eaout - 0.8) ** 2, 0, 0.85e-6)
    fit = model_fit.fit_vi(eaout, isum)
    centre = fit["eaout"] - 0.8
    assert fit["slope"] == pytest.approx(-1.8e-6 + 1.0e-6 * centre, rel=0.02)
    assert fit["curve"] == pytest.approx(0.5e-6, rel=0.05)
    with pytest.raises(measure.MeasureError):
        model_fit.fit_vi(eaout, 0.3e-6 + 1.8e-6 * (eaout - 0.8))


def test_ota_figures_known_amplifier():
    eaout = np.linspace(0.3, 1.2, 91)
    gm, ro, balance, step = 100e-6, 5e6, 0.79, 2e-3
    current = -(eaout - balance) / ro
    found = model_fit.ota_figures(eaout, current, current + gm * step, step)
    assert found["eaout"] == pytest.approx(balance, abs=1e-4)
    assert found["gm"] == pytest.approx(gm, rel=1e-3)
    assert found["ro"] == pytest.approx(ro, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        model_fit.ota_figures(eaout, current, current - gm * step, step)


def test_clamp_figures_known_logistic():
    eaout = np.linspace(0.3, 1.2, 181)
    shunt = 0.5e-6 / (1 + np.exp(-(eaout - 0.88) / 0.03))
    found = model_fit.clamp_figures(eaout, shunt)
    assert found["current"] == pytest.approx(0.5e-6, rel=0.01)
    assert found["eaout"] == pytest.approx(0.88, abs=2e-3)
    assert found["width"] == pytest.approx(0.03, rel=0.05)
    with pytest.raises(measure.MeasureError):
        model_fit.clamp_figures(eaout, np.zeros_like(eaout))


def test_parse_and_level():
    figures = model.parse_figures("model testbench: start\nvout_v = 2.19\nfirst_half_v = 2.1901\n"
                                  "second_half_v = 2.1899\nlinear_share = 1.0\nbursts = 160\n")
    assert model.model_level(figures, True) == pytest.approx(2.19)
    with pytest.raises(measure.MeasureError):
        model.parse_figures("vout_v = nan2")
    with pytest.raises(measure.MeasureError):
        model.model_level({key: value for key, value in figures.items() if key != "bursts"}, True)
    drifting = dict(figures, second_half_v=2.1930)
    with pytest.raises(measure.MeasureError):
        model.model_level(drifting, True)
    skipping = dict(figures, linear_share=0.0, bursts=6, vout_periods_v=2.21)
    assert model.model_level(skipping, False) == pytest.approx(2.21)
    with pytest.raises(measure.MeasureError):
        model.model_level(dict(skipping, bursts=1), False)
    with pytest.raises(measure.MeasureError):
        model.model_level(figures, False)


def test_garbled_and_missing_tables(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    with pytest.raises(measure.MeasureError):
        common.data("model_switch_s2.txt")
    with pytest.raises(measure.MeasureError):
        common.data("model_switch_s3.txt")


def test_model_regulates_in_icarus(tmp_path):
    print("running the model at 100 uA in Icarus")
    program = str(tmp_path / "model.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("emrip_model_bench.sv", "emrip_model.sv")]
    sources += [os.path.join(ROOT, "rtl", name) for name in ("emrip_controller.sv", "emrip_phase_select.sv")]
    assert shutil.which("iverilog"), "Icarus is not installed"
    subprocess.run(["iverilog", "-g2012", "-o", program, *sources], check=True)
    result = subprocess.run(["vvp", "-n", program, "+iload=1e-4", "+settle=8e-6", "+window=2e-6",
                             "+vout_initial=2.195", "+fly_initial=1.2", "+comp_initial=0.75"],
                            capture_output=True, text=True, check=True)
    figures = model.parse_figures(result.stdout)
    assert figures["linear_share"] == 1.0
    assert figures["vout_v"] == pytest.approx(2.192, abs=0.01)


def test_fatal_log_lines():
    assert not model.FATAL.search("Circuit: emrip model: error amplifier and v-i converter")
    assert not model.FATAL.search("Warning: singular matrix:  check node n.xvi.xr_rep.nr1#i1")
    assert model.FATAL.search("Error: The operating point could not be simulated successfully.")
    assert model.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 8.5e-07")
    assert model.FATAL.search("Note: Transient op started")
    assert model.FATAL.search("Error on line 78 or its substitute:")
