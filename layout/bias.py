#!/usr/bin/env python3
"""Bias block layout"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clamp_core import (CONT, EXTBLOCK, GATPOLY, METAL1, METAL3, POLYRES, PSD, SALBLOCK, THICKOX,  # noqa: E402
                        VIA1, Drawing, SchematicError, column_vias, mos, snap, tap_ring)
from subckt import (check_device, check_equal, check_mos, check_ports,  # noqa: E402
                    draw_columns, port, read_subckt, write_block)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "bias.spice"
PORTS = ["VRECT", "VREF", "EN", "ENB", "IB_LDO", "IB_POR", "VSS"]

# Reference resistor from VREF down, each part drawn as equal pieces
RESISTORS = [("xr1", "VREF", "nr1"), ("xr2", "nr1", "nr2"), ("xr3", "nr2", "nr3"), ("xr4", "nr3", "nrb")]
PIECES = 10
DUMMIES = 2

# Transistor row left to right as drain, gate, source; the mirror sits in the middle between dummies
MIRROR = ["xo_ldo", "xref", "xo_por"]
ROW = [
    ("dummy", "VSS", "VSS", "VSS"),
    ("xo_ldo", "IB_LDO", "nbg", "VSS"),
    ("xref", "nbg", "nbg", "VSS"),
    ("xo_por", "IB_POR", "nbg", "VSS"),
    ("dummy", "VSS", "VSS", "VSS"),
    ("xsw", "nbg", "EN", "nrb"),
    ("xoff", "nbg", "ENB", "VSS"),
]
# Channel tracks from the bottom up: the row's nets low, the resistor's high
TRACKS = ["VSS", "IB_LDO", "IB_POR", "nbg", "EN", "ENB", "nrb", "VREF"]
TRACK_PITCH = 0.9
DEVICE_GAP = 1.5


def read_sizes(path=SCHEMATIC):
    ports, devices = read_subckt(path, "bias")
    check_ports(ports, PORTS)
    sizes = {}

    # Resistor parts, equal and straight
    for name, top, bottom in RESISTORS:
        device = check_device(devices, name, "rppd", (top, bottom, "VSS"))
        if device.params.get("b", 0) != 0:
            raise SchematicError(f"{name} has b={device.params['b']:g}, the layout draws straight bars")
        sizes[name] = (device.um("w"), device.um("l"))
    check_equal(sizes, [name for name, _, _ in RESISTORS])

    # Transistors, the mirror equal
    for name, drain, gate, source in ROW:
        if name == "dummy":
            continue
        w, l, fingers = check_mos(devices, name, "sg13_hv_nmos", (drain, gate, source, "VSS"))
        if fingers != 1:
            raise SchematicError(f"{name} has {fingers} fingers, the layout draws one")
        sizes[name] = (w, l)
    sizes["dummy"] = check_equal(sizes, MIRROR)
    extra = set(devices) - set(sizes)
    if extra:
        raise SchematicError(f"devices {' '.join(sorted(extra))} are not drawn")
    return sizes


def resistor_row(drawing, w, piece, x_left, y, count):
    """Equal rppd pieces in one row, chained bottom, top, bottom; returns the free ends and dummies."""
    pitch = w + 0.5
    lefts = [x_left + slot * pitch for slot in range(count + 2 * DUMMIES)]
    x_end = lefts[-1] + w
    body0, body1 = y, y + piece
    bottom_pad, top_pad = body0 - 0.43, body1 + 0.13

    # Layers over the whole row
    drawing.rect(SALBLOCK, x_left - 0.2, body0, x_end + 0.2, body1)
    drawing.rect(PSD, x_left - 0.18, body0 - 0.61, x_end + 0.18, body1 + 0.61)
    drawing.rect(EXTBLOCK, x_left - 0.2, body0 - 0.61, x_end + 0.2, body1 + 0.61)

    # Pieces with a contacted head at each end
    for left in lefts:
        drawing.rect(GATPOLY, left, body0 - 0.43, left + w, body1 + 0.43)
        drawing.rect(POLYRES, left, body0, left + w, body1)
        for pad in (bottom_pad, top_pad):
            drawing.rect(CONT, left + w / 2 - 0.08, pad + 0.07, left + w / 2 + 0.08, pad + 0.23)
            drawing.rect(METAL1, left + 0.02, pad, left + w - 0.02, pad + 0.3)

    # Chain the pieces, links alternating top and bottom
    active = lefts[DUMMIES:DUMMIES + count]
    for index in range(count - 1):
        pad = top_pad if index % 2 == 0 else bottom_pad
        drawing.rect(METAL1, active[index] + 0.02, pad, active[index + 1] + w - 0.02, pad + 0.3)
    ends = [active[0] + w / 2, active[-1] + w / 2]
    if count % 2:
        raise ValueError("the resistor chain must end on the bottom side")
    return {"ends": ends, "dummies": lefts[:DUMMIES] + lefts[-DUMMIES:], "pads": (bottom_pad, top_pad),
            "x0": x_left - 0.2, "x1": x_end + 0.2, "y0": body0 - 0.61, "y1": body1 + 0.61}


def build(drawing, sizes):
    ring, device_y = 1.0, 3.0
    tallest = max(sizes[name][0] for name, *_ in ROW)
    terminals = []

    # Transistor row, gates up
    x = ring + 2.0
    for name, drain, gate, source in ROW:
        w, l = sizes[name]
        device = mos(drawing, x, device_y, w, l, 1)
        source_x, drain_x = device["strips"]
        gate_x = sum(device["gates"][0]) / 2
        for net, centre in ((source, source_x), (drain, drain_x)):
            column_vias(drawing, centre, device_y + 0.1, device_y + w - 0.1)
            terminals.append((net, centre, device_y + 0.02))
        pad0 = device["pad"][0]
        drawing.rect(VIA1, gate_x - 0.095, pad0 + 0.035, gate_x + 0.095, pad0 + 0.225)
        terminals.append((gate, gate_x, pad0 - 0.02))
        x += device["length"] + DEVICE_GAP
    row_x1 = x - DEVICE_GAP

    # Resistor above the channel, its own substrate ring round it
    w, length = sizes["xr1"]
    piece = snap(length / PIECES)
    if abs(piece * PIECES - length) > 1e-6:
        raise ValueError(f"{length:g} um does not split into {PIECES} pieces on the grid")
    row_top = device_y + tallest + 0.47 + 1.5 + ring
    channel0 = row_top + 1.5
    channel1 = channel0 + (len(TRACKS) - 1) * TRACK_PITCH
    ring_b0 = channel1 + 1.5
    resistor = resistor_row(drawing, w, piece, 3.2, ring_b0 + ring + 3.0, len(RESISTORS) * PIECES)
    right = max(resistor["x1"] + 1.6, row_x1 + 2.0 + ring)
    ring_a = (0.0, 0.0, right, row_top)
    ring_b = (0.0, ring_b0, right, resistor["y1"] + 3.5)
    tap_ring(drawing, *ring_b, ring, p_type=True)
    for left in resistor["dummies"]:
        drawing.rect(METAL1, left + 0.02, resistor["pads"][0], left + w - 0.02, resistor["pads"][1] + 0.3)
    for pad in resistor["pads"]:
        drawing.rect(METAL1, ring_b[0] + 0.5, pad, resistor["dummies"][DUMMIES - 1] + w - 0.02, pad + 0.3)
        drawing.rect(METAL1, resistor["dummies"][DUMMIES] + 0.02, pad, ring_b[2] - 0.5, pad + 0.3)

    # Substrate ring round the row, thick oxide inside it
    tap_ring(drawing, *ring_a, ring, p_type=True)
    drawing.rect(THICKOX, ring + 0.4, ring + 0.4, ring_a[2] - ring - 0.4, row_top - ring - 0.4)

    # Resistor ends and rings to the channel
    bottom_pad = resistor["pads"][0]
    columns = []
    track_y = {net: channel0 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    for net, x in zip(("VREF", "nrb"), resistor["ends"]):
        drawing.rect(VIA1, x - 0.095, bottom_pad + 0.055, x + 0.095, bottom_pad + 0.245)
        columns.append((net, x, track_y[net] - 0.2, bottom_pad + 0.3))
    drawing.rect(VIA1, 0.405, ring_b0 + 0.405, 0.595, ring_b0 + 0.595)
    columns.append(("VSS", 0.5, track_y["VSS"] - 0.2, ring_b0 + 0.7))
    drawing.rect(VIA1, 0.405, row_top - 0.595, 0.595, row_top - 0.405)
    terminals.append(("VSS", 0.5, row_top - 0.7))
    for net, x, bottom in terminals:
        columns.append((net, x, bottom, track_y[net] + 0.2))

    # Columns on Metal2, tracks on Metal3
    spans = draw_columns(drawing, columns, track_y)

    # Ports down to the bottom edge; VRECT has no device here and stands alone
    width, bottom = 3.0, -0.1
    space = (ring_a[2] - len(PORTS) * width) / (len(PORTS) - 1)
    for index, name in enumerate(PORTS):
        x0 = snap(index * (width + space))
        if name not in track_y:
            port(drawing, name, x0, bottom, x0 + width, bottom + width)
            continue
        low, high = spans[name]
        spans[name] = (min(low, x0), max(high, x0 + width))
        y = track_y[name]
        port(drawing, name, x0, bottom, x0 + width, y + 0.2, (y - 0.2, y + 0.2))
    for net, (x0, x1) in spans.items():
        drawing.rect(METAL3, x0 - 0.2, track_y[net] - 0.2, x1 + 0.2, track_y[net] + 0.2)


def main():
    parser = argparse.ArgumentParser(description="Draw the bias block")
    parser.add_argument("--out", default="build/gds/bias.gds")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()

    # Read the sizes
    try:
        sizes = read_sizes(Path(args.schematic))
    except SchematicError as error:
        print(f"layout: {args.schematic}: {error}, which the layout cannot follow", flush=True)
        return 2
    w, l = sizes["xr1"]
    print(f"layout: {args.schematic}: resistor 4 x {w:g}/{l:g} um in {PIECES} pieces each, mirror "
          f"{sizes['xref'][0]:g}/{sizes['xref'][1]:g} um", flush=True)

    # Draw, check the ports and write
    drawing = Drawing("bias")
    try:
        build(drawing, sizes)
    except ValueError as error:
        print(f"layout: {error}", flush=True)
        return 2
    return write_block(drawing, PORTS, args.out)


if __name__ == "__main__":
    sys.exit(main())
