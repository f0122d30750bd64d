"""Error amplifier bench: gm in each mode, EAOUT phase, divider taps, offset and swing."""

import numpy as np

import common
import loop
import measure

# EAOUT that the deck's servo holds, and how close it must come
EAOUT_TARGET = 0.8
EAOUT_SETTLED = 5e-3

# Frequency at which the EAOUT lag is judged, near the held-phase crossover
LAG_AT = 1e6

# The swing counts where the DC gain is at least this share of its peak
SWING_GAIN_SHARE = 0.5

# Mode changes of the deck's transient: the tap is read just before the first one
MODE_REFERENCE = 0.9e-6
MODE_WINDOW = (1e-6, 11e-6)


def response(table, name):
    return measure.column(table, f"{name}_re") + 1j * measure.column(table, f"{name}_im")


def phase_degrees(frequency, values):
    """Unwrapped phase, taken to lie within half a turn of zero at the first point."""
    phase = np.degrees(np.unwrap(np.angle(values)))
    return phase - 360.0 * round(phase[0] / 360.0)


def eaout_lag(frequency, gain, at=LAG_AT):
    """Phase lag (degrees) of EAOUT/VFB against the flat gm*R_C plateau."""
    if not frequency[0] < at < frequency[-1]:
        raise measure.MeasureError(f"sweep does not span {at:.3g} Hz")
    return -float(np.interp(np.log10(at), np.log10(frequency), phase_degrees(frequency, gain)))


def zero_frequency(frequency, gain, below=LAG_AT):
    """R_C*C_C zero: where the phase climbs back through -45 degrees after its lowest point."""
    phase = phase_degrees(frequency, gain)
    band = np.nonzero(frequency <= below)[0]
    if band.size < 3:
        raise measure.MeasureError("too few sweep points below the lag frequency")
    lowest = band[np.argmin(phase[band])]
    if phase[lowest] > -45.0:
        raise measure.MeasureError(f"phase never falls below -45 deg (lowest {phase[lowest]:.1f} deg)")
    rises = measure.crossings(np.log10(frequency[lowest:]), phase[lowest:], -45.0, +1)
    if len(rises) == 0:
        raise measure.MeasureError("phase does not climb back through -45 deg")
    return float(10 ** rises[0])


def transconductance(table):
    """Short-circuit gm at the lowest sweep frequency."""
    return float(measure.column(table, "gm_re")[0])


def swing(eaout, input_voltage, share=SWING_GAIN_SHARE):
    """Lowest and highest EAOUT at which the DC gain keeps a share of its peak."""
    order = np.argsort(input_voltage)
    eaout, input_voltage = eaout[order], input_voltage[order]
    gain = np.gradient(eaout, input_voltage)
    if not np.max(gain) > 0:
        raise measure.MeasureError("EAOUT does not rise with VFB")
    keep = np.nonzero(gain >= share * np.max(gain))[0]
    return float(eaout[keep].min()), float(eaout[keep].max())


def tap_kick(time, tap):
    """Largest move of the tap (mV) through the mode changes, VOUT held."""
    before = float(np.interp(MODE_REFERENCE, time, tap))
    return 1e3 * measure.deviation(time, tap, before, *MODE_WINDOW)


def settled(point):
    """The servo's operating point, which every other figure rests on."""
    eaout = float(measure.column(point, "v(eaout)")[0])
    if abs(eaout - EAOUT_TARGET) > EAOUT_SETTLED:
        raise measure.MeasureError(f"servo left EAOUT at {eaout:.4f} V, not {EAOUT_TARGET} V")


def body():
    point = common.data("ota_op_linear.txt")
    settled(point)
    measure.report("offset_mv", 1e3 * float(measure.column(point, "v(xea.vfb)")[0]
                                            - measure.column(point, "v(vref)")[0]))
    measure.report("supply_ua", -1e6 * float(measure.column(point, "i(vcell)")[0]))
    measure.report("gm_linear_us", 1e6 * transconductance(common.data("ota_gm_linear.txt")))
    measure.report("gm_skip_us", 1e6 * transconductance(common.data("ota_gm_skip.txt")))

    sweep = common.data("ota_ac_linear.txt")
    frequency = sweep["scale"]
    gain = response(sweep, "ea")
    measure.report("eaout_lag_deg", eaout_lag(frequency, gain))
    measure.report("zero_hz", zero_frequency(frequency, gain))
    measure.report("eaout_gain_db", float(20 * np.log10(np.interp(
        np.log10(LAG_AT), np.log10(frequency), np.abs(gain)))))
    for name in ("fb", "skip"):
        flat_db, flat_deg = loop.tap_flatness(frequency, response(sweep, name))
        measure.report(f"{name}_tap_flat_db", flat_db)
        measure.report(f"{name}_tap_flat_deg", flat_deg)

    dc = common.data("ota_swing.txt")
    low, high = swing(measure.column(dc, "v(eaout)"),
                      measure.column(dc, "v(xea.vfb)") - measure.column(dc, "v(vref)"))
    measure.report("eaout_low_v", low)
    measure.report("eaout_high_v", high)

    mode = common.data("ota_mode.txt")
    measure.report("tap_kick_mv", tap_kick(mode["scale"], measure.column(mode, "v(vfb_skip)")))


if __name__ == "__main__":
    measure.main(body)
