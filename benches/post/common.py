"""Emrip bench conventions shared by the post scripts."""

import math
import os

import numpy as np

import measure

# Average VOUT within 2.2 V +/-3 %, the specification's limit
VOUT_NOMINAL = 2.2
VOUT_TOLERANCE = 0.03

# Architecture: 10 uA skips and 100 uA is linear; the boundary lies between 15 and 70 uA
SKIP_BELOW = 15e-6
LINEAR_ABOVE = 70e-6

# The testbenches hold VOUT, VMAX, EAOUT and the divider tap until then
HOLD_RELEASE = 2.5e-6

# Loads below this are lead-ins, not plateaus
LEAST_LOAD = 1e-6

# A plateau is in its mode when the flag holds for this share of its window
MODE_SHARE = 0.95

# A plateau is steady when its two halves and its fitted drift agree within this
STEADY_MV = 4.0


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


def drift_figures(time, vout, start, stop):
    """Change of average VOUT between the halves of a window, drift of a fitted line, and the
    spread of the quarter averages."""
    middle = 0.5 * (start + stop)
    halves = measure.mean(time, vout, middle, stop) - measure.mean(time, vout, start, middle)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("fewer than three samples in the window")
    slope = np.polyfit(time[inside] - start, vout[inside], 1)[0]
    edges = np.linspace(start, stop, 5)
    quarters = [measure.mean(time, vout, low, high) for low, high in zip(edges[:-1], edges[1:])]
    return 1e3 * halves, 1e3 * slope * (stop - start), 1e3 * (max(quarters) - min(quarters))


def burst_starts(time, phase, level, period, start, stop):
    """Rising PH2 edges inside a window that follow at least one skipped cycle."""
    edges = measure.crossings(time, phase, level, +1)
    starts = [edge for index, edge in enumerate(edges)
              if start <= edge < stop and (index == 0 or edge - edges[index - 1] > 1.5 * period)]
    return np.array(starts)


def steady_checks(figures, linear_expected):
    """Steady-state checks of a plateau, by name.

    A linear plateau pumps every cycle, so its halves, its fitted line and its quarter averages
    must all agree, which catches a ramp and ringing. A skip plateau is a limit cycle of bursts,
    whose period can exceed a half window, so it needs at least two bursts that start in the
    window, and the VOUT at which they start must agree. One burst after a silence, a window that
    pumps every cycle, and a regulation point that drifts all fail.
    """
    if linear_expected:
        return {
            "halves": abs(figures["halves_mv"]) <= STEADY_MV,
            "drift": abs(figures["drift_mv"]) <= STEADY_MV,
            "quarters": figures["quarters_mv"] <= STEADY_MV,
        }
    return {
        "bursts": figures["bursts"] >= 2,
        "burst_levels": figures["bursts"] >= 2 and figures["burst_spread_mv"] <= STEADY_MV,
    }


def judged_linear(figures, linear_flag):
    """Whether a window takes the linear steady rule.

    A window in which every cycle runs regulates through the drive, as linear mode does, so it
    takes the linear rule whatever the mode flag says. The skip rule would reject it for having no
    bursts however flat it is.
    """
    every_cycle = figures["bursts"] == 0 and figures["skipped_pct"] < 50.0
    return linear_flag or every_cycle


def steady_reference(table, start, stop, linear_expected):
    """Figures of a window that a bench reads another figure against, with its level and the
    names of the checks that it fails.

    The level is the average VOUT over the window in linear mode, or where every cycle runs, and
    over whole burst periods in skip mode. A window in the other mode fails, as does one that is
    not steady.
    """
    figures = plateau_figures(table, start, stop)
    linear_rule = judged_linear(figures, linear_expected)
    checks = {"mode": in_mode(figures["linear"], linear_expected),
              **steady_checks(figures, linear_rule)}
    figures["level_v"] = figures["vout_v"] if linear_rule else figures["vout_periods_v"]
    figures["failed"] = [name for name, good in checks.items() if not good]
    return figures


def steady_summary(figures):
    return (f"halves {figures['halves_mv']:+.1f} mV, drift {figures['drift_mv']:+.1f} mV, "
            f"quarters {figures['quarters_mv']:.1f} mV, {figures['bursts']} bursts starting "
            f"{figures['burst_spread_mv']:.1f} mV apart")


def plateau_figures(table, start, stop):
    """Average VOUT, ripple, LINEAR share and skipped cycles over a window."""
    time = table["scale"]
    vout = measure.column(table, "v(vout)")
    level = logic_level()
    period = clock_period(table, start, stop)
    halves_mv, drift_mv, quarters_mv = drift_figures(time, vout, start, stop)
    phase = measure.column(table, "v(xemrip.ph2)")
    starts = burst_starts(time, phase, level, period, start, stop)
    levels = np.interp(starts, time, vout)
    # Average a skip limit cycle over whole periods where there are any
    whole = (starts[0], starts[-1]) if len(starts) >= 2 else (start, stop)
    return {
        "halves_mv": halves_mv,
        "drift_mv": drift_mv,
        "quarters_mv": quarters_mv,
        "bursts": len(starts),
        "burst_spread_mv": 1e3 * float(np.ptp(levels)) if len(levels) else math.inf,
        "vout_v": measure.mean(time, vout, start, stop),
        "vout_periods_v": measure.mean(time, vout, *whole),
        "periods": whole,
        "ripple_mv": 1e3 * measure.peak_to_peak(time, vout, start, stop),
        "linear": measure.high_fraction(time, measure.column(table, "v(linear)"), level, start, stop),
        "skipped_pct": measure.skipped_percent(time, measure.column(table, "v(xemrip.ph2)"),
                                               level, period, start, stop),
    }
