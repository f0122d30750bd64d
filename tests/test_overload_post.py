"""Overload recovery records through the overload bench's post script."""

import math
import os
import shutil

import pytest

import overload

CASES = os.path.join(os.path.dirname(__file__), "cases", "overload")


def figures(post_figures, tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path / "overload.txt")
    return post_figures(overload.body, tmp_path)


def test_known_recovery(tmp_path, post_figures):
    found = figures(post_figures, tmp_path, "recovery.txt")
    assert found["reference_v"] == pytest.approx(2.2, abs=1e-4)
    assert found["recovery_peak_v"] == pytest.approx(2.25, abs=1e-4)
    assert found["recovery_overshoot_mv"] == pytest.approx(50.0, abs=0.2)
    # Back inside 2.2 V +/-44 mV once the 50 mV overshoot has decayed with 0.2 us
    assert found["recovery_settle_us"] == pytest.approx(0.5 + 0.2 * math.log(50 / 44), abs=0.011)
    assert found["overload_min_v"] == pytest.approx(1.9, abs=2e-3)
    assert found["eaout_min_v"] == pytest.approx(0.05)
    assert found["comp_min_v"] == pytest.approx(0.5)


def test_later_higher_peak_is_read(tmp_path, post_figures):
    found = figures(post_figures, tmp_path, "late_peak.txt")
    assert found["recovery_peak_v"] == pytest.approx(2.24, abs=1e-4)
    # Both bumps stay inside the band, so VOUT is back as it rises through 2.156 V
    assert found["recovery_settle_us"] == pytest.approx(0.256 / 3, abs=0.011)


def test_overshoot_past_the_limit_is_reported(tmp_path, post_figures):
    found = figures(post_figures, tmp_path, "overshoot.txt")
    assert found["recovery_peak_v"] == pytest.approx(2.31, abs=1e-4)
    assert found["recovery_settle_us"] == pytest.approx(0.5 + 0.2 * math.log(110 / 44), abs=0.011)


def test_missing_column_fails(tmp_path, post_figures):
    with pytest.raises(overload.measure.MeasureError, match="no vector v\\(xemrip.xea.comp\\)"):
        figures(post_figures, tmp_path, "no_comp.txt")


def test_run_stopped_in_the_overload_fails(tmp_path, post_figures):
    with pytest.raises(overload.measure.MeasureError, match="ends before the load returns"):
        figures(post_figures, tmp_path, "stopped.txt")


def test_missing_record_fails(tmp_path, post_figures):
    with pytest.raises(overload.measure.MeasureError, match="missing data file"):
        post_figures(overload.body, tmp_path)


def test_drifting_reference_fails(tmp_path, post_figures):
    with pytest.raises(overload.measure.MeasureError, match="not in steady state"):
        figures(post_figures, tmp_path, "drifting.txt")
