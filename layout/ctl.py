#!/usr/bin/env python3
"""Enable block layout"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clamp_core import (METAL3, NWELL, PSD, THICKOX, VIA1, Drawing,  # noqa: E402
                        SchematicError, column_vias, mos, snap, tap_ring)
from subckt import (check_mos, check_ports, draw_columns, port,  # noqa: E402
                    read_subckt, write_block)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ctl.spice"
PORTS = ["TEST", "REF_OK", "EN", "ENB", "RUN", "RUNB", "VRECT", "VSS"]

# Devices left to right in each row, with drain, gate, source as wired here
NMOS_ROW = [
    ("xrun_n", "RUN", "TEST", "VSS"),
    ("xrunb_n", "RUNB", "RUN", "VSS"),
    ("xnand_na", "ENB", "RUN", "nand_mid"),
    ("xnand_nb", "nand_mid", "REF_OK", "VSS"),
    ("xen_n", "EN", "ENB", "VSS"),
]
PMOS_ROW = [
    ("xrun_p", "RUN", "TEST", "VRECT"),
    ("xrunb_p", "RUNB", "RUN", "VRECT"),
    ("xnand_pa", "ENB", "RUN", "VRECT"),
    ("xnand_pb", "ENB", "REF_OK", "VRECT"),
    ("xen_p", "EN", "ENB", "VRECT"),
]
# Channel tracks from the bottom up
TRACKS = ["VSS", "nand_mid", "TEST", "REF_OK", "RUN", "RUNB", "ENB", "EN", "VRECT"]
DEVICE_PITCH = 3.0
TRACK_PITCH = 0.9


def read_sizes(path=SCHEMATIC):
    ports, devices = read_subckt(path, "ctl")
    check_ports(ports, PORTS)
    sizes = {}
    for row, model, body in ((NMOS_ROW, "sg13_hv_nmos", "VSS"), (PMOS_ROW, "sg13_hv_pmos", "VRECT")):
        for name, drain, gate, source in row:
            w, l, fingers = check_mos(devices, name, model, (drain, gate, source, body))
            if fingers != 1:
                raise SchematicError(f"{name} has {fingers} fingers, the layout draws one")
            sizes[name] = (w, l)
    extra = set(devices) - set(sizes)
    if extra:
        raise SchematicError(f"devices {' '.join(sorted(extra))} are not drawn")
    return sizes


def draw_row(drawing, sizes, row, x0, y, terminals):
    # Place one row, gates up, and note each terminal's column
    x = x0
    for name, drain, gate, source in row:
        w, l = sizes[name]
        device = mos(drawing, x, y, w, l, 1)
        source_x, drain_x = device["strips"]
        gate_x = sum(device["gates"][0]) / 2
        for net, centre in ((source, source_x), (drain, drain_x)):
            column_vias(drawing, centre, y + 0.1, y + w - 0.1)
            terminals.append((net, centre, y + 0.02))
        pad0 = device["pad"][0]
        drawing.rect(VIA1, gate_x - 0.095, pad0 + 0.035, gate_x + 0.095, pad0 + 0.225)
        terminals.append((gate, gate_x, pad0 - 0.02))
        x += DEVICE_PITCH
    return x - DEVICE_PITCH + device["length"]


def build(drawing, sizes):
    ring, gap = 1.0, 1.2
    device_y = 5.0
    tallest = max(w for w, _ in sizes.values())
    terminals = []

    # nMOS row inside the substrate ring
    n_x0 = ring + 1.5
    n_x1 = draw_row(drawing, sizes, NMOS_ROW, n_x0, device_y, terminals)

    # pMOS row in its own well with an n+ ring
    well_x0 = n_x1 + 1.7
    n_ring = (well_x0 + 0.62, device_y - gap - ring, 0.0, device_y + tallest + gap + ring)
    p_x0 = n_ring[0] + ring + gap
    p_x1 = draw_row(drawing, sizes, PMOS_ROW, p_x0, device_y, terminals)
    n_ring = (n_ring[0], n_ring[1], p_x1 + gap + ring, n_ring[3])
    tap_ring(drawing, *n_ring, ring, p_type=False)
    drawing.rect(NWELL, n_ring[0] - 0.62, n_ring[1] - 0.62, n_ring[2] + 0.62, n_ring[3] + 0.62)
    drawing.rect(PSD, p_x0 - 0.18, device_y - 0.4, p_x1 + 0.18, device_y + tallest + 0.6)

    # Substrate ring round both rows, thick oxide over all
    p_ring = (0.0, 0.0, n_ring[2] + 0.62 + 1.0 + ring, n_ring[3] + 0.62 + 1.0 + ring)
    tap_ring(drawing, *p_ring, ring, p_type=True)
    drawing.rect(THICKOX, p_ring[0] + ring + 0.4, p_ring[1] + ring + 0.4, p_ring[2] - ring - 0.4,
                 p_ring[3] - ring - 0.4)

    # Rings up to their rails
    terminals.append(("VSS", 0.5, p_ring[3] - ring + 0.3))
    drawing.rect(VIA1, 0.405, p_ring[3] - 0.595, 0.595, p_ring[3] - 0.405)
    terminals.append(("VRECT", n_ring[0] + 0.5, n_ring[3] - ring + 0.3))
    drawing.rect(VIA1, n_ring[0] + 0.405, n_ring[3] - 0.595, n_ring[0] + 0.595, n_ring[3] - 0.405)

    # Channel tracks on Metal3 above the rings, one per net
    track_y = {net: p_ring[3] + 1.5 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}

    # Columns on Metal2 from each terminal up to its track
    columns = [(net, x, bottom, track_y[net] + 0.2) for net, x, bottom in terminals]
    spans = draw_columns(drawing, columns, track_y)

    # Ports along the top edge, each over its own track
    top = track_y[TRACKS[-1]] + 3.8
    width, space = 3.0, (p_ring[2] - 8 * 3.0) / 7
    for index, name in enumerate(PORTS):
        x0 = snap(index * (width + space))
        low, high = spans[name]
        spans[name] = (min(low, x0), max(high, x0 + width))
        port(drawing, name, x0, track_y[name] - 0.2, x0 + width, top, (track_y[name] - 0.2, track_y[name] + 0.2))
    for net, (x0, x1) in spans.items():
        drawing.rect(METAL3, x0 - 0.2, track_y[net] - 0.2, x1 + 0.2, track_y[net] + 0.2)


def main():
    parser = argparse.ArgumentParser(description="Draw the enable block")
    parser.add_argument("--out", default="build/gds/ctl.gds")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()

    # Read the sizes
    try:
        sizes = read_sizes(Path(args.schematic))
    except SchematicError as error:
        print(f"layout: {args.schematic}: {error}, which the layout cannot follow", flush=True)
        return 2
    print(f"layout: {args.schematic}: {len(sizes)} devices, "
          + ", ".join(f"{name} {w:g}/{l:g}" for name, (w, l) in sizes.items()), flush=True)

    # Draw, check the ports and write
    drawing = Drawing("ctl")
    build(drawing, sizes)
    return write_block(drawing, PORTS, args.out)


if __name__ == "__main__":
    sys.exit(main())
