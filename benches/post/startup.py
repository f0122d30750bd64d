"""Start-up bench: enable to within 2 % of the final VOUT."""

import numpy as np

import common
import measure

# Final value taken over the last stretch of the run, which must be steady
FINAL_SPAN = 1e-6
TOLERANCE = 0.02


def start_figures(table, start):
    """VMAX margin, final value and settling time of a start-up from start."""
    time = table["scale"]
    vout = measure.column(table, "v(vout)")
    vin = measure.column(table, "v(vin)")
    vmax = measure.column(table, "v(xemrip.xps.vmax)")
    margin = measure.extreme(time, vmax - np.maximum(vin, vout), start, time[-1], "min")
    measure.report("vmax_margin_mv", 1e3 * margin)

    # Judge the final window in the mode that it runs in, so a pump that hunts fails
    window_start, stop = time[-1] - FINAL_SPAN, time[-1]
    linear = measure.high_fraction(time, measure.column(table, "v(linear)"), common.logic_level(),
                                   window_start, stop) >= 0.5
    reference = common.steady_reference(table, window_start, stop, linear)
    final = reference["level_v"]
    verdict = "steady" if not reference["failed"] else "not steady: " + ", ".join(reference["failed"])
    print(f"final {final:.4f} V over {window_start * 1e6:.2f} to {stop * 1e6:.2f} us "
          f"({'linear' if linear else 'skip'}, {common.steady_summary(reference)}), {verdict}")
    measure.report("final_v", final)
    if reference["failed"]:
        raise measure.MeasureError("the final window is not in steady state, so it gives no final value")

    settle = measure.settle_time(time, vout, start, final, TOLERANCE)
    if time[-1] - (start + settle) < FINAL_SPAN:
        raise measure.MeasureError("settles inside the span used for the final value")
    measure.report("settle_us", 1e6 * settle)


def body():
    table = common.data("startup.txt")
    enables = measure.crossings(table["scale"], measure.column(table, "v(en)"),
                                common.logic_level(), +1)
    if len(enables) != 1:
        raise measure.MeasureError(f"{len(enables)} rising edges of EN, expected one")
    start_figures(table, enables[0])


if __name__ == "__main__":
    measure.main(body)
