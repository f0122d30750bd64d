"""Regulation bench: steady-state figures at one load."""

import numpy as np

import common
import measure

# The loop takes the new load within this long
SETTLE = 1.5e-6


def body():
    table = common.data("regulation.txt")
    time = table["scale"]
    # Judge the window that starts a settling time after the load reaches its level
    load_edge = max(measure.plateaus(time, measure.column(table, "i(vmeter)"))[-1][0], common.HOLD_RELEASE)
    start, stop = load_edge + SETTLE, time[-1]
    if stop - start < SETTLE:
        raise measure.MeasureError(f"the run ends {(stop - load_edge) * 1e6:.2f} us after the load edge")
    figures = common.plateau_figures(table, start, stop)

    # Average a skip limit cycle over whole burst periods, a linear plateau over the window
    linear = common.judged_linear(figures, figures["linear"] >= 0.5)
    low, high = (start, stop) if linear else figures["periods"]

    vout = measure.column(table, "v(vout)")
    vin = measure.column(table, "v(vin)")
    load = measure.column(table, "i(vmeter)")
    cell = -measure.column(table, "i(vcell)")
    logic = -measure.column(table, "i(vlogic)")
    vmax = measure.column(table, "v(xemrip.xps.vmax)")

    # Efficiency counts the logic rail as an input too
    output_power = measure.mean(time, vout * load, low, high)
    input_power = (measure.mean(time, vin * cell, low, high)
                   + measure.env_float("SIGNOFF_VLOGIC") * measure.mean(time, logic, low, high))
    if input_power <= 0:
        raise measure.MeasureError(f"input power {input_power:.3g} W is not positive")
    margin = measure.extreme(time, vmax - np.maximum(vin, vout), start, stop, "min")

    measure.report("vout_v", measure.mean(time, vout, low, high))
    measure.report("ripple_mv", figures["ripple_mv"])
    measure.report("iin_ua", 1e6 * measure.mean(time, cell, low, high))
    measure.report("eff_pct", 100.0 * output_power / input_power)
    measure.report("linear", figures["linear"])
    measure.report("skipped_pct", figures["skipped_pct"])
    measure.report("vmax_margin_mv", 1e3 * margin)
    measure.report("drift_mv", figures["drift_mv"])

    # Average C_FLY voltage, which the held-phase loop testbench holds
    fly = measure.column(table, "v(xemrip.xps.ct)") - measure.column(table, "v(xemrip.xps.cb)")
    measure.report("fly_v", measure.mean(time, fly, low, high))

    # Figures of a window that still ramps or rings describe no steady state
    checks = common.steady_checks(figures, linear)
    failed = [name for name, good in checks.items() if not good]
    if failed:
        raise measure.MeasureError(f"the window {start * 1e6:.2f} to {stop * 1e6:.2f} us is not in "
                                   f"steady state: {', '.join(failed)} failed "
                                   f"({common.steady_summary(figures)})")


if __name__ == "__main__":
    measure.main(body)
