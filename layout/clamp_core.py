#!/usr/bin/env python3
"""Clamp core layout"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "clamp_core.spice"

# Wiring of the drawing, every size read from the schematic
PORTS = ["VRECT", "GATE", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VSS"]
TRIM_WIRING = [  # schematic name, gate pin, upper and lower node on R3
    ("xtrim4", "TRIM4", "seg16", "seg8"),
    ("xtrim3", "TRIM3", "seg8", "seg4"),
    ("xtrim2", "TRIM2", "seg4", "seg2"),
    ("xtrim1", "TRIM1", "seg2", "seg1"),
    ("xtrim0", "TRIM0", "seg1", "VSS"),
]
# R3 is drawn in quarters of the schematic's unit. Every half of every part is then an even
# number of pieces, which starts and ends on the channel side, and the array is about as tall
# as the shunt.
R3_SPLIT = 4
R3_DUMMIES = 2
LENGTH_TOLERANCE = 1e-3

# Layers of the kit, (layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)
VIA1, METAL2, SALBLOCK, VIA2, METAL3 = (19, 0), (10, 0), (28, 0), (29, 0), (30, 0)
NWELL, MIM, THICKOX, VIA3, METAL4 = (31, 0), (36, 0), (44, 0), (49, 0), (50, 0)
VIA4, METAL5, EXTBLOCK, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (111, 0), (125, 0), (126, 0)
POLYRES, VMIM = (128, 0), (129, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
LABEL_DATATYPE = 25

GRID = 0.005
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


class SchematicError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


# ---- sizes from the schematic ---------------------------------------------------------

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    def value(self, key):
        if key not in self.params:
            raise SchematicError(f"{self.name} has no {key}")
        return self.params[key]

    def um(self, key):
        return self.value(key) * 1e6


@dataclass
class Sizes:
    string_w: float
    string_l: float
    shunt_nodes: tuple
    shunt_groups: int
    shunt_fingers: int
    shunt_finger_w: float
    shunt_l: float
    cap_w: float
    cap_l: float
    r3_w: float
    r3_unit_l: float
    r3_piece_l: float
    r3_parts: list  # upper node, lower node, drawn pieces, from the gate down
    switches: list  # schematic name, gate pin, upper node, lower node, w, l


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.lower())
    if not found:
        raise SchematicError(f"cannot read the value {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def read_devices(path):
    # Ports and instances of clamp_core, inline comments dropped
    ports, devices = None, {}
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "clamp_core":
            ports = words[2:]
        elif ports is not None and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = number(value)
            devices[words[0].lower()] = Device(words[0].lower(), names[:-1], names[-1], params)
        elif words[0].lower().startswith(".ends") and ports is not None:
            break
    if ports is None:
        raise SchematicError("no subcircuit clamp_core")
    return ports, devices


def shared(devices, key, model):
    # The one value of a size that a group of devices must share
    names = ", ".join(device.name for device in devices)
    if any(device.model != model for device in devices):
        raise SchematicError(f"{names}: expected every one to be a {model}")
    values = {round(device.um(key), 6) for device in devices}
    if len(values) != 1:
        raise SchematicError(f"{names} differ in {key} ({', '.join(f'{value:g}' for value in sorted(values))} um)")
    return values.pop()


def read_sizes(path=SCHEMATIC):
    """Sizes of every device that the layout draws, checked against its own wiring."""
    try:
        ports, devices = read_devices(path)
    except OSError as error:
        raise SchematicError(f"cannot read {path}: {error.strerror}") from None

    def group(prefix):
        found = [device for name, device in devices.items() if name.startswith(prefix)]
        if not found:
            raise SchematicError(f"no device {prefix}*")
        return found

    # Ports that the layout labels
    if sorted(ports) != sorted(PORTS):
        raise SchematicError(f"ports {' '.join(ports)}, the layout labels {' '.join(PORTS)}")
    rail, ground = ports[0], ports[-1]

    # String and shunt
    strings = group("xstring")
    if len(strings) != 3:
        raise SchematicError(f"{len(strings)} string devices, the layout draws 3")
    string_w, string_l = shared(strings, "w", "sg13_hv_pmos"), shared(strings, "l", "sg13_hv_pmos")
    shunts = group("xshunt")
    shunt_w, shunt_l = shared(shunts, "w", "sg13_hv_nmos"), shared(shunts, "l", "sg13_hv_nmos")
    fingers = {device.value("ng") for device in shunts}
    nodes = {tuple(device.nodes[:3]) for device in shunts}
    if len(fingers) != 1 or len(nodes) != 1:
        raise SchematicError("the shunt instances differ in ng or in their nodes")
    fingers, shunt_nodes = int(fingers.pop()), nodes.pop()
    if shunt_nodes[0] != rail or shunt_nodes[2] != ground:
        raise SchematicError(f"shunt from {shunt_nodes[0]} to {shunt_nodes[2]}, expected {rail} to {ground}")
    gate = shunt_nodes[1]

    # Speed-up capacitor, top plate on the rail
    cap = devices.get("xspeedup")
    if cap is None or cap.model != "cap_cmim" or cap.nodes[:2] != [rail, gate]:
        raise SchematicError(f"expected xspeedup, a cap_cmim from {rail} to {gate}")

    # R3 from the gate down to ground, in whole pieces
    parts = group("xr3_")
    r3_w = shared(parts, "w", "rppd")
    upper = gate
    for device in parts:
        if device.nodes[0] != upper or device.nodes[2] != ground:
            raise SchematicError(f"{device.name} is not the next part of R3 below {upper}")
        upper = device.nodes[1]
    if upper != ground:
        raise SchematicError(f"R3 ends on {upper}, not {ground}")
    unit = min(device.um("l") for device in parts)
    piece = snap(unit / R3_SPLIT)
    r3_parts = []
    for device in parts:
        pieces = round(device.um("l") / piece)
        if abs(pieces * piece / device.um("l") - 1) > LENGTH_TOLERANCE or pieces % 2:
            raise SchematicError(f"{device.name} of {device.um('l'):g} um is no even number of "
                                 f"{piece:g} um pieces")
        r3_parts.append((device.nodes[0], device.nodes[1], pieces))

    # Trim switches, wired as drawn
    drawn = {name for name, *_ in TRIM_WIRING}
    if {device.name for device in group("xtrim")} != drawn:
        raise SchematicError(f"trim switches {sorted(d.name for d in group('xtrim'))}, the layout draws {sorted(drawn)}")
    switches = []
    for name, pin, top, bottom in TRIM_WIRING:
        device = devices[name]
        if device.model != "sg13_hv_nmos" or device.nodes[:3] != [top, pin, bottom]:
            raise SchematicError(f"{name} is {' '.join(device.nodes[:3])}, the layout draws {top} {pin} {bottom}")
        switches.append((name, pin, top, bottom, device.um("w"), device.um("l")))

    return Sizes(string_w, string_l, shunt_nodes, len(shunts), fingers, shunt_w / fingers, shunt_l,
                 cap.um("w"), cap.um("l"), r3_w, unit, piece, r3_parts, switches)


# ---- drawing --------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_DATATYPE))

    def cut_array(self, layer, x0, y0, x1, y1, size, space, inset):
        # Fill a rectangle with square cuts, centred, at least inset from every edge
        pitch = size + space
        columns = max(1, int((x1 - x0 - 2 * inset - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - 2 * inset - size) / pitch + 1e-6) + 1)
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def vias(self, lower, x0, y0, x1, y1):
        # Via arrays from metal index lower to lower + 1 with both metals drawn
        self.rect(METALS[lower], x0, y0, x1, y1)
        self.rect(METALS[lower + 1], x0, y0, x1, y1)
        if VIAS[lower] == TOPVIA1:
            self.cut_array(TOPVIA1, x0, y0, x1, y1, 0.42, 0.42, 0.5)
        else:
            self.cut_array(VIAS[lower], x0, y0, x1, y1, 0.19, 0.31, 0.1)

    def slotted(self, layer, via, x0, y0, x1, y1, rows, via_limit):
        # Wide Metal4 as strips under 30 um with 2 um between, so no slits are needed
        count = math.ceil((x1 - x0 + 2.0) / 27.0)
        width = (x1 - x0 - 2.0 * (count - 1)) / count
        for index in range(count):
            left = x0 + index * (width + 2.0)
            self.rect(layer, left, y0, left + width, y1)
            for row0, row1 in rows:
                if left < via_limit:
                    self.cut_array(via, left, row0, min(left + width, via_limit), row1, 0.19, 0.31, 0.1)

    def stack(self, lower, upper, x0, y0, x1, y1):
        for level in range(lower, upper):
            self.vias(level, x0, y0, x1, y1)


def column_contacts(drawing, x_centre, y0, y1):
    # One column of contacts on a diffusion or poly strip, pitch 0.36
    count = max(1, int((y1 - y0 - 0.14 - 0.16) / 0.36 + 1e-6) + 1)
    bottom = (y0 + y1 - (count - 1) * 0.36 - 0.16) / 2
    for index in range(count):
        y = bottom + index * 0.36
        drawing.rect(CONT, x_centre - 0.08, y, x_centre + 0.08, y + 0.16)


def column_vias(drawing, x_centre, y0, y1, width=0.19):
    # One column of Via1 down a source or drain strip, pitch 0.5
    count = max(1, int((y1 - y0 - 0.1 - width) / 0.5 + 1e-6) + 1)
    bottom = (y0 + y1 - (count - 1) * 0.5 - width) / 2
    for index in range(count):
        y = bottom + index * 0.5
        drawing.rect(VIA1, x_centre - width / 2, y, x_centre + width / 2, y + width)


def mos(drawing, x, y, w, l, fingers, gate_side="top"):
    """Thick-oxide MOS with its diffusion at (x, y); returns the strip centres and gate ranges."""
    sd_edge, sd_inner = 0.34, 0.38
    length = 2 * sd_edge + fingers * l + (fingers - 1) * sd_inner
    drawing.rect(ACTIV, x, y, x + length, y + w)

    # Source and drain strips
    centres = [x + 0.15]
    gates = []
    position = x + sd_edge
    for finger in range(fingers):
        gates.append((position, position + l))
        position += l
        centres.append(position + 0.19)
        position += sd_inner
    for centre in centres:
        column_contacts(drawing, centre, y, y + w)
        drawing.rect(METAL1, centre - 0.15, y + 0.02, centre + 0.15, y + w - 0.02)

    # Gates, with poly heads on one side, each contacted
    if gate_side == "top":
        head0, head1, cut0 = y + w + 0.18, y + w + 0.47, y + w + 0.23
        pad0, pad1 = y + w + 0.18, y + w + 0.44
        far0 = y - 0.18
    else:
        head0, head1, cut0 = y - 0.47, y - 0.18, y - 0.39
        pad0, pad1 = y - 0.44, y - 0.18
        far0 = y + w + 0.18
    for g0, g1 in gates:
        drawing.rect(GATPOLY, g0, far0, g1, head0)
        count = max(1, int((g1 - g0 - 0.14 - 0.16) / 0.36 + 1e-6) + 1)
        left = (g0 + g1 - (count - 1) * 0.36 - 0.16) / 2
        for index in range(count):
            drawing.rect(CONT, left + index * 0.36, cut0, left + index * 0.36 + 0.16, cut0 + 0.16)
    drawing.rect(GATPOLY, gates[0][0], head0, gates[-1][1], head1)
    drawing.rect(METAL1, gates[0][0], pad0, gates[-1][1], pad1)
    return {"strips": centres, "gates": gates, "length": length, "pad": (pad0, pad1)}


def tap_ring(drawing, x0, y0, x1, y1, width, p_type):
    """Substrate (p_type) or well ring of diffusion, contacts and Metal1, outer edge given."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for sx0, sy0, sx1, sy1 in sides:
        drawing.rect(ACTIV, sx0, sy0, sx1, sy1)
        drawing.rect(METAL1, sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        drawing.cut_array(CONT, sx0, sy0, sx1, sy1, 0.16, 0.2, 0.1)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        drawing.cut_array(CONT, sx0, sy0 + 0.2, sx1, sy1 - 0.2, 0.16, 0.2, 0.1)
    if p_type:
        drawing.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + width + 0.1)
        drawing.rect(PSD, x0 - 0.1, y1 - width - 0.1, x1 + 0.1, y1 + 0.1)
        drawing.rect(PSD, x0 - 0.1, y0, x0 + width + 0.1, y1)
        drawing.rect(PSD, x1 - width - 0.1, y0, x1 + 0.1, y1)


