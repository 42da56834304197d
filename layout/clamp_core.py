#!/usr/bin/env python3
"""Clamp core layout"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

# Sizes from cells/clamp_core.spice
STRING_W, STRING_L = 1.0, 3.8
SHUNT_GROUPS, SHUNT_FINGERS, SHUNT_FINGER_W, SHUNT_L = 10, 120, 10.0, 0.6
TRIM_SWITCHES = [  # name, gate, drain node, source node, w, l
    ("xtrim4", "TRIM4", "seg16", "seg8", 1.0, 0.45),
    ("xtrim3", "TRIM3", "seg8", "seg4", 1.0, 0.45),
    ("xtrim2", "TRIM2", "seg4", "seg2", 1.0, 0.45),
    ("xtrim1", "TRIM1", "seg2", "seg1", 1.0, 0.45),
    ("xtrim0", "TRIM0", "seg1", "VSS", 2.0, 0.45),
]
R3_W = 0.5
R3_UNIT_L = 240.4  # 125 kohm, half the schematic's unit, so the 3.5-unit fixed part is whole
# R3 from the gate down, each part named by its upper node, in units
R3_PARTS = [("gate", 7), ("seg16", 32), ("seg8", 16), ("seg4", 8), ("seg2", 4), ("seg1", 2)]
R3_DUMMIES = 2
CAP_W = CAP_L = 73.0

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


def snap(value):
    return round(value / GRID) * GRID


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

    def contacts(self, x0, y0, x1, y1):
        self.cut_array(CONT, x0, y0, x1, y1, 0.16, 0.2, 0.07)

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


def string_pmos(drawing, x, y):
    """Diode-connected pMOS in its own n-well, body tied to source by an n+ ring; returns nodes."""
    gap, ring = 1.2, 1.0
    device_x, device_y = x + 0.62 + ring + gap, y + 0.62 + ring + gap
    device = mos(drawing, device_x, device_y, STRING_W, STRING_L, 1)
    length = device["length"]
    source, drain = device["strips"]
    drawing.rect(PSD, device_x - 0.18, device_y - 0.4, device_x + length + 0.18, device_y + STRING_W + 0.6)

    # n+ ring and the well
    ring_x0, ring_y0 = device_x - gap - ring, device_y - gap - ring
    ring_x1, ring_y1 = device_x + length + gap + ring, device_y + STRING_W + gap + ring
    tap_ring(drawing, ring_x0, ring_y0, ring_x1, ring_y1, ring, p_type=False)
    drawing.rect(NWELL, ring_x0 - 0.62, ring_y0 - 0.62, ring_x1 + 0.62, ring_y1 + 0.62)
    drawing.rect(THICKOX, ring_x0 - 0.62, ring_y0 - 0.62, ring_x1 + 0.62, ring_y1 + 0.62)

    # Source to ring, gate to drain
    drawing.rect(METAL1, ring_x0 + ring - 0.1, device_y + 0.02, source + 0.15, device_y + STRING_W - 0.02)
    pad0, pad1 = device["pad"]
    drawing.rect(METAL1, drain - 0.15, device_y + STRING_W - 0.1, drain + 0.15, pad1)
    drawing.rect(METAL1, device["gates"][0][0], pad0, drain + 0.15, pad1)

    # Drain out on Metal2 over the ring, to the right
    drawing.rect(METAL2, drain - 0.25, device_y - 0.1, ring_x1 + 1.0, device_y + STRING_W + 0.1)
    column_vias(drawing, drain, device_y, device_y + STRING_W)

    # Source out on Metal2 from the ring's bottom side
    drawing.vias(0, ring_x0 + 0.2, ring_y0, ring_x0 + 2.6, ring_y0 + ring)
    outer = (ring_x0 - 0.62, ring_y0 - 0.62, ring_x1 + 0.62, ring_y1 + 0.62)
    return {"drain": (ring_x1 + 1.0, device_y + STRING_W / 2), "source": (ring_x0 + 0.2, ring_y0, ring_x0 + 2.6),
            "well": outer}


def shunt_group(drawing, x, y):
    """One shunt instance of SHUNT_FINGERS fingers; returns its bus and gate-bar positions."""
    w = SHUNT_FINGER_W
    device = mos(drawing, x, y, w, SHUNT_L, SHUNT_FINGERS)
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


def r3_array(drawing, x_right, y):
    """R3 as a row of equal rppd units, the chain starting at the right; returns the nodes."""
    pitch = 1.0
    units = sum(count for _, count in R3_PARTS)
    total = units + 2 * R3_DUMMIES
    x_left = x_right - total * pitch
    body0, body1 = y, y + R3_UNIT_L

    # Layers shared by the whole row
    drawing.rect(SALBLOCK, x_left - 0.2, body0, x_right - pitch + R3_W + 0.2, body1)
    drawing.rect(PSD, x_left - 0.18, body0 - 0.61, x_right - pitch + R3_W + 0.18, body1 + 0.61)
    drawing.rect(EXTBLOCK, x_left - 0.2, body0 - 0.61, x_right - pitch + R3_W + 0.2, body1 + 0.61)

    heads = []
    for slot in range(total):
        left = x_right - (slot + 1) * pitch
        drawing.rect(GATPOLY, left, body0 - 0.43, left + R3_W, body1 + 0.43)
        drawing.rect(POLYRES, left, body0, left + R3_W, body1)
        for head0 in (body0 - 0.43, body1 + 0.13):
            drawing.rect(CONT, left + 0.17, head0 + 0.07, left + 0.33, head0 + 0.23)
            drawing.rect(METAL1, left + 0.02, head0, left + 0.48, head0 + 0.3)
        heads.append((left, body0 - 0.43, body1 + 0.13))

    # Series chain: unit 1 starts at the top, so every tap lands on a bottom link
    nodes = {}
    chain = heads[R3_DUMMIES:R3_DUMMIES + units]
    boundaries = {}
    position = 0
    for name, count in R3_PARTS:
        boundaries[position] = name
        position += count
    nodes["gate"] = (chain[0][0], chain[0][2])
    for index in range(units - 1):
        left = chain[index][0]
        y_link = chain[index][1] if index % 2 == 0 else chain[index][2]
        drawing.rect(METAL1, chain[index + 1][0] + 0.02, y_link, left + 0.48, y_link + 0.3)
        if index + 1 in boundaries:
            nodes[boundaries[index + 1]] = ((chain[index + 1][0] + left + R3_W) / 2, y_link)
    nodes["VSS"] = (chain[-1][0], chain[-1][1])

    # Dummies at both ends
    dummies = heads[:R3_DUMMIES] + heads[R3_DUMMIES + units:]
    return {"nodes": nodes, "dummies": dummies, "x_left": x_left - 0.2,
            "x_right": x_right - pitch + R3_W + 0.2, "y0": body0 - 0.61, "y1": body1 + 0.61}


def mim_cap(drawing, x, y):
    """MIM from the rail (top plate, TopMetal1) to the shunt gate (bottom plate, Metal5)."""
    drawing.rect(MIM, x, y, x + CAP_W, y + CAP_L)
    drawing.rect(METAL5, x - 0.6, y - 0.6, x + CAP_W + 0.6, y + CAP_L + 0.6)
    drawing.rect(TOPMETAL1, x - 0.04, y - 0.04, x + CAP_W + 0.04, y + CAP_L + 0.04)
    drawing.cut_array(VMIM, x, y, x + CAP_W, y + CAP_L, 0.42, 0.84, 0.6)


def build(drawing):
    # Shunt groups, stacked
    group_pitch = SHUNT_FINGER_W + 10.5
    groups = [shunt_group(drawing, 0.0, index * group_pitch) for index in range(SHUNT_GROUPS)]
    length = groups[0]["length"]
    top_rail = groups[-1]["rail"]

    # Gate spine on Metal2 left of the groups, each gate bar strapped to it
    spine0, spine1 = -4.0, -2.6
    gate_top = (SHUNT_GROUPS - 1) * group_pitch + 110.0
    drawing.rect(METAL2, spine0, -1.0, spine1, gate_top)
    for index, group in enumerate(groups):
        pad0, pad1 = group["pad"]
        drawing.rect(METAL1, spine0, pad0, 0.34, pad1)
        for step in range(3):
            drawing.rect(VIA1, spine0 + 0.1 + step * 0.45, pad0 + 0.035, spine0 + 0.29 + step * 0.45, pad0 + 0.225)

    # Rail and ground spines on Metal4 over the groups
    middle = length / 2
    bottom = groups[0]["ground"][0]
    ring_y0 = -26.0
    drawing.slotted(METAL4, VIA3, 0.0, bottom, middle - 1.0, top_rail[1] + 9.0, [g["rail"] for g in groups], length)
    drawing.slotted(METAL4, VIA3, middle + 1.0, ring_y0, length + 8.0, top_rail[1] + 30.0,
                    [g["ground"] for g in groups] + [(ring_y0, ring_y0 + 3.0)], length)

    # R3 left of the spine, gate at its top right
    r3_right = spine0 - 6.0
    r3 = r3_array(drawing, r3_right, 0.0)
    nodes = r3["nodes"]
    gate_x, gate_y = nodes["gate"]
    drawing.rect(METAL1, gate_x + 0.02, gate_y, gate_x + 0.48, gate_y + 1.2)
    drawing.vias(0, gate_x - 0.2, gate_y + 0.8, gate_x + 0.7, gate_y + 1.4)
    drawing.rect(METAL2, gate_x - 0.2, gate_y + 0.8, spine1, gate_y + 1.4)

    # Substrate ring round R3 and the trim row, tied to the ground floor
    ring_x0, ring_x1 = r3["x_left"] - 3.0, r3["x_right"] + 1.6
    ring_y1 = r3["y1"] + 3.5
    tap_ring(drawing, ring_x0, ring_y0, ring_x1, ring_y1, 1.0, p_type=True)
    dummies = r3["dummies"]
    for left, bottom_head, top_head in dummies:
        drawing.rect(METAL1, left + 0.02, bottom_head, left + 0.48, top_head + 0.3)
    right_group = dummies[:R3_DUMMIES]
    left_group = dummies[R3_DUMMIES:]
    for head in (1, 2):
        y_head = dummies[0][head]
        drawing.rect(METAL1, ring_x0 + 0.5, y_head, max(d[0] for d in left_group) + 0.48, y_head + 0.3)
        drawing.rect(METAL1, min(d[0] for d in right_group) + 0.02, y_head, ring_x1 - 0.5, y_head + 0.3)

    # Foot of R3 to ground
    foot_x, foot_y = nodes["VSS"]
    drawing.rect(METAL1, foot_x + 0.02, foot_y, max(d[0] for d in left_group) + 0.48, foot_y + 0.3)

    # Trim switches in a row under R3, with a track per node on Metal3
    track_names = ["seg16", "seg8", "seg4", "seg2", "seg1"]
    track_y = {name: -3.0 - 1.2 * index for index, name in enumerate(track_names)}
    for name in track_names:
        tap_x, tap_y = nodes[name]
        y_track = track_y[name]
        drawing.rect(METAL2, tap_x - 0.2, y_track - 0.2, tap_x + 0.2, tap_y + 0.3)
        drawing.rect(VIA1, tap_x - 0.095, tap_y + 0.055, tap_x + 0.095, tap_y + 0.245)
        drawing.rect(VIA2, tap_x - 0.095, y_track - 0.095, tap_x + 0.095, y_track + 0.095)
    switch_y = -16.0
    switch_x = -48.0
    ground_track = -9.4
    terminals = {name: [nodes[name][0]] for name in track_names}
    terminals["VSS"] = [ring_x1 - 0.5]
    track_y["VSS"] = ground_track
    drawing.stack(0, 2, ring_x1 - 1.0, ground_track - 0.5, ring_x1, ground_track + 0.5)
    for name, gate, drain_node, source_node, w, l in TRIM_SWITCHES:
        device = mos(drawing, switch_x, switch_y, w, l, 1, gate_side="bottom")
        source, drain = device["strips"]
        for node, centre in ((drain_node, drain), (source_node, source)):
            column_vias(drawing, centre, switch_y + 0.1, switch_y + w - 0.1)
            y_track = track_y[node]
            drawing.rect(METAL2, centre - 0.2, switch_y + 0.1, centre + 0.2, y_track + 0.2)
            drawing.rect(VIA2, centre - 0.095, y_track - 0.095, centre + 0.095, y_track + 0.095)
            terminals[node].append(centre)
        drawing.rect(THICKOX, switch_x - 0.6, switch_y - 1.0, switch_x + device["length"] + 0.6, switch_y + w + 0.6)

        # Gate down to its pin on Metal2
        pad0, pad1 = device["pad"]
        gate_x = (device["gates"][0][0] + device["gates"][0][1]) / 2
        drawing.rect(VIA1, gate_x - 0.095, pad0 + 0.035, gate_x + 0.095, pad0 + 0.225)
        drawing.rect(METAL2, gate_x - 0.2, ring_y0 - 3.0, gate_x + 0.2, pad1)
        drawing.label(METAL2, gate, gate_x, ring_y0 - 2.5)
        switch_x += 6.0
    for name, xs in terminals.items():
        drawing.rect(METAL3, min(xs) - 0.2, track_y[name] - 0.2, max(xs) + 0.2, track_y[name] + 0.2)

    # Ring to the ground spine along the bottom on Metal3
    drawing.stack(0, 2, ring_x1 - 3.0, ring_y0, ring_x1, ring_y0 + 1.0)
    drawing.rect(METAL3, ring_x1 - 3.0, ring_y0, length, ring_y0 + 3.0)

    # String pMOS above the groups, chained left to right
    string_y = top_rail[1] + 14.0
    strings = []
    x = 2.0 + CAP_W + 8.0
    for index in range(3):
        strings.append(string_pmos(drawing, x, string_y))
        x += 15.0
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
    cap_x, cap_y = 2.0, top_rail[1] + 14.0
    mim_cap(drawing, cap_x, cap_y)
    drawing.rect(METAL5, spine0, cap_y, cap_x, cap_y + 6.0)
    drawing.stack(1, 4, spine0, cap_y, spine1, cap_y + 6.0)

    # Top plate down to the rail spine through a Metal5 island
    island0, island1 = top_rail[1] + 5.5, top_rail[1] + 9.0
    drawing.rect(TOPMETAL1, cap_x + 10.0, island0, cap_x + 40.0, cap_y)
    drawing.vias(4, cap_x + 10.0, island0, cap_x + 40.0, island1)
    drawing.vias(3, cap_x + 10.0, island0, cap_x + 40.0, island1)

    # Ports on metal
    drawing.label(METAL4, "VRECT", middle / 2, top_rail[1] + 4.0)
    drawing.label(METAL4, "VSS", middle + length / 4, top_rail[1] + 4.0)


def main():
    parser = argparse.ArgumentParser(description="Draw the clamp core")
    parser.add_argument("--out", default="build/gds/clamp_core.gds")
    args = parser.parse_args()

    # Show the schematic's changes, which the size table above must follow
    notes = Path(__file__).resolve().parent.parent / "build" / "notes" / "clamp_core.txt"
    if notes.exists():
        print(f"layout: schematic changes in {notes}:\n{notes.read_text()}", flush=True)

    drawing = Drawing("clamp_core")
    build(drawing)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(out))
    box = drawing.cell.bounding_box()
    print(f"layout: wrote {out}, {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, "
          f"{len(drawing.cell.polygons)} shapes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
