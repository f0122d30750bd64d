"""Plateau records through the function bench's post script."""

import numpy as np
import pytest

import function

PERIOD = 50e-9
STEP = 1e-9
STOP = 13e-6
SKIP_EDGE = 2.5e-6
LINEAR_EDGE = 8.5e-6


def record(skip_vout, skip_pumps, linear_vout=None):
    """A function bench record with a 10 uA and a 100 uA plateau.

    skip_vout(time) gives VOUT on the 10 uA plateau and skip_pumps(cycle) whether a cycle runs
    there. The 100 uA plateau pumps every cycle in linear mode with 3 mV of ripple about 2.19 V,
    unless linear_vout(time) is given.
    """
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    phase_in_cycle = np.mod(time, PERIOD) / PERIOD
    cycle = np.floor(time / PERIOD).astype(int)
    clock = np.where(phase_in_cycle < 0.5, 1.2, 0.0)
    load = np.where(time < SKIP_EDGE, 0.0, np.where(time < LINEAR_EDGE, 10e-6, 100e-6))
    linear = np.where(time >= LINEAR_EDGE, 1.2, 0.0)
    runs = np.array([True if t >= LINEAR_EDGE else bool(skip_pumps(n)) for n, t in
                     zip(cycle, time)])
    ph2 = np.where(runs & (phase_in_cycle > 0.02) & (phase_in_cycle < 0.48), 1.2, 0.0)
    vout = np.where(time < LINEAR_EDGE, skip_vout(time),
                    (linear_vout or (lambda t: 2.19 + 0.0015 * np.sin(2 * np.pi * t / PERIOD)))(time))
    columns = {
        "time": time, "v(vout)": vout, "v(clk)": clock, "v(vin)": np.full_like(time, 1.5),
        "v(linear)": linear, "v(xemrip.ph2)": ph2, "i(vmeter)": load,
        "i(vcell)": np.full_like(time, -2e-4), "i(vlogic)": np.full_like(time, -1e-6),
    }
    return columns


def run(tmp_path, post_figures, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(tmp_path / "function.txt", data, header=" ".join(names), comments="")
    return post_figures(function.body, tmp_path)


def bursts(cycle):
    """Two cycles run in every five."""
    return cycle % 5 < 2


def sawtooth(time):
    return 2.205 + 0.004 * (np.mod(time, 5 * PERIOD) / (5 * PERIOD) - 0.5)


def test_steady_plateaus_both_count(tmp_path, post_figures):
    figures = run(tmp_path, post_figures, record(sawtooth, bursts))
    assert figures["plateaus_ok"] == 2
    assert figures["skipped_10ua_pct"] == pytest.approx(60.0, abs=3.5)
    # The sawtooth averages to 2.205 V over whole burst periods
    assert figures["vout_10ua_v"] == pytest.approx(2.205, abs=3e-5)
    assert figures["bursts_10ua"] == pytest.approx(4.5e-6 / (5 * PERIOD), abs=1)


def test_ramping_plateau_fails(tmp_path, post_figures):
    def ramp(time):
        return 2.205 - 0.020 * (time - SKIP_EDGE) / (LINEAR_EDGE - SKIP_EDGE)
    figures = run(tmp_path, post_figures, record(ramp, bursts))
    assert figures["plateaus_ok"] == 1
    assert figures["bursts_10ua"] == pytest.approx(18, abs=1)


def test_all_pumped_plateau_fails(tmp_path, post_figures):
    figures = run(tmp_path, post_figures, record(sawtooth, lambda cycle: True))
    assert figures["plateaus_ok"] == 1
    assert figures["skipped_10ua_pct"] == pytest.approx(0.0, abs=3.5)


def test_silence_then_every_cycle_fails(tmp_path, post_figures):
    # The first cut's case: no cycle runs for the first 0.3 us of the window, then every cycle
    # runs, with a dip in VOUT whose halves and fitted line both look flat
    middle = 0.5 * (4.0e-6 + LINEAR_EDGE)
    first_pump = int(4.3e-6 / PERIOD)
    figures = run(tmp_path, post_figures,
                  record(lambda t: 2.155 + 0.010 * ((t - middle) / 2.25e-6) ** 2,
                         lambda cycle: cycle >= first_pump))
    assert figures["plateaus_ok"] == 1


def test_ringing_linear_plateau_fails(tmp_path, post_figures):
    def ringing(time):
        return 2.19 + 0.012 * np.exp(-(time - LINEAR_EDGE) / 4e-6) * np.sin(2 * np.pi * 0.9e6 * time)
    figures = run(tmp_path, post_figures, record(sawtooth, bursts, ringing))
    assert figures["plateaus_ok"] == 1


def test_missing_record_fails(tmp_path, post_figures):
    with pytest.raises(function.measure.MeasureError):
        post_figures(function.body, tmp_path)