def string_pmos(drawing, sizes, x, y):
    """Diode-connected pMOS in its own n-well, body tied to source by an n+ ring; returns nodes."""
    gap, ring = 1.2, 1.0
    w = sizes.string_w
    device_x, device_y = x + 0.62 + ring + gap, y + 0.62 + ring + gap
    device = mos(drawing, device_x, device_y, w, sizes.string_l, 1)
    length = device["length"]
    source, drain = device["strips"]
    drawing.rect(PSD, device_x - 0.18, device_y - 0.4, device_x + length + 0.18, device_y + w + 0.6)

    # n+ ring and the well
    ring_x0, ring_y0 = device_x - gap - ring, device_y - gap - ring
    ring_x1, ring_y1 = device_x + length + gap + ring, device_y + w + gap + ring
    tap_ring(drawing, ring_x0, ring_y0, ring_x1, ring_y1, ring, p_type=False)
    drawing.rect(NWELL, ring_x0 - 0.62, ring_y0 - 0.62, ring_x1 + 0.62, ring_y1 + 0.62)
    drawing.rect(THICKOX, ring_x0 - 0.62, ring_y0 - 0.62, ring_x1 + 0.62, ring_y1 + 0.62)

    # Source to ring, gate to drain
    drawing.rect(METAL1, ring_x0 + ring - 0.1, device_y + 0.02, source + 0.15, device_y + w - 0.02)
    pad0, pad1 = device["pad"]
    drawing.rect(METAL1, drain - 0.15, device_y + w - 0.1, drain + 0.15, pad1)
    drawing.rect(METAL1, device["gates"][0][0], pad0, drain + 0.15, pad1)

    # Drain out on Metal2 over the ring, to the right
    drawing.rect(METAL2, drain - 0.25, device_y - 0.1, ring_x1 + 1.0, device_y + w + 0.1)
    column_vias(drawing, drain, device_y, device_y + w)

    # Source out on Metal2 from the ring's bottom side
    drawing.vias(0, ring_x0 + 0.2, ring_y0, ring_x0 + 2.6, ring_y0 + ring)
    outer = (ring_x0 - 0.62, ring_y0 - 0.62, ring_x1 + 0.62, ring_y1 + 0.62)
    return {"drain": (ring_x1 + 1.0, device_y + w / 2), "source": (ring_x0 + 0.2, ring_y0, ring_x0 + 2.6),
            "well": outer}


