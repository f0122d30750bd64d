"""Mode-window bench: the skip floor and both mode thresholds in drive terms at each rail."""

import numpy as np

import common
import measure

# Floor window: the last 2 us before the ramp starts (the deck's tfloor)
FLOOR_START = 8e-6
FLOOR_STOP = 10e-6

# A floor that moves more than this between the halves of its window is not settled
FLOOR_DRIFT = 0.005

# Share of the supply swing at which LINEAR_V is taken to start its edge
EDGE_SHARE = 0.1

# The drive is read this long before the edge, because the references and the clamp switch
# with LINEAR_V and move the rails within a few nanoseconds of the crossing
LEAD = 50e-9


def floor_level(time, drive, flag, supply):
    """Average drive over the floor window, which must be settled and in skip mode."""
    if measure.extreme(time, flag, FLOOR_START, FLOOR_STOP, "max") > EDGE_SHARE * supply:
        raise measure.MeasureError("LINEAR_V is not low in the floor window")
    middle = 0.5 * (FLOOR_START + FLOOR_STOP)
    first = measure.mean(time, drive, FLOOR_START, middle)
    second = measure.mean(time, drive, middle, FLOOR_STOP)
    if first <= 0 or second <= 0:
        raise measure.MeasureError("the drive is not positive in the floor window")
    if abs(second - first) > FLOOR_DRIFT * abs(second):
        raise measure.MeasureError(f"floor still moves: {first * 1e3:.2f} then {second * 1e3:.2f} mV")
    return measure.mean(time, drive, FLOOR_START, FLOOR_STOP)


def thresholds(time, drive, flag, supply):
    """Drive where LINEAR_V starts to rise after the floor, and where it next starts to fall."""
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
    rising = float(np.interp(rises[0] - LEAD, time, drive))
    falling = float(np.interp(falls[0] - LEAD, time, drive))
    return rising, falling


def window_figures(time, drive, flag, supply):
    """Floor and both thresholds of one rail's drive, and the gaps as shares of the floor."""
    floor = floor_level(time, drive, flag, supply)
    rising, falling = thresholds(time, drive, flag, supply)
    return {
        "falling": falling,
        "rising": rising,
        "floor": floor,
        "floor_gap_pct": 100 * (floor - falling) / floor,
        "linear_gap_pct": 100 * (rising - floor) / floor,
    }


def body():
    table = common.data("window.txt")
    supply = measure.env_float("SIGNOFF_VDD")
    time = table["scale"]
    flag = measure.column(table, "v(linear_v)")
    print("reading each rail's drive at the floor and at both edges of LINEAR_V")
    sides = {
        "n": window_figures(time, measure.column(table, "v(ndrv_f)")
                            - measure.column(table, "v(xps.ndrv_rep)"), flag, supply),
        "p": window_figures(time, measure.column(table, "v(xps.pdrv_rep)")
                            - measure.column(table, "v(pdrv_f)"), flag, supply),
    }
    for side, figures in sides.items():
        for level in ("falling", "floor", "rising"):
            measure.report(f"{level}_{side}_mv", 1e3 * figures[level])
        for gap in ("floor_gap_pct", "linear_gap_pct"):
            measure.report(f"{gap[:-4]}_{side}_pct", figures[gap])

    # Judge the window on the N rail, which alone decides the mode
    # The P rail's figures show where S3's drive stands at the same edges.
    for gap in ("floor_gap_pct", "linear_gap_pct"):
        measure.report(gap, sides["n"][gap])


if __name__ == "__main__":
    measure.main(body)
