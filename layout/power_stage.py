#!/usr/bin/env python3
# Emrip power stage layout

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuit" / "power_stage.spice"
OUTPUT = ROOT / "build" / "gds" / "power_stage.gds"

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PATH = os.environ.setdefault(
    "KLAYOUT_PATH", os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout"))
sys.path.append(os.path.join(KLAYOUT_PATH, "python"))
sys.path.append(os.path.join(KLAYOUT_PATH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

PORTS = ["VIN", "VSS", "VOUT", "VLOGIC", "ENA", "LINEAR_V", "PH1", "PH2",
         "ISUM_P", "ISUM_N", "READY", "REF_N", "REF_P", "NDRV_F", "PDRV_F"]

# Wide nets of the power path, in um of track and trunk
POWER = {"VIN": (1.5, 4.0), "VSS": (1.5, 4.0), "VOUT": (1.5, 4.0), "vmax": (1.0, 3.0),
         "ct": (1.5, 4.0), "cb": (1.5, 4.0), "s1_well": (0.6, 1.0)}
SIGNAL = (0.2, 0.2)

# Lane order of the wide nets in a channel, with the quiet rails between VMAX and the plates
POWER_ORDER = ["vmax", "VOUT", "VIN", "VSS", "cb", "ct", "s1_well"]

DEVICE_GAP = 2.0
FINGER_LIMIT_DEFAULT = 60.0
FINGER_LIMIT = {"XCOUTM": 250.0}
NMOS_GAP = 0.8
TAP_REACH = 16.0
TRACK_SPACE = 0.3
TRACK_END = 0.3
TRUNK_SPACE = 0.5
COMPLEMENT_SPACE = 1.2
ZONE_MARGIN = 0.8
M2_WIDTH = 0.29
VIA = 0.19
VIA_PITCH = 0.48
PIN_CLEARANCE = 0.8

# Rows from the bottom up, each a list of devices or common-centroid groups.
# An entry "@NAME" moves the next device right to the device NAME of another row.
# Wires run from a drain down to a gate in the row below, so the timing rows sit
# above the switches they drive, each path over its switch.
ROWS = [
    # enable, bias, VMAX comparator, start timer, READY shifters and selector gating
    ["XMEN", "XMEP", "XMLN", "XMLP", "XMBS", "XMBD", "XMBO", "XMBN", "XMBP", "XMBN2", "XMBN3",
     "XMCB", "XMCR", "XMCU", "XMCC", "XMCS", "XMCH", "XMCHS", "XMCO",
     "XMQN1", "XMQP1", "XMQN2", "XMQP2", "XRT1", "XRT2", "XRT3", "XRTC",
     "XRI1", "XRI2", "XRI3", "XRI4", "XRU1", "XRU2", "XRU3", "XRU4", "XRU5", "XRU6",
     "XGVIN1", "XGVIN2", "XGVIN3", "XGVIN4", "XGVO1", "XGVO2", "XGVO3", "XGVO4"],
    # NDRV and PDRV buffers with their XNA/XNB and XPA/XPB pairs
    ["XNT1", "XNT2", "XNT3", "XNT4", ("XNA", "XNB"), "XNPB", "XNPA", "XNPC", "XNNC",
     "XRNS1", "XRNS2", "XRNS3", "XRNS4", "XCNI", "XNUP", "XNDN", "XNOA", "XNOD", "XFN1", "XFN2",
     "XPT4", "XPT3", "XPT1", "XPT2", ("XPA", "XPB"), "XPNB", "XPNA", "XPNC", "XPPC",
     "XRPS1", "XRPS2", "XRPS3", "XRPS4", "XCPI", "XPDN", "XPUP", "XPOA", "XPOD", "XFP1", "XFP2"],
    # floor amplifiers of both rails with their pairs, and the rail filters' capacitors
    ["XFNT", ("XFNA", "XFNB"), "XFNLA", "XFNLB", "XFNK1", "XFNK2", "XFNMOFF", "XCFNI",
     "XFNS", "XFNO", "XFNOFF", "XFND", "XFNCD", "XFNE", "XFNC", "XFNCOFF",
     "XFNP", "XFNPS1", "XFNPS2", "XFNPD", "XFNPE1", "XFNPE2", "XCFN",
     "XFPT", ("XFPA", "XFPB"), "XFPLA", "XFPLB", "XFPK1", "XFPK2", "XFPMOFF", "XCFPI",
     "XFPS", "XFPO", "XFPOFF", "XFPD", "XFPCD", "XFPE", "XFPC", "XFPCOFF",
     "XFPP", "XFPPS1", "XFPPS2", "XFPPD", "XFPPE1", "XFPPE2", "XCFP"],
    # filter, zero and chain resistors over the floor amplifiers
    ["XRFN", "XRFNZ", "XRFNS", "XRCN1", "XRCN2", "XRCN3", "XRCN4", "XRCN5", "XRCN6", "XRCN7",
     "XRCN8", "XRFP", "XRFPZ", "XRFPS", "XRCP1", "XRCP2", "XRCP3", "XRCP4", "XRCP5",
     "XRCP6", "XRCP7", "XRCP8"],
    # bias and loop resistors, R_N/4 and R_P/4, the reservoirs, the VMAX selector and the S1
    # well switch
    ["XRN", "XRB", "XRNI1", "XRNI2", "XRP", "XRPI1", "XRS", "XRPI2",
     "XSVI", "XSVO", "XPVI", "XPVO", "XMW1", "XMW2", "XCRN", "XCRP", "XCVM"],
    # the switches, S2 and S3 common-centroid with their replicas and the reference replicas
    ["@XDRN4", "XS4", "@XDRN1", "XS1", "@XDRN2", ("XS2", "XMRN", "XMRNR"), "@XDRP3",
     ("XS3", "XMRP", "XMRPR")],
    # each shifter with its buffers and its driver, in the order of the switches below
    ["XLN3", "XLE4", "XLN4", "XLF4", "XLP3", "XLP4", "XLK3", "XLK4", "XBN3", "XBP3", "XBN4", "XBP4",
     "XTC7", "XDRN4", "XDRP4",
     "XLN1", "XLE1", "XLN2", "XLF1", "XLP1", "XLP2", "XLK1", "XLK2", "XBN1", "XBP1", "XBN2", "XBP2",
     "XDRN1", "XDRP1", "XDRN2", "XDTN2", "XDTP2",
     "XLN5", "XLE3", "XLN6", "XLF3", "XLP5", "XLP6", "XLK5", "XLK6", "XBN5", "XBP5", "XBN6", "XBP6",
     "XDRP3", "XDTN3"],
    # VLOGIC timing over the shifter inputs, and the READY latch
    ["XGN4", "XGP4", "XGN5", "XGP5", "XTC3", "XTC4",
     "XIN1", "XIP1", "XIN2", "XIP2", "XIN3", "XIP3", "XDN1", "XDP1", "XDC1", "XDN2", "XDP2",
     "XDN3", "XDP3", "XDC2", "XDN4", "XDP4",
     "@XLN1", "XGN1", "XGN2", "XGP1", "XGP2", "XGN3", "XGP3", "XTC1", "XTC2",
     "@XLN5", "XGN6", "XGN7", "XGP6", "XGP7", "XGN8", "XGP8", "XTC5", "XTC6",
     "XRD1", "XRD2", "XRL1", "XRL2", "XRL3", "XRL4", "XRO1", "XRO2"],
]

# Rows of the MOS part of C_OUT, under and beside the MIM
COUT_ROW_WIDTH = 450.0

# Long resistors are drawn as straight segments in series, at most this long
SEGMENT_MAX = 70.0
SEGMENT_PITCH = 1.6

MIM_GAP = 2.5
MIM_STRAP = 8.0
CFLY_COLUMNS = 10
COUT_COLUMNS = 9


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    if not match:
        raise ValueError(f"cannot read size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_schematic(path):
    devices = {}
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        tokens = line.split()
        params = dict(token.split("=") for token in tokens if "=" in token)
        words = [token for token in tokens if "=" not in token]
        devices[words[0]] = {"nodes": words[1:-1], "model": words[-1], "params": params}
    return devices


class Drawer:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pcells = {}
        self.wrappers = {}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via_array(self, cell, via, x1, y1, x2, y2, size=VIA, pitch=VIA_PITCH, margin=0.06):
        # Fill the overlap of two wires with vias
        x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
        y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = round(x0 + column * pitch, 3)
                y = round(y0 + row * pitch, 3)
                self.box(cell, via, x, y, x + size, y + size)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            print(f"  pcell {name} {params}")
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, layer):
        boxes = []
        iterator = cell.begin_shapes_rec(self.layer[layer])
        while not iterator.at_end():
            boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return boxes

    def via1_pad(self, cell, x, y):
        half = 0.145
        self.box(cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        self.box(cell, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box(cell, "Metal2", x - half, y - half, x + half, y + half)

    def tap(self, cell, kind, x, y, height=1.0):
        tap = self.pcell(kind, w="1u", l=f"{height:g}u")
        cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(x, y)))
        self.via1_pad(cell, x + 0.5, y + 0.5)
        return (x + 0.5, y + 0.5)

    def mos(self, model, w, l, fingers):
        # Draw one MOS with gate contacts, S/D vias and its own body tap
        key = ("mos", model, w, l, fingers)
        if key in self.wrappers:
            return self.wrappers[key]
        name = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV",
                "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
        device = self.pcell(name, w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers))
        cell = self.layout.create_cell(f"{name}_w{w:g}_l{l:g}_ng{fingers}".replace(".", "p"))
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

        # Some PCells draw a shape twice, so keep each box once
        strips = sorted(set(self.shapes_of(device, "Metal1")), key=lambda b: b.left)
        gates = sorted(set(self.shapes_of(device, "GatPoly")), key=lambda b: b.left)
        active = self.shapes_of(device, "Activ")
        top = max(b.top for b in active)
        pins = []

        # Tie each strip down to its track
        for index, strip in enumerate(strips):
            x = round(strip.center().x, 3)
            self.via1_pad(cell, x, 0.145)
            pins.append(("s" if index % 2 == 0 else "d", x, 0.145, "down"))

        # Join the gate fingers above the channel
        contacts = []
        for gate in gates:
            contacts.append(round(gate.center().x, 3))
        bar_left = min(min(g.left for g in gates), contacts[0] - 0.15)
        bar_right = max(max(g.right for g in gates), contacts[-1] + 0.15)
        self.box(cell, "GatPoly", bar_left, top + 0.1, bar_right, top + 0.48)
        for x in contacts:
            self.box(cell, "Cont", x - 0.08, top + 0.25, x + 0.08, top + 0.41)
        self.box(cell, "Metal1", contacts[0] - 0.16, top + 0.2, contacts[-1] + 0.16, top + 0.5)
        gate_x = contacts[0]
        self.box(cell, "Via1", gate_x - VIA / 2, top + 0.35 - VIA / 2, gate_x + VIA / 2, top + 0.35 + VIA / 2)
        self.box(cell, "Metal2", gate_x - 0.145, top + 0.205, gate_x + 0.145, top + 0.495)
        pins.append(("g", gate_x, top + 0.35, "up"))

        # Tie the body beside the channel, on both sides of a long one
        left = min(b.left for b in active)
        right = max(b.right for b in active)
        gap = 1.3 if "hv" in model else 1.0
        height = max(1.0, round(top, 2))
        kind = "ntap1" if "pmos" in model else "ptap1"
        tap_xs = [right + gap]
        if right - left > TAP_REACH:
            tap_xs.append(left - gap - 1.0)
        for tap_x in tap_xs:
            bx, by = self.tap(cell, kind, tap_x, 0.0, height)
            pins.append(("b", bx, by, "down"))
        if "pmos" in model:
            self.box(cell, "NWell", min(tap_xs) - 0.62 if len(tap_xs) > 1 else -0.62, -0.62,
                     tap_xs[0] + 1.62, height + 0.62)
        self.wrappers[key] = (cell, pins)
        return cell, pins

    def resistor(self, w, l, well):
        # Draw an rppd as straight PCell segments joined in series
        key = ("rppd", w, l, well)
        if key in self.wrappers:
            return self.wrappers[key]
        segments = 2
        while l / segments > SEGMENT_MAX or abs(round(l / segments / 0.005) * 0.005 - l / segments) > 1e-9:
            segments += 2
            if segments > 200:
                raise ValueError(f"rppd l={l} does not split into grid segments")
        length = round(l / segments, 3)
        segment = self.pcell("rppd", w=f"{w:g}u", l=f"{length:g}u", b="0")
        cell = self.layout.create_cell(f"rppd_w{w:g}_l{l:g}{'_well' if well else ''}".replace(".", "p"))
        pads = self.shapes_of(segment, "Metal1")
        bottom = min(pads, key=lambda b: b.bottom)
        upper = max(pads, key=lambda b: b.top)
        for index in range(segments):
            x = index * SEGMENT_PITCH
            cell.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(x, 0.0)))
            if index + 1 < segments:
                pad = upper if index % 2 == 0 else bottom
                self.box(cell, "Metal1", x + pad.left, pad.bottom, x + SEGMENT_PITCH + pad.right, pad.top)
        pin_y = round(bottom.center().y, 3)
        first_x = round(bottom.center().x, 3)
        last_x = round((segments - 1) * SEGMENT_PITCH + bottom.center().x, 3)
        self.via1_pad(cell, first_x, pin_y)
        self.via1_pad(cell, last_x, pin_y)
        pins = [("a", first_x, pin_y, "down"), ("b", last_x, pin_y, "down")]
        if well:
            # Put the resistor in its own n-well, tapped at the right
            tap_x = (segments - 1) * SEGMENT_PITCH + w + 1.5
            bx, by = self.tap(cell, "ntap1", tap_x, bottom.bottom)
            self.box(cell, "NWell", -1.2, bottom.bottom - 1.2, tap_x + 2.2, upper.top + 1.2)
            pins.append(("body", bx, by, "down"))
        self.wrappers[key] = (cell, pins)
        return cell, pins


