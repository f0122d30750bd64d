"""Write the synthetic testbench records in this folder.

The records stand for ngspice wrdata output with known answers. tests/test_mode_window.py,
tests/test_bias.py and tests/test_overload_post.py read them. Run this script from any folder to write them again.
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


def overload_record(name, recovery, stop=7e-6, drift=0.0, columns=("time", "v(vout)", "v(xemrip.eaout)",
                                                        "i(vmeter)", "v(xemrip.xea.comp)")):
    """An overload run: 50 uA from 2.51 us, 1 mA from 4.01 to 5 us, then 50 uA again.

    VOUT holds 2.2 V with a 2 mV ripple at 20 MHz and a drift in V/s from 3 us, falls 0.3 V/us
    during the overload and follows recovery(t) from the end of the overload at 5 us.
    """
    time = np.arange(0.0, stop + 5e-9, 10e-9)
    load = np.interp(time, [0, 2.5e-6, 2.51e-6, 4e-6, 4.01e-6, 5e-6, 5.01e-6, 1.0],
                     [0, 0, 50e-6, 50e-6, 1e-3, 1e-3, 50e-6, 50e-6])
    vout = 2.2 + 0.001 * np.sin(2 * np.pi * 20e6 * time) + drift * np.clip(time - 3e-6, 0, 1e-6)
    vout = np.where((time > 4e-6) & (time <= 5e-6), vout - 0.3e6 * (time - 4e-6), vout)
    vout = np.where(time > 5e-6, recovery(time - 5e-6), vout)
    eaout = np.where((time > 4e-6) & (time <= 5e-6), 0.05, 0.8)
    compensation = np.where((time > 4e-6) & (time <= 5e-6), 0.5, 0.8)
    values = {"time": time, "v(vout)": vout, "v(xemrip.eaout)": eaout, "i(vmeter)": load,
              "v(xemrip.xea.comp)": compensation}
    write(os.path.join(HERE, "overload", name), list(columns), [values[column] for column in columns])


def overload():
    # From 1.9 V a rise of 0.6 V/us to a 2.25 V peak at 0.5 us, then an exponential return to
    # 2.2 V with 0.2 us, which is within 2 % from 0.5 + 0.2 ln(50/44) us
    def overshoot(peak):
        def recovery(after):
            rise = 1.9 + (peak - 1.9) * after / 0.5e-6
            fall = 2.2 + (peak - 2.2) * np.exp(-(after - 0.5e-6) / 0.2e-6)
            return np.where(after < 0.5e-6, rise, fall)
        return recovery
    overload_record("recovery.txt", overshoot(2.25))
    overload_record("overshoot.txt", overshoot(2.31))

    # From 1.9 V back into the band at 85 ns, a bump of 20 mV at 0.2 us, then the higher one of
    # 40 mV at 1.0 us, both inside the band
    def two_bumps(after):
        first = 0.02 * np.maximum(0.0, 1 - np.abs(after - 0.2e-6) / 0.1e-6)
        second = 0.04 * np.maximum(0.0, 1 - np.abs(after - 1.0e-6) / 0.3e-6)
        return np.minimum(1.9 + 3e6 * after, 2.2) + first + second
    overload_record("late_peak.txt", two_bumps)

    # Records that must fail: no C_C node column, a run that stops during the overload, and a
    # level that climbs 40 mV/us before the overload
    overload_record("no_comp.txt", overshoot(2.25), columns=("time", "v(vout)", "v(xemrip.eaout)", "i(vmeter)"))
    overload_record("stopped.txt", overshoot(2.25), stop=4.6e-6)
    overload_record("drifting.txt", overshoot(2.25), drift=40e3)


if __name__ == "__main__":
    mode_window()
    bias()
    overload()
