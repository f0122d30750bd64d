#!/usr/bin/env python3
"""Mode window placement"""

import argparse
import csv
import math
import sys

import numpy as np

# Rules of the window in load terms, uA
LEAST_FALLING = 12.5
FLOOR_SHARE = 1.25
MOST_RISING = 83.0

# One unit of I_SUM puts four units through R/4
R_QUARTER = 250e3
UNIT_CURRENT = 0.6e-6 / 17

PROCESSES = ("ss", "tt", "ff")
MODES = ("linear", "skip")
RAILS = ("dn", "dp")
COLUMNS = ("mode", "point", "process", "vdd_v", "temp_c", "load_ua", "dn_v", "dp_v", "vout_v",
           "at_floor", "run")


class PlacementError(Exception):
    """A mapping or a law that cannot be placed."""


class Law:
    """A static drive level in dN terms: its value at 27 C by process and its slope."""

    def __init__(self, at_27, slope_mv_per_k):
        if set(at_27) != set(PROCESSES):
            raise PlacementError(f"a law needs a level at each of {', '.join(PROCESSES)}")
        self.at_27 = dict(at_27)
        self.slope = 1e-3 * slope_mv_per_k

    def level(self, process, temp):
        return self.at_27[process] + self.slope * (temp - 27.0)


def read_mapping(path):
    """Rows of a mapping CSV, with its comment lines skipped; fails on any garbled field."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise PlacementError(f"cannot read the mapping {path}: {error}") from None
    if not lines:
        raise PlacementError(f"{path}: no header and no rows")
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise PlacementError(f"{path}: header {reader.fieldnames} is not {list(COLUMNS)}")
    rows = []
    for number, raw in enumerate(reader, start=2):
        if None in raw or any(raw[name] is None for name in COLUMNS):
            raise PlacementError(f"{path}: row {number} has {len(raw)} fields, not {len(COLUMNS)}")
        if raw["mode"] not in MODES:
            raise PlacementError(f"{path}: row {number}: mode {raw['mode']!r} is not linear or skip")
        if raw["process"] not in PROCESSES:
            raise PlacementError(f"{path}: row {number}: process {raw['process']!r} is unknown")
        row = {"mode": raw["mode"], "point": raw["point"], "process": raw["process"], "run": raw["run"]}
        for name in ("vdd_v", "temp_c", "load_ua", "dn_v", "dp_v", "vout_v"):
            try:
                row[name] = float(raw[name])
            except ValueError:
                raise PlacementError(f"{path}: row {number}: {name} = {raw[name]!r} is not a number") from None
            if not math.isfinite(row[name]):
                raise PlacementError(f"{path}: row {number}: {name} is not finite")
        if raw["at_floor"] not in ("0", "1"):
            raise PlacementError(f"{path}: row {number}: at_floor = {raw['at_floor']!r} is not 0 or 1")
        row["at_floor"] = raw["at_floor"] == "1"
        if row["load_ua"] <= 0 or row["dn_v"] <= 0 or row["dp_v"] <= 0:
            raise PlacementError(f"{path}: row {number}: load and drives must be positive")
        rows.append(row)
    if not rows:
        raise PlacementError(f"{path}: no rows")
    return rows


def points(rows):
    """Each point's process and conditions, in the order of first appearance."""
    found = {}
    for row in rows:
        key = (row["process"], row["vdd_v"], row["temp_c"])
        if found.setdefault(row["point"], key) != key:
            raise PlacementError(f"point {row['point']} appears with two sets of conditions")
    return found


def need_curve(rows, point, mode, rail):
    """Loads and drives of one point and mode on one rail, sorted by load.

    A skip-mode row whose drive sat on the built floor gives no need, so it is left out.
    """
    chosen = [row for row in rows if row["point"] == point and row["mode"] == mode
              and not (mode == "skip" and row["at_floor"])]
    chosen.sort(key=lambda row: row["load_ua"])
    loads = np.array([row["load_ua"] for row in chosen])
    drives = np.array([row[f"{rail}_v"] for row in chosen])
    if len(loads) != len(set(loads.tolist())):
        raise PlacementError(f"{point} {mode}: two rows at one load")
    if len(loads) >= 2 and np.any(np.diff(drives) <= 0):
        raise PlacementError(f"{point} {mode} {rail}: the drive does not rise with load "
                             f"({', '.join(f'{d:.4f}' for d in drives)} V)")
    return loads, drives


def load_at(loads, drives, level):
    """The load whose need equals level, and whether it lies outside the measured loads.

    Inside the range the mapping is interpolated linearly, outside it the end segment is extended.
    """
    if len(loads) < 2:
        return None, False
    if drives[0] <= level <= drives[-1]:
        return float(np.interp(level, drives, loads)), False
    low, high = (0, 1) if level < drives[0] else (-2, -1)
    slope = (loads[high] - loads[low]) / (drives[high] - drives[low])
    return float(loads[low] + slope * (level - drives[low])), True


def place(rows, floor, minimum, band, offset=0.0):
    """L_F, L_B and L_T at each point on each rail, with every level moved by offset (V)."""
    results = []
    for point, (process, vdd, temp) in points(rows).items():
        floor_level = floor.level(process, temp) + offset
        minimum_level = minimum.level(process, temp) + offset
        for rail in RAILS:
            linear = need_curve(rows, point, "linear", rail)
            skip = need_curve(rows, point, "skip", rail)
            l_f, out_f = load_at(*linear, minimum_level)
            l_b, out_b = load_at(*skip, floor_level)
            l_t, out_t = load_at(*skip, floor_level + band)
            results.append({
                "point": point, "rail": rail, "process": process, "vdd_v": vdd, "temp_c": temp,
                "floor_v": floor_level, "minimum_v": minimum_level,
                "l_f": l_f, "l_b": l_b, "l_t": l_t,
                "extrapolated": "".join(name for name, out in (("F", out_f), ("B", out_b), ("T", out_t)) if out),
                **margins(l_f, l_b, l_t),
            })
    return results


