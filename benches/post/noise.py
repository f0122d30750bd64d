"""Noise bench: VOUT's noise with the discharge phase held, an estimate from .noise."""

import numpy as np

import common
import measure

# The held operating point regulates VFB onto VREF within this, as in the loop testbench
REGULATED_MV = 2.0

# Spot densities, and the bands that the rms figures cover
SPOTS = {"10k": 1e4, "100k": 1e5, "1meg": 1e6}
BANDS = {"1k_100k": (1e3, 1e5), "1k_10meg": (1e3, 1e7)}


def band_rms(frequency, density, low, high):
    """RMS over [low, high] of a density in V/sqrt(Hz), by the trapezoidal rule on its square."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise measure.MeasureError(f"fewer than two sweep points from {low:g} to {high:g} Hz")
    f, square = frequency[inside], density[inside] ** 2
    power = np.sum(0.5 * (square[1:] + square[:-1]) * np.diff(f))
    return float(np.sqrt(power))


def body():
    point = common.data("noise_op.txt")
    vout = float(measure.column(point, "v(vout)")[0])
    error_mv = 1e3 * float(measure.column(point, "v(xea.vfb)")[0] - measure.column(point, "v(vref)")[0])
    measure.report("vout_v", vout)
    measure.report("iheld_ua", 1e6 * float(measure.column(point, "i(vmeter)")[0]))
    measure.report("vfb_error_mv", error_mv)
    if abs(error_mv) > REGULATED_MV or not common.vout_ok(vout):
        raise measure.MeasureError(f"the held operating point does not regulate (VOUT {vout:.4f} V, "
                                   f"VFB {error_mv:+.1f} mV from VREF)")

    sweep = common.data("noise.txt")
    frequency = sweep["scale"]
    density = measure.column(sweep, "onoise_spectrum")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the noise sweep's frequencies do not rise")
    for name, at in SPOTS.items():
        if not frequency[0] <= at <= frequency[-1]:
            raise measure.MeasureError(f"{at:g} Hz lies outside the sweep")
        spot = np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))
        measure.report(f"density_{name}_nv", 1e9 * float(spot))
    for name, (low, high) in BANDS.items():
        measure.report(f"rms_{name}_uv", 1e6 * band_rms(frequency, density, low, high))


if __name__ == "__main__":
    measure.main(body)
