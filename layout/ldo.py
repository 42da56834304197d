#!/usr/bin/env python3
"""Regulator layout"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clamp_core import (CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5,  # noqa: E402
                        MIM, NWELL, POLYRES, PSD, SALBLOCK, THICKOX, TOPMETAL1, VIA1, VIA2, VIA3, VMIM,
                        Drawing, column_vias, mos, snap, tap_ring)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ldo.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
TOLERANCE = 1e-3
PITCH = 1.0
SPACE = 0.25


class SchematicError(Exception):
    pass


# ---- schematic reading ------------------------------------------------------------------

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


def evaluate(text, params):
    # Numbers with a scale suffix and .param names, then plain arithmetic
    def scaled(match):
        return repr(float(match.group(1)) * SCALE[match.group(2).lower()])

    expression = re.sub(r"(?<![\w.])([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?(?![\w.])",
                        lambda m: scaled(m) if m.group(2) else m.group(1), text.strip("{}"), flags=re.I)
    expression = re.sub(r"[A-Za-z_]\w*", lambda m: repr(params[m.group(0)]) if m.group(0) in params
                        else m.group(0), expression)
    if not re.fullmatch(r"([0-9eE.+\-*/() ]|sqrt)+", expression):
        raise SchematicError(f"cannot evaluate {text}")
    return float(eval(expression, {"__builtins__": {}, "sqrt": math.sqrt}))  # checked above


def read_subckt(path, name):
    """Ports and devices of one subcircuit, with every parameter evaluated."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SchematicError(f"cannot read {path}: {error.strerror}") from None
    ports, params, devices = None, {}, {}
    for raw in lines:
        line = raw.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
        elif ports is None:
            continue
        elif head.startswith(".ends"):
            break
        elif head == ".param":
            for word in words[1:]:
                key, value = word.split("=", 1)
                params[key] = evaluate(value, params)
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            values = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    values[key.lower()] = evaluate(value, params)
            devices[head] = Device(head, nodes[:-1], nodes[-1], values)
    if ports is None:
        raise SchematicError(f"no subcircuit {name} in {path}")
    return ports, devices


def check_devices(ports, devices, expected_ports, expected):
    """Refuse a schematic that differs from what the layout draws."""
    if ports != expected_ports:
        raise SchematicError(f"ports {' '.join(ports)}, the layout draws {' '.join(expected_ports)}")
    if set(devices) != set(expected):
        missing = sorted(set(expected) - set(devices))
        extra = sorted(set(devices) - set(expected))
        raise SchematicError(f"devices differ from the drawing (missing {missing}, not drawn {extra})")
    for name, (model, nodes, sizes) in expected.items():
        device = devices[name]
        if device.model != model or device.nodes != nodes:
            raise SchematicError(f"{name} is {' '.join(device.nodes)} {device.model}, "
                                 f"the layout draws {' '.join(nodes)} {model}")
        for key, value in sizes.items():
            counted = {"ng": 1.0, "b": 0.0}
            found = device.params.get(key, counted.get(key))
            if found is None:
                raise SchematicError(f"{name} has no {key}")
            scale = 1.0 if key in counted else 1e-6
            if abs(found / scale - value) > TOLERANCE * max(abs(value), 1.0):
                raise SchematicError(f"{name} has {key}={found / scale:g}, the layout draws {value:g}")
    return {name: device.params for name, device in devices.items()}


# ---- wiring record ----------------------------------------------------------------------

