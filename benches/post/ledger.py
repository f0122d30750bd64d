"""Supply ledger: current of each block and the charge of each pumped cycle."""

import common
import measure

BLOCKS = ("ea", "vi", "mc", "sc", "ps")
LOGIC_BLOCKS = ("vi", "mc", "sc", "ps", "ctl")


def body():
    table = common.data("ledger.txt")
    time = table["scale"]
    start, stop = common.steady_window(time[0], time[-1])

    # Take whole skip periods where the window holds two bursts or more
    period = common.clock_period(table, start, stop)
    starts = common.burst_starts(time, measure.column(table, "v(xemrip.ph2)"), common.logic_level(),
                                 period, start, stop)
    if len(starts) >= 2:
        start, stop = float(starts[0]), float(starts[-1])
    span = stop - start

    def average(name):
        return measure.mean(time, measure.column(table, name), start, stop)

    # Supply current of each block, from VIN and from VLOGIC
    print(f"window {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    for block in BLOCKS:
        measure.report(f"iin_{block}_ua", 1e6 * average(f"i(vm_{block})"))
    for block in LOGIC_BLOCKS:
        measure.report(f"ilogic_{block}_ua", 1e6 * average(f"i(vml_{block})"))
    measure.report("iin_ua", -1e6 * average("i(vcell)"))
    measure.report("ilogic_ua", -1e6 * average("i(vlogic)"))
    measure.report("idivider_ua", 1e6 * average("i(vm_div)"))

    # Cycles that run, and the charge of each
    pumped = measure.pulse_count(time, measure.column(table, "v(xemrip.ph2)"), common.logic_level(),
                                 start, stop)
    measure.report("run_pct", 100.0 * pumped * period / span)
    if pumped == 0:
        raise measure.MeasureError("no cycle ran in the window, so no charge per cycle")
    # The model gives S4's channel current as positive from CT into VOUT
    delivered = average("s4") * span / pumped
    # In steady state C_OUT gains nothing, so what S4 delivered beyond the load and the divider
    # went back into the pump through its VOUT pin
    outside = (average("i(vmeter)") + average("i(vm_div)")) * span / pumped
    measure.report("delivered_pc", 1e12 * delivered)
    measure.report("taken_back_pc", 1e12 * (delivered - outside))
    measure.report("divider_pc", 1e12 * average("i(vm_div)") * span / pumped)


if __name__ == "__main__":
    measure.main(body)
