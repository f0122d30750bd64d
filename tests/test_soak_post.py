"""Soak records through the soak bench's post script."""

import numpy as np
import pytest

import soak


def write_record(folder, end, low=2.18, high=2.22):
    # Write a VOUT that rises from low to high across the run, with a dip below low during the hold
    time = np.linspace(0.0, end, 2001)
    vout = low + (high - low) * time / end
    vout[time < soak.common.HOLD_RELEASE - 0.1e-6] = 1.5
    linear = np.zeros_like(time)
    load = 1e-4 * time / end
    with open(folder / "soak.txt", "w") as handle:
        handle.write("time v(vout) v(linear) i(vmeter)\n")
        for row in zip(time, vout, linear, load):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_whole_run_reports_its_range(tmp_path, post_figures):
    write_record(tmp_path, soak.END)
    found = post_figures(soak.body, tmp_path)
    assert found["end_us"] == pytest.approx(62.5)
    # The hold's 1.5 V is left out, so the lowest VOUT is the ramp's start just after the release
    assert found["vout_min_v"] == pytest.approx(2.18 + 0.04 * 2.5 / 62.5, abs=1e-4)
    assert found["vout_max_v"] == pytest.approx(2.22, abs=1e-6)


def test_range_is_not_swapped(tmp_path, post_figures):
    write_record(tmp_path, soak.END, low=2.25, high=2.15)
    found = post_figures(soak.body, tmp_path)
    assert found["vout_min_v"] == pytest.approx(2.15, abs=1e-6)
    assert found["vout_max_v"] == pytest.approx(2.25 - 0.1 * 2.5 / 62.5, abs=1e-4)


def test_stopped_run_fails_after_its_figures(tmp_path, post_figures, capsys):
    write_record(tmp_path, 11.66e-6)
    with pytest.raises(soak.measure.MeasureError, match="did not reach its end"):
        post_figures(soak.body, tmp_path)
    assert "end_us = 11.66" in capsys.readouterr().out


def test_run_stopped_in_the_hold_fails(tmp_path, post_figures):
    write_record(tmp_path, 2e-6)
    with pytest.raises(soak.measure.MeasureError, match="before the hold's release"):
        post_figures(soak.body, tmp_path)


def test_missing_record_fails(tmp_path, post_figures):
    with pytest.raises(soak.measure.MeasureError, match="missing data file"):
        post_figures(soak.body, tmp_path)
