"""Regulation bench: steady-state figures at one load."""

import numpy as np

import common
import measure


def body():
    table = common.data("regulation.txt")
    time = table["scale"]
    start, stop = common.steady_window(time[0], time[-1])
    figures = common.plateau_figures(table, start, stop)

    vout = measure.column(table, "v(vout)")
    vin = measure.column(table, "v(vin)")
    load = measure.column(table, "i(vmeter)")
    cell = -measure.column(table, "i(vcell)")
    logic = -measure.column(table, "i(vlogic)")
    vmax = measure.column(table, "v(xemrip.xps.vmax)")

    # Efficiency counts the logic rail as an input too
    output_power = measure.mean(time, vout * load, start, stop)
    input_power = (measure.mean(time, vin * cell, start, stop)
                   + measure.env_float("SIGNOFF_VLOGIC") * measure.mean(time, logic, start, stop))
    if input_power <= 0:
        raise measure.MeasureError(f"input power {input_power:.3g} W is not positive")
    margin = measure.extreme(time, vmax - np.maximum(vin, vout), start, stop, "min")

    measure.report("vout_v", figures["vout_v"])
    measure.report("ripple_mv", figures["ripple_mv"])
    measure.report("iin_ua", 1e6 * measure.mean(time, cell, start, stop))
    measure.report("eff_pct", 100.0 * output_power / input_power)
    measure.report("linear", figures["linear"])
    measure.report("skipped_pct", figures["skipped_pct"])
    measure.report("vmax_margin_mv", 1e3 * margin)


if __name__ == "__main__":
    measure.main(body)
