"""Emrip bench conventions shared by the post scripts."""

import os

import measure

# Average VOUT within 2.2 V +/-3 %, the specification's limit
VOUT_NOMINAL = 2.2
VOUT_TOLERANCE = 0.03

# Architecture: 10 uA skips and 100 uA is linear; the boundary lies between 15 and 70 uA
SKIP_BELOW = 15e-6
LINEAR_ABOVE = 70e-6

# Loads below this are lead-ins, not plateaus
LEAST_LOAD = 1e-6

# A plateau is in its mode when the flag holds for this share of its window
MODE_SHARE = 0.95


def data(name):
    return measure.load_table(os.path.join(measure.run_dir(), name))


def logic_level():
    return 0.5 * measure.env_float("SIGNOFF_VLOGIC")


def clock_period(table, start, stop):
    """Mean period of the bench clock between start and stop."""
    time = table["scale"]
    edges = measure.crossings(time, measure.column(table, "v(clk)"), logic_level(), +1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise measure.MeasureError("fewer than three clock edges in the window")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def expected_linear(load):
    if load <= SKIP_BELOW:
        return False
    if load >= LINEAR_ABOVE:
        return True
    raise measure.MeasureError(f"a load of {load * 1e6:.1f} uA lies inside the mode boundary's range")


def in_mode(linear_share, linear_expected):
    if linear_expected:
        return linear_share >= MODE_SHARE
    return linear_share <= 1.0 - MODE_SHARE


def vout_ok(vout):
    return abs(vout - VOUT_NOMINAL) <= VOUT_TOLERANCE * VOUT_NOMINAL


def steady_window(start, stop):
    """The settled second half of a stretch."""
    return start + 0.5 * (stop - start), stop


def plateau_figures(table, start, stop):
    """Average VOUT, ripple, LINEAR share and skipped cycles over a window."""
    time = table["scale"]
    vout = measure.column(table, "v(vout)")
    level = logic_level()
    period = clock_period(table, start, stop)
    return {
        "vout_v": measure.mean(time, vout, start, stop),
        "ripple_mv": 1e3 * measure.peak_to_peak(time, vout, start, stop),
        "linear": measure.high_fraction(time, measure.column(table, "v(linear)"), level, start, stop),
        "skipped_pct": measure.skipped_percent(time, measure.column(table, "v(xemrip.ph2)"),
                                               level, period, start, stop),
    }
