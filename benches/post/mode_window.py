"""Mode-window bench: L_F, L_B and L_T read from slow load ramps on the running pump."""

import numpy as np

import common
import measure

# Rules of the window in load terms, uA
LEAST_FALLING = 12.5
FLOOR_SHARE = 1.25
MOST_RISING = 83.0


def ramps(time, load):
    """Start and end of the rising ramp and the start of the falling one.

    The rising ramp runs from the end of the first loaded plateau to the start of the highest one,
    and the falling ramp from the end of the highest plateau.
    """
    stretches = [stretch for stretch in measure.plateaus(time, load) if stretch[2] > common.LEAST_LOAD]
    if len(stretches) < 2:
        raise measure.MeasureError("the load has no lead-in and no top plateau")
    top = max(range(len(stretches)), key=lambda index: stretches[index][2])
    if top == 0:
        raise measure.MeasureError("the load never ramps up from its lead-in")
    lead_in, highest = stretches[0], stretches[top]
    if highest[1] >= time[-1]:
        raise measure.MeasureError("the load never ramps down from its top")
    return lead_in, highest


def window_figures(time, load, linear, phase, level, period):
    """The loads at the window's three edges, in uA, with their margins and the mode changes."""
    lead_in, top = ramps(time, load)
    ramp_start, ramp_top, fall_start = lead_in[1], top[0], top[1]
    rises = measure.crossings(time, linear, level, +1)
    falls = measure.crossings(time, linear, level, -1)
    if np.any((rises >= lead_in[0]) & (rises < ramp_start)):
        raise measure.MeasureError("LINEAR rises in the lead-in")
    if measure.high_fraction(time, linear, level, lead_in[0], ramp_start) > 0:
        raise measure.MeasureError("LINEAR is high in the lead-in")

    # The rising edge that holds is the last one before the load falls
    rising = rises[(rises >= ramp_start) & (rises < fall_start)]
    if len(rising) == 0:
        raise measure.MeasureError(f"LINEAR never rises on the ramp to {1e6 * top[2]:.1f} uA")
    rise = rising[-1]
    if np.any((falls > rise) & (falls < fall_start)):
        raise measure.MeasureError("LINEAR falls again before the load ramps down")
    falling = falls[falls >= fall_start]
    if len(falling) == 0:
        raise measure.MeasureError("LINEAR never falls on the ramp down")
    fall = falling[0]

    # The last burst start in skip mode follows the last skipped cycle
    starts = common.burst_starts(time, phase, level, period, lead_in[0], rise)
    starts = starts[np.interp(starts, time, linear) < level]
    if len(starts) == 0 or starts[-1] < ramp_start:
        raise measure.MeasureError("no cycle is skipped on the rising ramp, so the floor carries "
                                   "less than the lead-in's load")
    floor_edge = starts[-1]

    l_f, l_b, l_t = (1e6 * float(np.interp(moment, time, load)) for moment in (fall, floor_edge, rise))
    changes = np.count_nonzero(rises >= ramp_start) + np.count_nonzero(falls >= ramp_start)

    # The load moved this much in the last burst period, which bounds how far L_B reads low
    previous = starts[-2] if len(starts) >= 2 else lead_in[0]
    l_b_step = l_b - 1e6 * float(np.interp(previous, time, load))
    return {
        "l_f_ua": l_f,
        "l_b_ua": l_b,
        "l_b_step_ua": l_b_step,
        "l_t_ua": l_t,
        "l_f_margin_ua": l_f - LEAST_FALLING,
        "l_b_margin_ua": l_b - FLOOR_SHARE * l_f,
        "l_t_margin_ua": MOST_RISING - l_t,
        "mode_changes": float(changes),
        "rise_us": 1e6 * rise,
        "fall_us": 1e6 * fall,
        "floor_edge_us": 1e6 * floor_edge,
    }


def body():
    table = common.data("window.txt")
    time = table["scale"]
    print("reading the loads at the last skipped cycle and at both edges of LINEAR")
    period = common.clock_period(table, common.HOLD_RELEASE, time[-1])
    figures = window_figures(time, measure.column(table, "i(vmeter)"), measure.column(table, "v(linear)"),
                             measure.column(table, "v(xemrip.ph2)"), common.logic_level(), period)
    for name, value in figures.items():
        measure.report(name, value)


if __name__ == "__main__":
    measure.main(body)
