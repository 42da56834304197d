#!/usr/bin/env python3
"""Coil-side limiter layout"""

import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bias import resistor_row  # noqa: E402
from clamp_core import (METAL1, METAL3, NWELL, PSD, THICKOX, VIA1, VIA2, VIA3,  # noqa: E402
                        Drawing, SchematicError, column_vias, mos, shunt_group, snap, tap_ring)
from clamp_core import read_sizes as read_core_sizes  # noqa: E402
from subckt import (check_device, check_equal, check_mos, check_ports,  # noqa: E402
                    draw_columns, port, read_subckt, write_block)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "limiter.spice"
CORE_SCHEMATIC = ROOT / "cells" / "clamp_core.spice"
PORTS = ["LA", "LB", "VRECT", "GATE", "RUN", "RUNB", "VSS"]

# Sinks, each on its own coil input
SINKS = [("xsink_a", "LA"), ("xsink_b", "LB")]

# pMOS row left to right as drain, gate, source; the input sits in the middle of the mirror
MIRROR = ["xmirror_out1", "xmirror_out2", "xmirror_in", "xmirror_out3", "xmirror_out4"]
PMOS_ROW = [
    ("dummy", "VRECT", "VRECT", "VRECT"),
    ("xmirror_out1", "lg", "sense", "VRECT"),
    ("xmirror_out2", "lg", "sense", "VRECT"),
    ("xmirror_in", "sense", "sense", "VRECT"),
    ("xmirror_out3", "lg", "sense", "VRECT"),
    ("xmirror_out4", "lg", "sense", "VRECT"),
    ("dummy", "VRECT", "VRECT", "VRECT"),
    ("xdisable", "sense", "RUN", "VRECT"),
]
NMOS_ROW = [
    ("xsense", "sense", "GATE", "VSS"),
    ("xgate_diode", "lg", "lg", "VSS"),
    ("xgate_off", "lg", "RUNB", "VSS"),
]
BLEED_PIECES = 40

# Channel tracks from the bottom up; lg lies above every pMOS net but its own, so the
# columns up to the sinks' gates cross no pMOS column
TRACKS = ["VRECT", "RUN", "sense", "lg", "RUNB", "GATE", "VSS"]
TRACK_PITCH = 0.9
DEVICE_GAP = 1.5
RING = 1.0

# Sink layout: ring 3.5 um outside the fingers, 12 um between the two rings for the VSS port
SINK_MARGIN = 3.5
SINK_GAP = 12.0
VSS_BUS_DEPTH = 9.0


def read_sizes(path=SCHEMATIC, core_path=CORE_SCHEMATIC):
    ports, devices = read_subckt(path, "limiter")
    check_ports(ports, PORTS)
    sizes = {}

    # Sinks, equal
    for name, coil in SINKS:
        sizes[name] = check_mos(devices, name, "sg13_hv_nmos", (coil, "lg", "VSS", "VSS"))
    check_equal(sizes, [name for name, _ in SINKS])

    # Sense with the shunt's own finger
    sizes["xsense"] = check_mos(devices, "xsense", "sg13_hv_nmos", ("sense", "GATE", "VSS", "VSS"))
    core = read_core_sizes(core_path)
    w, l, fingers = sizes["xsense"]
    if (round(w / fingers, 6), l) != (core.shunt_finger_w, core.shunt_l):
        raise SchematicError(f"xsense finger {w / fingers:g}/{l:g} um, the clamp's shunt finger is "
                             f"{core.shunt_finger_w:g}/{core.shunt_l:g} um")

    # pMOS row and the gate devices, single fingers
    for row, model, body in ((PMOS_ROW, "sg13_hv_pmos", "VRECT"), (NMOS_ROW[1:], "sg13_hv_nmos", "VSS")):
        for name, drain, gate, source in row:
            if name == "dummy":
                continue
            sizes[name] = check_mos(devices, name, model, (drain, gate, source, body))
            if sizes[name][2] != 1:
                raise SchematicError(f"{name} has {sizes[name][2]} fingers, the layout draws one")
    sizes["dummy"] = check_equal(sizes, MIRROR)

    # Bleed, straight
    bleed = check_device(devices, "xgate_bleed", "rppd", ("lg", "VSS", "VSS"))
    if bleed.params.get("b", 0) != 0:
        raise SchematicError(f"xgate_bleed has b={bleed.params['b']:g}, the layout draws straight bars")
    sizes["xgate_bleed"] = (bleed.um("w"), bleed.um("l"), 1)

    extra = set(devices) - set(sizes)
    if extra:
        raise SchematicError(f"devices {' '.join(sorted(extra))} are not drawn")
    return sizes


