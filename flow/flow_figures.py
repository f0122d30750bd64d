"""Emrip controller flow figures"""

import json
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(RuntimeError):
    pass


def _one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{what}: expected one match of {pattern!r}, found {len(found)}")
    return found[0]


def path_slacks(text, delay):
    """Slack of every reported path of one kind (max or min), each path group's worst."""
    slacks = []
    for block in re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]:
        kind = re.search(r"^Path Type: (max|min)\s*$", block, flags=re.MULTILINE)
        slack = re.search(rf"^\s*({NUMBER}) +slack \((?:MET|VIOLATED)\)\s*$", block, flags=re.MULTILINE)
        if not kind or not slack:
            raise FlowReportError("timing log: a path without its type or slack")
        if kind.group(1) == delay:
            slacks.append(float(slack.group(1)))
    return slacks


def corner_slacks(text, corner):
    """Worst setup and hold slack (ns) from one corner's timing log."""
    named = _one(r"^corner (\S+)\s*$", text, "timing log")
    if named != corner:
        raise FlowReportError(f"timing log is for corner {named}, not {corner}")
    setup = float(_one(rf"^worst slack max ({NUMBER})\s*$", text, f"setup slack at {corner}"))
    hold = float(_one(rf"^worst slack min ({NUMBER})\s*$", text, f"hold slack at {corner}"))
    setup_paths, hold_paths = path_slacks(text, "max"), path_slacks(text, "min")
    if not setup_paths or not hold_paths:
        raise FlowReportError(f"timing log at {corner}: no setup or no hold path reported")
    return min([setup, *setup_paths]), min([hold, *hold_paths])


def worst_slacks(logs):
    """Worst setup and hold slack over corners, from {corner: timing log text}."""
    if not logs:
        raise FlowReportError("no timing logs")
    pairs = [corner_slacks(text, corner) for corner, text in logs.items()]
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)


def final_check_violations(text):
    """Marker count that the routing check of the final layout printed."""
    return int(_one(r"^final_drc_violations (\d+)\s*$", text, "final routing check"))


def route_report_violations(text):
    """Violations listed in the detailed router's report (empty when clean)."""
    entries = re.findall(r"^\s*violation type:", text, flags=re.MULTILINE)
    bboxes = re.findall(r"^\s*bbox = ", text, flags=re.MULTILINE)
    if len(entries) != len(bboxes):
        raise FlowReportError("router report: violation entries and their boxes do not pair up")
    if not entries and text.strip():
        raise FlowReportError("router report: text that lists no violation")
    return len(entries)


def route_metric_violations(text):
    """Routing violations left after the detailed router's last iteration."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowReportError("route metrics: no detailedroute__route__drc_errors count")
    return value


def flow_paths(text, name):
    """Paths that the flow's print-NAME target gave for a variable."""
    value = _one(rf"^{re.escape(name)}: (.*)$", text, f"flow variable {name}").split()
    if not value:
        raise FlowReportError(f"flow variable {name} is empty")
    return value


def total_power_w(text):
    """Total power (W) from OpenROAD's report_power."""
    total = _one(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0%\s*$", text,
                 "power report")
    return float(total)
