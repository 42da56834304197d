#!/usr/bin/env python3
"""Rectifier layout"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clamp_core import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5,  # noqa: E402
                        MIM, NWELL, POLYRES, PSD, SALBLOCK, THICKOX, TOPMETAL1, VIA1, VIA2,
                        VIA3, VIA4, VMIM, Drawing, SchematicError, column_contacts, column_vias,
                        mos, snap)
from subckt import read_subckt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "rect.spice"
PORTS = ["LA", "LB", "VRECT", "RUN", "RUNB", "VSS"]

# Side A as drawn, (drain, gate, source, body) or (plus, minus, body) and model.
# Side B is its mirror image, named and wired by SIDE_B.
SIDE_A = {
    "xpass_a1": (("VRECT", "gate_a", "LA", "well_a"), "sg13_hv_pmos"),
    "xpass_a2": (("VRECT", "gate_a", "LA", "well_a"), "sg13_hv_pmos"),
    "xpass_a3": (("VRECT", "gate_a", "LA", "well_a"), "sg13_hv_pmos"),
    "xwell_a1": (("well_a", "VRECT", "LA", "well_a"), "sg13_hv_pmos"),
    "xwell_a2": (("well_a", "LA", "VRECT", "well_a"), "sg13_hv_pmos"),
    "xwcap_a": (("well_a", "VSS"), "cap_cmim"),
    "xgnd_a1": (("LA", "LB", "VSS", "VSS"), "sg13_hv_nmos"),
    "xgnd_a2": (("LA", "LB", "VSS", "VSS"), "sg13_hv_nmos"),
    "xin_a": (("sense_a", "sense_a", "LA", "LA"), "sg13_hv_pmos"),
    "xref_a": (("cmp_a", "sense_a", "VRECT", "VRECT"), "sg13_hv_pmos"),
    "xsink_a1": (("sense_a", "bias", "VSS", "VSS"), "sg13_hv_nmos"),
    "xsink_a2": (("cmp_a", "bias", "VSS", "VSS"), "sg13_hv_nmos"),
    "xfloor_a": (("LA", "bias", "VSS", "VSS"), "sg13_hv_nmos"),
    "xkeep_a": (("cmp_a", "on_a", "keep_a", "VSS"), "sg13_hv_nmos"),
    "xsink_a3": (("keep_a", "bias", "VSS", "VSS"), "sg13_hv_nmos"),
    "xhold_a": (("cmp_a", "RUN", "VRECT", "VRECT"), "sg13_hv_pmos"),
    "xcmp_cap_a": (("cmp_a", "VSS"), "cap_cmim"),
    "xinv_an": (("drv_a", "cmp_a", "VSS", "VSS"), "sg13_hv_nmos"),
    "xinv_ap": (("drv_a", "cmp_a", "VRECT", "VRECT"), "sg13_hv_pmos"),
    "xbuf_an": (("gate_a", "drv_a", "VSS", "VSS"), "sg13_hv_nmos"),
    "xbuf_ap": (("gate_a", "drv_a", "VRECT", "VRECT"), "sg13_hv_pmos"),
    "xon_an": (("on_a", "gate_a", "VSS", "VSS"), "sg13_hv_nmos"),
    "xon_ap": (("on_a", "gate_a", "VRECT", "VRECT"), "sg13_hv_pmos"),
}
SIDE_B = {"LA": "LB", "LB": "LA", "well_a": "well_b", "gate_a": "gate_b", "sense_a": "sense_b",
          "cmp_a": "cmp_b", "keep_a": "keep_b", "drv_a": "drv_b", "on_a": "on_b"}
CENTRE = {
    "xbias_sw": (("bias_top", "RUNB", "VRECT", "VRECT"), "sg13_hv_pmos"),
    "xbias_r": (("bias_top", "bias", "VSS"), "rppd"),
    "xbias_d": (("bias", "bias", "VSS", "VSS"), "sg13_hv_nmos"),
    "xbias_off": (("bias", "RUNB", "VSS", "VSS"), "sg13_hv_nmos"),
}

# Row of small devices, left to right from the outer edge of side A: the buffer nMOS, the pMOS
# in their VRECT well, the comparator's nMOS with the sinks, and the coil-side pair in its ring
OUTER_NMOS = ["xbuf_an", "xon_an"]
VRECT_WELL = ["xbuf_ap", "xon_ap", "xinv_ap", "xhold_a", "xref_a"]
SINKS = ["xsink_a2", "xsink_a1", "xsink_a3"]
INNER_NMOS = ["xinv_an", "xkeep_a"] + SINKS
COIL_NMOS = ["xfloor_a"]

# Channel tracks on Metal3, one a net, above (upper) and below (lower) the row of small devices.
# The comparator nets take the tracks nearest the row, because most of their capacitance is in
# the Metal2 risers and drops, and the rails, LA and the centre's tracks lie farther out. The
# slots of the nets moved into the row stay empty, so the channel keeps its height.
UPPER = ["cmp_a", "keep_a", "sense_a", "drv_a", "on_a", "gate_a", "bias_top", "bias_up", "LA", "VSS", "VRECT"]
LOWER = ["RUNB", "bias", "RUN", "gate_a", "on_a", "drv_a", "sense_a", "cmp_a"]
SHARED = {"VRECT", "VSS", "bias", "RUN"}

# Nets whose upper tracks run inside the row, in the band that the 10 um buffer pMOS leaves above
# the short devices. Their risers end there instead of climbing to the upper channel. The
# comparator output stays in the channel, because the node needs its wiring capacitance.
IN_ROW = ["sense_a", "drv_a", "on_a", "keep_a"]

# Links between the channels on Metal2, in the gaps either side of the pMOS well
OUTER_LINKS = ["gate_a", "drv_a"]
INNER_LINKS = ["cmp_a", "sense_a", "on_a"]

# Half-width of a signal track
SIGNAL_TRACK = 0.15

# Height kept between the upper channel and the resistor row. It holds the resistor, the top
# ports and the outline where the macro's assembly expects them.
TOP_ROOM = 7.1

# Bias resistor drawn as this many equal straight pieces in series
RESISTOR_PIECES = 80

# Sheet resistance of Metal2 to Metal4 (ohm per square), and a side's average and crest current
# in the full-field top bench
SHEET_OHM = 0.103
SIDE_AVERAGE_MA = 4.0
SIDE_CREST_MA = 17.0
# Project design rule for the average current in Metal1 to Metal4
MA_PER_UM = 1.0


@dataclass
class Part:
    w: float
    l: float
    fingers: int


def drawn_wiring():
    wiring = dict(CENTRE)
    for name, (nodes, model) in SIDE_A.items():
        wiring[name] = (nodes, model)
        wiring[name.replace("_a", "_b")] = (tuple(SIDE_B.get(node, node) for node in nodes), model)
    return wiring


def read_sizes(path=SCHEMATIC):
    """Sizes of every device, checked against the drawn wiring and the matching."""
    ports, devices = read_subckt(path, "rect")

    # Ports and wiring as drawn
    if sorted(ports) != sorted(PORTS):
        raise SchematicError(f"ports {' '.join(ports)}, the layout labels {' '.join(PORTS)}")
    wiring = drawn_wiring()
    if set(devices) != set(wiring):
        extra = sorted(set(devices) - set(wiring))
        missing = sorted(set(wiring) - set(devices))
        raise SchematicError(f"devices not drawn {extra}, drawn but missing {missing}")
    for name, (nodes, model) in wiring.items():
        device = devices[name]
        if device.model != model or tuple(device.nodes) != nodes:
            raise SchematicError(f"{name} is {' '.join(device.nodes)} {device.model}, "
                                 f"the layout draws {' '.join(nodes)} {model}")

    # Sizes
    parts = {}
    for name, device in devices.items():
        parts[name] = Part(round(device.um("w"), 6), round(device.um("l"), 6), int(device.params.get("ng", 1)))

    # Arrays and matched groups
    def same(names, what):
        found = {(parts[name].w, parts[name].l, parts[name].fingers) for name in names}
        if len(found) != 1:
            raise SchematicError(f"{', '.join(names)} differ in size, and the layout draws them as {what}")

    same(["xpass_a1", "xpass_a2", "xpass_a3"], "one array")
    same(["xgnd_a1", "xgnd_a2"], "one array")
    same(["xin_a", "xref_a"], "a matched pair")
    same(["xwell_a1", "xwell_a2"], "a pair")
    lengths = {parts[name].l for name in SINKS + COIL_NMOS + ["xbias_d"]}
    if len(lengths) != 1:
        raise SchematicError("the bias mirror devices differ in L, and the layout draws them side by side")

    # Side B equal to side A
    for name in SIDE_A:
        twin = name.replace("_a", "_b")
        if parts[twin] != parts[name]:
            raise SchematicError(f"{twin} differs from {name}, and the sides are drawn as mirror images")

    # Finger counts and resistor pieces as drawn
    for name in ("xpass_a1", "xgnd_a1"):
        if parts[name].fingers < 2 or parts[name].fingers % 2:
            raise SchematicError(f"{name} has {parts[name].fingers} fingers, the layout draws an even number")
    for name, part in parts.items():
        if name.startswith("xpass") or name.startswith("xgnd"):
            continue
        if part.fingers != 1 and not name.startswith("xbias_r"):
            raise SchematicError(f"{name} has {part.fingers} fingers, the layout draws one")
    piece = parts["xbias_r"].l / RESISTOR_PIECES
    if abs(snap(piece) - piece) > 1e-6:
        raise SchematicError(f"xbias_r of {parts['xbias_r'].l:g} um is no whole number of {RESISTOR_PIECES} "
                             "pieces on the drawing grid")
    return parts


# ---- drawing helpers ----------------------------------------------------------------

def ring(drawing, x0, y0, x1, y1, width, p_type, open_right=False):
    """Tap ring of diffusion, contacts and Metal1; open_right leaves the right side to a mirror image."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0 + width, x0 + width, y1 - width)]
    if not open_right:
        sides.append((x1 - width, y0 + width, x1, y1 - width))
    for sx0, sy0, sx1, sy1 in sides:
        drawing.rect(ACTIV, sx0, sy0, sx1, sy1)
        drawing.rect(METAL1, sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        drawing.cut_array(CONT, sx0, sy0, sx1, sy1, 0.16, 0.2, 0.1)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        drawing.cut_array(CONT, sx0, sy0 + 0.2, sx1, sy1 - 0.2, 0.16, 0.2, 0.1)
    if p_type:
        right = x1 if open_right else x1 + 0.1
        drawing.rect(PSD, x0 - 0.1, y0 - 0.1, right, y0 + width + 0.1)
        drawing.rect(PSD, x0 - 0.1, y1 - width - 0.1, right, y1 + 0.1)
        drawing.rect(PSD, x0 - 0.1, y0, x0 + width + 0.1, y1)
        if not open_right:
            drawing.rect(PSD, x1 - width - 0.1, y0, x1 + 0.1, y1)


def via_cuts(drawing, layer, x0, y0, x1, y1):
    drawing.cut_array(layer, x0, y0, x1, y1, 0.19, 0.31, 0.1)


def array_row(drawing, part, x, y, gate_side, even, odd, buses):
    """One instance of many fingers, its even strips strapped to the bus of one net, odd ones to the other."""
    w = part.w / part.fingers
    device = mos(drawing, x, y, w, part.l, part.fingers, gate_side=gate_side)
    for index, centre in enumerate(device["strips"]):
        column_vias(drawing, centre, y + 0.1, y + w - 0.1)
        net = even if index % 2 == 0 else odd
        bus0, bus1 = buses[net]
        if bus1 < y:
            drawing.rect(METAL2, centre - 0.18, bus0, centre + 0.18, y + w - 0.05)
        else:
            drawing.rect(METAL2, centre - 0.18, y + 0.05, centre + 0.18, bus1)
        drawing.cut_array(VIA2, centre - 0.18, bus0 + 0.2, centre + 0.18, bus1 - 0.2, 0.19, 0.31, 0.05)
    return device


def small(drawing, name, part, x, y, p_type):
    """Single-finger device with its gate pad below; returns its terminals."""
    device = mos(drawing, x, y, part.w, part.l, 1, gate_side="bottom")
    if p_type:
        drawing.rect(PSD, x - 0.18, y - 0.6, x + device["length"] + 0.18, y + part.w + 0.4)
    left, right = device["strips"]
    g0, g1 = device["gates"][0]
    for centre in (left, right):
        column_vias(drawing, centre, y + 0.1, y + part.w - 0.1)
    return {"name": name, "x": x, "y": y, "w": part.w, "length": device["length"], "left": left,
            "right": right, "gate": (g0 + g1) / 2, "pad": device["pad"]}


def rise(drawing, centre, y_from, y_track):
    # Metal2 from a strip up to its track, and the via onto it
    drawing.rect(METAL2, centre - 0.18, y_from, centre + 0.18, y_track + 0.25)
    drawing.rect(VIA2, centre - 0.095, y_track - 0.095, centre + 0.095, y_track + 0.095)


def drop(drawing, centre, pad, y_track):
    # Metal2 from a gate pad down to its track
    pad0, pad1 = pad
    drawing.rect(VIA1, centre - 0.095, pad0 + 0.035, centre + 0.095, pad0 + 0.225)
    drawing.rect(METAL2, centre - 0.18, y_track - 0.25, centre + 0.18, pad1)
    drawing.rect(VIA2, centre - 0.095, y_track - 0.095, centre + 0.095, y_track + 0.095)


def ring_tap(drawing, centre, y0, y1, y_track):
    # Metal2 from the top side of a ring up to its track
    drawing.rect(METAL2, centre - 0.2, y0, centre + 0.2, y_track + 0.25)
    drawing.cut_array(VIA1, centre - 0.2, y0, centre + 0.2, y1, 0.19, 0.31, 0.05)
    drawing.rect(VIA2, centre - 0.095, y_track - 0.095, centre + 0.095, y_track + 0.095)


def well_group(drawing, devices, y_row, tallest):
    """n+ ring and n-well round a row of pMOS; returns the ring and well boxes."""
    x0 = devices[0]["x"] - 2.2
    x1 = devices[-1]["x"] + devices[-1]["length"] + 2.2
    box = (x0, y_row - 2.6, x1, y_row + tallest + 2.2)
    ring(drawing, *box, 1.0, p_type=False)
    well = (box[0] - 0.62, box[1] - 0.62, box[2] + 0.62, box[3] + 0.62)
    drawing.rect(NWELL, *well)
    return box, well


def mim(drawing, x, y, width, height):
    drawing.rect(MIM, x, y, x + width, y + height)
    drawing.rect(METAL5, x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    drawing.rect(TOPMETAL1, x - 0.04, y - 0.04, x + width + 0.04, y + height + 0.04)
    drawing.cut_array(VMIM, x, y, x + width, y + height, 0.42, 0.84, 0.6)


# ---- side A ---------------------------------------------------------------------------

@dataclass
class Frame:
    half: float
    y_row: float
    upper: dict
    lower: dict
    top: float
    vss_bar: tuple
    bar: tuple
    ground_spine: tuple
    la_bar: tuple


def draw_side(drawing, parts):
    """Side A from the outer edge (x = 0) to the block's axis, with its half of the shared wiring."""
    pass_part, ground_part = parts["xpass_a1"], parts["xgnd_a1"]
    pass_w = pass_part.w / pass_part.fingers
    ground_w = ground_part.w / ground_part.fingers
    spans = {}

    # Ground switch array in its substrate ring, LA bus between the two instances
    x_array = 7.32
    band = 8.0
    gy0 = band + 2.0
    bus_vss_low = (gy0 + 1.3, gy0 + 4.3)
    g1_y = gy0 + 5.8
    bus_la_ground = (g1_y + ground_w + 1.5, g1_y + ground_w + 4.5)
    g2_y = bus_la_ground[1] + 1.5
    bus_vss_high = (g2_y + ground_w + 1.5, g2_y + ground_w + 4.5)
    gy1 = bus_vss_high[1] + 1.3
    ground_buses = {"VSS": bus_vss_low, "LA": bus_la_ground}
    g1 = array_row(drawing, ground_part, x_array, g1_y, "top", "VSS", "LA", ground_buses)
    ground_buses = {"VSS": bus_vss_high, "LA": bus_la_ground}
    g2 = array_row(drawing, ground_part, x_array, g2_y, "bottom", "VSS", "LA", ground_buses)
    ground_end = x_array + g1["length"]

    # Sources onto the ring at both ends of the array
    for index, centre in enumerate(g1["strips"]):
        if index % 2 == 0:
            drawing.rect(METAL2, centre - 0.18, gy0, centre + 0.18, g1_y)
            drawing.cut_array(VIA1, centre - 0.18, gy0 + 0.05, centre + 0.18, gy0 + 0.95, 0.19, 0.31, 0.05)
            drawing.rect(METAL2, centre - 0.18, g2_y + ground_w, centre + 0.18, gy1)
            drawing.cut_array(VIA1, centre - 0.18, gy1 - 0.95, centre + 0.18, gy1 - 0.05, 0.19, 0.31, 0.05)

    # Gate spine of the ground switches at the inner end, down into the bottom band
    spine = (ground_end + 1.0, ground_end + 2.0)
    xg_r = spine[1] + 2.0
    for device in (g1, g2):
        pad0, pad1 = device["pad"]
        drawing.rect(METAL1, device["gates"][-1][0], pad0, spine[1], pad1)
        drawing.cut_array(VIA1, spine[0], pad0, spine[1], pad1, 0.19, 0.31, 0.035)
    drawing.rect(METAL2, spine[0], 1.0, spine[1], g2["pad"][1])
    ring(drawing, 0.0, gy0, xg_r, gy1, 1.0, p_type=True)
    drawing.rect(THICKOX, -0.3, gy0 - 0.3, xg_r + 0.3, gy1 + 0.3)
    for bus in (bus_vss_low, bus_vss_high):
        drawing.rect(METAL3, x_array, bus[0], xg_r, bus[1])
    drawing.rect(METAL3, x_array, bus_la_ground[0], ground_end, bus_la_ground[1])

    # VSS bar over the whole width between the ground switches and the pass devices
    vss_bar = (gy1 + 2.0, gy1 + 10.0)

    # Pass array in its well, the well switches at the inner end
    py0 = vss_bar[1] + 3.5
    yr = py0 + 4.12
    xr0 = 4.12
    bus_la_low = (yr - 1.0, yr + 2.0)
    p1_y = yr + 2.5
    bus_vrect_low = (p1_y + pass_w + 1.5, p1_y + pass_w + 4.5)
    p2_y = bus_vrect_low[1] + 1.5
    bus_la_high = (p2_y + pass_w + 1.5, p2_y + pass_w + 4.5)
    p3_y = bus_la_high[1] + 1.5
    bus_vrect_high = (p3_y + pass_w + 1.0, p3_y + pass_w + 4.0)
    rows = [
        (p1_y, "bottom", "LA", "VRECT", {"LA": bus_la_low, "VRECT": bus_vrect_low}),
        (p2_y, "top", "LA", "VRECT", {"LA": bus_la_high, "VRECT": bus_vrect_low}),
        (p3_y, "bottom", "LA", "VRECT", {"LA": bus_la_high, "VRECT": bus_vrect_high}),
    ]
    passes = [array_row(drawing, pass_part, x_array, y, side, even, odd, buses)
              for y, side, even, odd, buses in rows]
    pass_end = x_array + passes[0]["length"]
    for y, *_ in rows:
        drawing.rect(PSD, x_array - 0.18, y - 0.6, pass_end + 0.18, y + pass_w + 0.6)

    # Well taps between the rows, so that every p+ point lies within 20 um of one (LU.a)
    for y in ((p1_y + pass_w + p2_y) / 2, (p2_y + pass_w + p3_y) / 2):
        drawing.rect(ACTIV, x_array, y - 0.5, pass_end, y + 0.5)
        drawing.rect(METAL1, x_array, y - 0.5, pass_end, y + 0.5)
        drawing.cut_array(CONT, x_array, y - 0.5, pass_end, y + 0.5, 0.16, 0.2, 0.1)

    # Well switches either side of a well tap, gates and sources on the buses above and below
    well_part = parts["xwell_a1"]
    switch_y = p2_y + (pass_w - well_part.w) / 2
    x_switch = pass_end + 1.5
    first = mos(drawing, x_switch, switch_y, well_part.w, well_part.l, 1, gate_side="bottom")
    tap_x = x_switch + first["length"] + 0.68
    second_x = tap_x + 1.0 + 0.68
    second = mos(drawing, second_x, switch_y, well_part.w, well_part.l, 1, gate_side="top")
    for device, x in ((first, x_switch), (second, second_x)):
        drawing.rect(PSD, x - 0.18, switch_y - 0.5, x + device["length"] + 0.18, switch_y + well_part.w + 0.5)
    for centre in (first["strips"][0], second["strips"][1]):
        column_vias(drawing, centre, switch_y + 0.1, switch_y + well_part.w - 0.1)
    drawing.rect(ACTIV, tap_x, switch_y, tap_x + 1.0, switch_y + well_part.w)
    column_contacts(drawing, tap_x + 0.5, switch_y, switch_y + well_part.w)
    drawing.rect(METAL1, first["strips"][1] - 0.15, switch_y + 0.02, second["strips"][0] + 0.15,
                 switch_y + well_part.w - 0.02)
    # First switch with its source up on LA and its gate down on VRECT, the second the other way round
    left, right = first["strips"]
    drawing.rect(METAL2, left - 0.18, switch_y + 0.05, left + 0.18, bus_la_high[1])
    drawing.cut_array(VIA2, left - 0.18, bus_la_high[0] + 0.2, left + 0.18, bus_la_high[1] - 0.2, 0.19, 0.31, 0.05)
    gate = sum(first["gates"][0]) / 2
    pad0, pad1 = first["pad"]
    drawing.rect(VIA1, gate - 0.095, pad0 + 0.035, gate + 0.095, pad0 + 0.225)
    drawing.rect(METAL2, gate - 0.18, bus_vrect_low[0], gate + 0.18, pad1)
    drawing.cut_array(VIA2, gate - 0.18, bus_vrect_low[0] + 0.2, gate + 0.18, bus_vrect_low[1] - 0.2, 0.19, 0.31, 0.05)
    left, right = second["strips"]
    drawing.rect(METAL2, right - 0.18, bus_vrect_low[0], right + 0.18, switch_y + well_part.w - 0.05)
    drawing.cut_array(VIA2, right - 0.18, bus_vrect_low[0] + 0.2, right + 0.18, bus_vrect_low[1] - 0.2, 0.19, 0.31, 0.05)
    gate = sum(second["gates"][0]) / 2
    pad0, pad1 = second["pad"]
    drawing.rect(VIA1, gate - 0.095, pad1 - 0.225, gate + 0.095, pad1 - 0.035)
    drawing.rect(METAL2, gate - 0.18, pad0, gate + 0.18, bus_la_high[1])
    drawing.cut_array(VIA2, gate - 0.18, bus_la_high[0] + 0.2, gate + 0.18, bus_la_high[1] - 0.2, 0.19, 0.31, 0.05)

    # Well ring, substrate guard ring, buses out to the switches
    xr1 = second_x + second["length"] + 2.0
    ring(drawing, xr0 - 1.0, yr - 1.0, xr1 + 1.0, bus_vrect_high[0] + 0.5 + 1.0, 1.0, p_type=False)
    well_box = (xr0 - 1.62, yr - 1.62, xr1 + 1.62, bus_vrect_high[0] + 1.5 + 0.62)
    drawing.rect(NWELL, *well_box)
    py1 = well_box[3] + 2.5
    if xr1 + 4.12 > xg_r:
        raise ValueError("the pass well is wider than the ground array")
    ring(drawing, 0.0, py0, xg_r, py1, 1.0, p_type=True)
    drawing.rect(THICKOX, -0.3, py0 - 0.3, xg_r + 0.3, py1 + 0.3)
    for bus in (bus_la_low, bus_vrect_low, bus_vrect_high):
        drawing.rect(METAL3, x_array, bus[0], xr1, bus[1])
    drawing.rect(METAL3, xr0 + 1.78, bus_la_high[0], xr1, bus_la_high[1])

    # Pass gate spine at the outer end, LA riser beside it
    gate_spine = (xr0 + 0.5, xr0 + 1.5)
    la_riser = (xr0 + 1.9, xr0 + 2.5)
    for device in passes:
        pad0, pad1 = device["pad"]
        drawing.rect(METAL1, gate_spine[0], pad0, device["gates"][0][1], pad1)
        drawing.cut_array(VIA1, gate_spine[0], pad0, gate_spine[1], pad1, 0.19, 0.31, 0.035)
    drawing.cut_array(VIA2, la_riser[0], bus_la_high[0] + 0.2, la_riser[1], bus_la_high[1] - 0.2, 0.19, 0.31, 0.05)

    # Strap stripes on Metal4: LA on even columns, VSS below and VRECT above on odd ones.
    # LA passes under the VSS bar on Metal3.
    half = xg_r + 33.0
    stripe_x1 = x_array + g1["length"]
    count = 10
    width = (stripe_x1 - x_array - (count - 1) * 1.0) / count
    bar = (bus_vrect_high[0], bus_vrect_high[0] + 14.0)
    la_stripes, vrect_stripes = [], []
    for index in range(count):
        sx0 = x_array + index * (width + 1.0)
        sx1 = sx0 + width
        if index % 2 == 0:
            drawing.rect(METAL4, sx0, 0.0, sx1, vss_bar[0] - 1.0)
            drawing.rect(METAL4, sx0, vss_bar[1] + 1.0, sx1, bus_la_high[1])
            drawing.rect(METAL3, sx0, gy1 - 0.3, sx1, vss_bar[1] + 2.6)
            via_cuts(drawing, VIA3, sx0, gy1 - 0.3, sx1, vss_bar[0] - 1.0)
            via_cuts(drawing, VIA3, sx0, vss_bar[1] + 1.0, sx1, vss_bar[1] + 2.6)
            for bus in (bus_la_ground, bus_la_low, bus_la_high):
                via_cuts(drawing, VIA3, sx0, bus[0], min(sx1, xr1 - 0.2), bus[1])
            la_stripes.append((sx0, sx1))
        else:
            drawing.rect(METAL4, sx0, gy0, sx1, vss_bar[1])
            for bus in (bus_vss_low, bus_vss_high):
                via_cuts(drawing, VIA3, sx0, bus[0], sx1, bus[1])
            drawing.rect(METAL4, sx0, bus_vrect_low[0], sx1, bar[1])
            via_cuts(drawing, VIA3, sx0, bus_vrect_low[0], min(sx1, xr1 - 0.2), bus_vrect_low[1])
            vrect_stripes.append((sx0, sx1))
    via_cuts(drawing, VIA3, x_array, bus_vrect_high[0], xr1, bus_vrect_high[1])

    # Guard ring onto the centre riser
    drawing.vias(0, xg_r - 1.0, yr + 0.5, xg_r, yr + 2.0)
    drawing.rect(METAL2, xg_r - 1.0, yr + 0.5, half, yr + 2.0)

    # Well capacitor between the well and the axis, its top plate out to the well tap
    cap = parts["xwcap_a"]
    cap_x, cap_y = xg_r + 8.0, yr + 4.0
    mim(drawing, cap_x, cap_y, cap.w, cap.l)
    drawing.rect(METAL5, cap_x - 0.6, cap_y - 0.6, half, cap_y + cap.l + 0.6)
    island = (xg_r + 1.5, switch_y - 1.5, xg_r + 5.5, switch_y + 2.5)
    drawing.vias(4, *island)
    drawing.stack(2, 4, *island)
    drawing.rect(TOPMETAL1, island[2], island[1], cap_x + 0.04, island[3])
    drawing.stack(0, 2, tap_x, switch_y, tap_x + 1.0, switch_y + well_part.w)
    drawing.rect(METAL3, tap_x, switch_y + 0.3, island[2], switch_y + well_part.w - 0.3)
    drawing.stack(1, 4, half - 3.2, cap_y + 1.0, half - 0.2, cap_y + 5.0)
    drawing.rect(METAL5, half - 3.2, cap_y + 1.0, half, cap_y + 5.0)

    # Row of small devices above the pass well, channels below and above it
    y_lower = py1 + 1.5
    lower = {net: y_lower + index * 1.0 for index, net in enumerate(LOWER)}
    y_row = y_lower + len(LOWER) + 2.0
    tallest = max(parts[name].w for name in OUTER_NMOS + VRECT_WELL + INNER_NMOS + COIL_NMOS + ["xin_a"])
    corner_top = y_row + tallest + 2.2 + 0.62 + 1.5 + 1.0
    y_upper = corner_top + 1.5
    upper = {net: y_upper + index * 1.0 for index, net in enumerate(UPPER)}

    # Move the sense, driver and hysteresis nets into the band over the short devices
    for index, net in enumerate(IN_ROW):
        upper[net] = y_row + 3.0 + index * 1.0
    terminals = []  # (net, channel, x, y from)

    def place(names, x, p_type):
        placed = []
        for name in names:
            device = small(drawing, name, parts[name], x, y_row, p_type)
            placed.append(device)
            x += device["length"] + 1.0
        return placed, x - 1.0

    def connect(device):
        drain, gate, source = SIDE_A[device["name"]][0][:3]
        top = device["y"] + 0.05
        terminals.append((drain, "upper", device["left"], top))
        terminals.append((source, "upper", device["right"], top))
        terminals.append((gate, "lower", device["gate"], device["pad"]))

    def link(net, x):
        drawing.rect(METAL2, x - 0.2, lower[net] - 0.25, x + 0.2, upper[net] + 0.25)
        for y in (lower[net], upper[net]):
            drawing.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        spans.setdefault((net, "lower"), []).append(x)
        spans.setdefault((net, "upper"), []).append(x)

    # Buffer nMOS at the outer end, next to the pass gate spine
    outer, x = place(OUTER_NMOS, 9.82, False)
    for index, net in enumerate(OUTER_LINKS):
        link(net, x + 1.0 + index * 1.0)

    # Driver and comparator pMOS in their VRECT well
    well_edge = x + len(OUTER_LINKS) * 1.0 + 1.5
    pmos, x = place(VRECT_WELL, well_edge + 0.62 + 2.2, True)
    vrect_box, vrect_well = well_group(drawing, pmos, y_row, tallest)
    terminals.append(("VRECT", "ring", vrect_box[0] + 0.5, (vrect_box[3] - 1.0, vrect_box[3])))
    for index, net in enumerate(INNER_LINKS):
        link(net, vrect_well[2] + 0.8 + index * 1.0)

    # Inverter, hysteresis switch and the matched sinks in the comparator's corner
    inner, x = place(INNER_NMOS, vrect_well[2] + 0.8 + len(INNER_LINKS) * 1.0 + 0.6, False)

    # Coil-side pair in its own guard ring: input device in a well on LA, floor sink beside
    coil_x0 = x + 2.0
    xin = small(drawing, "xin_a", parts["xin_a"], coil_x0 + 1.0 + 1.5 + 0.62 + 1.0 + 1.2, y_row, True)
    la_box, la_well = well_group(drawing, [xin], y_row, parts["xin_a"].w)
    terminals.append(("LA", "ring", la_box[0] + 0.5, (la_box[3] - 1.0, la_box[3])))
    coil_nmos, x = place(COIL_NMOS, la_well[2] + 2.0, False)
    coil_box = (coil_x0, y_row - 2.6 - 0.62 - 1.5 - 1.0, x + 1.5 + 1.0, la_well[3] + 1.5 + 1.0)
    ring(drawing, *coil_box, 1.0, p_type=True)
    terminals.append(("VSS", "ring", coil_box[0] + 0.5, (coil_box[3] - 1.0, coil_box[3])))
    for device in outer + pmos + inner + [xin] + coil_nmos:
        connect(device)
    corner_end = coil_box[2] + 1.0

    # Corner ring over the whole row, open at the axis for the mirror image
    corner_box = (0.0, y_row - 7.5, half, corner_top)
    ring(drawing, *corner_box, 1.0, p_type=True, open_right=True)
    drawing.rect(THICKOX, -0.3, corner_box[1] - 0.3, half, corner_box[3] + 0.3)
    terminals.append(("VSS", "ring", 2.0, (corner_box[3] - 1.0, corner_box[3])))

    # Terminals up and down to their tracks
    for net, channel, x, start in terminals:
        if channel == "ring":
            ring_tap(drawing, x, start[0], start[1], upper[net])
            spans.setdefault((net, "upper"), []).append(x)
        elif channel == "upper":
            rise(drawing, x, start, upper[net])
            spans.setdefault((net, "upper"), []).append(x)
        else:
            drop(drawing, x, start, lower[net])
            spans.setdefault((net, "lower"), []).append(x)

    # Pass gate and LA from the pass array up to the channels
    drawing.rect(METAL2, gate_spine[0], passes[0]["pad"][0], gate_spine[1], lower["gate_a"] + 0.25)
    drawing.rect(VIA2, sum(gate_spine) / 2 - 0.095, lower["gate_a"] - 0.095, sum(gate_spine) / 2 + 0.095,
                 lower["gate_a"] + 0.095)
    spans[("gate_a", "lower")].append(sum(gate_spine) / 2)
    drawing.rect(METAL2, la_riser[0], bus_la_high[0], la_riser[1], upper["LA"] + 0.25)
    drawing.rect(VIA2, sum(la_riser) / 2 - 0.095, upper["LA"] - 0.095, sum(la_riser) / 2 + 0.095, upper["LA"] + 0.095)
    spans[("LA", "upper")].append(sum(la_riser) / 2)

    # Comparator load capacitor above the upper channel, clear of the ports
    cmp_cap = parts["xcmp_cap_a"]
    cap_x = pmos[-1]["x"]
    cap_y = upper[UPPER[-1]] + 2.5
    mim(drawing, cap_x, cap_y, cmp_cap.w, cmp_cap.l)
    drawing.rect(METAL5, cap_x - 0.6, upper["VSS"] - 0.5, cap_x + 1.6, cap_y)
    drawing.rect(METAL4, cap_x - 0.6, upper["VSS"] - 0.5, cap_x + 1.6, upper["VSS"] + 2.0)
    via_cuts(drawing, VIA3, cap_x - 0.6, upper["VSS"] - 0.25, cap_x + 1.6, upper["VSS"] + 0.25)
    drawing.cut_array(VIA4, cap_x - 0.6, upper["VSS"] + 1.0, cap_x + 1.6, upper["VSS"] + 2.0, 0.19, 0.31, 0.1)
    spans[("VSS", "upper")].append(cap_x)
    top_x = cap_x + cmp_cap.w + 2.4
    top_island = (top_x, cap_y + 0.6, top_x + 2.4, cap_y + 3.0)
    drawing.vias(4, *top_island)
    drawing.rect(TOPMETAL1, cap_x + cmp_cap.w, top_island[1], top_x, top_island[3])
    drawing.rect(METAL5, top_x, upper["cmp_a"] - 0.5, top_x + 2.4, top_island[3])
    drawing.rect(METAL4, top_x, upper["cmp_a"] - 0.5, top_x + 2.4, upper["cmp_a"] + 2.0)
    drawing.rect(METAL3, top_x, upper["cmp_a"] - 0.25, top_x + 2.4, upper["cmp_a"] + 0.25)
    via_cuts(drawing, VIA3, top_x, upper["cmp_a"] - 0.25, top_x + 2.4, upper["cmp_a"] + 0.25)
    drawing.cut_array(VIA4, top_x, upper["cmp_a"] + 1.0, top_x + 2.4, upper["cmp_a"] + 2.0, 0.19, 0.31, 0.1)
    spans[("cmp_a", "upper")] += [top_x, top_x + 2.4]

    # Tracks: shared nets run to the axis, the others end at their last drop
    for (net, channel), xs in spans.items():
        y = upper[net] if channel == "upper" else lower[net]
        if net in SHARED:
            drawing.rect(METAL3, min(xs) - 0.3, y - 0.25, half, y + 0.25)
        else:
            drawing.rect(METAL3, min(xs) - 0.3, y - SIGNAL_TRACK, max(xs) + 0.3, y + SIGNAL_TRACK)

    # Centre riser of VSS from the ground spine up to the upper channel, VRECT track onto its spine
    drawing.rect(METAL2, half - 2.0, vss_bar[0], half, upper["VSS"] + 0.25)
    drawing.stack(1, 3, half - 2.0, vss_bar[0], half - 0.2, vss_bar[1])
    drawing.rect(METAL3, half - 2.0, vss_bar[0], half, vss_bar[1])
    drawing.rect(VIA2, half - 1.095, upper["VSS"] - 0.095, half - 0.905, upper["VSS"] + 0.095)
    drawing.cut_array(VIA3, half - 6.0, upper["VRECT"] - 0.25, half - 0.3, upper["VRECT"] + 0.25, 0.19, 0.31, 0.03)

    # LA port bar along the bottom edge
    la_bar = (x_array, 0.0, half - 1.5, band)
    drawing.rect(METAL4, *la_bar)

    # Straps: the whole crest from the LA bar to the upper LA bus and from the lower VRECT bus to
    # the VRECT bar, then along the bar to the middle of the array, each over its stripes in parallel
    la_width = sum(x1 - x0 for x0, x1 in la_stripes)
    vrect_width = sum(x1 - x0 for x0, x1 in vrect_stripes)
    la_ohm = SHEET_OHM * (bus_la_high[1] - band) / la_width
    vrect_ohm = SHEET_OHM * ((bar[0] - bus_vrect_low[0]) / vrect_width + (xr1 - x_array) / 4 / (bar[1] - bar[0]))
    narrowest = min(la_width, vrect_width, bar[1] - bar[0], vss_bar[1] - vss_bar[0], band)
    print(f"layout: side straps {la_width:.0f} um of LA and {vrect_width:.0f} um of VRECT on Metal4, "
          f"{SIDE_AVERAGE_MA / narrowest:.2f} mA/um at the {SIDE_AVERAGE_MA:g} mA average "
          f"(rule {MA_PER_UM:g} mA/um), {(la_ohm + vrect_ohm) * SIDE_CREST_MA:.1f} mV at the "
          f"{SIDE_CREST_MA:g} mA crest", flush=True)
    if SIDE_AVERAGE_MA / narrowest > MA_PER_UM:
        raise ValueError("the straps are too narrow for the average current")

    return Frame(half, y_row, upper, lower, upper[UPPER[-1]] + TOP_ROOM, vss_bar, bar,
                 spine, la_bar), corner_end


# ---- centre ---------------------------------------------------------------------------

def draw_centre(drawing, parts, frame, corner_end):
    half, y_row, upper, lower = frame.half, frame.y_row, frame.upper, frame.lower

    # Bias devices right of the axis, clear of the centre riser and the RUNB drop
    sw = small(drawing, "xbias_sw", parts["xbias_sw"], half + 17.0, y_row, True)
    box, well = well_group(drawing, [sw], y_row, parts["xbias_sw"].w)
    ring_tap(drawing, box[0] + 0.5, box[3] - 1.0, box[3], upper["VRECT"])
    diode = small(drawing, "xbias_d", parts["xbias_d"], well[2] + 2.0, y_row, False)
    off = small(drawing, "xbias_off", parts["xbias_off"], diode["x"] + diode["length"] + 1.0, y_row, False)
    spans = {}
    for device in (sw, diode, off):
        drain, gate, source = CENTRE[device["name"]][0][:3]
        drain = "bias_up" if drain == "bias" else drain
        for net, x in ((drain, device["left"]), (source, device["right"])):
            rise(drawing, x, y_row + 0.05, upper[net])
            spans.setdefault((net, "upper"), []).append(x)
        drop(drawing, device["gate"], device["pad"], lower[gate])
        spans.setdefault((gate, "lower"), []).append(device["gate"])

    # Bias link between the channels
    link = off["x"] + off["length"] + 2.0
    drawing.rect(METAL2, link - 0.2, lower["bias"] - 0.25, link + 0.2, upper["bias_up"] + 0.25)
    for y in (lower["bias"], upper["bias_up"]):
        drawing.rect(VIA2, link - 0.095, y - 0.095, link + 0.095, y + 0.095)
    spans[("bias_up", "upper")].append(link)
    if link + 2.0 > 2 * half - corner_end:
        raise ValueError("the bias devices run into side B's corner")

    # Resistor above the upper channel, a row of straight pieces joined end to end
    resistor = parts["xbias_r"]
    piece = snap(resistor.l / RESISTOR_PIECES)
    pitch = resistor.w + 0.5
    left = snap(half - RESISTOR_PIECES * pitch / 2)
    body0 = frame.top + 1.5
    body1 = body0 + piece
    x_end = left + (RESISTOR_PIECES - 1) * pitch + resistor.w
    drawing.rect(SALBLOCK, left - 0.2, body0, x_end + 0.2, body1)
    drawing.rect(PSD, left - 0.18, body0 - 0.61, x_end + 0.18, body1 + 0.61)
    drawing.rect(EXTBLOCK, left - 0.2, body0 - 0.61, x_end + 0.2, body1 + 0.61)
    bottom_pad, top_pad = body0 - 0.43, body1 + 0.13
    for index in range(RESISTOR_PIECES):
        x = left + index * pitch
        drawing.rect(GATPOLY, x, body0 - 0.43, x + resistor.w, body1 + 0.43)
        drawing.rect(POLYRES, x, body0, x + resistor.w, body1)
        for pad in (bottom_pad, top_pad):
            drawing.rect(CONT, x + resistor.w / 2 - 0.08, pad + 0.07, x + resistor.w / 2 + 0.08, pad + 0.23)
            drawing.rect(METAL1, x + 0.02, pad, x + resistor.w - 0.02, pad + 0.3)
        if index + 1 < RESISTOR_PIECES:
            pad = top_pad if index % 2 == 0 else bottom_pad
            drawing.rect(METAL1, x + 0.02, pad, x + pitch + resistor.w - 0.02, pad + 0.3)
    for net, x in (("bias_top", left), ("bias_up", x_end - resistor.w)):
        centre = x + resistor.w / 2
        drawing.rect(VIA1, centre - 0.095, bottom_pad + 0.055, centre + 0.095, bottom_pad + 0.245)
        drawing.rect(METAL2, centre - 0.2, upper[net] - 0.25, centre + 0.2, bottom_pad + 0.3)
        drawing.rect(VIA2, centre - 0.095, upper[net] - 0.095, centre + 0.095, upper[net] + 0.095)
        spans.setdefault((net, "upper"), []).append(centre)
    top = body1 + 0.61 + 4.0

    # Centre-only tracks
    for (net, channel), xs in spans.items():
        if net in SHARED:
            continue
        y = upper[net] if channel == "upper" else lower[net]
        drawing.rect(METAL3, min(xs) - 0.3, y - 0.25, max(xs) + 0.3, y + 0.25)
    return top, spans


def port_stack(drawing, x0, x1, top, y_track):
    # Port pad on Metal4 at the top edge, down on Metal2 to its track
    drawing.rect(METAL4, x0, top - 3.0, x1, top)
    drawing.stack(1, 3, x0, top - 3.0, x1, top)
    centre = (x0 + x1) / 2
    drawing.rect(METAL2, centre - 0.2, y_track - 0.25, centre + 0.2, top - 3.0)
    drawing.rect(VIA2, centre - 0.095, y_track - 0.095, centre + 0.095, y_track + 0.095)


def build(parts):
    side = Drawing("rect_side")
    frame, corner_end = draw_side(side, parts)
    half = frame.half

    # Side A as drawn, side B its mirror image about the axis
    drawing = Drawing("rect")
    for polygon in side.cell.polygons:
        drawing.cell.add(polygon.copy())
        drawing.cell.add(polygon.copy().mirror((half, 0.0), (half, 1.0)))

    top, spans = draw_centre(drawing, parts, frame, corner_end)

    # Cross-coupled gates of the ground switches, under the port bars in the bottom band
    spine0, spine1 = frame.ground_spine
    mirror0, mirror1 = 2 * half - spine1, 2 * half - spine0
    drawing.rect(METAL3, spine0, 1.0, mirror1 + 6.0, 2.5)
    drawing.cut_array(VIA2, spine0, 1.0, spine1, 2.5, 0.19, 0.31, 0.05)
    drawing.cut_array(VIA3, mirror1 + 2.0, 1.0, mirror1 + 6.0, 2.5, 0.19, 0.31, 0.05)
    drawing.rect(METAL3, spine0 - 6.0, 4.0, mirror1, 5.5)
    drawing.cut_array(VIA2, mirror0, 4.0, mirror1, 5.5, 0.19, 0.31, 0.05)
    drawing.cut_array(VIA3, spine0 - 6.0, 4.0, spine0 - 2.0, 5.5, 0.19, 0.31, 0.05)

    # VRECT up from its bar to the upper channel for the comparators and the bias
    drawing.rect(METAL4, half - 6.0, frame.bar[1] - 1.0, half + 6.0, frame.upper["VRECT"] + 1.0)

    # Ports: one Metal4 rectangle each on the outline; the two bars run from edge to edge
    (left, _), (right, _) = drawing.cell.bounding_box()
    la_bar = frame.la_bar
    lb_bar = (2 * half - la_bar[2], la_bar[1], 2 * half - la_bar[0], la_bar[3])
    ports = {
        "LA": la_bar,
        "LB": lb_bar,
        "VSS": (left, frame.vss_bar[0], right, frame.vss_bar[1]),
        "VRECT": (left, frame.bar[0], right, frame.bar[1]),
        "RUN": (half - 13.0, top - 3.0, half - 10.0, top),
        "RUNB": (half + 10.0, top - 3.0, half + 13.0, top),
    }
    for name in ("VSS", "VRECT"):
        drawing.rect(METAL4, *ports[name])
    port_stack(drawing, half - 13.0, half - 10.0, top, frame.lower["RUN"])
    port_stack(drawing, half + 10.0, half + 13.0, top, frame.lower["RUNB"])
    drawing.rect(METAL3, half - 11.8, frame.lower["RUN"] - 0.25, half, frame.lower["RUN"] + 0.25)
    xs = spans[("RUNB", "lower")]
    drawing.rect(METAL3, half + 11.2, frame.lower["RUNB"] - 0.25, max(xs) + 0.3, frame.lower["RUNB"] + 0.25)
    for name, (x0, y0, x1, y1) in ports.items():
        drawing.label(METAL4, name, (x0 + x1) / 2, (y0 + y1) / 2)

    # Move the lower-left corner to the origin and check the ports on the outline
    (bx0, by0), _ = drawing.cell.bounding_box()
    for polygon in drawing.cell.polygons:
        polygon.translate(-bx0, -by0)
    for label in drawing.cell.labels:
        label.origin = (snap(label.origin[0] - bx0), snap(label.origin[1] - by0))
    ports = {name: (x0 - bx0, y0 - by0, x1 - bx0, y1 - by0) for name, (x0, y0, x1, y1) in ports.items()}
    (bx0, by0), (bx1, by1) = drawing.cell.bounding_box()
    for name, (x0, y0, x1, y1) in ports.items():
        if not (abs(y0 - by0) < 1e-6 or abs(y1 - by1) < 1e-6 or abs(x0 - bx0) < 1e-6 or abs(x1 - bx1) < 1e-6):
            raise ValueError(f"port {name} does not touch the outline")
    return drawing, ports


def main():
    parser = argparse.ArgumentParser(description="Draw the rectifier")
    parser.add_argument("--out", default="build/gds/rect.gds")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()

    # Read the sizes
    try:
        parts = read_sizes(Path(args.schematic))
    except SchematicError as error:
        print(f"layout: {args.schematic}: {error}, which the layout cannot follow", flush=True)
        return 2
    pass_part, ground_part = parts["xpass_a1"], parts["xgnd_a1"]
    print(f"layout: {args.schematic}: pass 3 x {pass_part.fingers} fingers of "
          f"{pass_part.w / pass_part.fingers:g}/{pass_part.l:g} um a side, ground switch 2 x "
          f"{ground_part.fingers} fingers of {ground_part.w / ground_part.fingers:g}/{ground_part.l:g} um, "
          f"bias resistor {parts['xbias_r'].l:g} um in {RESISTOR_PIECES} pieces", flush=True)

    # Draw and write
    try:
        drawing, ports = build(parts)
    except ValueError as error:
        print(f"layout: {error}", flush=True)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(out))
    (bx0, by0), (bx1, by1) = drawing.cell.bounding_box()
    for name, (x0, y0, x1, y1) in ports.items():
        print(f"layout: port {name} on Metal4 ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})", flush=True)
    print(f"layout: wrote {out}, {bx1 - bx0:.1f} x {by1 - by0:.1f} um, {len(drawing.cell.polygons)} shapes",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
