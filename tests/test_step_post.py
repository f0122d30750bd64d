"""Load-step records through the step bench's post script."""

import numpy as np
import pytest

import step

PERIOD = 50e-9
STEP = 1e-9
LOAD_EDGE = 2.51e-6
RISE = 6.51e-6
FALL = 11.31e-6
STOP = 13e-6

# A skip cycle of 40 clock periods: 14 pumped cycles, then a rest of 26
SKIP_CYCLES = 40
SKIP_PUMPED = 14


def skip_sawtooth(time):
    """2.203 V up to 2.223 V during each burst and back down during the rest, 2.213 V on average."""
    phase = np.mod(time / PERIOD, SKIP_CYCLES)
    rising = phase < SKIP_PUMPED
    return np.where(rising, 2.203 + 0.020 * phase / SKIP_PUMPED,
                    2.223 - 0.020 * (phase - SKIP_PUMPED) / (SKIP_CYCLES - SKIP_PUMPED))


def linear_level(time):
    return 2.19 + 0.0015 * np.sin(2 * np.pi * time / PERIOD)


def record(tmp_path, skip_vout=skip_sawtooth, skip_pumps=None, linear_vout=linear_level):
    """A step record: skip mode at 10 uA, linear at 100 uA, and skip again after the fall.

    Each edge adds a dip or a rise of 40 mV that decays with 0.3 us, on top of the level.
    """
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    phase_in_cycle = np.mod(time, PERIOD) / PERIOD
    cycle = np.floor(time / PERIOD).astype(int)
    clock = np.where(phase_in_cycle < 0.5, 1.2, 0.0)
    load = np.select([time < LOAD_EDGE, time < RISE, time < FALL], [0.0, 10e-6, 100e-6], 10e-6)
    linear_mode = (time >= RISE) & (time < FALL)
    pumps = skip_pumps or (lambda n: np.mod(n, SKIP_CYCLES) < SKIP_PUMPED)
    runs = linear_mode | pumps(cycle)
    ph2 = np.where(runs & (phase_in_cycle > 0.02) & (phase_in_cycle < 0.48), 1.2, 0.0)
    vout = np.where(linear_mode, linear_vout(time), skip_vout(time))
    vout = vout - 0.040 * np.where(time >= RISE, np.exp(-(time - RISE) / 0.3e-6), 0.0)
    vout = vout + 0.040 * np.where(time >= FALL, np.exp(-(time - FALL) / 0.3e-6), 0.0)
    columns = {
        "time": time, "v(vout)": vout, "v(clk)": clock, "v(vin)": np.full_like(time, 1.5),
        "v(linear)": np.where(linear_mode, 1.2, 0.0), "v(xemrip.ph2)": ph2,
        "v(xemrip.xps.vmax)": vout + 0.01, "i(vmeter)": load,
    }
    names = list(columns)
    np.savetxt(tmp_path / "step.txt", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")


def test_steady_references_give_both_deviations(tmp_path, post_figures):
    record(tmp_path)
    found = post_figures(step.body, tmp_path)
    # The rise is read from the skip average over whole periods and the fall from 2.19 V
    assert found["reference_rise_v"] == pytest.approx(2.213, abs=1e-3)
    assert found["reference_fall_v"] == pytest.approx(2.19, abs=1e-4)
    # Rise: 2.213 V less the linear level at the edge (2.1914 V) less the 40 mV dip
    assert found["deviation_rise_mv"] == pytest.approx(1e3 * (2.213 - linear_level(RISE) + 0.040), abs=0.3)
    # Fall: the 40 mV rise on top of the sawtooth at the edge, above 2.19 V
    assert found["deviation_fall_mv"] == pytest.approx(1e3 * (skip_sawtooth(FALL) + 0.040 - 2.19), abs=0.3)
    assert found["deviation_mv"] == pytest.approx(found["deviation_fall_mv"])
    assert found["vmax_margin_mv"] == pytest.approx(10.0, abs=0.01)
    assert found["linear_after_fall"] == 0


def test_one_burst_then_a_decay_fails(tmp_path, post_figures):
    # The first testbench's lead-in: one burst after the hold, then a decay to the edge
    def decay(time):
        return np.where(time < 3.1e-6, 2.195 + 0.028 * np.clip((time - 2.5e-6) / 0.6e-6, 0, 1),
                        2.223 - 0.012e6 * (time - 3.1e-6))
    record(tmp_path, skip_vout=decay, skip_pumps=lambda n: (n * PERIOD >= 2.5e-6) & (n * PERIOD < 3.1e-6))
    with pytest.raises(step.measure.MeasureError, match="rise edge is not in steady state"):
        post_figures(step.body, tmp_path)


def test_ramping_linear_plateau_fails(tmp_path, post_figures):
    # VOUT still climbs 8 mV over the 1.2 us reference window, as after a mode change
    record(tmp_path, linear_vout=lambda t: linear_level(t) - 0.008 * (FALL - t) / 1.2e-6)
    with pytest.raises(step.measure.MeasureError, match="fall edge is not in steady state"):
        post_figures(step.body, tmp_path)


def test_missing_record_fails(tmp_path, post_figures):
    with pytest.raises(step.measure.MeasureError):
        post_figures(step.body, tmp_path)