def margins(l_f, l_b, l_t):
    return {
        "l_f_margin": None if l_f is None else l_f - LEAST_FALLING,
        "l_b_margin": None if l_b is None or l_f is None else l_b - FLOOR_SHARE * l_f,
        "l_t_margin": None if l_t is None else MOST_RISING - l_t,
    }


def worst(results, name):
    """The lowest margin of one rule over every point and rail, with where it lies."""
    judged = [result for result in results if result[name] is not None]
    if not judged:
        return None, None
    lowest = min(judged, key=lambda result: result[name])
    return lowest[name], f"{lowest['point']} {lowest['rail']}"


def at_three_sigma(rows, floor, minimum, band, sigma):
    """The worst margin of each rule with every level moved by +3 or -3 sigma."""
    summary = {}
    for sign in (+1, -1):
        results = place(rows, floor, minimum, band, sign * 3 * sigma)
        for name in ("l_f_margin", "l_b_margin", "l_t_margin"):
            value, where = worst(results, name)
            if value is None:
                continue
            if name not in summary or value < summary[name][0]:
                summary[name] = (value, f"{where}, {'+' if sign > 0 else '-'}3 sigma")
    return summary


def levels(text):
    values = [float(field) for field in text.split(",")]
    if len(values) != 3:
        raise argparse.ArgumentTypeError("give three levels in V, at ss, tt and ff")
    return dict(zip(PROCESSES, values))


def figure(value, width=7):
    return f"{'-':>{width}}" if value is None else f"{value:{width}.1f}"


def print_table(results):
    print(f"{'point':<14}{'rail':<5}{'floor V':>8}{'min V':>8}{'L_F':>7}{'L_B':>7}{'L_T':>7}"
          f"{'F marg':>7}{'B marg':>7}{'T marg':>7}  outside")
    for result in results:
        print(f"{result['point']:<14}{result['rail']:<5}{result['floor_v']:8.4f}{result['minimum_v']:8.4f}"
              f"{figure(result['l_f'])}{figure(result['l_b'])}{figure(result['l_t'])}"
              f"{figure(result['l_f_margin'])}{figure(result['l_b_margin'])}{figure(result['l_t_margin'])}"
              f"  {result['extrapolated'] or '-'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place the mode window from a drive mapping.")
    parser.add_argument("mapping", help="mapping CSV")
    parser.add_argument("--floor", type=levels, default=levels("0.300,0.290,0.272"),
                        help="I_FLOOR's dN at 27 C at ss, tt and ff, in V")
    parser.add_argument("--floor-slope", type=float, default=0.74, help="mV/K")
    parser.add_argument("--minimum", type=levels, default=None,
                        help="I_MIN's dN at 27 C at ss, tt and ff, in V (default: a share of the floor)")
    parser.add_argument("--minimum-share", type=float, default=0.8)
    parser.add_argument("--minimum-slope", type=float, default=0.59, help="mV/K")
    parser.add_argument("--band", type=float, default=0.5, help="K3 - K_C in units of I_REF2/17")
    parser.add_argument("--offset-sigma", type=float, default=4.0, help="offset of every level, mV of dN")
    args = parser.parse_args(argv)

    try:
        rows = read_mapping(args.mapping)
        floor = Law(args.floor, args.floor_slope)
        minimum_27 = args.minimum or {name: args.minimum_share * value for name, value in args.floor.items()}
        minimum = Law(minimum_27, args.minimum_slope)
        band = args.band * 4 * UNIT_CURRENT * R_QUARTER
        print(f"read {len(rows)} rows from {args.mapping}")
        print(f"floor {', '.join(f'{p} {v:.4f}' for p, v in floor.at_27.items())} V at 27 C, "
              f"{args.floor_slope} mV/K; minimum {', '.join(f'{p} {v:.4f}' for p, v in minimum.at_27.items())} V, "
              f"{args.minimum_slope} mV/K; band {args.band} u = {1e3 * band:.1f} mV")
        print("loads in uA; outside lists the loads taken beyond the measured ones\n")
        results = place(rows, floor, minimum, band)
        print_table(results)
        print("\nworst margin of each rule, nominal and with the offset at 3 sigma:")
        spread = at_three_sigma(rows, floor, minimum, band, 1e-3 * args.offset_sigma)
        failed = False
        for name, rule in (("l_f_margin", f"L_F >= {LEAST_FALLING} uA"),
                           ("l_b_margin", f"L_B >= {FLOOR_SHARE} L_F"),
                           ("l_t_margin", f"L_T <= {MOST_RISING} uA")):
            value, where = worst(results, name)
            if value is None:
                print(f"  {rule:<16} no figure: the mapping has too few rows")
                failed = True
                continue
            low, low_where = spread.get(name, (None, None))
            failed |= value < 0 or low is None or low < 0
            print(f"  {rule:<16} {value:6.1f} uA at {where}; at 3 sigma of {args.offset_sigma} mV "
                  f"{figure(low, 0)} uA at {low_where}")
    except PlacementError as error:
        print(f"placement failed: {error}", file=sys.stderr)
        return 2
    print("\nevery rule holds" if not failed else "\na rule is not met")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
