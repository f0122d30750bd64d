"""Overload recovery bench: the peak VOUT after the overload and the time to settle."""

import common
import measure

# Reference window: this long before the overload, starting no earlier than REFERENCE_START
REFERENCE_SPAN = 0.4e-6
REFERENCE_START = common.HOLD_RELEASE + 0.1e-6

# VOUT is back once it stays within this share of the reference
SETTLE_SHARE = 0.02

# The reference may move by this share of the settling band across its window. At 50 uA the
# pump can run every cycle in skip mode, where VOUT wanders by a few mV over microseconds, which
# is small against the 44 mV band but fails the 4 mV rule of a plateau.
REFERENCE_SHARE = 0.25

# A settled VOUT must then stay inside the band for at least this long before the run ends
SETTLED_SPAN = 0.5e-6

# An overload is at least this many times the load before it
OVERLOAD_RATIO = 5


def overload_stretches(time, load):
    """The load plateaus before, during and after the overload."""
    stretches = [stretch for stretch in measure.plateaus(time, load) if stretch[2] >= common.LEAST_LOAD]
    if not stretches:
        raise measure.MeasureError("no load plateau found")
    index = max(range(len(stretches)), key=lambda number: stretches[number][2])
    if index == 0:
        raise measure.MeasureError("no load plateau before the overload")
    before, overload = stretches[index - 1], stretches[index]
    if overload[2] < OVERLOAD_RATIO * before[2]:
        raise measure.MeasureError(f"the largest load, {overload[2] * 1e6:.0f} uA, is no overload "
                                   f"against {before[2] * 1e6:.0f} uA before it")
    if index == len(stretches) - 1:
        raise measure.MeasureError("the run ends before the load returns from the overload")
    return before, overload, stretches[index + 1]


def body():
    table = common.data("overload.txt")
    time = table["scale"]
    vout = measure.column(table, "v(vout)")
    eaout = measure.column(table, "v(xemrip.eaout)")
    compensation = measure.column(table, "v(xemrip.xea.comp)")
    load = measure.column(table, "i(vmeter)")
    before, overload, after = overload_stretches(time, load)
    print(f"load {before[2] * 1e6:.0f} uA, {overload[2] * 1e3:.2f} mA from {overload[0] * 1e6:.2f} "
          f"to {overload[1] * 1e6:.2f} us, then {after[2] * 1e6:.0f} uA to {after[1] * 1e6:.2f} us")

    # Read the level before the overload, which must be steady
    stop = overload[0]
    start = max(stop - REFERENCE_SPAN, REFERENCE_START, before[0])
    if stop - start < 0.8 * REFERENCE_SPAN:
        raise measure.MeasureError(f"the load before the overload leaves {(stop - start) * 1e6:.2f} us "
                                   f"for its reference window")
    halves, drift, quarters = common.drift_figures(time, vout, start, stop)
    level = measure.mean(time, vout, start, stop)
    print(f"reference {level:.4f} V over {start * 1e6:.2f} to {stop * 1e6:.2f} us "
          f"(halves {halves:+.1f} mV, drift {drift:+.1f} mV, quarters {quarters:.1f} mV)")
    if max(abs(halves), abs(drift), quarters) > 1e3 * REFERENCE_SHARE * SETTLE_SHARE * level:
        raise measure.MeasureError("the level before the overload is not in steady state")

    # Read the overload itself
    measure.report("overload_min_v", measure.extreme(time, vout, overload[0], after[0], "min"))
    measure.report("eaout_min_v", measure.extreme(time, eaout, overload[0], after[0], "min"))
    measure.report("comp_min_v", measure.extreme(time, compensation, overload[0], after[0], "min"))

    # Read the recovery from the end of the overload
    end = overload[1]
    peak = measure.extreme(time, vout, end, time[-1], "max")
    measure.report("reference_v", level)
    measure.report("recovery_peak_v", peak)
    measure.report("recovery_overshoot_mv", 1e3 * (peak - level))
    settle = measure.settle_time(time, vout, end, level, SETTLE_SHARE)
    remaining = time[-1] - (end + settle)
    print(f"recovery from {end * 1e6:.2f} us: peak {peak:.4f} V, within {100 * SETTLE_SHARE:.0f} % "
          f"after {settle * 1e6:.3f} us, then {remaining * 1e6:.2f} us inside")
    if remaining < SETTLED_SPAN:
        raise measure.MeasureError(f"VOUT stays inside the band for only {remaining * 1e6:.2f} us "
                                   f"before the run ends")
    measure.report("recovery_settle_us", 1e6 * settle)

if __name__ == "__main__":
    measure.main(body)
