"""Running-pump loop gain from a transient injection."""

import math
import numpy as np

import common
import measure

# Cycles of the injected tone left to settle before the window
SETTLE_CYCLES = 1


def tone(time, values, frequency, start, stop):
    """Complex amplitude of one frequency over a window of whole periods."""
    clipped_time, clipped = measure._clip(time, values, start, stop)
    clipped = clipped - np.trapezoid(clipped, clipped_time) / (stop - start)
    kernel = np.exp(-2j * math.pi * frequency * clipped_time)
    return complex(2 * np.trapezoid(clipped * kernel, clipped_time) / (stop - start))


def window(time, frequency, start):
    """The last whole number of periods after start, at least two."""
    periods = math.floor((time[-1] - start) * frequency + 1e-6)
    if periods < 2:
        raise measure.MeasureError(f"only {periods} periods of {frequency:.3g} Hz after the injection settles")
    return time[-1] - periods / frequency, float(time[-1])


def injection(time, injected):
    """Frequency and first rising zero crossing of the injected sine."""
    rises = measure.crossings(time, injected, 0.0, +1)
    if len(rises) < 3:
        raise measure.MeasureError(f"{len(rises)} rising crossings of the injected sine, expected three or more")
    return float((len(rises) - 1) / (rises[-1] - rises[0])), float(rises[0])


def body():
    table = common.data("loop_running.txt")
    time = table["scale"]
    vout = measure.column(table, "v(vout)")
    divider_top = measure.column(table, "v(divider_top)")
    frequency, first = injection(time, divider_top - vout)
    low, high = window(time, frequency, first + SETTLE_CYCLES / frequency)
    vout = tone(time, vout, frequency, low, high)
    top = tone(time, divider_top, frequency, low, high)
    if abs(top) == 0:
        raise measure.MeasureError("no injected tone at the divider")
    gain = -vout / top
    phase = math.degrees(math.atan2(gain.imag, gain.real))
    print(f"{frequency / 1e6:.2f} MHz over {low * 1e6:.2f} to {high * 1e6:.2f} us: "
          f"|T| {abs(gain):.3f}, phase {phase:.1f} deg")
    measure.report("gain_db", 20 * math.log10(abs(gain)))
    measure.report("phase_deg", phase)
    measure.report("linear", measure.high_fraction(time, measure.column(table, "v(linear)"),
                                                   common.logic_level(), low, high))


if __name__ == "__main__":
    measure.main(body)
