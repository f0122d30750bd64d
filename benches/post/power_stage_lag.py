"""Drive lag of the power stage: I_SUM copies to NDRV and PDRV at 1 MHz."""

import os

import numpy as np

import common
import measure

FREQUENCY = 1e6

# A lag this far from zero at the first point means a sign or wiring fault
START_TOLERANCE_DEG = 5.0


def responses(path, count):
    """Frequency and complex responses from a wrdata file of real and imaginary pairs."""
    table = measure.load_table(path)
    frequency = table["scale"]
    columns = [name for name in open(path).readline().split()[1:]]
    if len(columns) != 2 * count:
        raise measure.MeasureError(f"{path}: {len(columns)} columns, expected {2 * count}")
    values = [table[columns[2 * k].lower()] + 1j * table[columns[2 * k + 1].lower()]
              for k in range(count)]
    return frequency, values


def lag_deg(frequency, response, at):
    """Phase lag in degrees at a frequency, zero for a response in phase with its input."""
    if not frequency[0] < at < frequency[-1]:
        raise measure.MeasureError(f"{at:.3g} Hz lies outside the sweep")
    if np.any(np.abs(response) == 0):
        raise measure.MeasureError("response is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(response)))
    if abs(phase[0]) > START_TOLERANCE_DEG:
        raise measure.MeasureError(f"response starts at {phase[0]:.1f} deg, not in phase")
    return float(-np.interp(np.log10(at), np.log10(frequency), phase))


def peak_db(frequency, response):
    """Largest gain above the first point, in dB."""
    gain = np.abs(response) / np.abs(response[0])
    return float(20 * np.log10(gain.max()))


def path_figures(prefix, gate, path):
    frequency, (node, rail, gate_node) = responses(path, 3)
    measure.report(f"{prefix}_node_lag_deg", lag_deg(frequency, node, FREQUENCY))
    measure.report(f"{prefix}_buffer_lag_deg", lag_deg(frequency, rail / node, FREQUENCY))
    measure.report(f"{gate}_gate_lag_deg", lag_deg(frequency, gate_node / rail, FREQUENCY))
    measure.report(f"{prefix}_lag_deg", lag_deg(frequency, rail, FREQUENCY))
    measure.report(f"{prefix}_buffer_peak_db", peak_db(frequency, rail / node))


def body():
    folder = measure.run_dir()
    point = common.data("power_stage_lag_op.txt")
    ndrv = measure.column(point, "v(xps.ndrv)")[0]
    pdrv = measure.column(point, "v(xps.pdrv)")[0]
    measure.report("ndrv_v", ndrv)
    measure.report("pdrv_v", pdrv)
    measure.report("ndrv_offset_mv", 1e3 * (ndrv - measure.column(point, "v(isum_n)")[0]))
    measure.report("pdrv_offset_mv", 1e3 * (pdrv - measure.column(point, "v(isum_p)")[0]))
    path_figures("ndrv", "s2", os.path.join(folder, "power_stage_lag_n.txt"))
    path_figures("pdrv", "s3", os.path.join(folder, "power_stage_lag_p.txt"))

    # Skip mode has no lag budget, so only the buffer is printed
    for prefix, name in (("ndrv", "n"), ("pdrv", "p")):
        frequency, (node, rail, _) = responses(os.path.join(folder, f"power_stage_lag_skip_{name}.txt"), 3)
        measure.report(f"{prefix}_skip_buffer_lag_deg", lag_deg(frequency, rail / node, FREQUENCY))
        measure.report(f"{prefix}_skip_buffer_peak_db", peak_db(frequency, rail / node))


if __name__ == "__main__":
    measure.main(body)
