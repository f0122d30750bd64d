"""Soak bench: whether the run reached its end, and the range of VOUT."""

import common
import measure

# End of the transient in benches/soak.sp
END = 62.5e-6

# A run that stops this close to the end still counts as reaching it
END_MARGIN = 1e-9


def body():
    table = common.data("soak.txt")
    time = table["scale"]
    vout = measure.column(table, "v(vout)")
    print(f"run from 0 to {time[-1] * 1e6:.3f} us of {END * 1e6:.1f} us")

    # Read VOUT from the hold's release to wherever the run got
    start = common.HOLD_RELEASE
    if time[-1] <= start:
        raise measure.MeasureError(f"the run stopped at {time[-1] * 1e6:.3f} us, before the hold's release")
    measure.report("end_us", 1e6 * time[-1])
    measure.report("vout_min_v", measure.extreme(time, vout, start, time[-1], "min"))
    measure.report("vout_max_v", measure.extreme(time, vout, start, time[-1], "max"))

    reached = time[-1] >= END - END_MARGIN
    print("reached its end" if reached else f"stopped at {time[-1] * 1e6:.3f} us, before its end")
    if not reached:
        raise measure.MeasureError("the run did not reach its end")


if __name__ == "__main__":
    measure.main(body)
