"""Supply ledger: meter the power stage's VMAX groups and S4, run the ledger deck, measure."""

import os
import re
import subprocess
import sys

import ledger
import measure

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
DECK = os.path.join(ROOT, "benches", "ledger.sp")

# VMAX groups, by the net that a device's other diffusion drives
GROUPS = (
    ("shifters", re.compile(r"^(shift\d(_b)?|ready_hv(_b)?)$")),
    ("buffers", re.compile(r"^(phase1_hv(_b)?|s[34]_hv(_b)?)$")),
    ("drivers", re.compile(r"^s[14]_gate$")),
    ("selector", re.compile(r"^(vmax_pick_vin|vmax_pick_vout|vmax_gate_vin|vmax_gate_vout|gvin_mid|gvout_mid)$")),
)

# The selector switches and the passive pair feed VMAX, and S4's well hangs on it
SUPPLY_NETS = {"vin", "vout"}


def group_of(device_nets):
    drain, gate, source, body = device_nets
    others = [net for net in (drain, source) if net != "vmax"]
    if drain != "vmax" and source != "vmax":
        if gate.lower() == "s4_gate" and body == "vmax":
            return "s4_well"
        return "other"
    if not others:
        return "other"
    other = others[0]
    if other in SUPPLY_NETS:
        return None
    for name, pattern in GROUPS:
        if pattern.match(other):
            return name
    return "other"


def meter(netlist):
    """The netlist with the power stage's VMAX pins split by group behind meters, and S4's VOUT
    side behind a meter of its own."""
    lines = netlist.splitlines()
    out, inside, used, s4_found = [], False, set(), False
    for line in lines:
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == "power_stage":
            inside = True
            out.append(line)
            continue
        if inside and fields and fields[0].lower() == ".ends":
            if not s4_found:
                raise measure.MeasureError("no S4 device in the power stage")
            for name in sorted(used):
                out.append(f"Vmeter_{name} vmax vmax_{name} 0")
            out.append("Vmeter_s4 s4_vout VOUT 0")
            out.append(line)
            inside = False
            continue
        model = next((field for field in fields if field.endswith("pmos") or field.endswith("nmos")), None)
        if not inside or not fields or not fields[0].upper().startswith("X") or model is None:
            out.append(line)
            continue
        nets = [net.lower() for net in fields[1:5]]
        if nets[1] == "s4_gate" and "vout" in (nets[0], nets[2]):
            s4_found = True
            fields[1:5] = ["s4_vout" if net.lower() == "vout" and index != 3 else net
                           for index, net in enumerate(fields[1:5])]
        group = group_of(nets) if "vmax" in (nets[0], nets[2], nets[3]) else None
        if group is not None:
            used.add(group)
            fields[1:5] = [f"vmax_{group}" if net.lower() == "vmax" and index != 1 else net
                           for index, net in enumerate(fields[1:5])]
        out.append(" ".join(fields))
    if inside or not used:
        raise measure.MeasureError("the netlist has no complete power_stage subcircuit with VMAX devices")
    return "\n".join(out) + "\n", sorted(used)


def project_file(path):
    """A project file's text in place of its .include, with $ROOT filled in as signoff does for decks."""
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise measure.MeasureError(f"the ledger deck includes {path}, which is missing")
    with open(full) as handle:
        return handle.read().replace("$ROOT", ROOT)


def deck(header, netlist_path, groups, iload):
    with open(DECK) as handle:
        text = handle.read()
    body = text.split("\n", 1)[1]
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: project_file(match.group(1)), body)
    body = re.sub(r"(?m)^\.param iload=\S+", f".param iload={iload}", body)
    probes = " ".join(f"i(v.xemrip.xps.vmeter_{name})" for name in groups)
    body = body.replace("LEDGER_PROBES", probes + " i(v.xemrip.xps.vmeter_s4)")
    return f"Emrip supply ledger, metered\n.include {header}\n.include {netlist_path}\n{body}"


def main():
    folder = measure.run_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.path.isfile(header) or not os.path.isfile(netlist):
        raise measure.MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not a file")
    iload = os.environ.get("SIGNOFF_ILOAD", "0")

    # Meter the VMAX groups and S4
    with open(netlist) as handle:
        metered, groups = meter(handle.read())
    metered_path = os.path.join(folder, "cells_metered.spice")
    with open(metered_path, "w") as handle:
        handle.write(metered)
    print(f"metered VMAX groups: {', '.join(groups)}")

    # Run the deck
    deck_path = os.path.join(folder, "ledger_run.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck(header, metered_path, groups, iload))
    print(f"running {deck_path} at iload = {iload}", flush=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "ngspice.log")) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"(?i)timestep too small|simulation interrupted|error:|cannot open|failed to load", text):
        raise measure.MeasureError(f"ngspice failed, see {folder}/ngspice.log")

    ledger.GROUPS = tuple(groups)
    ledger.body()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
