"""Tests of the noise bench's measurements."""

import math

import numpy as np
import pytest

import measure
import noise

FREQUENCY = np.logspace(3, 7, 81)


def write_run(folder, density, vout=2.193, vfb=0.30005):
    (folder / "noise_op.txt").write_text(
        " v(eaout) v(vout) v(linear_v) v(xea.vfb) v(vref) i(vmeter)\n"
        f" 0.83 {vout} 1.5 {vfb} 0.3 0.0002\n")
    rows = "".join(f" {f:.9e} {d:.9e} {d:.9e}\n" for f, d in zip(FREQUENCY, density))
    (folder / "noise.txt").write_text(" frequency onoise_spectrum inoise_spectrum\n" + rows)


def test_white_density_gives_root_bandwidth(tmp_path, post_figures):
    write_run(tmp_path, np.full(FREQUENCY.size, 100e-9))
    figures = post_figures(noise.body, tmp_path)
    assert figures["density_100k_nv"] == pytest.approx(100, rel=1e-6)
    assert figures["rms_1k_10meg_uv"] == pytest.approx(100e-3 * math.sqrt(1e7 - 1e3), rel=1e-3)
    assert figures["rms_1k_100k_uv"] == pytest.approx(100e-3 * math.sqrt(1e5 - 1e3), rel=1e-3)


def test_single_pole_density(tmp_path, post_figures):
    # A white density behind one pole at 100 kHz: the power to infinity is density^2 * pi/2 * f_p
    pole = 1e5
    density = 200e-9 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    write_run(tmp_path, density)
    figures = post_figures(noise.body, tmp_path)
    exact = 200e-9 * math.sqrt(pole * (math.atan(1e7 / pole) - math.atan(1e3 / pole)))
    assert figures["rms_1k_10meg_uv"] == pytest.approx(1e6 * exact, rel=0.02)


def test_unregulated_point_fails(tmp_path, post_figures):
    write_run(tmp_path, np.full(FREQUENCY.size, 100e-9), vfb=0.31)
    with pytest.raises(measure.MeasureError):
        post_figures(noise.body, tmp_path)
