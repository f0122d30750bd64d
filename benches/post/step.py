"""Load-step bench: VOUT deviation on each edge."""

import numpy as np

import common
import measure

# Each reference window starts this long after its load edge and ends at the next edge
SETTLE = {False: 0.5e-6, True: 2.5e-6}

# A linear reference is the last stretch of this length before its edge
LINEAR_SPAN = 1.2e-6


def body():
    table = common.data("step.txt")
    time = table["scale"]
    vout = measure.column(table, "v(vout)")
    vin = measure.column(table, "v(vin)")
    vmax = measure.column(table, "v(xemrip.xps.vmax)")
    load = measure.column(table, "i(vmeter)")
    stretches = [stretch for stretch in measure.plateaus(time, load) if stretch[2] >= common.LEAST_LOAD]
    if len(stretches) < 3:
        raise measure.MeasureError(f"{len(stretches)} load plateaus found, expected three")

    # Read each edge against a steady window of the plateau before it
    unsteady = []
    for before, after in zip(stretches[:-1], stretches[1:]):
        edge = before[1]
        linear_expected = common.expected_linear(before[2])
        start = before[0] + SETTLE[linear_expected]
        if linear_expected:
            start = max(start, edge - LINEAR_SPAN)
        if edge - start < 1e-6:
            raise measure.MeasureError(f"the {before[2] * 1e6:.0f} uA plateau leaves "
                                       f"{(edge - start) * 1e6:.2f} us for its reference window")
        reference = common.steady_reference(table, start, edge, linear_expected)
        level = reference["level_v"]
        worst = measure.deviation(time, vout, level, edge, after[1])
        direction = "rise" if after[2] > before[2] else "fall"
        verdict = "steady" if not reference["failed"] else "not steady: " + ", ".join(reference["failed"])
        print(f"{direction} {before[2] * 1e6:.0f} to {after[2] * 1e6:.0f} uA: {worst * 1e3:.1f} mV "
              f"from {level:.4f} V over {start * 1e6:.2f} to {edge * 1e6:.2f} us "
              f"({'linear' if linear_expected else 'skip'}, {common.steady_summary(reference)}), {verdict}")
        if reference["failed"]:
            unsteady.append(direction)
            continue
        measure.report("deviation_mv", 1e3 * worst)
        measure.report(f"deviation_{direction}_mv", 1e3 * worst)
        measure.report(f"reference_{direction}_v", level)

    # Mode after the falling edge must be skip again
    last = common.steady_window(stretches[-1][0], stretches[-1][1])
    share = measure.high_fraction(time, measure.column(table, "v(linear)"), common.logic_level(), *last)
    measure.report("linear_after_fall", share)
    measure.report("vout_after_fall_v", measure.mean(time, vout, *last))
    margin = measure.extreme(time, vmax - np.maximum(vin, vout), stretches[0][0], time[-1], "min")
    measure.report("vmax_margin_mv", 1e3 * margin)

    # A deviation read from a level that still moves describes no load step
    if unsteady:
        raise measure.MeasureError(f"the reference before the {' and '.join(unsteady)} edge is not "
                                   f"in steady state")


if __name__ == "__main__":
    measure.main(body)