def shunt_group(drawing, sizes, x, y):
    """One shunt instance of its fingers; returns its bus and gate-bar positions."""
    w = sizes.shunt_finger_w
    device = mos(drawing, x, y, w, sizes.shunt_l, sizes.shunt_fingers)
    length = device["length"]
    strips = device["strips"]

    # Substrate tie row under the fingers, within the thick oxide
    tie0, tie1 = y - 1.6, y - 0.8
    drawing.rect(ACTIV, x - 1.0, tie0, x + length + 1.0, tie1)
    drawing.rect(PSD, x - 1.1, tie0 - 0.1, x + length + 1.1, tie1 + 0.1)
    drawing.cut_array(CONT, x - 1.0, tie0, x + length + 1.0, tie1, 0.16, 0.2, 0.1)
    drawing.rect(METAL1, x - 1.0, tie0 + 0.05, x + length + 1.0, tie1 - 0.05)
    drawing.rect(THICKOX, x - 1.4, tie0 - 0.4, x + length + 1.4, y + w + 0.8)

    # Drains up to the rail bus, sources down through the tie row to the ground bus.
    # At the 20 mA full-field peak a group carries 2 mA, a strip 34 uA (0.1 mA/um) and
    # each 3 um bus at most 1 mA where it meets its spine (0.33 mA/um).
    rail0, rail1 = y + w + 1.2, y + w + 4.2
    ground0, ground1 = y - 5.0, y - 2.0
    for index, centre in enumerate(strips):
        column_vias(drawing, centre, y + 0.1, y + w - 0.1)
        if index % 2:
            drawing.rect(METAL2, centre - 0.18, y + 0.05, centre + 0.18, rail1)
            drawing.rect(VIA2, centre - 0.095, rail0 + 0.2, centre + 0.095, rail0 + 0.39)
            drawing.rect(VIA2, centre - 0.095, rail1 - 0.39, centre + 0.095, rail1 - 0.2)
        else:
            drawing.rect(METAL2, centre - 0.18, ground0, centre + 0.18, y + w - 0.05)
            column_vias(drawing, centre, tie0 + 0.05, tie1 - 0.05)
            drawing.rect(VIA2, centre - 0.095, ground0 + 0.2, centre + 0.095, ground0 + 0.39)
            drawing.rect(VIA2, centre - 0.095, ground1 - 0.39, centre + 0.095, ground1 - 0.2)
    drawing.rect(METAL3, x, rail0, x + length, rail1)
    drawing.rect(METAL3, x, ground0, x + length, ground1)
    return {"length": length, "rail": (rail0, rail1), "ground": (ground0, ground1), "pad": device["pad"]}


