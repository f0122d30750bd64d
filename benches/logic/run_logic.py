#!/usr/bin/env python3
"""Emrip controller testbenches in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
RTL = [ROOT / "rtl" / "emrip_controller.sv", ROOT / "rtl" / "emrip_phase_select.sv"]
MODEL = ROOT / "model" / "emrip_model.sv"
CHECKER = BENCH / "controller_checker.sv"
MINUTES = 5


class BenchOutputError(RuntimeError):
    pass


def count(text, label, name):
    """The one count printed as 'LABEL: NAME N' by a run that reached its $finish."""
    found = re.findall(rf"^{re.escape(label)}: {re.escape(name)} (\d+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchOutputError(f"{label}: expected one '{name} N' line, found {len(found)}")
    if not re.search(r"\$finish called at", text):
        raise BenchOutputError(f"{label}: the run did not reach its $finish")
    return int(found[0])


def say(text):
    print(f"logic: {text}", flush=True)


def simulate(name, sources, work):
    """Compile and run one testbench, and return what it printed."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchOutputError(f"{name}: missing {source}")
    image = work / f"{name}.vvp"
    say(f"compiling {name}")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                               *map(str, sources)], capture_output=True, text=True)
    (work / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr)
        raise BenchOutputError(f"{name}: iverilog exited {compiled.returncode}")
    say(f"running {name}")
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=60 * MINUTES, cwd=work)
    except subprocess.TimeoutExpired:
        raise BenchOutputError(f"{name}: vvp timed out after {MINUTES} minutes") from None
    (work / f"{name}.log").write_text(ran.stdout + ran.stderr)
    print(ran.stdout, end="")
    if ran.returncode != 0:
        print(ran.stderr)
        raise BenchOutputError(f"{name}: vvp exited {ran.returncode}")
    return ran.stdout


def main():
    # Check the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: missing tool {tool}")
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base / "logic"
    work.mkdir(parents=True, exist_ok=True)

    runs = {
        "controller": ([*RTL, CHECKER, BENCH / "controller_tb.sv"], "failures"),
        "reset": ([*RTL, BENCH / "reset_tb.sv"], "unknowns"),
        "model": ([*RTL, MODEL, CHECKER, BENCH / "model_tb.sv"], "failures"),
    }

    # Run the controller alone, the reset test and the controller inside the model
    found, errors = {}, []
    for name, (sources, figure) in runs.items():
        try:
            found[name] = count(simulate(name, sources, work), name, figure)
        except BenchOutputError as error:
            errors.append(str(error))
            say(f"{error}")

    # Print what ran, and fail if anything did not
    if "controller" in found:
        print(f"controller_failures = {found['controller']}")
    if "model" in found:
        print(f"model_failures = {found['model']}")
    if "controller" in found and "model" in found:
        print(f"failures = {found['controller'] + found['model']}")
    if "reset" in found:
        print(f"reset_unknowns = {found['reset']}")
    if errors:
        sys.exit("logic: " + "; ".join(errors))

if __name__ == "__main__":
    main()