def draw_row(drawing, sizes, row, x, y, gate_side, terminals):
    """Single-finger and multi-finger devices in a row; their terminals face the channel."""
    for name, drain, gate, source in row:
        w, l, fingers = sizes[name]
        finger_w = w / fingers
        device = mos(drawing, x, y, finger_w, l, fingers, gate_side=gate_side)
        start = y + 0.02 if gate_side == "top" else y + finger_w - 0.02
        for index, centre in enumerate(device["strips"]):
            column_vias(drawing, centre, y + 0.1, y + finger_w - 0.1)
            terminals.append((source if index % 2 == 0 else drain, centre, start))
        pad0, pad1 = device["pad"]
        gate_x = sum(device["gates"][0]) / 2
        drawing.rect(VIA1, gate_x - 0.095, pad0 + 0.035, gate_x + 0.095, pad0 + 0.225)
        terminals.append((gate, gate_x, pad0 - 0.02 if gate_side == "top" else pad1 + 0.02))
        x += device["length"] + DEVICE_GAP
    return x - DEVICE_GAP


def build(drawing, sizes):
    terminals = []

    # pMOS row in its well and n+ ring, gates up
    well_x0 = RING + 1.0
    well_ring0 = (well_x0 + 0.62, RING + 1.62)
    p_y = well_ring0[1] + RING + 1.2
    p_x0 = well_ring0[0] + RING + 1.2
    p_tallest = max(sizes[name][0] for name, *_ in PMOS_ROW)
    p_x1 = draw_row(drawing, sizes, PMOS_ROW, p_x0, p_y, "top", terminals)
    well_ring = (well_ring0[0], well_ring0[1], p_x1 + 1.2 + RING, p_y + p_tallest + 1.2 + RING)
    tap_ring(drawing, *well_ring, RING, p_type=False)
    drawing.rect(NWELL, well_ring[0] - 0.62, well_ring[1] - 0.62, well_ring[2] + 0.62, well_ring[3] + 0.62)
    drawing.rect(PSD, p_x0 - 0.18, p_y - 0.4, p_x1 + 0.18, p_y + p_tallest + 0.6)
    p_ring = (0.0, 0.0, well_ring[2] + 0.62 + 1.0 + RING, well_ring[3] + 0.62 + 1.0 + RING)
    tap_ring(drawing, *p_ring, RING, p_type=True)
    drawing.rect(THICKOX, RING + 0.4, RING + 0.4, p_ring[2] - RING - 0.4, p_ring[3] - RING - 0.4)
    terminals.append(("VRECT", well_ring[0] + 0.5, well_ring[3] - RING + 0.3))
    drawing.rect(VIA1, well_ring[0] + 0.405, well_ring[3] - 0.595, well_ring[0] + 0.595, well_ring[3] - 0.405)
    terminals.append(("VSS", 0.5, p_ring[3] - RING + 0.3))
    drawing.rect(VIA1, 0.405, p_ring[3] - 0.595, 0.595, p_ring[3] - 0.405)

    # Channel above the pMOS ring
    track_y = {net: p_ring[3] + 1.5 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    channel1 = track_y[TRACKS[-1]]

    # nMOS row above the channel, gates down, in its own substrate ring with the bleed
    n_bottom = channel1 + 1.2
    n_y = n_bottom + RING + 1.5
    n_x0 = RING + 2.0
    n_x1 = draw_row(drawing, sizes, NMOS_ROW, n_x0, n_y, "bottom", terminals)
    n_top = max(sizes[name][0] / sizes[name][2] for name, *_ in NMOS_ROW) + n_y

    # Free stretch for the columns up to the sinks, centred on the VSS port between them
    centre = snap(n_x1 + 2.0 + SINK_GAP / 2 + SINK_MARGIN - 1.2)
    bleed_w, bleed_l, _ = sizes["xgate_bleed"]
    piece = snap(bleed_l / BLEED_PIECES)
    if abs(piece * BLEED_PIECES - bleed_l) > 1e-6:
        raise ValueError(f"{bleed_l:g} um does not split into {BLEED_PIECES} pieces on the grid")
    bleed_x = centre + SINK_GAP / 2 + SINK_MARGIN + 0.8
    bleed = resistor_row(drawing, bleed_w, piece, bleed_x, n_bottom + RING + 2.5, BLEED_PIECES)
    control_ring = (0.0, n_bottom, bleed["x1"] + 2.0 + RING, max(n_top + 1.5, bleed["y1"] + 1.5) + RING)
    tap_ring(drawing, *control_ring, RING, p_type=True)
    drawing.rect(THICKOX, RING + 0.4, n_bottom + RING + 0.4, n_x1 + 1.0, control_ring[3] - RING - 0.4)
    for left in bleed["dummies"]:
        drawing.rect(METAL1, left + 0.02, bleed["pads"][0], left + bleed_w - 0.02, control_ring[3] - 0.5)
    terminals.append(("VSS", 0.5, n_bottom + RING - 0.3))
    drawing.rect(VIA1, 0.405, n_bottom + 0.405, 0.595, n_bottom + 0.595)

    # Bleed ends down to the channel
    columns = []
    bottom_pad = bleed["pads"][0]
    for net, x in zip(("lg", "VSS"), bleed["ends"]):
        drawing.rect(VIA1, x - 0.095, bottom_pad + 0.055, x + 0.095, bottom_pad + 0.245)
        columns.append((net, x, track_y[net] - 0.2, bottom_pad + 0.3))

    # Sinks either side of the VSS port, drains up
    w, l, fingers = sizes["xsink_a"]
    unit = SimpleNamespace(shunt_finger_w=w / fingers, shunt_l=l, shunt_fingers=fingers)
    sink_y = control_ring[3] + 1.5 + VSS_BUS_DEPTH
    length = 0.68 + fingers * l + (fingers - 1) * 0.38
    xa = centre - SINK_GAP / 2 - SINK_MARGIN - length
    xb = centre + SINK_GAP / 2 + SINK_MARGIN
    sinks = [shunt_group(drawing, unit, xa, sink_y), shunt_group(drawing, unit, xb, sink_y)]
    finger_w = w / fingers
    rail0, rail1 = sinks[0]["rail"]
    north = rail1 + 3.0
    bus0 = sink_y - VSS_BUS_DEPTH
    for (name, coil), x, group, side in zip(SINKS, (xa, xb), sinks, (1, -1)):
        ring = (x - SINK_MARGIN, sink_y - 4.0, x + length + SINK_MARGIN, sink_y + finger_w + 2.8)
        tap_ring(drawing, *ring, RING, p_type=True)
        for corner in (ring[0], ring[2] - RING):
            drawing.stack(0, 2, corner, ring[1], corner + RING, ring[1] + RING)

        # Gate bar out to its column on the side facing the VSS port
        pad0, pad1 = group["pad"]
        gate_x = x + length + 1.2 if side > 0 else x - 1.2
        bar0, bar1 = (x + length - 0.34, gate_x + 0.2) if side > 0 else (gate_x - 0.2, x + 0.34)
        drawing.rect(METAL1, bar0, pad0, bar1, pad1)
        drawing.rect(VIA1, gate_x - 0.095, pad0 + 0.035, gate_x + 0.095, pad0 + 0.225)
        columns.append(("lg", gate_x, track_y["lg"] - 0.2, pad1 + 0.02))

        # Coil port over the drain bus, the whole length
        drawing.cut_array(VIA3, x, rail0, x + length, rail1, 0.19, 0.31, 0.1)
        port(drawing, coil, x, rail0, x + length, north)

    # VSS bus under both sinks and across the gap, the port in the gap
    drawing.rect(METAL3, xa - SINK_MARGIN, bus0, xb + length + SINK_MARGIN, sink_y - 2.0)
    gap0, gap1 = centre - SINK_GAP / 2 + 1.0, centre + SINK_GAP / 2 - 1.0
    drawing.cut_array(VIA3, gap0, bus0, gap1, sink_y - 2.0, 0.19, 0.31, 0.1)
    port(drawing, "VSS", gap0, bus0, gap1, north)
    columns.append(("VSS", centre, track_y["VSS"] - 0.2, bus0 + 1.0))
    drawing.rect(VIA2, centre - 0.095, bus0 + 0.5, centre + 0.095, bus0 + 0.69)

    # Columns on Metal2, tracks on Metal3
    for net, x, bottom in terminals:
        y = track_y[net]
        columns.append((net, x, min(bottom, y - 0.2), max(bottom, y + 0.2)))
    spans = draw_columns(drawing, columns, track_y)

    # Control ports down to the south edge
    south = -0.1
    for index, name in enumerate(["VRECT", "GATE", "RUN", "RUNB"]):
        x0 = snap(1.0 + index * 6.0)
        width = 4.0 if name == "VRECT" else 3.0
        low, high = spans[name]
        spans[name] = (min(low, x0), max(high, x0 + width))
        y = track_y[name]
        port(drawing, name, x0, south, x0 + width, y + 0.2, (y - 0.2, y + 0.2))
    for net, (x0, x1) in spans.items():
        drawing.rect(METAL3, x0 - 0.2, track_y[net] - 0.2, x1 + 0.2, track_y[net] + 0.2)


def main():
    parser = argparse.ArgumentParser(description="Draw the coil-side limiter")
    parser.add_argument("--out", default="build/gds/limiter.gds")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()

    # Read the sizes
    try:
        sizes = read_sizes(Path(args.schematic))
    except SchematicError as error:
        print(f"layout: {args.schematic}: {error}, which the layout cannot follow", flush=True)
        return 2
    w, l, fingers = sizes["xsink_a"]
    print(f"layout: {args.schematic}: sinks {fingers} x {w / fingers:g}/{l:g} um, sense "
          f"{sizes['xsense'][2]} fingers, mirror {sizes['xmirror_in'][0]:g}/{sizes['xmirror_in'][1]:g} um, "
          f"bleed {sizes['xgate_bleed'][1]:g} um in {BLEED_PIECES} pieces", flush=True)

    # Draw, check the ports and write
    drawing = Drawing("limiter")
    try:
        build(drawing, sizes)
    except ValueError as error:
        print(f"layout: {error}", flush=True)
        return 2
    return write_block(drawing, PORTS, args.out)


if __name__ == "__main__":
    sys.exit(main())