def r3_plan(parts):
    """Slot order of R3's pieces and the series chain through them.

    Each part is drawn as two equal halves mirrored about the middle of the row. The fixed part
    sits in the middle and the segments nest outward from the smallest, which puts the 16-unit
    segment at both ends beside the dummies. Every part then has its centroid at the middle of
    the row, so a linear gradient along the row changes no ratio. In a plain row each part
    would move by the gradient times its centroid's distance from the middle. The end pieces,
    which match worst, belong to the part in which they weigh least. Each part's halves are
    joined by one long link in the channel under the row.
    """
    order = [parts[0]] + sorted(parts[1:], key=lambda part: part[2])
    row, halves = [], {top: [] for top, _, _ in parts}
    for top, _, pieces in reversed(order):
        halves[top].append(list(range(len(row), len(row) + pieces // 2)))
        row += [top] * (pieces // 2)
    for top, _, pieces in order:
        halves[top].append(list(range(len(row), len(row) + pieces - pieces // 2)))
        row += [top] * (pieces - pieces // 2)

    # Walk each part's halves from the end nearer to where the chain stands
    chain = []
    for top, _, _ in parts:
        left, right = halves[top]
        if not chain:
            runs = [left, right]
        else:
            here = chain[-1][0]
            first = min((left, right), key=lambda half: min(abs(half[0] - here), abs(half[-1] - here)))
            second = right if first is left else left
            first = first if abs(first[0] - here) <= abs(first[-1] - here) else first[::-1]
            second = second if abs(second[0] - first[-1]) <= abs(second[-1] - first[-1]) else second[::-1]
            runs = [first, second]
        for run in runs:
            chain += [(slot, top) for slot in run]

    # Links between neighbours in the chain, each piece entered on the side where the last one left.
    # Long links and every node must land on the bottom, where the channel runs.
    side = "bottom"
    links, nets = [], {parts[0][0]: [chain[0][0]]}
    for index, (slot, top) in enumerate(chain):
        side = "top" if side == "bottom" else "bottom"
        if index + 1 == len(chain):
            nets.setdefault(parts[-1][1], []).append(slot)
            break
        following, following_top = chain[index + 1]
        adjacent = abs(following - slot) == 1
        node = following_top if following_top != top else None
        if side != "bottom" and (node or not adjacent):
            raise ValueError(f"R3 plan puts a node or long link of {top} on the top side")
        if adjacent:
            links.append((slot, following, side))
            if node:
                nets.setdefault(node, []).append(slot)
        else:
            nets.setdefault(node or f"{top} halves", []).extend([slot, following])
    if side != "bottom":
        raise ValueError("R3 plan ends on the top side")
    return {"row": row, "chain": chain, "links": links, "nets": nets}


def r3_array(drawing, sizes, x_left, y):
    """R3 as a row of equal rppd pieces with dummies at both ends; returns the nodes' drops."""
    w = sizes.r3_w
    pitch = w + 0.5
    plan = r3_plan(sizes.r3_parts)
    total = len(plan["row"]) + 2 * R3_DUMMIES
    lefts = [x_left + slot * pitch for slot in range(total)]
    x_end = lefts[-1] + w
    body0, body1 = y, y + sizes.r3_piece_l
    bottom_pad, top_pad = body0 - 0.43, body1 + 0.13

    # Layers shared by the whole row
    drawing.rect(SALBLOCK, x_left - 0.2, body0, x_end + 0.2, body1)
    drawing.rect(PSD, x_left - 0.18, body0 - 0.61, x_end + 0.18, body1 + 0.61)
    drawing.rect(EXTBLOCK, x_left - 0.2, body0 - 0.61, x_end + 0.2, body1 + 0.61)

    # Pieces, each with a contacted head at both ends
    for left in lefts:
        drawing.rect(GATPOLY, left, body0 - 0.43, left + w, body1 + 0.43)
        drawing.rect(POLYRES, left, body0, left + w, body1)
        for pad in (bottom_pad, top_pad):
            drawing.rect(CONT, left + w / 2 - 0.08, pad + 0.07, left + w / 2 + 0.08, pad + 0.23)
            drawing.rect(METAL1, left + 0.02, pad, left + w - 0.02, pad + 0.3)

    # Neighbours in the chain joined on Metal1
    for slot, following, side in plan["links"]:
        pad = bottom_pad if side == "bottom" else top_pad
        low, high = sorted((slot, following))
        drawing.rect(METAL1, lefts[low + R3_DUMMIES] + 0.02, pad, lefts[high + R3_DUMMIES] + w - 0.02, pad + 0.3)

    drops = {net: [lefts[slot + R3_DUMMIES] + w / 2 for slot in slots] for net, slots in plan["nets"].items()}
    dummies = lefts[:R3_DUMMIES] + lefts[-R3_DUMMIES:]
    return {"drops": drops, "dummies": dummies, "pads": (bottom_pad, top_pad), "x0": x_left - 0.2,
            "x1": x_end + 0.2, "y0": body0 - 0.61, "y1": body1 + 0.61, "pieces": len(plan["row"])}


def assign_tracks(spans, gap):
    # Interval colouring of the nets' spans, left ends first
    ends, track = [], {}
    for name, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if x0 > end + gap:
                ends[index] = x1
                track[name] = index
                break
        else:
            track[name] = len(ends)
            ends.append(x1)
    return track, len(ends)


def mim_cap(drawing, sizes, x, y):
    """MIM from the rail (top plate, TopMetal1) to the shunt gate (bottom plate, Metal5)."""
    width, height = sizes.cap_w, sizes.cap_l
    drawing.rect(MIM, x, y, x + width, y + height)
    drawing.rect(METAL5, x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    drawing.rect(TOPMETAL1, x - 0.04, y - 0.04, x + width + 0.04, y + height + 0.04)
    drawing.cut_array(VMIM, x, y, x + width, y + height, 0.42, 0.84, 0.6)


def build(drawing, sizes):
    rail_net, gate_net, ground_net = sizes.shunt_nodes

    # Shunt groups, stacked
    group_pitch = sizes.shunt_finger_w + 10.5
    groups = [shunt_group(drawing, sizes, 0.0, index * group_pitch) for index in range(sizes.shunt_groups)]
    length = groups[0]["length"]
    top_rail = groups[-1]["rail"]
    middle = length / 2
    spine0, spine1 = -4.0, -2.6

    # R3 left of the gate spine
    pieces = sum(count for _, _, count in sizes.r3_parts) + 2 * R3_DUMMIES
    pitch = sizes.r3_w + 0.5
    r3 = r3_array(drawing, sizes, spine0 - 6.5 - sizes.r3_w - (pieces - 1) * pitch, 0.0)
    drops = r3["drops"]
    ring_x0, ring_x1 = r3["x0"] - 3.0, r3["x1"] + 1.6

    # Trim switches in a row under the widest stretch of R3 that has no drop
    switch_pitch = 6.0
    row_width = (len(sizes.switches) - 1) * switch_pitch + 0.68 + max(l for *_, l in sizes.switches)
    edges = sorted([r3["x0"]] + [x for xs in drops.values() for x in xs] + [r3["x1"]])
    gap_x0, gap_x1 = max(zip(edges, edges[1:]), key=lambda pair: pair[1] - pair[0])
    if gap_x1 - gap_x0 < row_width + 2.0:
        raise ValueError(f"no stretch of R3 without drops fits the {row_width:.1f} um switch row")
    switch_x0 = snap((gap_x0 + gap_x1 - row_width) / 2)

    # Nets of the channel under R3: drops from the heads above, from the switches below
    above = {net: list(xs) for net, xs in drops.items()}
    below = {}
    for index, (name, pin, top, bottom, w, l) in enumerate(sizes.switches):
        x = switch_x0 + index * switch_pitch
        below.setdefault(top, []).append(x + 0.34 + l + 0.19)
        below.setdefault(bottom, []).append(x + 0.15)
    ends = {gate_net: [spine0 + 0.7], ground_net: [ring_x0 + 0.5]}
    spans = {}
    for net in set(above) | set(below):
        xs = above.get(net, []) + below.get(net, []) + ends.get(net, [])
        spans[net] = (min(xs) - 0.2, max(xs) + 0.2)
    track_of, tracks = assign_tracks(spans, 0.6)
    track_y = {net: -2.5 - 1.0 * track_of[net] for net in spans}
    print(f"layout: R3 in {r3['pieces']} pieces of {sizes.r3_piece_l:g} um, {len(spans)} channel nets "
          f"on {tracks} tracks", flush=True)

    # Tracks on Metal3, Metal2 drops from the heads down to them
    bottom_pad = r3["pads"][0]
    for net, (x0, x1) in spans.items():
        drawing.rect(METAL3, x0, track_y[net] - 0.2, x1, track_y[net] + 0.2)
    for net, xs in above.items():
        for x in xs:
            drawing.rect(METAL2, x - 0.2, track_y[net] - 0.2, x + 0.2, bottom_pad + 0.3)
            drawing.rect(VIA1, x - 0.095, bottom_pad + 0.055, x + 0.095, bottom_pad + 0.245)
            drawing.rect(VIA2, x - 0.095, track_y[net] - 0.095, x + 0.095, track_y[net] + 0.095)

    # Switches, drains and sources up to their tracks, gates down to their pins
    lowest = min(track_y.values())
    switch_y = snap(lowest - 2.5 - max(w for *_, w, _ in sizes.switches))
    ring_y0 = switch_y - 4.0
    for index, (name, pin, top, bottom, w, l) in enumerate(sizes.switches):
        x = switch_x0 + index * switch_pitch
        device = mos(drawing, x, switch_y, w, l, 1, gate_side="bottom")
        source, drain = device["strips"]
        for net, centre in ((top, drain), (bottom, source)):
            column_vias(drawing, centre, switch_y + 0.1, switch_y + w - 0.1)
            drawing.rect(METAL2, centre - 0.2, switch_y + 0.1, centre + 0.2, track_y[net] + 0.2)
            drawing.rect(VIA2, centre - 0.095, track_y[net] - 0.095, centre + 0.095, track_y[net] + 0.095)
        drawing.rect(THICKOX, x - 0.6, switch_y - 1.0, x + device["length"] + 0.6, switch_y + w + 0.6)
        pad0, pad1 = device["pad"]
        gate_x = (device["gates"][0][0] + device["gates"][0][1]) / 2
        drawing.rect(VIA1, gate_x - 0.095, pad0 + 0.035, gate_x + 0.095, pad0 + 0.225)
        drawing.rect(METAL2, gate_x - 0.2, ring_y0 - 3.0, gate_x + 0.2, pad1)
        drawing.label(METAL2, pin, gate_x, ring_y0 - 2.5)

    # Substrate ring round R3, the channel and the switches, with the dummies tied to it
    ring_y1 = r3["y1"] + 3.5
    tap_ring(drawing, ring_x0, ring_y0, ring_x1, ring_y1, 1.0, p_type=True)
    w = sizes.r3_w
    dummies = r3["dummies"]
    for left in dummies:
        drawing.rect(METAL1, left + 0.02, r3["pads"][0], left + w - 0.02, r3["pads"][1] + 0.3)
    for pad in r3["pads"]:
        drawing.rect(METAL1, ring_x0 + 0.5, pad, dummies[R3_DUMMIES - 1] + w - 0.02, pad + 0.3)
        drawing.rect(METAL1, dummies[R3_DUMMIES] + 0.02, pad, ring_x1 - 0.5, pad + 0.3)
    drawing.stack(0, 2, ring_x0, track_y[ground_net] - 0.5, ring_x0 + 1.0, track_y[ground_net] + 0.5)

    # Ring to the ground spine along the bottom on Metal3
    drawing.stack(0, 2, ring_x1 - 3.0, ring_y0, ring_x1, ring_y0 + 1.0)
    drawing.rect(METAL3, ring_x1 - 3.0, ring_y0, length, ring_y0 + 3.0)

    # Rail and ground spines on Metal4 over the groups
    bottom = groups[0]["ground"][0]
    drawing.slotted(METAL4, VIA3, 0.0, bottom, middle - 1.0, top_rail[1] + 9.0, [g["rail"] for g in groups], length)
    drawing.slotted(METAL4, VIA3, middle + 1.0, ring_y0, length + 8.0, top_rail[1] + 30.0,
                    [g["ground"] for g in groups] + [(ring_y0, ring_y0 + 3.0)], length)

    # Gate spine on Metal2 left of the groups, from the gate's track up to the capacitor,
    # each gate bar strapped to it
    cap_x, cap_y = 2.0, top_rail[1] + 14.0
    gate_track = track_y[gate_net]
    drawing.rect(METAL2, spine0, gate_track - 0.2, spine1, cap_y + 6.0)
    drawing.cut_array(VIA2, spine0, gate_track - 0.2, spine1, gate_track + 0.2, 0.19, 0.31, 0.1)
    drawing.rect(METAL3, spine0, gate_track - 0.2, spine1, gate_track + 0.2)
    for group in groups:
        pad0, pad1 = group["pad"]
        drawing.rect(METAL1, spine0, pad0, 0.34, pad1)
        for step in range(3):
            drawing.rect(VIA1, spine0 + 0.1 + step * 0.45, pad0 + 0.035, spine0 + 0.29 + step * 0.45, pad0 + 0.225)

    # String pMOS above the groups, right of the capacitor, chained left to right
    string_y = top_rail[1] + 14.0
    strings = [string_pmos(drawing, sizes, cap_x + sizes.cap_w + 8.0, string_y)]
    step = strings[0]["well"][2] - strings[0]["well"][0] + 3.0
    for index in range(1, 3):
        strings.append(string_pmos(drawing, sizes, cap_x + sizes.cap_w + 8.0 + index * step, string_y))
    well_bottom = min(s["well"][1] for s in strings)
    well_top = max(s["well"][3] for s in strings)
    string_ring = (strings[0]["well"][0] - 2.5, well_bottom - 2.5, strings[-1]["well"][2] + 2.5, well_top + 2.5)
    tap_ring(drawing, *string_ring, 1.0, p_type=True)
    drawing.stack(0, 3, string_ring[0], string_ring[1] + 1.5, string_ring[0] + 1.0, string_ring[1] + 4.5)

    # First source to the rail bus, each drain to the next source
    sx0, sy, sx1 = strings[0]["source"]
    drawing.rect(METAL3, sx0, top_rail[0], sx1, top_rail[1] + 1.6)
    drawing.rect(METAL2, sx0, top_rail[1] + 0.4, sx1, sy + 1.0)
    drawing.cut_array(VIA2, sx0, top_rail[1] + 0.4, sx1, top_rail[1] + 1.6, 0.19, 0.31, 0.1)
    for upper, lower in zip(strings[:-1], strings[1:]):
        dx, dy = upper["drain"]
        lx0, ly, lx1 = lower["source"]
        drawing.rect(METAL2, dx - 0.5, ly, lx0 + 0.4, dy + 0.6)

    # Last drain is the shunt gate, over on Metal3 to the spine
    dx, dy = strings[-1]["drain"]
    gate_route = top_rail[1] + 3.0
    drawing.rect(METAL2, dx - 0.6, gate_route, dx + 0.6, dy + 0.6)
    drawing.cut_array(VIA2, dx - 0.6, gate_route, dx + 0.6, gate_route + 1.2, 0.19, 0.31, 0.1)
    drawing.rect(METAL3, spine0, gate_route, dx + 0.6, gate_route + 1.2)
    drawing.cut_array(VIA2, spine0, gate_route, spine1, gate_route + 1.2, 0.19, 0.31, 0.1)

    # Gate capacitor above the groups on the left, bottom plate down to the spine
    mim_cap(drawing, sizes, cap_x, cap_y)
    drawing.rect(METAL5, spine0, cap_y, cap_x, cap_y + 6.0)
    drawing.stack(1, 4, spine0, cap_y, spine1, cap_y + 6.0)

    # Top plate down to the rail spine through a Metal5 island
    island0, island1 = top_rail[1] + 5.5, top_rail[1] + 9.0
    island_x0, island_x1 = cap_x + 4.0, min(cap_x + sizes.cap_w - 4.0, middle - 3.0)
    drawing.rect(TOPMETAL1, island_x0, island0, island_x1, cap_y)
    drawing.vias(4, island_x0, island0, island_x1, island1)
    drawing.vias(3, island_x0, island0, island_x1, island1)

    # Ports on metal
    drawing.label(METAL4, rail_net, middle / 2, top_rail[1] + 4.0)
    drawing.label(METAL4, ground_net, middle + length / 4, top_rail[1] + 4.0)
    drawing.label(METAL2, gate_net, (spine0 + spine1) / 2, groups[0]["pad"][1] + 2.0)


def main():
    parser = argparse.ArgumentParser(description="Draw the clamp core")
    parser.add_argument("--out", default="build/gds/clamp_core.gds")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()

    # Read the sizes
    try:
        sizes = read_sizes(Path(args.schematic))
    except SchematicError as error:
        print(f"layout: {args.schematic}: {error}, which the layout cannot follow", flush=True)
        return 2
    parts = ", ".join(f"{top} {count / R3_SPLIT:g}" for top, _, count in sizes.r3_parts)
    print(f"layout: {args.schematic}: string {sizes.string_w:g}/{sizes.string_l:g} um, "
          f"shunt {sizes.shunt_groups} x {sizes.shunt_fingers} fingers of {sizes.shunt_finger_w:g}/{sizes.shunt_l:g} um, "
          f"capacitor {sizes.cap_w:g} x {sizes.cap_l:g} um, R3 unit {sizes.r3_unit_l:g} um ({parts} units)",
          flush=True)

    # Draw and write
    drawing = Drawing("clamp_core")
    try:
        build(drawing, sizes)
    except ValueError as error:
        print(f"layout: {error}", flush=True)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(out))
    box = drawing.cell.bounding_box()
    print(f"layout: wrote {out}, {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, "
          f"{len(drawing.cell.polygons)} shapes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
