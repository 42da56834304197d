#!/usr/bin/env python3
"""Power-on reset layout"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clamp_core import METAL1, METAL2, VIA1, VIA2, Drawing, snap, tap_ring  # noqa: E402
from ldo import (SchematicError, Group, Unit, Wiring, band, cap, channel, check_devices,  # noqa: E402
                 drop_to_track, dummy, finish, label_ports, read_subckt, resistor_row)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "por.spice"
PORTS = ["VRECT", "VCORE", "VREF", "IB", "EN", "ENB", "POR_N", "VSS"]
PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"
EXPECTED = {
    "xpbias": (PMOS, ["IB", "IB", "VRECT", "VRECT"], {"w": 5, "l": 4}),
    "xpbias_off": (PMOS, ["IB", "EN", "VRECT", "VRECT"], {"w": 0.5, "l": 0.5}),
    "xpfeed": (PMOS, ["nbias", "IB", "VRECT", "VRECT"], {"w": 1, "l": 4}),
    "xnbias": (NMOS, ["nbias", "nbias", "VSS", "VSS"], {"w": 2, "l": 4}),
    "xnbias_off": (NMOS, ["nbias", "ENB", "VSS", "VSS"], {"w": 0.5, "l": 0.6}),
    "xrtop": ("rppd", ["VREF", "tap_high", "VSS"], {"w": 0.5, "l": 923}),
    "xrmid": ("rppd", ["tap_high", "tap_low", "VSS"], {"w": 0.5, "l": 1038}),
    "xrbot": ("rppd", ["tap_low", "div_foot", "VSS"], {"w": 0.5, "l": 9577}),
    "xndiv": (NMOS, ["div_foot", "EN", "VSS", "VSS"], {"w": 1, "l": 0.6}),
    "xnsel_high": (NMOS, ["tap_high", "goodb", "trip", "VSS"], {"w": 0.5, "l": 0.6}),
    "xpsel_high": (PMOS, ["tap_high", "good", "trip", "tap_high"], {"w": 0.5, "l": 0.5}),
    "xnsel_low": (NMOS, ["tap_low", "good", "trip", "VSS"], {"w": 0.5, "l": 0.6}),
    "xpsel_low": (PMOS, ["tap_low", "goodb", "trip", "tap_low"], {"w": 0.5, "l": 0.5}),
    "xctrip": ("cap_cmim", ["trip", "VSS"], {"w": 18, "l": 18}),
    "xntail": (NMOS, ["tail", "nbias", "VSS", "VSS"], {"w": 4, "l": 4}),
    "xnin_core": (NMOS, ["mirror", "VCORE", "tail", "VSS"], {"w": 4, "l": 2}),
    "xnin_trip": (NMOS, ["decision", "trip", "tail", "VSS"], {"w": 4, "l": 2}),
    "xpmirror": (PMOS, ["mirror", "mirror", "load_head", "VRECT"], {"w": 2, "l": 4}),
    "xpdecision": (PMOS, ["decision", "mirror", "load_head", "VRECT"], {"w": 2, "l": 4}),
    "xpload_on": (PMOS, ["load_head", "ENB", "VRECT", "VRECT"], {"w": 1, "l": 0.5}),
    "xndecision_off": (NMOS, ["decision", "ENB", "VSS", "VSS"], {"w": 0.5, "l": 0.6}),
    "xcdecision": ("cap_cmim", ["decision", "VSS"], {"w": 5.8, "l": 5.8}),
    "xngoodb_a": (NMOS, ["goodb", "decision", "goodb_mid", "VSS"], {"w": 0.5, "l": 2}),
    "xngoodb_b": (NMOS, ["goodb_mid", "EN", "VSS", "VSS"], {"w": 0.5, "l": 0.6}),
    "xpgoodb_a": (PMOS, ["goodb", "decision", "VRECT", "VRECT"], {"w": 1, "l": 2}),
    "xpgoodb_b": (PMOS, ["goodb", "EN", "VRECT", "VRECT"], {"w": 1, "l": 0.5}),
    "xngood": (NMOS, ["good", "goodb", "VSS", "VSS"], {"w": 0.5, "l": 0.6}),
    "xpgood": (PMOS, ["good", "goodb", "VRECT", "VRECT"], {"w": 1, "l": 0.5}),
    "xpcharge": (PMOS, ["charge_source", "IB", "VRECT", "VRECT"], {"w": 0.5, "l": 4}),
    "xpcharge_on": (PMOS, ["ramp", "goodb", "charge_source", "VRECT"], {"w": 1, "l": 0.5}),
    "xndrain_on": (NMOS, ["ramp", "goodb", "drain_sink", "VSS"], {"w": 1, "l": 0.6}),
    "xndrain": (NMOS, ["drain_sink", "nbias", "VSS", "VSS"], {"w": 30, "l": 4}),
    "xnclear": (NMOS, ["ramp", "ENB", "VSS", "VSS"], {"w": 1, "l": 0.6}),
    "xcramp": ("cap_cmim", ["ramp", "VSS"], {"w": 37, "l": 37}),
    "xpschmitt_a": (PMOS, ["schmitt_p", "ramp", "VRECT", "VRECT"], {"w": 1, "l": 1}),
    "xpschmitt_b": (PMOS, ["schmitt", "ramp", "schmitt_p", "VRECT"], {"w": 1, "l": 1}),
    "xpschmitt_fb": (PMOS, ["VSS", "schmitt", "schmitt_p", "VRECT"], {"w": 1, "l": 1}),
    "xnschmitt_b": (NMOS, ["schmitt", "ramp", "schmitt_n", "VSS"], {"w": 1, "l": 1}),
    "xnschmitt_a": (NMOS, ["schmitt_n", "ramp", "VSS", "VSS"], {"w": 1, "l": 1}),
    "xnschmitt_fb": (NMOS, ["VRECT", "schmitt", "schmitt_n", "VSS"], {"w": 1, "l": 1}),
    "xcschmitt": ("cap_cmim", ["schmitt", "VSS"], {"w": 15, "l": 15}),
    "xndone": (NMOS, ["done", "schmitt", "VSS", "VSS"], {"w": 0.5, "l": 0.6}),
    "xpdone": (PMOS, ["done", "schmitt", "VRECT", "VRECT"], {"w": 1, "l": 0.5}),
    "xnreset_a": (NMOS, ["reset", "EN", "reset_mid", "VSS"], {"w": 1, "l": 0.6}),
    "xnreset_b": (NMOS, ["reset_mid", "done", "reset_foot", "VSS"], {"w": 1, "l": 0.6}),
    "xnreset_limit": (NMOS, ["reset_foot", "nbias", "VSS", "VSS"], {"w": 2, "l": 4}),
    "xpreset_a": (PMOS, ["reset", "EN", "VRECT", "VRECT"], {"w": 1, "l": 0.5}),
    "xpreset_b": (PMOS, ["reset", "done", "VRECT", "VRECT"], {"w": 1, "l": 0.5}),
    "xnout": (NMOS, ["POR_N", "reset", "VSS", "VSS"], {"w": 1, "l": 0.6}),
    "xpout": (PMOS, ["POR_N", "reset", "VCORE", "VCORE"], {"w": 2, "l": 0.5}),
    "xcout": ("cap_cmim", ["POR_N", "VSS"], {"w": 8, "l": 8}),
}
# units each device is drawn in
UNITS = {"xndrain": 15, "xntail": 2, "xnin_core": 2, "xnin_trip": 2, "xpbias": 5, "xpmirror": 2,
         "xpdecision": 2}
# the divider in equal pieces, from VREF down
DIVIDER = [("xrtop", 8), ("xrmid", 9), ("xrbot", 83)]
PIECE_TOLERANCE = 1e-3
TRUNKS = [("VSS", 4.0), ("VRECT", 4.0), ("VCORE", 4.0), ("VREF", 3.0), ("IB", 3.0), ("EN", 3.0), ("ENB", 3.0),
          ("POR_N", 3.0), ("nbias", 1.0), ("tail", 1.0), ("mirror", 1.0), ("decision", 1.0), ("load_head", 1.0),
          ("trip", 1.0), ("tap_high", 1.0), ("tap_low", 1.0), ("div_foot", 1.0), ("good", 1.0), ("goodb", 1.0),
          ("goodb_mid", 1.0), ("charge_source", 1.0), ("ramp", 1.0), ("drain_sink", 1.0), ("schmitt_p", 1.0),
          ("schmitt", 1.0), ("schmitt_n", 1.0), ("done", 1.0), ("reset", 1.0), ("reset_mid", 1.0),
          ("reset_foot", 1.0)]
WIDE = {"VSS": 1.0, "VRECT": 1.0}
LOGIC_N = ["xnbias_off", "xndiv", "xnsel_high", "xnsel_low", "xndecision_off", "xngoodb_a", "xngoodb_b", "xngood",
           "xndrain_on", "xnclear", "xnschmitt_b", "xnschmitt_a", "xnschmitt_fb", "xndone", "xnreset_a",
           "xnreset_b", "xnout"]
LOGIC_P = ["xpbias_off", "xpload_on", "xpgoodb_a", "xpgoodb_b", "xpgood", "xpcharge", "xpcharge_on",
           "xpschmitt_a", "xpschmitt_b", "xpschmitt_fb", "xpdone", "xpreset_a", "xpreset_b"]


def read_sizes(path=SCHEMATIC):
    ports, devices = read_subckt(path, "por")
    params = check_devices(ports, devices, PORTS, EXPECTED)

    # One piece length for the whole divider
    total = sum(params[name]["l"] * 1e6 for name, _ in DIVIDER)
    piece = snap(total / sum(count for _, count in DIVIDER))
    for name, count in DIVIDER:
        drawn = piece * count
        if abs(drawn / (params[name]["l"] * 1e6) - 1) > PIECE_TOLERANCE:
            raise SchematicError(f"{name} of {params[name]['l'] * 1e6:g} um is no {count} pieces of {piece:g} um")
    params["divider_piece"] = piece
    return params


def unit(params, name, count=1):
    values = params[name]
    model, nodes, _ = EXPECTED[name]
    return Unit(name, nodes[0], nodes[1], nodes[2], snap(values["w"] * 1e6 / count), snap(values["l"] * 1e6))


def build(drawing, params):
    wiring = Wiring(drawing)
    u = {name: unit(params, name, UNITS.get(name, 1)) for name in EXPECTED if EXPECTED[name][0] in (PMOS, NMOS)}

    # Trunk column on the left
    x = 0.0
    for net, width in TRUNKS:
        wiring.trunks[net] = (x, x + width)
        x += width + 1.5
    rows_x = snap(x + 2.0)

    # nMOS bias units in one orientation, the diode in the middle
    drain, tail, nbias = u["xndrain"], u["xntail"], u["xnbias"]
    ground = dummy("VSS", nbias.w, nbias.l)
    units = ([ground] + [drain] * 4 + [tail] + [drain] * 4 + [nbias] + [drain] * 3 + [u["xnreset_limit"]]
             + [drain] * 4 + [tail, ground])
    n1 = band(wiring, rows_x, 5.0, [Group(units)], widths=WIDE)

    # Comparator pair ABBA with dummies, then the nMOS logic
    core, trip = u["xnin_core"], u["xnin_trip"]
    pair_dummy = dummy("VSS", core.w, core.l)
    units = [pair_dummy, core, trip, trip, core, pair_dummy, 2.0] + [u[name] for name in LOGIC_N]
    n2 = band(wiring, rows_x, n1["top"] + 1.0, [Group(units)], widths=WIDE)

    # pMOS bias units, load pair ABBA with dummies, then the pMOS logic
    bias, feed = u["xpbias"], u["xpfeed"]
    mirror, decision = u["xpmirror"], u["xpdecision"]
    rail = dummy("VRECT", bias.w, bias.l)
    load_dummy = dummy("VRECT", mirror.w, mirror.l)
    units = ([rail, bias, bias, bias, feed, bias, bias, rail, 2.0, load_dummy, mirror, decision, decision, mirror,
              load_dummy, 2.0] + [u[name] for name in LOGIC_P])
    p1 = band(wiring, rows_x, n2["top"] + 1.0, [Group(units, "VRECT")], widths=WIDE)

    # Threshold select and output pMOS, each in a well on its own body net
    wells = [Group([u["xpsel_high"]], "tap_high"), Group([u["xpsel_low"]], "tap_low"),
             Group([u["xpout"]], "VCORE")]
    p2 = band(wiring, rows_x, p1["top"] + 1.0, wells, widths=WIDE)

    # Divider channel, then the divider in one row of equal pieces
    nets = ["VSS", "VREF", "tap_high", "tap_low", "div_foot", "trip", "decision", "ramp", "schmitt", "POR_N"]
    tracks, edge = channel(nets, p2["top"] + 1.0, 1, WIDE)
    ring_y0 = snap(edge + 1.0)
    count = sum(pieces for _, pieces in DIVIDER)
    divider = resistor_row(drawing, rows_x + 3.0, ring_y0 + 3.0, params["xrtop"]["w"] * 1e6,
                           params["divider_piece"], count, dummies=2)
    ring_x1 = snap(divider["x1"] + 3.0)
    tap_ring(drawing, rows_x, ring_y0, ring_x1, snap(divider["y1"] + 2.0), 1.0, p_type=True)

    # Dummies to the ring
    first, last = divider["dummies"]
    pitch = params["xrtop"]["w"] * 1e6 + 0.5
    drawing.rect(METAL1, rows_x + 0.5, divider["pad"], first + pitch + 0.3, divider["pad"] + 0.3)
    drawing.rect(METAL1, last - pitch + 0.2, divider["pad"], ring_x1 - 0.5, divider["pad"] + 0.3)

    # Taps between the pieces, on the lower heads or the upper ones
    start, _ = divider["ends"]
    drops = [("VREF", start, divider["pad"]), ("VSS", rows_x + 0.5, ring_y0 + 0.2)]
    boundary = 0
    for (name, pieces), net in zip(DIVIDER, ["tap_high", "tap_low", "div_foot"]):
        boundary += pieces
        if net == "div_foot":
            drops.append((net, start + (count - 1) * pitch, divider["pad"]))
        else:
            pad = divider["top_pad"] if boundary % 2 else divider["pad"]
            drops.append((net, start + (boundary - 0.5) * pitch, pad))
    right = {}
    for net, drop_x, pad in drops:
        track_y, width = tracks[net]
        drawing.rect(VIA1, drop_x - 0.095, pad + 0.055, drop_x + 0.095, pad + 0.245)
        wiring.wire(METAL2, net, drop_x - 0.18, track_y - 0.25, drop_x + 0.18, pad + 0.3)
        drawing.rect(VIA2, drop_x - 0.095, track_y - 0.095, drop_x + 0.095, track_y + 0.095)
        right[net] = max(right.get(net, 0.0), drop_x + 0.4)

    # Capacitors right of the divider, pads down to the channel
    cap_x, cap_y = ring_x1 + 7.0, snap(edge + 12.0)
    for name in ("xctrip", "xcdecision", "xcramp", "xcschmitt", "xcout"):
        size = params[name]["w"] * 1e6
        top_net, bottom_net = EXPECTED[name][1]
        placed = cap(wiring, cap_x, cap_y, size, "below", top_net, bottom_net)
        for net, pad in placed.items():
            track_y, width = tracks[net]
            drop_to_track(wiring, net, pad, track_y, width)
            right[net] = max(right.get(net, 0.0), pad[2])
        cap_x += size + (10.0 if size < 12.0 else 6.0)
    for net, (track_y, width) in tracks.items():
        wiring.track(net, track_y, width, right.get(net, rows_x + 1.0))

    # Trunks and ports along the bottom edge
    wiring.draw_trunks(PORTS, 0.0)
    label_ports(wiring, PORTS, 0.0)
    wiring.check()
    return wiring


def main():
    parser = argparse.ArgumentParser(description="Draw the power-on reset")
    parser.add_argument("--out", default="build/gds/por.gds")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()

    # Read the sizes
    try:
        params = read_sizes(Path(args.schematic))
    except SchematicError as error:
        print(f"layout: {args.schematic}: {error}, which the layout cannot follow", flush=True)
        return 2
    print(f"layout: {args.schematic}: {len(EXPECTED)} devices as drawn, divider in "
          f"{sum(count for _, count in DIVIDER)} pieces of {params['divider_piece']:g} um", flush=True)

    # Draw and write
    drawing = Drawing("por")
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
