"""Emrip waveform measurements."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data given."""


def load_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    scale = header[0].lower()
    table["scale"] = table[scale]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the data") from None


def _span(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")


def _clip(time, values, start, stop):
    """Samples inside [start, stop], with the two ends interpolated."""
    _span(time, start, stop)
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped = np.interp(clipped_time, time, values)
    return clipped_time, clipped


def mean(time, values, start, stop):
    """Time-weighted average over a window."""
    clipped_time, clipped = _clip(time, values, start, stop)
    return float(np.trapezoid(clipped, clipped_time) / (stop - start))


def peak_to_peak(time, values, start, stop):
    _, clipped = _clip(time, values, start, stop)
    return float(clipped.max() - clipped.min())


def extreme(time, values, start, stop, kind):
    _, clipped = _clip(time, values, start, stop)
    if kind == "min":
        return float(clipped.min())
    if kind == "max":
        return float(clipped.max())
    raise ValueError(kind)


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1)."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    fraction = (level - first) / (second - first)
    return time[index] + fraction * (time[index + 1] - time[index])


def high_fraction(time, values, level, start, stop):
    """Share of a window during which values lie above level."""
    clipped_time, clipped = _clip(time, values, start, stop)
    high = (clipped > level).astype(float)
    widths = np.diff(clipped_time)
    return float(np.sum(widths * high[:-1]) / (stop - start))


def pulse_count(time, phase, level, start, stop):
    """Rising edges of a phase inside a window."""
    _span(time, start, stop)
    pulses = crossings(time, phase, level, +1)
    return int(np.count_nonzero((pulses >= start) & (pulses < stop)))


def skipped_percent(time, phase, level, period, start, stop):
    """Share of clock cycles in a window that had no pump pulse."""
    cycles = (stop - start) / period
    if cycles < 1:
        raise MeasureError("window shorter than one clock period")
    count = pulse_count(time, phase, level, start, stop)
    if count > math.ceil(cycles) + 1:
        raise MeasureError(f"{count} pump pulses in {cycles:.1f} clock cycles")
    return max(0.0, 100.0 * (1.0 - count / cycles))


def plateaus(time, load, tolerance=0.01, shortest=50e-9):
    """Stretches of constant load as (start, stop, level), ramps left out."""
    # A no-load run's meter reads only leakage, a few pA that move by several percent with each
    # burst, so changes are judged against at least 1 nA.
    span = max(float(np.max(np.abs(load))), 1e-9)
    stretches = []
    first = 0
    for index in range(1, len(load) + 1):
        if index == len(load) or abs(load[index] - load[first]) > tolerance * span:
            if time[index - 1] - time[first] >= shortest:
                level = float(np.median(load[first:index]))
                stretches.append((float(time[first]), float(time[index - 1]), level))
            first = index
    return stretches


def deviation(time, values, reference, start, stop):
    """Largest distance from reference within a window."""
    _, clipped = _clip(time, values, start, stop)
    return float(np.max(np.abs(clipped - reference)))


def settle_time(time, values, start, final, tolerance):
    """Time from start until values stay within tolerance (a fraction) of final."""
    after = time >= start
    outside = np.abs(values[after] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    if last == len(times) - 1:
        raise MeasureError("never settles within the window")
    return float(times[last + 1] - start)


def loop_figures(frequency, gain):
    """Crossover, phase margin and gain margin of a complex loop gain."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain below unity at the first frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity")
    index = below[0]
    logf = np.log10(frequency[index - 1:index + 1])
    logm = np.log10(magnitude[index - 1:index + 1])
    crossover = 10 ** np.interp(0.0, logm[::-1], logf[::-1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * round(phase[0] / 360.0)
    phase_at = np.interp(np.log10(crossover), np.log10(frequency), phase)
    margin = 180.0 + phase_at
    turns = np.nonzero(phase <= -180.0)[0]
    if turns.size == 0 or turns[0] == 0:
        gain_margin = math.inf
    else:
        turn = turns[0]
        logp = np.log10(frequency[turn - 1:turn + 1])
        at = 10 ** np.interp(-180.0, phase[turn - 1:turn + 1][::-1], logp[::-1])
        gain_margin = -20 * math.log10(np.interp(np.log10(at), np.log10(frequency), magnitude))
    return float(crossover), float(margin), float(gain_margin)


def thresholds(current, flag, level):
    """Input current at which flag crosses level, on a rising sweep of current."""
    rises = crossings(current, flag, level, +1)
    falls = crossings(current, flag, level, -1)
    return rises, falls


def report(name, value, digits=6):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    return folder


def env_float(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None


def main(body):
    """Run a post script body, turning any measurement error into a failure."""
    try:
        body()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
