"""Power stage alone: start from VOUT = 0 V, enable to READY and to 2.1 V."""

import numpy as np

import common
import measure

VOUT_TARGET = 2.1
FINAL_SPAN = 0.5e-6


def first_rise(time, values, level, after, name):
    """Time of the first rising crossing of level at or after a time."""
    rises = measure.crossings(time, values, level, +1)
    rises = rises[rises >= after]
    if rises.size == 0:
        raise measure.MeasureError(f"{name} never rises through {level:.3g} after "
                                   f"{after * 1e6:.3f} us")
    return float(rises[0])


def enable_time(time, ena, vdd):
    rises = measure.crossings(time, ena, 0.5 * vdd, +1)
    if len(rises) != 1:
        raise measure.MeasureError(f"{len(rises)} rising edges of ENA, expected one")
    return float(rises[0])


def body():
    table = common.data("power_stage_startup.txt")
    time = table["scale"]
    vout = measure.column(table, "v(vout)")
    vin = measure.column(table, "v(vin)")
    vmax = measure.column(table, "v(xps.vmax)")
    load = measure.column(table, "i(vmeter)")
    enable = enable_time(time, measure.column(table, "v(ena)"), measure.env_float("SIGNOFF_VDD"))
    if enable > time[-1] - 2 * FINAL_SPAN:
        raise measure.MeasureError("ENA rises too late in the run")

    ready = first_rise(time, measure.column(table, "v(ready)"), common.logic_level(), enable, "READY")
    measure.report("ready_us", 1e6 * (ready - enable))
    measure.report("vout_end_v", measure.mean(time, vout, time[-1] - FINAL_SPAN, time[-1]))
    measure.report("load_end_ua", 1e6 * measure.mean(time, load, time[-1] - FINAL_SPAN, time[-1]))
    margin = measure.extreme(time, vmax - np.maximum(vin, vout), enable, time[-1], "min")
    measure.report("vmax_margin_mv", 1e3 * margin)
    reach = first_rise(time, vout, VOUT_TARGET, enable, "VOUT")
    measure.report("vout_2v1_us", 1e6 * (reach - enable))


if __name__ == "__main__":
    measure.main(body)
