"""Floor loops of the power stage: settling after READY and loop gain from injected tones."""

import numpy as np

import common
import measure

# A filtered rail has settled once its drive stays within this share of its final level
SETTLE_SHARE = 0.02

# The final level is the average drive over this last stretch of pumping
FINAL_WINDOW = 0.2e-6

# The stretch before it must agree within this share, or the pumping ended too early
STEADY_SHARE = 0.005

# The held rails must sit on their floor taps within this, or the loop gain describes another point
REGULATED_MV = 10.0

# Tones of the testbench: one period of the 50 kHz grid, and the multiples on each side
GRID_HZ = 50e3
WINDOW = 1.0 / GRID_HZ
TONES = {"n": [3, 5, 7, 9, 11, 13, 15, 17], "p": [4, 6, 8, 10, 12, 14, 16, 18]}

# Amperes per volt of the tone nodes, and the probe voltage across a resistor of R_s's geometry
TONE_A_PER_V = 1e-9
PROBE_V = 0.25

# Sign of the floor current into the top of R/4 per volt at the top of R_s
RETURN_SIGN = {"n": -1.0, "p": 1.0}

# Samples per period of the highest tone on the resampled grid
SAMPLES_PER_PERIOD = 100

# Clock period over which each replica voltage is averaged
CLOCK_PERIOD = 50e-9


def loop_gain(source, tone, resistance, sign):
    """Loop gain from phasors of the voltage across R_s and of the tone node.

    The floor current returns against the injected current, so the loop gain is minus the floor
    current over the sum of both, which is what the node's load carries.
    """
    returned = sign * source / resistance
    total = TONE_A_PER_V * tone + returned
    if np.any(np.abs(total) == 0):
        raise measure.MeasureError("the injected and the floor current cancel")
    return -returned / total


def phasors(time, values, frequencies, start):
    """Complex amplitude of each frequency over one grid period from start.

    A least-squares fit of the tones together with a quadratic drift, because the rails still
    creep after the pump stops and removing the drift first would bias the lowest tones.
    """
    stop = start + WINDOW
    if start < time[0] or stop > time[-1] + 1e-12:
        raise measure.MeasureError(f"the tone window {start * 1e6:.2f} to {stop * 1e6:.2f} us "
                                   f"lies outside the run")
    count = int(round(SAMPLES_PER_PERIOD * max(frequencies) * WINDOW))
    offset = np.arange(count) * (WINDOW / count)
    samples = np.interp(start + offset, time, values)
    drift = [np.ones(count), offset / WINDOW, (offset / WINDOW) ** 2]
    waves = [wave for f in frequencies for wave in (np.cos(2 * np.pi * f * offset),
                                                    np.sin(2 * np.pi * f * offset))]
    basis = np.column_stack(drift + waves)
    fit = np.linalg.lstsq(basis, samples, rcond=None)[0][len(drift):]
    return fit[0::2] - 1j * fit[1::2]


def final_level(time, drive, stop):
    """Average drive over the end of pumping, checked against the stretch before it."""
    last = measure.mean(time, drive, stop - FINAL_WINDOW, stop)
    before = measure.mean(time, drive, stop - 2 * FINAL_WINDOW, stop - FINAL_WINDOW)
    if abs(last - before) > STEADY_SHARE * abs(last):
        raise measure.MeasureError(f"the drive still moves at the end of pumping: "
                                   f"{before * 1e3:.2f} then {last * 1e3:.2f} mV")
    return last


def settle_after(time, drive, start, stop):
    """Time from start until the drive stays within SETTLE_SHARE of its level at stop."""
    final = final_level(time, drive, stop)
    inside = time <= stop
    return measure.settle_time(time[inside], drive[inside], start, final, SETTLE_SHARE), final


def period_mean(time, values, period):
    """Average of values over the period that ends at each sample, shorter at the start."""
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise measure.MeasureError("the time axis does not increase")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * steps)))
    start = np.maximum(time - period, time[0])
    span = time - start
    earlier = np.interp(start, time, integral)
    result = values.astype(float).copy()
    inside = span > 0
    result[inside] = (integral[inside] - earlier[inside]) / span[inside]
    return result


