"""Power stage alone: output current against I_SUM with VOUT held."""

import numpy as np

import common
import measure

# Output currents at which the I_SUM table is read
TARGETS_UA = (10, 30, 70, 100)

# VOUT of the table levels and of the full-drive level
VOUT_TABLE = 2.19
VOUT_FULL = 2.1
VOUT_MATCH = 0.02

# A level shorter than this is a ramp, not a level
SHORTEST = 200e-9

# The two halves of a window must agree within this, or the level is still settling
SETTLED_UA = 2.0
SETTLED_SHARE = 0.02


def levels(time, level, hold):
    """Stretches of constant I_SUM and VOUT as (start, stop, isum, vout)."""
    step = (np.abs(np.diff(level)) > 1e-3 * np.max(np.abs(level))) | (np.abs(np.diff(hold)) > 1e-3)
    edges = np.concatenate(([0], np.nonzero(step)[0] + 1, [len(time)]))
    found = []
    for first, last in zip(edges[:-1], edges[1:]):
        if last - first < 2:
            continue
        start, stop = time[first], time[last - 1]
        if stop - start >= SHORTEST:
            found.append((float(start), float(stop), float(np.median(level[first:last])),
                          float(np.median(hold[first:last]))))
    return found


def settled_mean(time, current, start, stop, period):
    """Average over the last half of a level in whole clock periods, checked for drift."""
    cycles = int((stop - start) / 2 / period)
    if cycles < 2:
        raise measure.MeasureError(f"level at {start * 1e6:.2f} us is shorter than four clock periods")
    begin = stop - cycles * period
    middle = stop - (cycles // 2) * period
    first = measure.mean(time, current, begin, middle)
    second = measure.mean(time, current, middle, stop)
    if abs(second - first) > max(SETTLED_UA * 1e-6, SETTLED_SHARE * abs(second)):
        raise measure.MeasureError(f"level at {start * 1e6:.2f} us still settling: "
                                   f"{first * 1e6:.1f} then {second * 1e6:.1f} uA")
    return measure.mean(time, current, begin, stop)


def isum_at(isum, current, target):
    """I_SUM at which the output current first reaches target, by linear interpolation."""
    above = np.nonzero(current >= target)[0]
    if above.size == 0:
        raise measure.MeasureError(f"the output never reaches {target * 1e6:.0f} uA")
    index = above[0]
    if index == 0:
        raise measure.MeasureError(f"the lowest level already gives {current[0] * 1e6:.1f} uA, "
                                   f"above {target * 1e6:.0f} uA")
    if np.any(np.diff(current[:index + 1]) <= 0):
        raise measure.MeasureError("output current does not rise with I_SUM below the target")
    fraction = (target - current[index - 1]) / (current[index] - current[index - 1])
    return float(isum[index - 1] + fraction * (isum[index] - isum[index - 1]))


def label(isum):
    return f"{isum * 1e6:.2f}".replace(".", "p")


def body():
    table = common.data("power_stage.txt")
    time = table["scale"]
    level = measure.column(table, "v(level)")
    hold = measure.column(table, "v(hold)")
    current = measure.column(table, "i(vhold)")
    found = levels(time, level, hold)
    if len(found) < 3:
        raise measure.MeasureError(f"{len(found)} levels in the data, expected at least three")
    period = common.clock_period(table, time[0], time[-1])

    # The first level includes the start and is not judged
    table_points = []
    full = []
    for start, stop, isum, vout in found[1:]:
        value = settled_mean(time, current, start, stop, period)
        if abs(vout - VOUT_TABLE) <= VOUT_MATCH:
            table_points.append((isum, value))
            measure.report(f"iout_{label(isum)}_ua", 1e6 * value)
        elif abs(vout - VOUT_FULL) <= VOUT_MATCH:
            full.append(value)
        else:
            raise measure.MeasureError(f"level at {start * 1e6:.2f} us holds VOUT at {vout:.3f} V")
    if len(full) != 1:
        raise measure.MeasureError(f"{len(full)} full-drive levels, expected one")
    if len(table_points) < 3:
        raise measure.MeasureError(f"{len(table_points)} table levels, expected at least three")

    isum = np.array([point[0] for point in table_points])
    output = np.array([point[1] for point in table_points])
    if np.any(np.diff(isum) <= 0):
        raise measure.MeasureError("table levels do not rise in I_SUM")
    for target in TARGETS_UA:
        measure.report(f"isum_at_{target}ua_ua", 1e6 * isum_at(isum, output, target * 1e-6))
    measure.report("full_drive_ua", 1e6 * full[0])


if __name__ == "__main__":
    measure.main(body)
