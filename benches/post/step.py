"""Load-step bench: VOUT deviation on each edge."""

import numpy as np

import common
import measure

# Reference average taken over this long before each edge
REFERENCE_SPAN = 2e-6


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

    for before, after in zip(stretches[:-1], stretches[1:]):
        edge = before[1]
        reference = measure.mean(time, vout, edge - REFERENCE_SPAN, edge)
        worst = measure.deviation(time, vout, reference, edge, after[1])
        direction = "rise" if after[2] > before[2] else "fall"
        print(f"{direction} {before[2] * 1e6:.0f} to {after[2] * 1e6:.0f} uA: "
              f"{worst * 1e3:.1f} mV from {reference:.4f} V")
        measure.report("deviation_mv", 1e3 * worst)
        measure.report(f"deviation_{direction}_mv", 1e3 * worst)

    # Mode after the falling edge must be skip again
    last = common.steady_window(stretches[-1][0], stretches[-1][1])
    share = measure.high_fraction(time, measure.column(table, "v(linear)"), common.logic_level(), *last)
    measure.report("linear_after_fall", share)
    measure.report("vout_after_fall_v", measure.mean(time, vout, *last))
    margin = measure.extreme(time, vmax - np.maximum(vin, vout), stretches[0][0], time[-1], "min")
    measure.report("vmax_margin_mv", 1e3 * margin)


if __name__ == "__main__":
    measure.main(body)