class Placed:
    def __init__(self, name, cell, pins, nets, x=0.0):
        self.name, self.cell, self.pins, self.nets, self.x = name, cell, pins, nets, x
        box = cell.dbbox()
        self.well = not cell.dbbox_per_layer(cell.layout().layer(*LAYERS["NWell"])).empty()
        self.left, self.bottom, self.width, self.height = box.left, box.bottom, box.width(), box.height()


def split(device, parts):
    # Split a device into equal parallel pieces for a common-centroid row
    params = dict(device["params"])
    w = um(params["w"]) / parts
    fingers = int(params.get("ng", "1"))
    if fingers % parts == 0:
        fingers //= parts
    return w, fingers


class Align:
    def __init__(self, target):
        self.target = target


def build_row(drawer, devices, entry):
    placed = []
    for item in entry:
        if isinstance(item, str) and item.startswith("@"):
            placed.append(Align(item[1:]))
            continue
        if isinstance(item, tuple):
            pieces = list(item) + list(reversed(item))
            for piece in pieces:
                device = devices[piece]
                w, fingers = split(device, 2)
                cell, pins = drawer.mos(device["model"], w, um(device["params"]["l"]), fingers)
                placed.append(Placed(piece, cell, pins, terminal_nets(device)))
            continue
        device = devices[item]
        if device["model"] == "rppd":
            well = device["nodes"][2] != "VSS"
            cell, pins = drawer.resistor(um(device["params"]["w"]), um(device["params"]["l"]), well)
            placed.append(Placed(item, cell, pins, terminal_nets(device)))
            continue
        multiplier = int(device["params"].get("m", "1"))
        fingers = int(device["params"].get("ng", "1"))
        l = um(device["params"]["l"])
        if multiplier > 1:
            # Draw the copies as few tall single fingers, which also keeps the
            # extracted netlist small, since Magic gives each finger its own device.
            total = um(device["params"]["w"]) * multiplier
            limit = FINGER_LIMIT.get(item, FINGER_LIMIT_DEFAULT)
            pieces = max(1, int(-(-total // limit)))
            while abs(round(total / pieces, 2) * pieces - total) > 1e-6:
                pieces += 1
            for _ in range(pieces):
                cell, pins = drawer.mos(device["model"], round(total / pieces, 2), l, 1)
                placed.append(Placed(item, cell, pins, terminal_nets(device)))
            continue

        # Keep every diffusion within 20 um of a body tie (LU.a, LU.b)
        finger_w = um(device["params"]["w"]) / fingers
        most = max(1, int(TAP_REACH // (l + 0.8)))
        while fingers > 0:
            piece = min(most, fingers)
            cell, pins = drawer.mos(device["model"], round(finger_w * piece, 3), l, piece)
            placed.append(Placed(item, cell, pins, terminal_nets(device)))
            fingers -= piece
    return placed


def terminal_nets(device):
    nodes = device["nodes"]
    if device["model"] == "rppd":
        return {"a": nodes[0], "b": nodes[1], "body": nodes[2]}
    return {"d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3]}


def order_middle(shared, downs, ups):
    # Stack shared tracks so that no wire from above crosses one from below.
    # A wire coming down to net A beside a wire coming up to net B needs B's
    # track under A's; a net caught in a cycle keeps its two separate tracks.
    shared = set(shared)
    while True:
        below = {net: set() for net in shared}
        for xd, a in downs:
            for xu, b in ups:
                if a != b and a in shared and b in shared and abs(xd - xu) < M2_WIDTH + 0.25:
                    below[a].add(b)
        order, state = [], {}

        def visit(net, path):
            if state.get(net) == "done":
                return None
            if state.get(net) == "open":
                return path[path.index(net):]
            state[net] = "open"
            for other in sorted(below[net]):
                cycle = visit(other, path + [net])
                if cycle:
                    return cycle
            state[net] = "done"
            order.append(net)
            return None

        cycle = None
        for net in sorted(shared):
            cycle = visit(net, [])
            if cycle:
                break
        if not cycle:
            return order
        shared.discard(sorted(cycle)[0])


def complements(devices):
    # Pair each timing gate with its own drain, which switches the other way
    quiet = set(POWER) | {"VLOGIC", "ENA", "ena_b", "LINEAR_V", "linear_b", "vbn", "vbp",
                          "ndrv", "pdrv"}
    transistors = [device for device in devices.values()
                   if device["model"].startswith(("sg13_lv", "sg13_hv"))]
    pairs = {}
    for device in transistors:
        drain, gate = device["nodes"][0], device["nodes"][1]
        if drain in quiet or gate in quiet or drain == gate:
            continue
        pairs.setdefault(drain, set()).add(gate)
        pairs.setdefault(gate, set()).add(drain)

    # Keep apart the inputs of one gate too, which switch at different times
    inputs = {}
    for device in transistors:
        inputs.setdefault(device["nodes"][0], set()).add(device["nodes"][1])
    for gates in inputs.values():
        gates = sorted(gates - quiet)
        for first in gates:
            for second in gates:
                if first != second:
                    pairs.setdefault(first, set()).add(second)

    # Keep the flying plates off VMAX, which would pay for their swing from VOUT
    for plate in ("ct", "cb", "s1_well"):
        pairs.setdefault(plate, set()).add("vmax")
        pairs.setdefault("vmax", set()).add(plate)
    return pairs


def overlap(first, second, margin=1.0):
    return first[0] < second[1] + margin and second[0] < first[1] + margin


def pack_lanes(extents, complement, signals_last):
    # Share a lane between tracks that do not overlap, and keep complementary
    # tracks off neighbouring lanes. Wide nets get a lane each, away from the row
    # whose pins the signals serve, so the signal wires stay short.
    wide = sorted((net for net in extents if net in POWER), key=POWER_ORDER.index)
    signals = sorted((n for n in extents if n not in POWER),
                     key=lambda n: (extents[n][1] - extents[n][0], extents[n][0], n))
    power = [[net] for net in wide]
    lanes = fill_lanes(signals, extents, complement, {})
    return power + lanes[::-1] if signals_last else lanes + power


def fill_lanes(nets, extents, complement, below):
    # Take the nets in turn, each into the lowest lane that has room, above the
    # lanes of the nets that must pass under it
    lanes = []
    lane_of = {}
    for net in nets:
        start = max((lane_of[other] + 1 for other in below.get(net, ()) if other in lane_of), default=0)
        for index in range(start, len(lanes) + 1):
            lane = lanes[index] if index < len(lanes) else []
            if lane and (net in POWER or lane[0] in POWER):
                continue
            if any(overlap(extents[net], extents[other], TRACK_SPACE) for other in lane):
                continue
            neighbours = [other for near in (index - 1, index + 1) if 0 <= near < len(lanes)
                          for other in lanes[near]]
            if any(other in complement.get(net, ()) and overlap(extents[net], extents[other])
                   for other in neighbours):
                continue
            if index == len(lanes):
                lanes.append([])
            lanes[index].append(net)
            lane_of[net] = index
            break
        else:
            lanes.append([net])
            lane_of[net] = len(lanes) - 1
    return lanes


def main():
    print(f"== drawing {SCHEMATIC.relative_to(ROOT)}")
    devices = read_schematic(SCHEMATIC)
    drawer = Drawer()
    top = drawer.layout.create_cell("power_stage")

    # Build every row of devices
    rows = [build_row(drawer, devices, entry) for entry in ROWS]
    cout_rows = [[]]
    width = 0.0
    for piece in build_row(drawer, devices, ["XCOUTM"]):
        if width + piece.width > COUT_ROW_WIDTH:
            cout_rows.append([])
            width = 0.0
        cout_rows[-1].append(piece)
        width += piece.width + NMOS_GAP
    rows += cout_rows

    drawn = {p.name for row in rows for p in row if isinstance(p, Placed)} | {"XCFLY", "XCOUT"}
    missing = sorted(set(devices) - {name.split(".")[0] for name in drawn})
    if missing:
        raise RuntimeError(f"devices not placed: {' '.join(missing)}")

    # Place devices left to right, a row after the rows it aligns to
    left_of = {}
    facing = {}
    waiting = list(range(len(rows)))
    while waiting:
        ready = [index for index in waiting
                 if all(item.target in left_of for item in rows[index] if isinstance(item, Align))]
        if not ready:
            raise RuntimeError("row alignments form a loop")
        row = rows[ready[0]]
        waiting.remove(ready[0])
        cursor = 0.0
        previous = None
        target = None
        for item in row:
            if isinstance(item, Align):
                target = left_of[item.target]
                continue
            if previous is not None:
                cursor += DEVICE_GAP if previous.well or item.well else NMOS_GAP
            if target is not None:
                cursor = max(cursor, target)
                target = None

            # Step past a pin of the same net that lands from the facing row, whose
            # drop would touch this one on the shared track
            while any(abs(cursor - item.left + x - other_x) < PIN_CLEARANCE
                      for terminal, x, _, direction in item.pins
                      for other_x in facing.get((ready[0], direction, item.nets[terminal]), ())):
                cursor += 0.1
            item.x = cursor - item.left
            for terminal, x, _, direction in item.pins:
                near = ready[0] - 1 if direction == "down" else ready[0] + 1
                flipped = "up" if direction == "down" else "down"
                facing.setdefault((near, flipped, item.nets[terminal]), []).append(item.x + x)
            left_of.setdefault(item.name, cursor)
            cursor += item.width
            previous = item
        if os.environ.get("LAYOUT_VERBOSE"):
            height = max(item.height for item in row if isinstance(item, Placed))
            print(f"  row {previous.name}: {cursor:.1f} um wide, {height:.1f} um tall")
    rows = [[item for item in row if isinstance(item, Placed)] for row in rows]
    complement = complements(devices)

    # Collect the nets each channel zone must carry
    zones = {}
    for index, row in enumerate(rows):
        for item in row:
            for terminal, x, y, direction in item.pins:
                net = item.nets[terminal]
                zone = (index, "upper") if direction == "down" else (index + 1, "lower")
                zones.setdefault(zone, {}).setdefault(net, []).append(item.x + x)

    # Share one track between the rows on either side of a channel
    middle_order = {}
    middle_below = {}
    for index in range(len(rows) + 1):
        lower = zones.get((index, "lower"), {})
        upper = zones.get((index, "upper"), {})
        shared = set(lower) & set(upper)
        downs = [(item.x + x, item.nets[t]) for item in (rows[index] if index < len(rows) else [])
                 for t, x, _, d in item.pins if d == "down"]
        ups = [(item.x + x, item.nets[t]) for item in (rows[index - 1] if index > 0 else [])
               for t, x, _, d in item.pins if d == "up"]
        order = order_middle(shared, downs, ups)
        for net in order:
            zones.setdefault((index, "middle"), {})[net] = lower.pop(net) + upper.pop(net)
        middle_order[index] = order
        middle_below[index] = {net: {b for xd, a in downs if a == net for xu, b in ups
                                     if b != net and b in order and abs(xd - xu) < M2_WIDTH + 0.25}
                               for net in order}

    def zone_of(index, direction, net):
        channel = index if direction == "down" else index + 1
        if net in zones.get((channel, "middle"), {}):
            return channel, "middle"
        return channel, "upper" if direction == "down" else "lower"

    def width_of(net, which):
        return POWER.get(net, SIGNAL)[which]

    # Give a trunk to every net that leaves its zone
    usage = {}
    for (index, part), nets in zones.items():
        for net in nets:
            usage.setdefault(net, []).append((index, part))
    first = ["ct", "VSS", "cb", "VOUT", "VIN", "vmax"]
    trunk_nets = [net for net in usage if len(usage[net]) > 1 or net in first]

    # Join a signal's channels with a riser over the rows between them, near its pins.
    # Complementary nets keep their risers further apart.
    trunk_x = {}
    occupied = []
    for net in sorted(trunk_nets, key=lambda name: (-len(usage[name]), name)):
        if net in first:
            continue
        channels = [index for index, _ in usage[net]]
        low, high = min(channels), max(channels)
        xs = sorted(x for zone in usage[net] for x in zones[zone][net])
        centre = xs[len(xs) // 2]
        width = width_of(net, 1)
        for step in range(400):
            x = round(centre + (step + 1) // 2 * 0.8 * (1 if step % 2 else -1), 3)
            if x < 1.0:
                continue
            if all(abs(x - other_x) >= (width + other_width) / 2
                   + (COMPLEMENT_SPACE if other in complement.get(net, ()) else TRUNK_SPACE)
                   or high < other_low or low > other_high
                   for other, other_x, other_width, other_low, other_high in occupied):
                break
        else:
            raise RuntimeError(f"no room for the local trunk of {net}")
        occupied.append((net, x, width, low, high))
        trunk_x[net] = x

    # Run the other trunks down the left side
    ordered = [net for net in first if net in trunk_nets]
    ordered += sorted(n for n in trunk_nets if n not in first and n not in trunk_x)
    x = -2.0
    for net in ordered:
        width = width_of(net, 1)
        trunk_x[net] = x - width / 2
        x -= width + TRUNK_SPACE

    def extent(zone, net):
        xs = zones[zone][net]
        x1, x2 = min(xs) - TRACK_END, max(xs) + TRACK_END
        if net in trunk_x:
            reach = width_of(net, 1) / 2 + TRACK_END
            x1, x2 = min(x1, trunk_x[net] - reach), max(x2, trunk_x[net] + reach)
        return x1, x2

    # Stack channels and rows from the bottom up
    track_y = {}
    row_y = []
    y = 0.0
    for index in range(len(rows) + 1):
        for part in ("lower", "middle", "upper"):
            zone = (index, part)
            if part == "middle":
                extents = {net: extent(zone, net) for net in middle_order[index]}
                lanes = fill_lanes(middle_order[index], extents, complement, middle_below[index])
            else:
                lanes = pack_lanes({net: extent(zone, net) for net in zones.get(zone, {})},
                                   complement, part == "upper")
            if lanes:
                y += ZONE_MARGIN
            previous = []
            for lane in lanes:
                width = max(width_of(net, 0) for net in lane)
                if any(other in complement.get(net, ()) and overlap(extent(zone, net), extent(zone, other))
                       for net in lane for other in previous):
                    y += COMPLEMENT_SPACE - TRACK_SPACE
                for net in lane:
                    track_y[(index, part, net)] = y + width / 2
                y += width + TRACK_SPACE
                previous = lane
        y += ZONE_MARGIN
        if index < len(rows):
            row_y.append(y)
            y += max(item.height for item in rows[index]) + ZONE_MARGIN

    # Place the instances
    for index, row in enumerate(rows):
        for item in row:
            y0 = row_y[index] - item.bottom
            top.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(item.x, y0)))
            item.y = y0

    # Draw the tracks
    for (index, part, net), ty in track_y.items():
        width = width_of(net, 0)
        x1, x2 = extent((index, part), net)
        if net in trunk_x:
            tx = trunk_x[net]
            tw = width_of(net, 1)
            drawer.via_array(top, "Via3", tx - tw / 2, ty - width / 2, tx + tw / 2, ty + width / 2)
        drawer.box(top, "Metal3", x1, ty - width / 2, x2, ty + width / 2)

    # Drop each pin onto its track
    for index, row in enumerate(rows):
        for item in row:
            for terminal, px, py, direction in item.pins:
                net = item.nets[terminal]
                ty = track_y[(*zone_of(index, direction, net), net)]
                x = item.x + px
                y = item.y + py
                drawer.box(top, "Metal2", x - M2_WIDTH / 2, min(y, ty) - 0.145,
                           x + M2_WIDTH / 2, max(y, ty) + 0.145)
                drawer.box(top, "Via2", x - VIA / 2, ty - VIA / 2, x + VIA / 2, ty + VIA / 2)

    # Add the MIM arrays over the C_OUT rows
    mim_top = draw_mim(drawer, top, devices, rows, row_y, trunk_x, width_of)

    # Run the trunks
    spans = {}
    for (index, part, net), ty in track_y.items():
        if net in trunk_x:
            low, high = spans.get(net, (ty, ty))
            spans[net] = (min(low, ty), max(high, ty))
    for net, (low, high) in mim_top.items():
        a, b = spans.get(net, (low, high))
        spans[net] = (min(a, low), max(b, high))
    for net, tx in trunk_x.items():
        low, high = spans[net]
        tw = width_of(net, 1)
        reach = width_of(net, 0) / 2 + 0.5
        drawer.box(top, "Metal4", tx - tw / 2, low - reach, tx + tw / 2, high + reach)

    # Label every port on its trunk, or on its one track
    for net in PORTS:
        if net in trunk_x:
            layer, width = "Metal4", width_of(net, 1)
            x, y = trunk_x[net], spans[net][0]
            box = db.DBox(x - width / 2, y - width_of(net, 0) / 2, x + width / 2, y + width_of(net, 0) / 2)
        else:
            (index, part, _), y = next((key, value) for key, value in track_y.items() if key[2] == net)
            layer, width = "Metal3", width_of(net, 0)
            x = min(zones[(index, part)][net])
            box = db.DBox(x - 0.3, y - width / 2, x + 0.3, y + width / 2)
        top.shapes(drawer.layer[f"{layer}.pin"]).insert(box)
        top.shapes(drawer.layer[f"{layer}.text"]).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawer.layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"== wrote {OUTPUT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, "
          f"{sum(len(r) for r in rows)} devices in {len(rows)} rows, {len(trunk_x)} trunks")


def draw_mim(drawer, top, devices, rows, row_y, trunk_x, width_of):
    # Lay C_FLY's and C_OUT's MIM as grids of unit cap_cmim over the C_OUT rows
    # C_FLY comes first, next to the switches, to keep the CT and CB trunks short.
    spans = {}
    y = row_y[len(ROWS)]
    for name, columns in (("XCFLY", CFLY_COLUMNS), ("XCOUT", COUT_COLUMNS)):
        device = devices[name]
        top_net, bottom_net = device["nodes"]
        w, l = um(device["params"]["w"]), um(device["params"]["l"])
        count = int(device["params"]["m"])
        unit = drawer.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
        plate = drawer.shapes_of(unit, "TopMetal1")[0]
        grid_rows = -(-count // columns)
        x0, y0 = 0.6, y + 0.6
        for index in range(count):
            column, row = index % columns, index // columns
            top.insert(db.DCellInstArray(unit.cell_index(),
                                         db.DTrans(x0 + column * (w + MIM_GAP), y0 + row * (l + MIM_GAP))))
        array_right = x0 + columns * (w + MIM_GAP) - MIM_GAP + 0.6
        array_top = y0 + grid_rows * (l + MIM_GAP) - MIM_GAP + 0.6

        # Join the bottom plates on Metal5 and reach the bottom-plate trunk
        bx = trunk_x[bottom_net]
        bw = width_of(bottom_net, 1)
        sheet_left = bx - bw / 2 - 0.5
        drawer.box(top, "Metal5", sheet_left, y, array_right, array_top)
        drawer.via_array(top, "Via4", bx - bw / 2, y + 1.0, bx + bw / 2, array_top - 1.0)

        # Reach the top-plate trunk through a Metal5 island
        tx = trunk_x[top_net]
        tw = width_of(top_net, 1)
        if tx + tw / 2 > sheet_left - 1.0:
            raise RuntimeError(f"trunk of {top_net} must lie left of {bottom_net}")
        drawer.box(top, "Metal5", tx - tw / 2, y, tx + tw / 2, array_top)
        drawer.via_array(top, "Via4", tx - tw / 2, y + 1.0, tx + tw / 2, array_top - 1.0)
        drawer.box(top, "TopMetal1", tx - tw / 2 - 0.5, y, tx + tw / 2 + 0.5, array_top)
        drawer.via_array(top, "TopVia1", tx - tw / 2, y + 1.0, tx + tw / 2, array_top - 1.0,
                         size=0.42, pitch=0.84, margin=0.1)

        # Strap the top plates row by row, narrow enough to need no slots
        for row in range(grid_rows):
            middle = y0 + row * (l + MIM_GAP) + l / 2
            last = min(columns, count - row * columns) - 1
            drawer.box(top, "TopMetal1", tx + tw / 2, middle - MIM_STRAP / 2,
                       x0 + last * (w + MIM_GAP) + plate.left + 1.0, middle + MIM_STRAP / 2)
        for net in (top_net, bottom_net):
            low, high = spans.get(net, (y, array_top))
            spans[net] = (min(low, y), max(high, array_top))
        y = array_top + MIM_GAP
    return spans


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"layout failed: {error}", file=sys.stderr)
        raise SystemExit(1)
