"""Loop bench: loop gain of the held discharge phase."""

import numpy as np

import common
import measure

# Share of each cycle in the discharge phase, for the averaged model of the running pump
PH2_DUTY = 0.5

# Divider taps must stay flat to this frequency
TAP_FLAT_TO = 5e6

# The held operating point regulates VFB onto VREF within this
REGULATED_MV = 2.0


def tap_flatness(frequency, response):
    """Largest gain (dB) and phase (degrees) departure from the lowest frequency."""
    band = frequency <= TAP_FLAT_TO
    if band.sum() < 2:
        raise measure.MeasureError("no sweep points below 5 MHz")
    relative = response[band] / response[0]
    gain = 20 * np.log10(np.abs(relative))
    phase = np.degrees(np.unwrap(np.angle(relative)))
    return float(np.max(np.abs(gain))), float(np.max(np.abs(phase)))


# Stages of the loop path from VFB to VOUT, each with its ideal phase in degrees: the amplifier
# above its R_C zero, two inverting current steps, the pass gate, and C_OUT as an inverting
# integrator against S3
STAGES = {"ea": 0.0, "vi": 180.0, "pdrv": 180.0, "gate": 0.0, "output": 90.0}


def stage_lag(frequency, response, at, ideal):
    """Phase lag of a stage at a frequency behind its ideal phase, in (-180, 180]."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    lag = ideal - np.interp(np.log10(at), np.log10(frequency), phase)
    return float(-((-lag + 180.0) % 360.0 - 180.0))


def margins(frequency, gain):
    """Figures of the measured loop and of its duty-scaled average, with the worse margin."""
    raw = measure.loop_figures(frequency, gain)
    averaged = measure.loop_figures(frequency, PH2_DUTY * gain)
    return raw, averaged, min(raw[1], averaged[1])


def body():
    point = common.data("loop_op.txt")
    sweep = common.data("loop.txt")
    frequency = sweep["scale"]
    gain = measure.column(sweep, "loop_re") + 1j * measure.column(sweep, "loop_im")

    # Operating point and divider taps first, so they print even when the margins cannot be read
    vout = float(measure.column(point, "v(vout)")[0])
    error_mv = 1e3 * float(measure.column(point, "v(xea.vfb)")[0] - measure.column(point, "v(vref)")[0])
    measure.report("eaout_v", float(measure.column(point, "v(eaout)")[0]))
    measure.report("isum_ua", 1e6 * float(measure.column(point, "i(vsense_p)")[0]) / 4.0)
    measure.report("linear_v", float(measure.column(point, "v(linear_v)")[0]))
    measure.report("vout_v", vout)
    measure.report("pdrv_v", float(measure.column(point, "v(xps.pdrv)")[0]))
    measure.report("iheld_ua", 1e6 * float(measure.column(point, "i(vmeter)")[0]))
    measure.report("vfb_error_mv", error_mv)

    # A loop gain read about a point that does not regulate describes another circuit
    if abs(error_mv) > REGULATED_MV or not common.vout_ok(vout):
        raise measure.MeasureError(f"the held operating point does not regulate (VOUT {vout:.4f} V, "
                                   f"VFB {error_mv:+.1f} mV from VREF)")
    measure.report("dc_gain_db", 20 * np.log10(np.abs(gain[0])))
    for name in ("fb", "skip"):
        response = measure.column(sweep, f"{name}_re") + 1j * measure.column(sweep, f"{name}_im")
        flat_db, flat_deg = tap_flatness(frequency, response)
        measure.report(f"{name}_tap_flat_db", flat_db)
        measure.report(f"{name}_tap_flat_deg", flat_deg)

    raw, averaged, worst = margins(frequency, gain)
    measure.report("pm_deg", worst)
    measure.report("pm_raw_deg", raw[1])
    measure.report("pm_duty_deg", averaged[1])
    measure.report("fc_hz", raw[0])
    measure.report("fc_duty_hz", averaged[0])
    measure.report("gm_db", min(raw[2], averaged[2]))

    # Lag of each stage at the measured crossover, for the lag budget
    stages = common.data("loop_stages.txt")
    if not np.allclose(stages["scale"], frequency):
        raise measure.MeasureError("the stage sweep does not match the loop sweep")
    total = 0.0
    for name, ideal in STAGES.items():
        response = measure.column(stages, f"{name}_re") + 1j * measure.column(stages, f"{name}_im")
        lag = stage_lag(frequency, response, raw[0], ideal)
        total += lag
        measure.report(f"lag_{name}_deg", lag)
    measure.report("lag_total_deg", total)


if __name__ == "__main__":
    measure.main(body)
