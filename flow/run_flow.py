#!/usr/bin/env python3
"""Emrip controller through the stock OpenROAD flow"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow_figures import (FlowReportError, final_check_violations, flow_paths,
                          route_metric_violations, route_report_violations, total_power_w,
                          worst_slacks)

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from run_logic import BenchOutputError, count, simulate  # noqa: E402
CONFIG = FLOW / "config.mk"
DESIGN = "emrip_controller"
PLATFORM = "ihp-sg13g2"
TOOLS = ("make", "yosys", "openroad", "iverilog", "vvp")
FLOW_MINUTES = 20


def say(text):
    print(f"flow: {text}", flush=True)


def run(command, log, cwd, env, minutes):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            sys.exit(f"flow: {command[0]} timed out after {minutes} minutes, see {log}")
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        sys.exit(f"flow: {' '.join(map(str, command[:3]))} exited {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def read(path):
    if not path.is_file():
        sys.exit(f"flow: missing {path}")
    return path.read_text(errors="replace")


def read_path(path):
    if not path.is_file():
        sys.exit(f"flow: missing {path}")
    return path


def main():
    # Check the tools and the flow
    for tool in TOOLS:
        if shutil.which(tool) is None:
            sys.exit(f"flow: missing tool {tool}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not hold OpenROAD-flow-scripts")

    # Work in the run's folder, never in the flow's own tree
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    if work.is_relative_to(Path(flow_home).resolve()):
        sys.exit(f"flow: {work} is inside FLOW_HOME")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, WORK_HOME=str(work), TMPDIR="/tmp",
               NUM_CORES=os.environ.get("NUM_CORES", "2"))
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Take the corners' Liberty from the flow's own settings
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}"]
    names = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typ": "TYP_LIB_FILES"}
    settings = run([*make, *(f"print-{name}" for name in names.values())], work / "settings.log",
                   work, env, 2)
    try:
        libraries = {corner: flow_paths(settings, name) for corner, name in names.items()}
    except FlowReportError as error:
        sys.exit(f"flow: {error}")
    for paths in libraries.values():
        for path in paths:
            read_path(Path(path))

    # Run synthesis to the final report
    start = time.monotonic()
    say(f"running the stock flow in {work}")
    run(make, work / "flow.log", work, env, FLOW_MINUTES)
    flow_seconds = time.monotonic() - start
    say(f"flow finished in {flow_seconds:.0f} s")

    # Check the final layout's routing
    env_checks = dict(env, RESULTS_DIR=str(results), DRC_REPORT=str(work / "final_drc.rpt"))
    say("checking the routing of the final layout")
    final_check = run(["openroad", "-no_init", "-exit", str(FLOW / "drc.tcl")],
                      work / "final_drc.log", work, env_checks, 5)

    # Time each corner with its own libraries alone
    timing = {}
    for corner in ("slow", "fast"):
        say(f"timing the {corner} corner")
        corner_env = dict(env_checks, CORNER=corner, CORNER_LIB=" ".join(libraries[corner]))
        timing[corner] = run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")],
                             work / f"timing_{corner}.log", work, corner_env, 5)

    # Read the figures
    try:
        router = route_report_violations(read(reports / "5_route_drc.rpt"))
        metric = route_metric_violations(read(logs / "5_2_route.json"))
        final = final_check_violations(final_check)
        setup, hold = worst_slacks(timing)
        per_corner = {corner: worst_slacks({corner: text}) for corner, text in timing.items()}
    except FlowReportError as error:
        sys.exit(f"flow: {error}")
    read(results / "6_final.gds")

    # Rerun the controller's testbench and reset test on the routed netlist
    # The kit's own cell models use specify constructs that Icarus rejects, so the cells are
    # written from the typical Liberty's functions into the run's folder.
    say("writing cell models from the typical Liberty")
    cells = work / "cells_from_liberty.v"
    reads = "; ".join(f"read_liberty -ignore_miss_func {path}" for path in libraries["typ"])
    run(["yosys", "-q", "-p", f"{reads}; write_verilog -noattr {cells}"],
        work / "cells_from_liberty.log", work, env, 5)
    netlist = [cells, read_path(results / "6_final.v")]
    logic = ROOT / "benches" / "logic"
    try:
        netlist_failures = count(simulate("netlist_controller", [*netlist, logic / "controller_checker.sv",
                                                                 logic / "controller_tb.sv"], work),
                                 "controller", "failures")
        netlist_unknowns = count(simulate("netlist_reset", [*netlist, logic / "reset_tb.sv"], work),
                                 "reset", "unknowns")
    except BenchOutputError as error:
        sys.exit(f"flow: routed netlist: {error}")

    # Price the routed controller at 20 MHz from its netlist's own activity
    # The d_cosim controller draws nothing from VLOGIC in the transient, so its power is taken
    # here, in linear mode with every cycle run and in skip mode idle, at each Liberty corner
    # (1.2, 1.08 and 1.32 V, the VLOGIC of tt, ss_cold and ff_hot).
    power = {}
    for mode, linear in (("linear", 1), ("idle", 0)):
        say(f"simulating the routed netlist in {mode} running")
        image = work / f"power_{mode}.vvp"
        run(["iverilog", "-g2012", "-Wno-timescale", f"-Ppower_tb.LINEAR={linear}", "-o", str(image),
             *map(str, netlist), str(FLOW / "power_tb.sv")], work / f"power_{mode}_compile.log", work,
            env, 5)
        run(["vvp", "-n", str(image)], work / f"power_{mode}_vvp.log", work, env, 5)
        vcd = read_path(work / "power.vcd").rename(work / f"power_{mode}.vcd")
        for corner in ("typ", "slow", "fast"):
            say(f"pricing {mode} running at the {corner} Liberty")
            power_env = dict(env_checks, CORNER_LIB=" ".join(libraries[corner]), POWER_VCD=str(vcd))
            report = run(["openroad", "-no_init", "-exit", str(FLOW / "power.tcl")],
                         work / f"power_{mode}_{corner}.log", work, power_env, 5)
            try:
                power[mode, corner] = total_power_w(report)
            except FlowReportError as error:
                sys.exit(f"flow: {mode} power at {corner}: {error}")

    say(f"router report {router}, router metric {metric}, final check {final}")
    for corner, (corner_setup, corner_hold) in per_corner.items():
        say(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"route_violations = {max(router, metric, final)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"netlist_failures = {netlist_failures}")
    print(f"netlist_reset_unknowns = {netlist_unknowns}")
    for (mode, corner), watts in power.items():
        print(f"controller_{mode}_{corner}_uw = {1e6 * watts:.2f}")
    print(f"flow_seconds = {flow_seconds:.0f}")
    if netlist_failures or netlist_unknowns:
        sys.exit("flow: the routed netlist fails the controller's testbench or its reset test")


if __name__ == "__main__":
    main()