@dataclass
class Wiring:
    drawing: Drawing
    trunks: dict = field(default_factory=dict)  # net: (x0, x1)
    reach: dict = field(default_factory=dict)  # net: [y]
    shapes: list = field(default_factory=list)  # (layer, net, box)

    def wire(self, layer, net, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.drawing.rect(layer, *box)
        self.shapes.append((layer, net, box))

    def track(self, net, y, width, x_right):
        # Metal3 track from the net's trunk to the right, with Via3 onto the trunk
        x0, x1 = self.trunks[net]
        self.wire(METAL3, net, min(x0, x_right), y - width / 2, max(x1, x_right), y + width / 2)
        self.drawing.cut_array(VIA3, x0, y - width / 2, x1, y + width / 2, 0.19, 0.31, 0.05)
        self.reach.setdefault(net, []).append(y)

    def draw_trunks(self, ports, bottom):
        for net, (x0, x1) in self.trunks.items():
            ys = self.reach.get(net, [])
            if not ys:
                raise ValueError(f"trunk {net} reaches nothing")
            low = bottom if net in ports else min(ys) - 0.5
            self.wire(METAL4, net, x0, low, x1, max(ys) + 0.5)

    def check(self):
        # Different nets on one layer must not touch or come closer than SPACE
        by_layer = {}
        for layer, net, box in self.shapes:
            by_layer.setdefault(layer, []).append((net, box))
        for layer, items in by_layer.items():
            items.sort(key=lambda item: item[1][0])
            for index, (net, (ax0, ay0, ax1, ay1)) in enumerate(items):
                for other, (bx0, by0, bx1, by1) in items[index + 1:]:
                    if bx0 > ax1 + SPACE:
                        break
                    if other != net and by0 < ay1 + SPACE and ay0 < by1 + SPACE:
                        raise ValueError(f"{net} and {other} meet on layer {layer[0]} near "
                                         f"({bx0:.2f}, {by0:.2f})")


# ---- devices in rows --------------------------------------------------------------------

@dataclass
class Unit:
    name: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    fingers: int = 1


def dummy(net, w, l):
    return Unit("dummy", net, net, net, w, l)


def place_units(drawing, x, y, units, gap):
    """Islands left to right, bottoms at y; returns their strips and gates with nets."""
    placed = []
    for unit in units:
        if isinstance(unit, float):
            x += unit
            continue
        device = mos(drawing, x, y, unit.w, unit.l, unit.fingers)
        strips = [(centre, unit.source if index % 2 == 0 else unit.drain)
                  for index, centre in enumerate(device["strips"])]
        gates = device["gates"]
        middle = gates[len(gates) // 2]
        placed.append({"unit": unit, "x0": x, "x1": x + device["length"], "strips": strips,
                       "gate": ((middle[0] + middle[1]) / 2, unit.gate), "pad": device["pad"]})
        x += device["length"] + gap
    return placed


def channel(nets, y_near, direction, widths):
    """Track centres of a channel, nearest the devices first."""
    tracks, edge = {}, y_near
    for net in nets:
        width = widths.get(net, 0.5)
        centre = edge + direction * (width / 2)
        tracks[net] = (snap(centre), width)
        edge = centre + direction * (width / 2 + PITCH - 0.5)
    return tracks, edge


@dataclass
class Group:
    units: list
    well: str = None  # pMOS well net, None for nMOS on the substrate


def band(wiring, x, y, groups, below=None, above=None, widths=None, gap=1.0):
    """Groups of devices in one row inside a substrate ring, with a channel below and above.

    Drains and sources drop on Metal2 to the channel below, gates rise to the channel above.
    Every pMOS group has its own well and n+ ring on its well net. Returns the band's top.
    """
    drawing = wiring.drawing
    widths = widths or {}

    # Channel nets in order of appearance, unless listed
    units = [unit for group in groups for unit in group.units if isinstance(unit, Unit)]
    if below is None:
        wells = [group.well for group in groups if group.well]
        below = list(dict.fromkeys(["VSS"] + wells + [net for unit in units for net in (unit.source, unit.drain)]))
    if above is None:
        above = list(dict.fromkeys(unit.gate for unit in units))
    bottom_tracks, edge = channel(below, y, 1, widths)
    ring_y0 = snap(edge + 1.0)

    # Rows of devices, each group boxed
    height = max(unit.w for group in groups for unit in group.units if isinstance(unit, Unit))
    pmos = any(group.well for group in groups)
    inset = 4.5 if pmos else 2.0
    device_y = ring_y0 + 1.0 + inset
    head = device_y + height + 0.47
    ring_y1 = snap(head + inset + 1.0)
    placed, boxes = [], []
    box_x0 = x + 1.0
    for group in groups:
        units = place_units(drawing, box_x0 + inset, device_y, group.units, gap)
        placed += units
        box = (box_x0, ring_y0 + 1.0, units[-1]["x1"] + inset, ring_y1 - 1.0)
        boxes.append((group, box, units))
        box_x0 = box[2] + 1.0
    ring_x1 = snap(box_x0)

    # Substrate ring round the band, thick oxide over all of it
    tap_ring(drawing, x, ring_y0, ring_x1, ring_y1, 1.0, p_type=True)
    drawing.rect(THICKOX, x - 0.3, ring_y0 - 0.3, ring_x1 + 0.3, ring_y1 + 0.3)
    ties = [("VSS", x + 0.5, ring_y0)]

    # Wells with their n+ rings, pSD over the devices
    for group, (bx0, by0, bx1, by1), units in boxes:
        if not group.well:
            continue
        well = (bx0 + 1.0, by0 + 1.0, bx1 - 1.0, by1 - 1.0)
        drawing.rect(NWELL, *well)
        tap_ring(drawing, well[0] + 0.62, well[1] + 0.62, well[2] - 0.62, well[3] - 0.62, 1.0, p_type=False)
        drawing.rect(PSD, units[0]["x0"] - 0.18, device_y - 0.4, units[-1]["x1"] + 0.18, device_y + height + 0.6)
        ties.append((group.well, well[0] + 1.12, well[1] + 0.62))

    # Channel above
    top_tracks, top = channel(above, ring_y1 + 1.0, 1, widths)

    # Ring ties down to their tracks
    for net, tie_x, tie_y in ties:
        track_y, width = bottom_tracks[net]
        drawing.rect(VIA1, tie_x - 0.095, tie_y + 0.405, tie_x + 0.095, tie_y + 0.595)
        wiring.wire(METAL2, net, tie_x - 0.2, track_y - 0.25, tie_x + 0.2, tie_y + 0.7)
        drawing.rect(VIA2, tie_x - 0.095, track_y - 0.095, tie_x + 0.095, track_y + 0.095)

    # Strips down, gates up
    right = {}
    for unit in placed:
        w = unit["unit"].w
        for centre, net in unit["strips"]:
            track_y, width = bottom_tracks[net]
            column_vias(drawing, centre, device_y + 0.1, device_y + w - 0.1)
            wiring.wire(METAL2, net, centre - 0.18, track_y - 0.25, centre + 0.18, device_y + w - 0.1)
            drawing.rect(VIA2, centre - 0.095, track_y - 0.095, centre + 0.095, track_y + 0.095)
            right[("below", net)] = max(right.get(("below", net), 0.0), centre + 0.4)
        gate_x, net = unit["gate"]
        pad0, pad1 = unit["pad"]
        track_y, width = top_tracks[net]
        drawing.rect(VIA1, gate_x - 0.095, pad0 + 0.035, gate_x + 0.095, pad0 + 0.225)
        wiring.wire(METAL2, net, gate_x - 0.18, pad0, gate_x + 0.18, track_y + 0.25)
        drawing.rect(VIA2, gate_x - 0.095, track_y - 0.095, gate_x + 0.095, track_y + 0.095)
        right[("above", net)] = max(right.get(("above", net), 0.0), gate_x + 0.4)

    # Tracks out to the trunks
    for side, tracks in (("below", bottom_tracks), ("above", top_tracks)):
        for net, (track_y, width) in tracks.items():
            wiring.track(net, track_y, width, max(right.get((side, net), x + 1.0), x + 1.0))
    return {"top": top, "x1": ring_x1, "ring": (ring_y0, ring_y1), "tracks": {**bottom_tracks, **top_tracks}}


# ---- resistors and capacitors -----------------------------------------------------------

def resistor_row(drawing, x, y, w, piece, count, dummies=1):
    """Series rppd pieces in one orientation with dummies; returns the two end heads and dummies."""
    pitch = w + 0.5
    total = count + 2 * dummies
    lefts = [x + index * pitch for index in range(total)]
    x_end = lefts[-1] + w
    body0, body1 = y, y + piece
    bottom_pad, top_pad = body0 - 0.43, body1 + 0.13

    # Layers of the whole row
    drawing.rect(SALBLOCK, x - 0.2, body0, x_end + 0.2, body1)
    drawing.rect(PSD, x - 0.18, body0 - 0.61, x_end + 0.18, body1 + 0.61)
    drawing.rect(EXTBLOCK, x - 0.2, body0 - 0.61, x_end + 0.2, body1 + 0.61)

    # Pieces with a contacted head at each end
    for left in lefts:
        drawing.rect(GATPOLY, left, body0 - 0.43, left + w, body1 + 0.43)
        drawing.rect(POLYRES, left, body0, left + w, body1)
        for pad in (bottom_pad, top_pad):
            drawing.rect(CONT, left + w / 2 - 0.08, pad + 0.07, left + w / 2 + 0.08, pad + 0.23)
            drawing.rect(METAL1, left + 0.02, pad, left + w - 0.02, pad + 0.3)

    # Serpentine links, first link on top, so an even count ends at the bottom
    active = lefts[dummies:dummies + count]
    for index in range(count - 1):
        pad = top_pad if index % 2 == 0 else bottom_pad
        drawing.rect(METAL1, active[index] + 0.02, pad, active[index + 1] + w - 0.02, pad + 0.3)
    if count % 2:
        raise ValueError("a resistor row needs an even count of pieces")

    # Dummies shorted end to end
    for left in lefts[:dummies] + lefts[-dummies:]:
        drawing.rect(METAL1, left + 0.02, bottom_pad, left + w - 0.02, top_pad + 0.3)
    return {"ends": (active[0] + w / 2, active[-1] + w / 2), "pad": bottom_pad, "top_pad": top_pad,
            "dummies": (lefts[0], lefts[-1]), "x0": x - 0.2, "x1": x_end + 0.2,
            "y0": body0 - 0.61, "y1": body1 + 0.61}


def cap(wiring, x, y, size, where, top_net, bottom_net, tab_y=2.0, columns=1, rows=1, gap=3.0):
    """cap_cmim of size x size um, or an array of them in parallel, top plate on TopMetal1.

    The bottom plates share one Metal5 plate and the top plates one TopMetal1 plate. Both come
    out to Metal4 pads of 3 um, right of the plates (where "right", tab_y above their bottom
    edge) or below them (where "below"). Returns {net: Metal4 pad}.
    """
    drawing = wiring.drawing
    width = columns * size + (columns - 1) * gap
    height = rows * size + (rows - 1) * gap
    for column in range(columns):
        for row in range(rows):
            left, bottom = x + column * (size + gap), y + row * (size + gap)
            drawing.rect(MIM, left, bottom, left + size, bottom + size)
            drawing.cut_array(VMIM, left, bottom, left + size, bottom + size, 0.42, 0.84, 0.6)
    drawing.rect(METAL5, x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    drawing.rect(TOPMETAL1, x - 0.04, y - 0.04, x + width + 0.04, y + height + 0.04)
    if where == "right":
        bottom_pad = (x + width + 0.6, y + tab_y, x + width + 3.6, y + tab_y + 3.0)
        drawing.rect(METAL5, x + width, bottom_pad[1], bottom_pad[2], bottom_pad[3])
        top_pad = (x + width + 7.6, y + tab_y + 6.0, x + width + 10.6, y + tab_y + 9.0)
        drawing.rect(TOPMETAL1, x + width, top_pad[1], top_pad[2], top_pad[3])
    elif width >= 12.0:
        bottom_pad = (x + 1.0, y - 3.6, x + 4.0, y - 0.6)
        drawing.rect(METAL5, bottom_pad[0], bottom_pad[1], bottom_pad[2], y)
    else:
        # Take a small plate's bottom pad out to the left, clear of the top plate's tab
        bottom_pad = (x - 4.0, y - 3.6, x - 1.0, y - 0.6)
        drawing.rect(METAL5, x - 4.0, y - 3.6, x + 1.0, y)
    if where != "right":
        top_pad = (x + width - 4.0, y - 10.6, x + width - 1.0, y - 7.6)
        drawing.rect(TOPMETAL1, top_pad[0], top_pad[1], top_pad[2], y)
    drawing.vias(4, *top_pad)
    drawing.vias(3, *top_pad)
    drawing.vias(3, *bottom_pad)
    wiring.shapes.append((METAL4, top_net, top_pad))
    wiring.shapes.append((METAL4, bottom_net, bottom_pad))
    return {top_net: top_pad, bottom_net: bottom_pad}


def drop_to_track(wiring, net, pad, track_y, width):
    # Metal4 from a capacitor pad down to its track
    x0, y0, x1, y1 = pad
    wiring.wire(METAL4, net, x0, track_y - width / 2, x1, y1)
    wiring.drawing.cut_array(VIA3, x0, track_y - width / 2, x1, track_y + width / 2, 0.19, 0.31, 0.05)


def label_ports(wiring, ports, bottom, height=3.0):
    for net in ports:
        x0, x1 = wiring.trunks[net]
        wiring.drawing.label(METAL4, net, (x0 + x1) / 2, bottom + height / 2)


def finish(drawing):
    # Move the lower-left corner of the bounding box to the origin
    (x0, y0), _ = drawing.cell.bounding_box()
    for polygon in drawing.cell.polygons:
        polygon.translate(-x0, -y0)
    for label in drawing.cell.labels:
        label.origin = (snap(label.origin[0] - x0), snap(label.origin[1] - y0))
    return drawing.cell.bounding_box()


# ---- the regulator ----------------------------------------------------------------------

PORTS = ["VRECT", "VREF", "FB", "VCORE", "IB", "EN", "ENB", "VSS"]
PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"
COMP_PIECES = (2, 3)
COMP_PIECE = 163.2 / math.sqrt(6)
EXPECTED = {
    "xbias_in": (PMOS, ["IB", "IB", "VRECT", "VRECT"], {"w": 2, "l": 2}),
    "xbias_copy": (PMOS, ["ncascode_gate", "IB", "VRECT", "VRECT"], {"w": 2, "l": 2}),
    "xcascode_diode": (NMOS, ["ncascode_gate", "ncascode_gate", "unit_gate", "VSS"], {"w": 2, "l": 2}),
    "xunit_diode": (NMOS, ["unit_gate", "unit_gate", "VSS", "VSS"], {"w": 2, "l": 2}),
    "xtail": (NMOS, ["tail", "unit_gate", "VSS", "VSS"], {"w": 16, "l": 2}),
    "xbleed": (NMOS, ["VCORE", "unit_gate", "VSS", "VSS"], {"w": 10, "l": 2}),
    "xin_ref": (NMOS, ["ref_drain", "VREF", "tail", "VSS"], {"w": 20, "l": 2}),
    "xin_fb": (NMOS, ["fb_drain", "FB", "tail", "VSS"], {"w": 20, "l": 2}),
    "xncascode_ref": (NMOS, ["pass_gate", "ncascode_gate", "ref_drain", "VSS"], {"w": 10, "l": 1}),
    "xncascode_fb": (NMOS, ["mirror_gate", "ncascode_gate", "fb_drain", "VSS"], {"w": 10, "l": 1}),
    "xmirror_in": (PMOS, ["mirror_in", "mirror_gate", "VRECT", "VRECT"], {"w": 4, "l": 2}),
    "xmirror_out": (PMOS, ["mirror_out", "mirror_gate", "VRECT", "VRECT"], {"w": 4, "l": 2}),
    "xpcascode_in": (PMOS, ["mirror_gate", "pcascode_gate", "mirror_in", "mirror_in"], {"w": 8, "l": 1}),
    "xpcascode_out": (PMOS, ["pass_gate", "pcascode_gate", "mirror_out", "mirror_out"], {"w": 8, "l": 1}),
    "xpcascode_diode": (PMOS, ["pcascode_diode", "pcascode_diode", "VRECT", "VRECT"], {"w": 2, "l": 2}),
    "xpcascode_sink": (NMOS, ["pcascode_diode", "unit_gate", "VSS", "VSS"], {"w": 4, "l": 2}),
    "xpcascode_filter": ("rppd", ["pcascode_diode", "pcascode_gate", "VSS"], {"w": 0.5, "l": 1925, "b": 0}),
    "xpcascode_cap": ("cap_cmim", ["pcascode_gate", "VSS"], {"w": 26, "l": 26}),
    "xcomp_ref1": ("cap_cmim", ["VCORE", "ref_drain"], {"w": COMP_PIECE, "l": COMP_PIECE}),
    "xcomp_ref2": ("cap_cmim", ["VCORE", "ref_drain"], {"w": COMP_PIECE, "l": COMP_PIECE}),
    "xcomp_ref3": ("cap_cmim", ["VCORE", "ref_drain"], {"w": COMP_PIECE, "l": COMP_PIECE}),
    "xcomp_ref4": ("cap_cmim", ["VCORE", "ref_drain"], {"w": COMP_PIECE, "l": COMP_PIECE}),
    "xcomp_ref5": ("cap_cmim", ["VCORE", "ref_drain"], {"w": COMP_PIECE, "l": COMP_PIECE}),
    "xcomp_ref6": ("cap_cmim", ["VCORE", "ref_drain"], {"w": COMP_PIECE, "l": COMP_PIECE}),
    "xcomp_mirror": ("cap_cmim", ["VCORE", "mirror_out"], {"w": 42, "l": 42}),
    "xdamping_res": ("rppd", ["pass_gate", "damping", "VSS"], {"w": 1, "l": 570, "b": 0}),
    "xdamping_cap": ("cap_cmim", ["damping", "VRECT"], {"w": 21, "l": 21}),
    "xpass": (PMOS, ["VCORE", "pass_gate", "VRECT", "VRECT"], {"w": 100, "l": 0.5, "ng": 10}),
    "xoff_gate": (PMOS, ["pass_gate", "EN", "VRECT", "VRECT"], {"w": 1, "l": 0.5}),
    "xoff_ib": (PMOS, ["IB", "EN", "VRECT", "VRECT"], {"w": 1, "l": 0.5}),
    "xoff_unit": (NMOS, ["unit_gate", "ENB", "VSS", "VSS"], {"w": 0.5, "l": 0.6}),
    "xoff_cascode": (NMOS, ["ncascode_gate", "ENB", "VSS", "VSS"], {"w": 0.5, "l": 0.6}),
    "xoff_core": (NMOS, ["VCORE", "ENB", "VSS", "VSS"], {"w": 0.5, "l": 2}),
}
# units each device is drawn in, and the pieces of each resistor
UNITS = {"xtail": 8, "xbleed": 5, "xpcascode_sink": 2, "xin_ref": 4, "xin_fb": 4, "xncascode_ref": 2,
         "xncascode_fb": 2, "xmirror_in": 2, "xmirror_out": 2, "xpcascode_in": 2, "xpcascode_out": 2}
PIECES = {"xpcascode_filter": 20, "xdamping_res": 6}
# trunks left to right, with their widths; the capacitor's two nets come first
TRUNKS = [("ref_drain", 1.0), ("VCORE", 4.0), ("VSS", 4.0), ("VRECT", 4.0), ("VREF", 3.0), ("FB", 3.0),
          ("IB", 3.0), ("EN", 3.0), ("ENB", 3.0), ("tail", 1.0), ("unit_gate", 1.0), ("ncascode_gate", 1.0),
          ("fb_drain", 1.0), ("pass_gate", 1.0), ("mirror_gate", 1.0), ("mirror_in", 1.0),
          ("mirror_out", 1.0), ("pcascode_diode", 1.0), ("pcascode_gate", 1.0), ("damping", 1.0)]
WIDE = {"VCORE": 1.0, "VRECT": 1.0, "VSS": 1.0}


def read_sizes(path=SCHEMATIC):
    ports, devices = read_subckt(path, "ldo")
    params = check_devices(ports, devices, PORTS, EXPECTED)
    for name, count in {**UNITS, **PIECES}.items():
        key = "l" if name in PIECES else "w"
        if params[name][key] * 1e6 / count < 0.5:
            raise SchematicError(f"{name} is too small for {count} pieces")
    return params


def unit(params, name, count=1):
    # One of a device's equal units
    values = params[name]
    model, nodes, _ = EXPECTED[name]
    fingers = int(values.get("ng", 1))
    w = values["w"] * 1e6 / count / fingers
    return Unit(name, nodes[0], nodes[1], nodes[2], snap(w), snap(values["l"] * 1e6), fingers)


def build(drawing, params):
    wiring = Wiring(drawing)
    u = {name: unit(params, name, UNITS.get(name, 1)) for name in EXPECTED
         if EXPECTED[name][0] in (PMOS, NMOS)}

    # Trunk column right of the compensation capacitor
    comp = snap(params["xcomp_ref1"]["w"] * 1e6)
    columns, rows = COMP_PIECES
    x = snap(0.6 + columns * comp + (columns - 1) * 3.0 + 10.6 + 2.0)
    for net, width in TRUNKS:
        wiring.trunks[net] = (x, x + width)
        x += width + 1.5
    rows_x = snap(x + 2.0)

    # Bias units in one orientation, the diodes in the middle, switches at the end
    tail, bleed, sink = u["xtail"], u["xbleed"], u["xpcascode_sink"]
    ground = dummy("VSS", tail.w, tail.l)
    bias = [ground, bleed, bleed, tail, tail, tail, tail, sink, u["xunit_diode"], u["xcascode_diode"], sink,
            tail, tail, tail, tail, bleed, bleed, bleed, ground, 1.0, u["xoff_unit"], u["xoff_cascode"],
            u["xoff_core"]]
    n1 = band(wiring, rows_x, 5.0, [Group(bias)],
              ["VSS", "tail", "unit_gate", "ncascode_gate", "pcascode_diode", "VCORE"],
              ["unit_gate", "ncascode_gate", "ENB", "VSS"], WIDE)

    # Input pair ABBAABBA and nMOS cascodes ABBA, each with dummies
    a, b = u["xin_ref"], u["xin_fb"]
    ca, cb = u["xncascode_ref"], u["xncascode_fb"]
    pair = [dummy("VSS", a.w, a.l), a, b, b, a, a, b, b, a, dummy("VSS", a.w, a.l), 2.0,
            dummy("VSS", ca.w, ca.l), ca, cb, cb, ca, dummy("VSS", ca.w, ca.l)]
    n2 = band(wiring, rows_x, n1["top"] + 1.0, [Group(pair)],
              ["VSS", "tail", "ref_drain", "fb_drain", "pass_gate", "mirror_gate"],
              ["VREF", "FB", "ncascode_gate", "VSS"], WIDE)

    # pMOS on the rail: bias units, mirror ABBA with dummies, switches, pass device
    mi, mo = u["xmirror_in"], u["xmirror_out"]
    rail = dummy("VRECT", mi.w, mi.l)
    rail_row = [rail, u["xbias_in"], u["xbias_copy"], u["xpcascode_diode"], mi, mo, mo, mi, rail, 1.0,
                u["xoff_ib"], u["xoff_gate"], 2.0, u["xpass"]]
    p1 = band(wiring, rows_x, n2["top"] + 1.0, [Group(rail_row, "VRECT")],
              ["VSS", "VRECT", "VCORE", "IB", "ncascode_gate", "pcascode_diode", "mirror_in", "mirror_out",
               "pass_gate"],
              ["VRECT", "IB", "pcascode_diode", "mirror_gate", "EN", "pass_gate"], WIDE)

    # pMOS cascodes ABBA, each unit in a well on its own source, with dummies
    ci, co = u["xpcascode_in"], u["xpcascode_out"]
    inner, outer = dummy("mirror_in", ci.w, ci.l), dummy("mirror_out", co.w, co.l)
    p2 = band(wiring, rows_x, p1["top"] + 1.0,
              [Group([inner, ci, inner], "mirror_in"), Group([outer, co, co, outer], "mirror_out"),
               Group([inner, ci, inner], "mirror_in")],
              ["VSS", "mirror_in", "mirror_out", "mirror_gate", "pass_gate"],
              ["pcascode_gate", "mirror_in", "mirror_out"], WIDE)

    # Resistors above, channel first
    nets = ["VSS", "pcascode_diode", "pcascode_gate", "pass_gate", "damping", "VCORE", "mirror_out", "VRECT"]
    tracks, edge = channel(nets, p2["top"] + 1.0, 1, WIDE)
    ring_y0 = snap(edge + 1.0)
    body_y = ring_y0 + 3.0
    filter_values, damping_values = params["xpcascode_filter"], params["xdamping_res"]
    filter_piece = filter_values["l"] * 1e6 / PIECES["xpcascode_filter"]
    damping_piece = damping_values["l"] * 1e6 / PIECES["xdamping_res"]
    filter_row = resistor_row(drawing, rows_x + 3.0, body_y, filter_values["w"] * 1e6, filter_piece,
                              PIECES["xpcascode_filter"])
    damping_row = resistor_row(drawing, filter_row["x1"] + 3.0, body_y, damping_values["w"] * 1e6,
                               damping_piece, PIECES["xdamping_res"])
    ring_x1 = snap(damping_row["x1"] + 3.0)
    ring_y1 = snap(max(filter_row["y1"], damping_row["y1"]) + 2.0)
    tap_ring(drawing, rows_x, ring_y0, ring_x1, ring_y1, 1.0, p_type=True)

    # Dummies to the ring and to each other
    for row, left_end in ((filter_row, True), (damping_row, False)):
        first, last = row["dummies"]
        pad = row["pad"]
        if left_end:
            drawing.rect(METAL1, rows_x + 0.5, pad, first + 0.3, pad + 0.3)
        else:
            drawing.rect(METAL1, last + 0.2, pad, ring_x1 - 0.5, pad + 0.3)
    drawing.rect(METAL1, filter_row["dummies"][1] + 0.2, filter_row["pad"], damping_row["dummies"][0] + 0.3,
                 filter_row["pad"] + 0.3)

    # Resistor ends and the ring down to the channel
    ends = [("pcascode_diode", filter_row, 0), ("pcascode_gate", filter_row, 1),
            ("pass_gate", damping_row, 0), ("damping", damping_row, 1)]
    right = {}
    inner_dummy = filter_row["dummies"][1] + filter_values["w"] * 1e6 / 2
    ends.append(("VSS", {"ends": (inner_dummy,), "pad": filter_row["pad"]}, 0))
    for net, row, index in ends:
        end_x, pad = row["ends"][index], row["pad"]
        track_y, width = tracks[net]
        drawing.rect(VIA1, end_x - 0.095, pad + 0.055, end_x + 0.095, pad + 0.245)
        wiring.wire(METAL2, net, end_x - 0.18, track_y - 0.25, end_x + 0.18, pad + 0.3)
        drawing.rect(VIA2, end_x - 0.095, track_y - 0.095, end_x + 0.095, track_y + 0.095)
        right[net] = max(right.get(net, 0.0), end_x + 0.4)
    tie_x = rows_x + 0.5
    track_y, width = tracks["VSS"]
    drawing.rect(VIA1, tie_x - 0.095, ring_y0 + 0.405, tie_x + 0.095, ring_y0 + 0.595)
    wiring.wire(METAL2, "VSS", tie_x - 0.2, track_y - 0.25, tie_x + 0.2, ring_y0 + 0.7)
    drawing.rect(VIA2, tie_x - 0.095, track_y - 0.095, tie_x + 0.095, track_y + 0.095)

    # Small capacitors right of the resistors, their pads down to the channel
    cap_y = snap(edge + 12.0)
    cap_x = ring_x1 + 3.0
    pads = []
    for name in ("xcomp_mirror", "xpcascode_cap", "xdamping_cap"):
        size = params[name]["w"] * 1e6
        top_net, bottom_net = EXPECTED[name][1]
        placed = cap(wiring, cap_x, cap_y, size, "below", top_net, bottom_net)
        pads += list(placed.items())
        cap_x += size + 6.0
    for net, pad in pads:
        track_y, width = tracks[net]
        drop_to_track(wiring, net, pad, track_y, width)
        right[net] = max(right.get(net, 0.0), pad[2])
    for net, (track_y, width) in tracks.items():
        wiring.track(net, track_y, width, right.get(net, rows_x + 1.0))

    # Compensation capacitor left of the trunks, its plates level with the input pair
    ref_line, core_line = n2["ring"][0] + 2.5, n2["ring"][0] + 8.5
    comp_y = snap(max(0.6, ref_line - 2.0 - 1.5 - 20.0))
    tab_y = ref_line - 1.5 - comp_y
    placed = cap(wiring, 0.6, comp_y, comp, "right", "VCORE", "ref_drain", tab_y=tab_y, columns=columns,
                 rows=rows)
    for net, line_y in (("ref_drain", ref_line), ("VCORE", core_line)):
        x0, y0, x1, y1 = placed[net]
        drawing.cut_array(VIA3, x0, line_y - 0.5, x1, line_y + 0.5, 0.19, 0.31, 0.05)
        wiring.track(net, line_y, 1.0, x0)

    # Trunks and ports along the bottom edge
    wiring.draw_trunks(PORTS, 0.0)
    label_ports(wiring, PORTS, 0.0)
    wiring.check()
    return wiring


def main():
    parser = argparse.ArgumentParser(description="Draw the regulator")
    parser.add_argument("--out", default="build/gds/ldo.gds")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()

    # Read the sizes
    try:
        params = read_sizes(Path(args.schematic))
    except SchematicError as error:
        print(f"layout: {args.schematic}: {error}, which the layout cannot follow", flush=True)
        return 2
    print(f"layout: {args.schematic}: {len(params)} devices as drawn, compensation "
          f"{COMP_PIECES[0] * COMP_PIECES[1]} x {params['xcomp_ref1']['w'] * 1e6:.3f} um and "
          f"{params['xcomp_mirror']['w'] * 1e6:g} um square", flush=True)

    # Draw and write
    drawing = Drawing("ldo")
    try:
        build(drawing, params)
    except ValueError as error:
        print(f"layout: {error}", flush=True)
        return 2
    box = finish(drawing)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(out))
    print(f"layout: wrote {out}, {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, "
          f"{len(drawing.cell.polygons)} shapes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
