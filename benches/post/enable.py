"""Enable bench: VOUT while disabled, VMAX margin and the restart."""

import numpy as np

import common
import measure

# Reference average taken over this long before EN falls
REFERENCE_SPAN = 1e-6

# Final value taken over the last stretch of the run
FINAL_SPAN = 1e-6
TOLERANCE = 0.02

# The bench holds VOUT and VMAX until then
RELEASE = common.HOLD_RELEASE


def edges(time, enable):
    level = common.logic_level()
    falls = measure.crossings(time, enable, level, -1)
    rises = measure.crossings(time, enable, level, +1)
    falls = falls[falls > RELEASE]
    rises = rises[rises > RELEASE]
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise measure.MeasureError(f"expected EN to fall once and then rise once after "
                                   f"{RELEASE * 1e6:.1f} us, found {len(falls)} falls and {len(rises)} rises")
    return float(falls[0]), float(rises[0])


def rest_failures(table, start, stop):
    """Checks that a reference window at no load fails, with its figures.

    A skip period at no load outlasts the run, so the window cannot hold whole burst periods. It
    must instead lie in the rest of a skip cycle: skip mode, no pumped cycle, and VOUT steady in
    its halves, its fitted line and its quarters.
    """
    figures = common.plateau_figures(table, start, stop)
    checks = {
        "mode": common.in_mode(figures["linear"], False),
        "rest": figures["skipped_pct"] >= 100.0 - 1e-9,
        **common.steady_checks(figures, True),
    }
    return [name for name, good in checks.items() if not good], figures


def body():
    table = common.data("enable.txt")
    time = table["scale"]
    vout = measure.column(table, "v(vout)")
    vin = measure.column(table, "v(vin)")
    vmax = measure.column(table, "v(xemrip.xps.vmax)")
    off, on = edges(time, measure.column(table, "v(en)"))
    if off - REFERENCE_SPAN < RELEASE or time[-1] - on < 2 * FINAL_SPAN:
        raise measure.MeasureError("the run leaves too little time around the disabled stretch")

    # Judge the reference before the figures read against it
    failed, figures = rest_failures(table, off - REFERENCE_SPAN, off)
    verdict = "steady" if not failed else "not steady: " + ", ".join(failed)
    print(f"reference {(off - REFERENCE_SPAN) * 1e6:.2f} to {off * 1e6:.2f} us: "
          f"{figures['skipped_pct']:.0f} % of cycles skipped, {common.steady_summary(figures)}, {verdict}")

    before = measure.mean(time, vout, off - REFERENCE_SPAN, off)
    lowest = measure.extreme(time, vout, off, on, "min")
    final = measure.mean(time, vout, time[-1] - FINAL_SPAN, time[-1])
    margin = measure.extreme(time, vmax - np.maximum(vin, vout), RELEASE, time[-1], "min")
    print(f"VOUT {before:.4f} V before EN falls, {lowest:.4f} V at its lowest while disabled, "
          f"{final:.4f} V at the end")
    measure.report("vout_before_v", before)
    measure.report("vmax_margin_mv", 1e3 * margin)
    measure.report("final_v", final)
    if failed:
        raise measure.MeasureError("VOUT before EN falls is not in steady state, so the drop and "
                                   "the restart have no reference")
    measure.report("drop_mv", 1e3 * (before - lowest))
    measure.report("restart_dip_mv", 1e3 * (before - measure.extreme(time, vout, on, time[-1], "min")))
    measure.report("restart_peak_mv", 1e3 * (measure.extreme(time, vout, on, time[-1], "max") - before))
    measure.report("settle_us", 1e6 * measure.settle_time(time, vout, on, final, TOLERANCE))


if __name__ == "__main__":
    measure.main(body)
