"""Write the skip comparator's synthetic testbench records in tests/cases/skip_comparator.

The records stand for ngspice wrdata output with known answers, and
tests/test_skip_comparator_post.py reads them. Run this script from any folder to write them again.
"""

import os

import numpy as np

FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "skip_comparator")


def write(name, names, columns):
    """Write columns in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write("".join(f" {value:.10e}" for value in row) + "\n")
    print(f"wrote skip_comparator/{name}")


def bump(time, at, height, width):
    """A kick that jumps by height at a time and then decays with width."""
    return np.where(time < at - 1e-15, 0.0, height * np.exp(-(time - at) / width))


def enable():
    names = ["time", "v(ena)", "v(tap_source)", "v(vfb_skip)", "v(vref)", "v(pump_req)"]

    # ENA rises at 0.5 us. The tap moves +3 mV at 1.0 us and -4 mV at 2.0 us, so the answer is
    # 4 mV. A 9 mV bump at 0.2 us and another at 3.7 us lie outside the 3 us window.
    time = np.arange(841) * 5e-9
    ena = np.where(time >= 0.5e-6 - 1e-15, 1.5, 0.0)
    tap = np.full_like(time, 0.3)
    kick = (bump(time, 0.2e-6, 9e-3, 20e-9) + bump(time, 1.0e-6, 3e-3, 0.1e-6)
            + bump(time, 2.0e-6, -4e-3, 0.1e-6) + bump(time, 3.7e-6, 9e-3, 20e-9))
    vref = np.full_like(time, 0.3)
    request = np.zeros_like(time)
    write("enable_known.txt", names, [time, ena, tap, tap + kick, vref, request])

    # ENA falls instead of rising
    write("enable_falling.txt", names, [time, 1.5 - ena, tap, tap + kick, vref, request])

    # ENA rises at 2.0 us, so the data end 2.2 us into the window
    late = np.where(time >= 2.0e-6 - 1e-15, 1.5, 0.0)
    write("enable_late.txt", names, [time, late, tap, tap + kick, vref, request])

    # no tap column
    write("enable_no_tap.txt", [name for name in names if name != "v(vfb_skip)"],
          [time, ena, tap, vref, request])


def recovery():
    names = ["time", "v(tap_source)", "v(vref_source)", "v(vfb_skip)", "v(vref)", "v(pump_req)"]

    # The tap source stands 20 mV above VREF from 45 us and steps to 5 mV below at 48.5 us,
    # and PUMP_REQ rises 85 ns after the step
    time = 44e-6 + np.arange(1201) * 5e-9
    source = np.where(time < 45.001e-6, 0.305, np.where(time < 48.5005e-6, 0.320, 0.295))
    request = np.where(time >= 48.5855e-6, 1.2, 0.0)
    vref = np.full_like(time, 0.3)
    write("recovery_known.txt", names, [time, source, vref, source, vref, request])

    # the step never comes, and PUMP_REQ stays low
    source = np.where(time < 45.001e-6, 0.305, 0.320)
    write("recovery_no_step.txt", names, [time, source, vref, source, vref, np.zeros_like(time)])


if __name__ == "__main__":
    os.makedirs(FOLDER, exist_ok=True)
    enable()
    recovery()
