"""Bias bench: the bias core and I_REF2 from EN and from a VIN ramp, and the I_REF2 loop's margin."""

import numpy as np

import common
import measure

# Settling band and the stretch at the end of the run taken as the final value
SETTLE_BAND = 0.02
FINAL_SPAN = 0.3e-6

# Voltage across the R1 twin in the bench
TWIN_VOLTS = 0.3

# VIN is up once it is within this share of the corner's level
SUPPLY_BAND = 0.01


def enable_time(time, enable, level):
    edges = measure.crossings(time, enable, level, +1)
    if len(edges) == 0:
        raise measure.MeasureError("EN never rises")
    return float(edges[0])


def supply_up_time(time, supply, level):
    """First time the supply comes within the band of its level."""
    if level <= 0:
        raise measure.MeasureError("the supply level is not positive")
    edges = measure.crossings(time, supply, (1 - SUPPLY_BAND) * level, +1)
    if len(edges) == 0:
        raise measure.MeasureError("VIN never reaches its level")
    return float(edges[0])


def startup(time, values, start):
    """Final value and the time from start until values stay within the band of it."""
    stop = float(time[-1])
    final = measure.mean(time, values, stop - FINAL_SPAN, stop)
    if final <= 0:
        raise measure.MeasureError("the settled value is not positive")
    return final, measure.settle_time(time, values, start, final, SETTLE_BAND)


def supply_at_settle(time, values, supply):
    """Supply at the moment values enter their band for good, counted from the first sample."""
    _, settle = startup(time, values, float(time[0]))
    return float(np.interp(time[0] + settle, time, supply))


def loop_gain(closed):
    """Loop gain T = H/(1 - H) from the closed-loop response H of a unity-feedback loop."""
    if np.any(np.abs(1 - closed) < 1e-12):
        raise measure.MeasureError("closed-loop response is exactly one, no loop gain to read")
    return closed / (1 - closed)


def body():
    print("reading the start-up transient")
    tran = common.data("bias_tran.txt")
    time = tran["scale"]
    start = enable_time(time, measure.column(tran, "v(en)"), common.logic_level())
    vr1 = measure.column(tran, "v(xvi.vr1)")
    final, settle = startup(time, vr1, start)
    twin = np.abs(measure.column(tran, "i(vtwin)"))
    iref2 = final * float(twin[-1]) / TWIN_VOLTS
    threshold_final, threshold_settle = startup(time, measure.column(tran, "i(vthreshold)"), start)
    measure.report("bias_startup_us", 1e6 * settle)
    measure.report("iref2_ua", 1e6 * iref2)
    measure.report("bank_startup_us", 1e6 * threshold_settle)
    measure.report("ref_p_ua", 1e6 * threshold_final)

    print("reading the power-on with EN high")
    ramp = common.data("bias_ramp.txt")
    time = ramp["scale"]
    vin = measure.column(ramp, "v(vin)")
    vr1 = measure.column(ramp, "v(xvi.vr1)")
    start = supply_up_time(time, vin, measure.env_float("SIGNOFF_VDD"))
    _, settle = startup(time, vr1, start)
    _, threshold_settle = startup(time, measure.column(ramp, "i(vthreshold)"), start)
    measure.report("ramp_startup_us", 1e6 * settle)
    measure.report("ramp_bank_startup_us", 1e6 * threshold_settle)
    measure.report("ramp_settle_vin_v", supply_at_settle(time, vr1, vin))

    print("reading the I_REF2 loop")
    sweep = common.data("bias_ac.txt")
    closed = measure.column(sweep, "closed_re") + 1j * measure.column(sweep, "closed_im")
    crossover, margin, gain_margin = measure.loop_figures(sweep["scale"], loop_gain(closed))
    measure.report("iref_pm_deg", margin)
    measure.report("iref_fc_hz", crossover)
    if np.isfinite(gain_margin):
        measure.report("iref_gm_db", gain_margin)
    else:
        print("no gain margin: the loop phase stays above -180 deg over the sweep")


if __name__ == "__main__":
    measure.main(body)