def drives(table, side):
    """Drive of the filtered rail, of the floor tap and of the chain top, each above its
    replica, and the filtered rail's distance from its tap.

    The replicas sit beside the switches and carry their clock-rate kick on the extracted
    stage, so each replica voltage is averaged over one clock period before it is subtracted.
    """
    time = table["scale"] if "scale" in table else table["time"]

    def column(name):
        values = measure.column(table, name)
        return period_mean(time, values, CLOCK_PERIOD) if "_rep" in name else values

    if side == "n":
        rail = column("v(ndrv_f)") - column("v(xps.ndrv_rep)")
        tap = column("v(xps.floor_tap_n)") - column("v(xps.ref_rep_n)")
        top = column("v(ref_n)") - column("v(xps.ref_rep_n)")
        error = column("v(ndrv_f)") - column("v(xps.floor_tap_n)")
    else:
        rail = column("v(xps.pdrv_rep)") - column("v(pdrv_f)")
        tap = column("v(xps.ref_rep_p)") - column("v(xps.floor_tap_p)")
        top = column("v(xps.ref_rep_p)") - column("v(ref_p)")
        error = column("v(xps.floor_tap_p)") - column("v(pdrv_f)")
    return rail, tap, top, error


def pumping_end(time, phase):
    """Time of the last falling PH2 edge, where the pump stops in PH1."""
    edges = measure.crossings(time, phase, common.logic_level(), -1)
    if edges.size == 0:
        raise measure.MeasureError("PH2 never runs")
    return float(edges[-1])


def body():
    run = common.data("floor_loop.txt")
    time = run["scale"]
    rises = measure.crossings(time, measure.column(run, "v(ready)"), common.logic_level(), +1)
    if rises.size == 0:
        raise measure.MeasureError("READY never rises")
    ready = float(rises[0])
    held = pumping_end(time, measure.column(run, "v(ph2)"))
    if held <= ready:
        raise measure.MeasureError("pumping ends before READY")
    measure.report("ready_us", 1e6 * ready)

    # Settling and levels at the end of pumping, in drive terms
    settle = []
    for side in ("n", "p"):
        rail, tap, top, error = drives(run, side)
        time_to, final = settle_after(time, rail, ready, held)
        settle.append(time_to)
        measure.report(f"settle_{side}_us", 1e6 * time_to)
        measure.report(f"drive_{side}_v", final)
        measure.report(f"floor_tap_{side}_v", float(np.interp(held, time, tap)))
        measure.report(f"chain_top_{side}_v", float(np.interp(held, time, top)))
        measure.report(f"floor_error_{side}_mv", 1e3 * measure.mean(time, error, held - FINAL_WINDOW, held))
    measure.report("settle_us", 1e6 * max(settle))

    # A loop gain read about a point that does not regulate describes another circuit
    start = time[-1] - WINDOW
    for side in ("n", "p"):
        error_mv = 1e3 * measure.mean(time, drives(run, side)[3], start, time[-1])
        measure.report(f"held_error_{side}_mv", error_mv)
        if abs(error_mv) > REGULATED_MV:
            raise measure.MeasureError(f"the held {side} rail sits {error_mv:+.1f} mV from its floor tap")

    probe = -float(np.median(measure.column(run, "i(vr_s)")))
    if probe <= 0:
        raise measure.MeasureError("no current in the probe of R_s")
    resistance = PROBE_V / probe
    measure.report("r_s_kohm", 1e-3 * resistance)

    margins = []
    for side, node in (("n", "fn_source"), ("p", "fp_source")):
        frequencies = GRID_HZ * np.array(TONES[side], dtype=float)
        source = phasors(time, measure.column(run, f"v(xps.{node})"), frequencies, start)
        tone = phasors(time, measure.column(run, f"v(tone_{side})"), frequencies, start)
        gain = loop_gain(source, tone, resistance, RETURN_SIGN[side])
        crossover, margin, gain_margin = measure.loop_figures(frequencies, gain)
        margins.append(margin)
        measure.report(f"pm_{side}_deg", margin)
        measure.report(f"fc_{side}_hz", crossover)
        # A phase that stays above -180 deg over the tones leaves no gain margin to print
        if np.isfinite(gain_margin):
            measure.report(f"gm_{side}_db", gain_margin)
    measure.report("pm_deg", min(margins))


if __name__ == "__main__":
    measure.main(body)
