"""Mode-window bench: the skip floor and the two mode thresholds in I_SUM."""

import numpy as np

import common
import measure

# Floor window: the last microsecond before the ramp starts (the deck's tfloor)
FLOOR_START = 3e-6
FLOOR_STOP = 4e-6

# A floor that moves more than this between the halves of its window is not settled
FLOOR_DRIFT = 0.005

# Share of the supply swing at which LINEAR_V is taken to start its edge
EDGE_SHARE = 0.1

# I_SUM is read this long before the edge, because the floor and the clamp switch
# with LINEAR_V and kick I_SUM within a few nanoseconds of the crossing
LEAD = 50e-9


def floor_current(time, isum, flag, supply):
    """Average I_SUM over the floor window, which must be settled and in skip mode."""
    if measure.extreme(time, flag, FLOOR_START, FLOOR_STOP, "max") > EDGE_SHARE * supply:
        raise measure.MeasureError("LINEAR_V is not low in the floor window")
    middle = 0.5 * (FLOOR_START + FLOOR_STOP)
    first = measure.mean(time, isum, FLOOR_START, middle)
    second = measure.mean(time, isum, middle, FLOOR_STOP)
    if first <= 0 or second <= 0:
        raise measure.MeasureError("I_SUM is not positive in the floor window")
    if abs(second - first) > FLOOR_DRIFT * abs(second):
        raise measure.MeasureError(f"floor still moves: {first * 1e6:.4f} then {second * 1e6:.4f} uA")
    return measure.mean(time, isum, FLOOR_START, FLOOR_STOP)


def thresholds(time, isum, flag, supply):
    """I_SUM where LINEAR_V starts to rise after the floor, and where it next starts to fall."""
    after = time >= FLOOR_STOP
    rises = measure.crossings(time[after], flag[after], EDGE_SHARE * supply, +1)
    if len(rises) == 0:
        raise measure.MeasureError("LINEAR_V never rises on the falling ramp of EAOUT")
    falls = measure.crossings(time, flag, (1 - EDGE_SHARE) * supply, -1)
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise measure.MeasureError("LINEAR_V never falls on the rising ramp of EAOUT")
    if rises[0] - LEAD < time[0]:
        raise measure.MeasureError("LINEAR_V rises before the data begins")
    rising = float(np.interp(rises[0] - LEAD, time, isum))
    falling = float(np.interp(falls[0] - LEAD, time, isum))
    return rising, falling


def window_figures(time, isum, flag, supply):
    floor = floor_current(time, isum, flag, supply)
    rising, falling = thresholds(time, isum, flag, supply)
    return {
        "falling_ua": 1e6 * falling,
        "rising_ua": 1e6 * rising,
        "floor_ua": 1e6 * floor,
        "floor_gap_pct": 100 * (floor - falling) / floor,
        "linear_gap_pct": 100 * (rising - floor) / floor,
    }


def body():
    table = common.data("window.txt")
    supply = measure.env_float("SIGNOFF_VDD")
    print("reading I_SUM at the floor and at both edges of LINEAR_V")
    figures = window_figures(table["scale"], measure.column(table, "i(vsense)"),
                             measure.column(table, "v(linear_v)"), supply)
    for name, value in figures.items():
        measure.report(name, value)


if __name__ == "__main__":
    measure.main(body)
