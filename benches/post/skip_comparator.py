"""Skip comparator bench: threshold each way, hysteresis, overdrive delay, recovery and enable."""

import numpy as np

import common
import measure

# Stretches of the deck's tap ramp (seconds), down through the threshold and then up
RAMP_DOWN = (2e-6, 18e-6)
RAMP_UP = (20e-6, 36e-6)

# Overdrive steps of the deck, down to request a cycle and then up to release it
STEP_REQUEST = 39e-6
STEP_RELEASE = 42e-6
STEP_WINDOW = 2e-6

# Recovery step of the deck, after the tap has stood 20 mV above VREF since 45 us
STEP_RECOVERY = 48.5e-6
RECOVERY_HOLD = 3e-6

# The enable run's tap excursion is read for this long after ENA rises
ENABLE_WINDOW = 3e-6

# Supply current is read while the tap rests above the threshold
QUIET = (0.5e-6, 2e-6)


def only_crossing(time, values, level, direction, start, stop, name):
    """The one crossing of level in a window, in the direction given and in no other."""
    inside = (time >= start) & (time <= stop)
    wanted = measure.crossings(time[inside], values[inside], level, direction)
    other = measure.crossings(time[inside], values[inside], level, -direction)
    if len(wanted) != 1 or len(other) != 0:
        raise measure.MeasureError(f"{name}: PUMP_REQ changes {len(wanted)} times the expected way "
                                   f"and {len(other)} times the other way")
    return float(wanted[0])


def threshold(time, tap, request, level, window, direction, name):
    """Tap source minus VREF (mV) where PUMP_REQ changes during a ramp."""
    when = only_crossing(time, request, level, direction, window[0], window[1], name)
    return 1e3 * float(np.interp(when, time, tap)), when


def step_delay(time, source, request, level, at, direction, name):
    """Time from the tap source's step to PUMP_REQ crossing level."""
    inside = (time >= at - 0.5 * STEP_WINDOW) & (time <= at + STEP_WINDOW)
    middle = 0.5 * (source[inside].max() + source[inside].min())
    edges = measure.crossings(time[inside], source[inside], middle, -direction)
    if len(edges) != 1:
        raise measure.MeasureError(f"{name}: {len(edges)} tap steps near {at * 1e6:.1f} us")
    change = only_crossing(time, request, level, direction, edges[0], at + STEP_WINDOW, name)
    return change - float(edges[0])


def recovery_delay(time, source, request, level):
    """Time from the recovery step to PUMP_REQ rising, after PUMP_REQ has stayed low
    through the hold above VREF."""
    held = measure.extreme(time, request, STEP_RECOVERY - RECOVERY_HOLD, STEP_RECOVERY, "max")
    if held > level:
        raise measure.MeasureError("recovery: PUMP_REQ is not low while the tap is held above VREF")
    return step_delay(time, source, request, level, STEP_RECOVERY, +1, "recovery step")


def enable_kick(enable):
    """Largest move of the tap from its source (mV) within ENABLE_WINDOW of ENA rising."""
    time = enable["scale"]
    ena = measure.column(enable, "v(ena)")
    offset = measure.column(enable, "v(vfb_skip)") - measure.column(enable, "v(tap_source)")
    middle = 0.5 * (ena.max() + ena.min())
    rises = measure.crossings(time, ena, middle, +1)
    falls = measure.crossings(time, ena, middle, -1)
    if len(rises) != 1 or len(falls) != 0:
        raise measure.MeasureError(f"enable: ENA rises {len(rises)} times and falls {len(falls)} times")
    start = float(rises[0])
    highest = measure.extreme(time, offset, start, start + ENABLE_WINDOW, "max")
    lowest = measure.extreme(time, offset, start, start + ENABLE_WINDOW, "min")
    return 1e3 * max(highest, -lowest)


def figures(ramp, step, level):
    time = ramp["scale"]
    tap = measure.column(ramp, "v(tap_source)") - measure.column(ramp, "v(vref_source)")
    request = measure.column(ramp, "v(pump_req)")
    fall, _ = threshold(time, tap, request, level, RAMP_DOWN, +1, "falling ramp")
    rise, _ = threshold(time, tap, request, level, RAMP_UP, -1, "rising ramp")
    supply = -measure.mean(time, measure.column(ramp, "i(vcell)"), *QUIET)

    time = step["scale"]
    source = measure.column(step, "v(tap_source)")
    request = measure.column(step, "v(pump_req)")
    request_delay = step_delay(time, source, request, level, STEP_REQUEST, +1, "request step")
    release_delay = step_delay(time, source, request, level, STEP_RELEASE, -1, "release step")
    recovery = recovery_delay(time, source, request, level)
    return {
        "threshold_fall_mv": fall,
        "threshold_rise_mv": rise,
        "hysteresis_mv": rise - fall,
        "threshold_mv": 0.5 * (rise + fall),
        "delay_request_ns": 1e9 * request_delay,
        "delay_release_ns": 1e9 * release_delay,
        "delay_ns": 1e9 * max(request_delay, release_delay),
        "recovery_ns": 1e9 * recovery,
        "supply_ua": 1e6 * supply,
    }


def body():
    ramp = common.data("skip_ramp.txt")
    step = common.data("skip_step.txt")
    enable = common.data("skip_enable.txt")
    for name, value in figures(ramp, step, common.logic_level()).items():
        measure.report(name, value)
    measure.report("enable_kick_mv", enable_kick(enable))


if __name__ == "__main__":
    measure.main(body)
