#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import pathlib
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_cold", "ff_hot"]
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


def load_table(path):
    """A wrdata table as a dict of columns."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] < len(names):
        raise SystemExit(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def run_file(runs, bench, corner, name):
    path = runs / "spec" / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"missing {path}; run the sign-off first")
    return load_table(path)


def save(figure, out, name):
    path = out / name
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def sweep_plot(sweep, out):
    rows = [row for row in csv.DictReader(line for line in open(sweep) if not line.startswith("#"))]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    for corner in CORNERS:
        points = sorted((float(row["load_ua"]), row) for row in rows
                        if row["corner"] == corner and row["vout_v"] and row["eff_pct"])
        if not points:
            continue
        load = [point[0] for point in points]
        top.plot(load, [float(point[1]["vout_v"]) for point in points], STYLE[corner], marker="o",
                 label=corner)
        bottom.plot(load, [float(point[1]["eff_pct"]) for point in points], STYLE[corner],
                    marker="o", label=corner)
    top.axhspan(2.2 * 0.97, 2.2 * 1.03, color="0.9")
    top.set_ylabel("average VOUT (V)")
    bottom.set_ylabel("efficiency (%)")
    bottom.set_xlabel("load (uA)")
    top.legend()
    save(figure, out, "vout_efficiency.png")


def time_plot(runs, out, bench, record, name, title, last=None, start=None, unit=1.0):
    """VOUT against time at every corner, over the whole run or its last stretch."""
    figure, axis = plt.subplots(figsize=(5.5, 3))
    for corner in CORNERS:
        table = run_file(runs, bench, record(corner), f"{bench}.txt")
        time = table["time"]
        shown = time >= time[-1] - last if last else time >= (start or 0.0)
        offset = time[shown][0] if last else 0.0
        scale = 1e9 if last else 1e6
        axis.plot(scale * (time[shown] - offset), unit * table["v(vout)"][shown], STYLE[corner],
                  label=corner)
    axis.set_xlabel("time (ns)" if last else "time (us)")
    axis.set_ylabel("VOUT (mV)" if unit != 1.0 else "VOUT (V)")
    axis.set_title(title)
    axis.legend()
    save(figure, out, name)


def loop_plot(runs, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    for corner in CORNERS:
        table = run_file(runs, "loop", corner, "loop.txt")
        loop = table["loop_re"] + 1j * table["loop_im"]
        gain.semilogx(table["frequency"], 20 * np.log10(np.abs(loop)), STYLE[corner], label=corner)
        phase.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(loop))), STYLE[corner])
    gain.axhline(0, color="0.6")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend()
    save(figure, out, "loop_gain.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "emrip"),
                        help="output folder of the sign-off run")
    parser.add_argument("--sweep", default=str(ROOT / "doc" / "sweep_load.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    runs, out = pathlib.Path(args.runs), pathlib.Path(args.out)
    print(f"reading {runs} and {args.sweep}")
    sweep_plot(args.sweep, out)
    time_plot(runs, out, "regulation", lambda corner: f"{corner}_iload_0.0001", "ripple.png",
              "100 uA, linear mode", last=0.5e-6, unit=1e3)
    time_plot(runs, out, "step", lambda corner: corner, "load_step.png",
              "10 to 100 uA and back, 10 ns edges", start=2.5e-6)
    loop_plot(runs, out)
    time_plot(runs, out, "startup", lambda corner: corner, "startup.png", "EN rising at 0.5 us, 50 uA")


if __name__ == "__main__":
    sys.exit(main())
