"""Start-up bench with VIN ramped and EN already high."""

import common
import measure
import startup

# VIN is up once it is within this share of its level
VIN_UP = 0.99


def body():
    table = common.data("startup.txt")
    time = table["scale"]
    vin = measure.column(table, "v(vin)")
    level = measure.env_float("SIGNOFF_VDD")
    if measure.column(table, "v(en)")[0] < common.logic_level():
        raise measure.MeasureError("EN is low at the start, so this is not a start with EN already high")
    ups = measure.crossings(time, vin, VIN_UP * level, +1)
    if len(ups) == 0:
        raise measure.MeasureError(f"VIN never reaches {VIN_UP * 100:.0f} % of {level:.3f} V")
    print(f"VIN reaches {VIN_UP * 100:.0f} % of {level:.3f} V at {ups[0] * 1e6:.2f} us")
    startup.start_figures(table, ups[0])


if __name__ == "__main__":
    measure.main(body)
