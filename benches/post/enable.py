"""Enable bench: VOUT while disabled, VMAX margin, the restart and the charge it moves on VREF."""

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

# The SoC's reference in the bench fixture: 0.300 V through 10 kohm
REFERENCE_LEVEL = 0.3
REFERENCE_SOURCE = 10e3

# Charge on VREF is counted over this long after each restart
VREF_SPAN = 1.0e-6


def edges(time, enable):
    """EN's two low stretches after the hold, as (fall, rise) pairs."""
    level = common.logic_level()
    falls = measure.crossings(time, enable, level, -1)
    rises = measure.crossings(time, enable, level, +1)
    falls = falls[falls > RELEASE]
    rises = rises[rises > RELEASE]
    if len(falls) != 2 or len(rises) != 2 or not falls[0] < rises[0] < falls[1] < rises[1]:
        raise measure.MeasureError(f"expected EN to fall and rise twice after "
                                   f"{RELEASE * 1e6:.1f} us, found {len(falls)} falls and {len(rises)} rises")
    return (float(falls[0]), float(rises[0])), (float(falls[1]), float(rises[1]))


def load_start(time, load):
    """First time the load exceeds the lead-in level."""
    above = np.nonzero(load > common.LEAST_LOAD)[0]
    if len(above) == 0:
        raise measure.MeasureError("the load never rises, so there is no restart under load")
    return float(time[above[0]])


def first_cycle(time, phase, start):
    """Time from start to the first PH2 rising edge after it."""
    rising = measure.crossings(time, phase, common.logic_level(), +1)
    rising = rising[rising > start]
    if len(rising) == 0:
        raise measure.MeasureError(f"no cycle runs after EN rises at {start * 1e6:.2f} us")
    return float(rising[0] - start)


def vref_figures(time, vref, start):
    """Charge into and out of VREF through the SoC's source after start, and its largest moves."""
    inside = (time >= start) & (time <= start + VREF_SPAN)
    if not inside.any() or start + VREF_SPAN > time[-1]:
        raise measure.MeasureError(f"the run ends within {VREF_SPAN * 1e6:.1f} us of EN rising")
    clipped_time, level = time[inside], vref[inside]
    current = (level - REFERENCE_LEVEL) / REFERENCE_SOURCE
    middle = 0.5 * (current[1:] + current[:-1])
    steps = np.diff(clipped_time)
    return {"in": float(np.sum(np.clip(middle, 0, None) * steps)),
            "out": float(np.sum(np.clip(-middle, 0, None) * steps)),
            "rise": float(level.max() - REFERENCE_LEVEL), "dip": float(REFERENCE_LEVEL - level.min())}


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
    phase = measure.column(table, "v(xemrip.ph2)")
    (off, on), (off_loaded, on_loaded) = edges(time, measure.column(table, "v(en)"))
    loaded = load_start(time, measure.column(table, "i(vmeter)"))
    if off - REFERENCE_SPAN < RELEASE or loaded - on < 2 * FINAL_SPAN:
        raise measure.MeasureError("the run leaves too little time around the disabled stretch")
    if not on < loaded < off_loaded:
        raise measure.MeasureError("the load must rise between the two disabled stretches")

    # Judge the reference before the figures read against it
    failed, figures = rest_failures(table, off - REFERENCE_SPAN, off)
    verdict = "steady" if not failed else "not steady: " + ", ".join(failed)
    print(f"reference {(off - REFERENCE_SPAN) * 1e6:.2f} to {off * 1e6:.2f} us: "
          f"{figures['skipped_pct']:.0f} % of cycles skipped, {common.steady_summary(figures)}, {verdict}")

    before = measure.mean(time, vout, off - REFERENCE_SPAN, off)
    lowest = measure.extreme(time, vout, off, on, "min")
    final = measure.mean(time, vout, loaded - FINAL_SPAN, loaded)
    margin = measure.extreme(time, vmax - np.maximum(vin, vout), RELEASE, time[-1], "min")
    print(f"VOUT {before:.4f} V before EN falls, {lowest:.4f} V at its lowest while disabled, "
          f"{final:.4f} V before the load rises")
    measure.report("vout_before_v", before)
    measure.report("vmax_margin_mv", 1e3 * margin)
    measure.report("final_v", final)

    # Time the restart under load
    answer = first_cycle(time, phase, on_loaded)
    print(f"EN rises under load at {on_loaded * 1e6:.2f} us, first cycle {answer * 1e9:.0f} ns later")
    measure.report("first_cycle_us", 1e6 * answer)
    measure.report("first_cycle_noload_us", 1e6 * first_cycle(time, phase, on))

    # Count the charge that each restart moves on VREF
    vref = measure.column(table, "v(vref)")
    moves = [vref_figures(time, vref, start) for start in (on, on_loaded)]
    for start, move in zip((on, on_loaded), moves):
        print(f"EN rises at {start * 1e6:.2f} us: {move['in'] * 1e12:.2f} pC into VREF and "
              f"{move['out'] * 1e12:.2f} pC out, VREF {1e3 * move['rise']:+.1f} and {-1e3 * move['dip']:+.1f} mV")
    measure.report("vref_charge_in_pc", 1e12 * max(move["in"] for move in moves))
    measure.report("vref_charge_out_pc", 1e12 * max(move["out"] for move in moves))
    measure.report("vref_rise_mv", 1e3 * max(move["rise"] for move in moves))
    measure.report("vref_dip_mv", 1e3 * max(move["dip"] for move in moves))
    if failed:
        raise measure.MeasureError("VOUT before EN falls is not in steady state, so the drop and "
                                   "the restart have no reference")
    measure.report("drop_mv", 1e3 * (before - lowest))
    restart = (time >= on) & (time <= loaded)
    measure.report("restart_dip_mv", 1e3 * (before - vout[restart].min()))
    measure.report("restart_peak_mv", 1e3 * (vout[restart].max() - before))
    measure.report("settle_us", 1e6 * measure.settle_time(time[time <= loaded], vout[time <= loaded],
                                                          on, final, TOLERANCE))


if __name__ == "__main__":
    measure.main(body)
