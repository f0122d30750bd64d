"""Mode-window bench: gaps between the skip floor and the mode thresholds."""

import common
import measure


def point(name):
    table = common.data(name)
    return (float(measure.column(table, "i(vsense)")[0]),
            float(measure.column(table, "v(linear_v)")[0]))


def threshold(name, direction):
    """I_SUM at which LINEAR_V changes in one direction along a sweep."""
    table = common.data(name)
    level = 0.5 * measure.env_float("SIGNOFF_VDD")
    found = measure.crossings(measure.column(table, "i(vsense)"),
                              measure.column(table, "v(linear_v)"), level, direction)
    if len(found) == 0:
        raise measure.MeasureError(f"LINEAR_V never {'rises' if direction > 0 else 'falls'} in {name}")
    return float(found[0])


def body():
    level = 0.5 * measure.env_float("SIGNOFF_VDD")
    isum_linear, flag_linear = point("window_linear.txt")
    isum_floor, flag_floor = point("window_floor.txt")
    rising = threshold("window_rising.txt", +1)
    falling = threshold("window_falling.txt", -1)
    print(f"I_SUM {isum_linear * 1e6:.4f} uA at 100 uA ({'linear' if flag_linear > level else 'skip'}), "
          f"floor {isum_floor * 1e6:.4f} uA ({'linear' if flag_floor > level else 'skip'})")
    measure.report("isum_100ua_ua", 1e6 * isum_linear)
    measure.report("floor_ua", 1e6 * isum_floor)
    measure.report("rising_ua", 1e6 * rising)
    measure.report("falling_ua", 1e6 * falling)
    measure.report("floor_gap_ua", 1e6 * (falling - isum_floor))
    measure.report("linear_gap_ua", 1e6 * (isum_linear - rising))
    measure.report("floor_in_skip", float(flag_floor < level))


if __name__ == "__main__":
    measure.main(body)
