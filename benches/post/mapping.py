"""Drive mapping: the steady drive that the pump needs at one load in a forced mode."""

import common
import measure

# The last stretch of the run is read
WINDOW = 2e-6

# Halves of the window that differ by more than this have not settled
SETTLED_MV = 2.0


def whole_cycles(time, clock, level, window):
    """The last whole clock cycles of a run that fit in the window, as (start, stop)."""
    edges = measure.crossings(time, clock, level, +1)
    edges = edges[edges >= time[-1] - window]
    # Keep a count of periods that splits into two halves of whole linear-mode pump periods
    count = len(edges) - 1
    if count < 4:
        raise measure.MeasureError(f"only {len(edges)} clock edges in the last {window * 1e6:.1f} us")
    count -= count % 4
    return float(edges[-1 - count]), float(edges[-1])


def drive_figures(time, columns, start, stop):
    """Average drives over the window and the change between its halves."""
    drive_n = columns["v(xemrip.xps.ndrv)"] - columns["v(xemrip.xps.ndrv_rep)"]
    drive_p = columns["v(xemrip.xps.pdrv_rep)"] - columns["v(xemrip.xps.pdrv)"]
    middle = 0.5 * (start + stop)
    figures = {}
    for name, drive in (("dn", drive_n), ("dp", drive_p)):
        first = measure.mean(time, drive, start, middle)
        second = measure.mean(time, drive, middle, stop)
        figures[f"{name}_v"] = measure.mean(time, drive, start, stop)
        figures[f"{name}_halves_mv"] = 1e3 * (second - first)
    vout = columns["v(vout)"]
    figures["vout_v"] = measure.mean(time, vout, start, stop)
    figures["vout_halves_mv"] = 1e3 * (measure.mean(time, vout, middle, stop)
                                       - measure.mean(time, vout, start, middle))
    figures["eaout_v"] = measure.mean(time, columns["v(xemrip.eaout)"], start, stop)
    figures["load_ua"] = 1e6 * measure.mean(time, columns["i(vmeter)"], start, stop)
    return figures


def body():
    table = common.data("mapping.txt")
    time = table["scale"]
    names = ("v(vout)", "v(clk)", "v(linear)", "v(xemrip.ph2)", "i(vmeter)", "v(xemrip.eaout)",
             "v(xemrip.xps.ndrv)", "v(xemrip.xps.ndrv_rep)", "v(xemrip.xps.pdrv)", "v(xemrip.xps.pdrv_rep)")
    columns = {name: measure.column(table, name) for name in names}
    level = common.logic_level()
    start, stop = whole_cycles(time, columns["v(clk)"], level, WINDOW)
    print(f"averaging the drives over {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    figures = drive_figures(time, columns, start, stop)
    period = common.clock_period(table, start, stop)
    figures["linear"] = measure.high_fraction(time, columns["v(linear)"], level, start, stop)
    figures["skipped_pct"] = measure.skipped_percent(time, columns["v(xemrip.ph2)"], level, period,
                                                     start, stop)
    for name, value in figures.items():
        measure.report(name, value)

    # Report first, then fail an unsettled window, so its figures stay in the log
    moving = [name for name in ("dn_halves_mv", "dp_halves_mv")
              if abs(figures[name]) > SETTLED_MV]
    if moving:
        raise measure.MeasureError(f"not settled: {', '.join(moving)} over {SETTLED_MV} mV")


if __name__ == "__main__":
    measure.main(body)
