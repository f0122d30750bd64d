"""Power stage alone: lowest VMAX shifter node and largest junction forward bias."""

import numpy as np

import common
import measure

SHIFTER_NODES = ["shift1", "shift1_b", "shift3", "shift3_b", "shift4", "shift4_b",
                 "ready_hv", "ready_hv_b"]

# Junctions as (p side, n side), from the stage's devices
# Every shifter node is an hv NMOS drain on the substrate and a PMOS drain in the VMAX well.
# S2's drain is cb, S3's drain is cb in its VIN well, S1 has ct and VIN in s1_well, and S4,
# the VMAX selector and its holders sit in the VMAX well with ct, VIN and VOUT.
JUNCTIONS = ([("0", f"xps.{node}") for node in SHIFTER_NODES]
             + [(f"xps.{node}", "xps.vmax") for node in SHIFTER_NODES]
             + [("0", "xps.cb"), ("xps.cb", "vin"),
                ("xps.ct", "xps.s1_well"), ("vin", "xps.s1_well"),
                ("xps.ct", "xps.vmax"), ("vin", "xps.vmax"), ("vout", "xps.vmax")])

# Judge from the third pump cycle after READY, once S1's well has charged
SETTLED_CYCLE = 3

# Cycles that the settled window must hold at least
LEAST_CYCLES = 5


def node(table, name):
    if name == "0":
        return np.zeros_like(table["scale"])
    return measure.column(table, f"v({name})")


def settled_start(time, ready, ph2, enable, level):
    """Time of the PH2 rise that begins the settled cycle, and READY's rise."""
    rises = measure.crossings(time, ready, level, +1)
    rises = rises[rises >= enable]
    if rises.size == 0:
        raise measure.MeasureError("READY never rises after ENA")
    ready_at = float(rises[0])
    cycles = measure.crossings(time, ph2, level, +1)
    cycles = cycles[cycles >= ready_at]
    if cycles.size < SETTLED_CYCLE + LEAST_CYCLES:
        raise measure.MeasureError(f"{cycles.size} PH2 cycles after READY, expected at least "
                                   f"{SETTLED_CYCLE + LEAST_CYCLES}")
    return float(cycles[SETTLED_CYCLE - 1]), ready_at


def lowest_node(table, start, stop):
    """Lowest shifter node voltage in a window, with the node and the time."""
    time = table["scale"]
    inside = (time >= start) & (time <= stop)
    worst = None
    for name in SHIFTER_NODES:
        values = node(table, f"xps.{name}")[inside]
        index = int(np.argmin(values))
        if worst is None or values[index] < worst[0]:
            worst = (float(values[index]), name, float(time[inside][index]))
    return worst


def largest_bias(table, start, stop):
    """Largest forward bias of any listed junction in a window, with the junction and the time."""
    time = table["scale"]
    inside = (time >= start) & (time <= stop)
    worst = None
    for anode, cathode in JUNCTIONS:
        bias = (node(table, anode) - node(table, cathode))[inside]
        index = int(np.argmax(bias))
        if worst is None or bias[index] > worst[0]:
            worst = (float(bias[index]), f"{anode} to {cathode}", float(time[inside][index]))
    return worst


def body():
    table = common.data("power_stage_shifters.txt")
    time = table["scale"]
    level = common.logic_level()
    enables = measure.crossings(time, measure.column(table, "v(ena)"),
                                0.5 * measure.env_float("SIGNOFF_VDD"), +1)
    if enables.size != 1:
        raise measure.MeasureError(f"{enables.size} rising edges of ENA, expected one")
    enable = float(enables[0])
    start, ready = settled_start(time, measure.column(table, "v(ready)"),
                                 measure.column(table, "v(ph2)"), enable, level)
    stop = float(time[-1])
    print(f"READY at {ready * 1e6:.3f} us, settled from {start * 1e6:.3f} us to {stop * 1e6:.3f} us")

    # Report the settled figures, then the start-up from ENA to the settled cycle
    report_window(table, start, stop, "")
    report_window(table, enable, start, "startup_")


def report_window(table, start, stop, prefix):
    label = prefix.replace("_", " ")
    low, name, at = lowest_node(table, start, stop)
    print(f"{label}lowest shifter node {name} at {at * 1e6:.4f} us")
    measure.report(f"{prefix}lowest_node_v", low)
    bias, junction, at = largest_bias(table, start, stop)
    print(f"{label}largest forward bias {junction} at {at * 1e6:.4f} us")
    measure.report(f"{prefix}junction_bias_v", bias)


if __name__ == "__main__":
    measure.main(body)
