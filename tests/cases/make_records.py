"""Write the synthetic testbench records in this folder.

The records stand for ngspice wrdata output with known answers. tests/test_mode_window.py and
tests/test_bias.py read them. Run this script from any folder to write them again.
"""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def write(path, names, columns):
    """Write columns in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write("".join(f" {value:.10e}" for value in row) + "\n")
    print(f"wrote {os.path.relpath(path, HERE)}")


def mode_window():
    # Floor to 4 us, I_SUM up 0.02 uA/us to 14 us, then down 0.03 uA/us; LINEAR from 6.5 to 22 us
    time = np.arange(49) * 0.5e-6
    isum = np.where(time <= 4e-6, 0.2e-6,
                    np.where(time <= 14e-6, 0.2e-6 + 0.02 * (time - 4e-6), 0.4e-6 - 0.03 * (time - 14e-6)))
    linear = (time >= 6.5e-6 - 1e-12) & (time < 22e-6 - 1e-12)
    write(os.path.join(HERE, "mode_window", "window.txt"),
          ["time", "i(vsense)", "v(linear_v)", "v(eaout)", "v(linear)"],
          [time, isum, np.where(linear, 1.5, 0.0), np.full_like(time, 0.9), np.where(linear, 1.2, 0.0)])


def bias():
    # EN steps up at 0.1 us; V(vr1) settles to 0.3 V with 0.1 us from 0.4 us, and a bank copy to
    # 1 uA with 0.2 us from 0.5 us
    time = np.arange(301) * 10e-9
    vr1 = np.where(time < 0.4e-6, 0.0, 0.3 * (1 - np.exp(-(time - 0.4e-6) / 0.1e-6)))
    threshold = np.where(time < 0.5e-6, 0.0, 1e-6 * (1 - np.exp(-(time - 0.5e-6) / 0.2e-6)))
    enable = np.where(time >= 0.1e-6 - 1e-15, 1.2, 0.0)
    write(os.path.join(HERE, "bias", "bias_tran.txt"),
          ["time", "v(xvi.vr1)", "i(vthreshold)", "v(en)", "i(vtwin)"],
          [time, vr1, threshold, enable, np.full_like(time, -0.6e-6)])

    # Closed loop of 100 / ((1 + s/20 kHz)(1 + s/20 MHz)), 20 points a decade from 1 kHz to 1 GHz
    frequency = np.logspace(3, 9, 121)
    s = 1j * frequency
    loop = 100 / ((1 + s / 2e4) * (1 + s / 2e7))
    closed = loop / (1 + loop)
    write(os.path.join(HERE, "bias", "bias_ac.txt"), ["frequency", "closed_re", "closed_im"],
          [frequency, closed.real, closed.imag])

    # VIN ramps to 1.5 V in 10 us and is up at 9.9 us; V(vr1) settles to 0.3 V with 0.2 us from
    # 10 us, and a bank copy to 1 uA with 0.3 us from 10.2 us
    time = np.arange(801) * 20e-9
    vin = np.minimum(time / 10e-6, 1.0) * 1.5
    names = ["time", "v(vin)", "v(xvi.vr1)", "i(vthreshold)", "v(xvi.mirror_gate)", "v(xvi.start_sense)"]
    gate = vin - 0.8
    sense = vin
    write(os.path.join(HERE, "bias", "bias_ramp.txt"), names,
          [time, vin, ramp_rise(time, 10e-6, 0.2e-6, 0.3), ramp_rise(time, 10.2e-6, 0.3e-6, 1e-6), gate, sense])

    # The same ramp with the core starting 2 us late
    write(os.path.join(HERE, "bias", "ramp_late.txt"), names,
          [time, vin, ramp_rise(time, 12e-6, 0.2e-6, 0.3), ramp_rise(time, 12.2e-6, 0.3e-6, 1e-6), gate, sense])

    # A core that rings by 10 % of V(vr1) at 1 MHz to the end of the run
    ringing = ramp_rise(time, 10e-6, 0.2e-6, 0.3) * (1 + 0.1 * np.cos(2 * np.pi * 1e6 * (time - 16e-6)))
    write(os.path.join(HERE, "bias", "ramp_ringing.txt"), names,
          [time, vin, ringing, ramp_rise(time, 10.2e-6, 0.3e-6, 1e-6), gate, sense])


def ramp_rise(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


if __name__ == "__main__":
    mode_window()
    bias()
