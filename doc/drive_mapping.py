#!/usr/bin/env python3
"""Drive mapping table"""

import argparse
import csv
import pathlib
import re
import subprocess
import sys

# A skip-mode run whose VOUT stands this far above the lowest VOUT of its point sat on the floor,
# with the amplifier in its clamp, so its drive is no need. Regulated runs stand up to about 9 mV
# above it, from the amplifier's skip-mode set point and load regulation, and floor runs 25 mV or more.
FLOOR_LIFT = 0.015

COLUMNS = ["mode", "point", "process", "vdd_v", "temp_c", "load_ua", "dn_v", "dp_v", "vout_v",
           "at_floor", "run"]


def conditions(run, corners):
    """Corner, process, supply, temperature, load and forced mode of one run.

    signoff names each run's folder after its corner and settings, and writes the rest in its deck.
    """
    deck = run / "run.sp"
    text = deck.read_text()
    found = {}
    named = [name for name in corners if run.name == name or run.name.startswith(name + "_")]
    process = re.search(r"cornerMOShv\.lib mos_(\w\w)", text)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if not (named and process and temp):
        raise SystemExit(f"{run}: no known corner, or no process or temperature line in its deck")
    found.update(corner=max(named, key=len), process=process.group(1), temp=float(temp.group(1)))
    # signoff writes its parameters again at the end, and the last definition holds
    for name in ("vdd", "iload", "linear_forced"):
        values = re.findall(rf"^\.param {name}=(\S+)$", text, re.M)
        if not values:
            raise SystemExit(f"{deck}: no parameter {name}")
        found[name] = float(values[-1])
    return found


def figures(log):
    values, failure = {}, ""
    for line in log.read_text().splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            values[name.strip()] = float(value)
        elif line.startswith("measurement failed"):
            failure = line.strip()
    return values, failure


def point_name(found, corners):
    vdd, temp = corners.get(found["corner"], (None, None))
    if (vdd, temp) == (found["vdd"], found["temp"]):
        return found["corner"]
    supply = f"{found['vdd']:g}".replace(".", "v")
    return f"{found['process']}_{supply}_{found['temp']:g}c"


def command(found, corners):
    vdd, temp = corners.get(found["corner"], (None, None))
    extra = ""
    if found["vdd"] != vdd:
        extra += f" --at vdd={found['vdd']:g}"
    if found["temp"] != temp:
        extra += f" --at temp={found['temp']:g}"
    return (f"signoff sim mapping --corner {found['corner']}{extra} --at iload={found['iload']:g} "
            f"--at linear_forced={found['linear_forced']:g}")


def collect(folders, corners):
    rows, left_out = [], []
    for folder in folders:
        runs = sorted(pathlib.Path(folder).glob("spec/mapping/*"))
        if not runs:
            raise SystemExit(f"no mapping runs under {folder}")
        for run in runs:
            if not (run / "run.sp").is_file():
                left_out.append(f"{run}: no deck (the run never started)")
                continue
            found = conditions(run, corners)
            log = run / "post.log"
            if not log.is_file():
                left_out.append(f"{run}: no post log (the run did not finish)")
                continue
            values, failure = figures(log)
            if failure or "dn_v" not in values:
                left_out.append(f"{run}: {failure or 'no figures'}")
                continue
            rows.append({
                "mode": "linear" if found["linear_forced"] > 0.5 else "skip",
                "point": point_name(found, corners), "process": found["process"],
                "vdd_v": f"{found['vdd']:g}", "temp_c": f"{found['temp']:g}",
                "load_ua": f"{1e6 * found['iload']:g}", "dn_v": f"{values['dn_v']:.4f}",
                "dp_v": f"{values['dp_v']:.4f}", "vout_v": f"{values['vout_v']:.4f}",
                "at_floor": "0", "run": command(found, corners),
            })
    mark_floor(rows)
    rows.sort(key=lambda row: (row["mode"], row["point"], float(row["load_ua"])))
    return rows, left_out


def mark_floor(rows):
    """Mark the skip-mode rows whose VOUT stands well above the regulated level of their point."""
    lowest = {}
    for row in rows:
        lowest[row["point"]] = min(lowest.get(row["point"], float("inf")), float(row["vout_v"]))
    for row in rows:
        if row["mode"] == "skip":
            row["at_floor"] = "1" if float(row["vout_v"]) > lowest[row["point"]] + FLOOR_LIFT else "0"


def main():
    parser = argparse.ArgumentParser(description="Collect forced-mode mapping runs into a CSV.")
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", default="tt:1.5:27,ss_cold:1.35:0,ff_hot:1.6:70",
                        help="each corner's own supply and temperature")
    args = parser.parse_args()
    corners = {}
    for item in args.corners.split(","):
        name, vdd, temp = item.split(":")
        corners[name] = (float(vdd), float(temp))
    rows, left_out = collect(args.folders, corners)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# generated by doc/drive_mapping.py from make mapping on commit {commit or 'unknown'} "
                     "and its working tree, extracted power stage\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {len(rows)} rows to {args.out}")
    for line in left_out:
        print(f"left out {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
