"""Schematic sizes and ports of small blocks"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clamp_core import (LABEL_DATATYPE, METAL2, METAL3, METAL4, VIA2, VIA3, Device,  # noqa: E402
                        SchematicError, number, snap)

# Junction rule of mos(): outer strips 0.34 um wide, inner strips 0.38 um
EDGE_STRIP, INNER_STRIP = 0.34, 0.38
JUNCTION_TOLERANCE = 0.01


def read_subckt(path, name):
    """Ports and devices of one subcircuit, inline comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SchematicError(f"cannot read {path}: {error.strerror}") from None
    ports, devices = None, {}
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
        elif ports is not None and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = number(value)
            devices[words[0].lower()] = Device(words[0].lower(), nodes[:-1], nodes[-1], params)
        elif words[0].lower().startswith(".ends") and ports is not None:
            break
    if ports is None:
        raise SchematicError(f"no subcircuit {name}")
    return ports, devices


def drawn_junctions(w, fingers):
    """Source and drain area (um2) and perimeter (um) of a MOS drawn by mos(), source outermost."""
    strips = fingers + 1
    widths = [EDGE_STRIP if index in (0, strips - 1) else INNER_STRIP for index in range(strips)]
    finger_w = w / fingers
    source = widths[0::2]
    drain = widths[1::2]
    return {"as": sum(source) * finger_w, "ad": sum(drain) * finger_w,
            "ps": sum(2 * (width + finger_w) for width in source),
            "pd": sum(2 * (width + finger_w) for width in drain)}


def check_device(devices, name, model, nodes):
    """The device as wired in the layout; returns w and l in um and the finger count."""
    device = devices.get(name)
    if device is None:
        raise SchematicError(f"no device {name}, which the layout draws")
    if device.model != model:
        raise SchematicError(f"{name} is a {device.model}, the layout draws a {model}")
    if device.nodes != list(nodes):
        raise SchematicError(f"{name} is {' '.join(device.nodes)}, the layout draws {' '.join(nodes)}")
    return device


def check_mos(devices, name, model, nodes):
    device = check_device(devices, name, model, nodes)
    w, l = round(device.um("w"), 6), round(device.um("l"), 6)
    fingers = int(device.params.get("ng", 1))
    drawn = drawn_junctions(w, fingers)

    # Junctions are compared both ways round, because source and drain swap freely
    given = {key: device.value(key) * (1e12 if key in ("as", "ad") else 1e6) for key in drawn}
    straight = all(abs(given[key] - drawn[key]) <= JUNCTION_TOLERANCE * drawn[key] for key in drawn)
    swapped = {"as": drawn["ad"], "ad": drawn["as"], "ps": drawn["pd"], "pd": drawn["ps"]}
    crossed = all(abs(given[key] - swapped[key]) <= JUNCTION_TOLERANCE * swapped[key] for key in drawn)
    if not (straight or crossed):
        listed = " ".join(f"{key}={drawn[key]:.4g}" for key in ("as", "ad", "ps", "pd"))
        raise SchematicError(f"{name} has junctions other than drawn ({listed}, um2 and um)")
    return w, l, fingers


def check_equal(sizes, names):
    values = {sizes[name] for name in names}
    if len(values) != 1:
        raise SchematicError(f"{', '.join(names)} must be equal, the schematic gives {sorted(values)}")
    return values.pop()


def check_ports(ports, expected):
    if list(ports) != list(expected):
        raise SchematicError(f"ports {' '.join(ports)}, the layout labels {' '.join(expected)}")


def check_columns(columns):
    # Two Metal2 columns of different nets must not share a stretch
    for index, (net, x, y0, y1) in enumerate(columns):
        for other, ox, oy0, oy1 in columns[index + 1:]:
            if net != other and abs(x - ox) < 0.42 and min(y1, oy1) > max(y0, oy0):
                raise ValueError(f"columns of {net} and {other} meet at x {x:.2f}")


def draw_columns(drawing, columns, track_y):
    """Metal2 columns down or up to their Metal3 tracks; returns each net's span along its track."""
    check_columns(columns)
    spans, landed = {}, {}
    for index, (net, x, y0, y1) in enumerate(columns):
        drawing.rect(METAL2, x - 0.1, y0, x + 0.1, y1)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

        # Bridge a close column of the same net, so no notch is left between them
        for other, ox, oy0, oy1 in columns[index + 1:]:
            if other == net and 0 < abs(x - ox) < 0.42 and min(y1, oy1) > max(y0, oy0):
                drawing.rect(METAL2, min(x, ox) - 0.1, max(y0, oy0), max(x, ox) + 0.1, min(y1, oy1))

        # One Via2 where columns of a net land close together
        y = track_y[net]
        if all(abs(x - lx) >= 0.42 for lx in landed.get(net, [])):
            drawing.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            landed.setdefault(net, []).append(x)
    return spans


def port(drawing, name, x0, y0, x1, y1, track=None):
    """Metal4 port rectangle with its label, dropped onto a Metal3 track (y0, y1) if given."""
    drawing.rect(METAL4, x0, y0, x1, y1)
    if track is not None:
        drawing.rect(METAL3, x0, track[0], x1, track[1])
        drawing.cut_array(VIA3, x0, track[0], x1, track[1], 0.19, 0.31, 0.1)
    drawing.label(METAL4, name, (x0 + x1) / 2, (y0 + y1) / 2)


def move_to_origin(drawing):
    """Shift every shape so the bounding box starts at (0, 0)."""
    (x0, y0), _ = drawing.cell.bounding_box()
    dx, dy = -snap(x0), -snap(y0)
    for polygon in drawing.cell.polygons:
        polygon.translate(dx, dy)
    for label in drawing.cell.labels:
        label.origin = (snap(label.origin[0] + dx), snap(label.origin[1] + dy))
    return dx, dy


def check_ports_on_edge(drawing, names):
    """Every port rectangle on Metal4 reaches the outline, nothing above Metal4 over it."""
    (bx0, by0), (bx1, by1) = drawing.cell.bounding_box()
    rectangles = [polygon for polygon in drawing.cell.polygons if (polygon.layer, polygon.datatype) == METAL4]
    found = {}
    for label in drawing.cell.labels:
        if (label.layer, label.texttype) != (METAL4[0], LABEL_DATATYPE):
            continue
        for polygon in rectangles:
            if polygon.contain(label.origin):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found[label.text] = (x0, y0, x1, y1)
    edges = {}
    for name in names:
        if name not in found:
            raise ValueError(f"port {name} has no labelled Metal4 rectangle")
        x0, y0, x1, y1 = found[name]
        touching = [edge for edge, on in (("south", abs(y0 - by0) < 1e-6), ("north", abs(y1 - by1) < 1e-6),
                                          ("west", abs(x0 - bx0) < 1e-6), ("east", abs(x1 - bx1) < 1e-6)) if on]
        if not touching:
            raise ValueError(f"port {name} does not reach the outline")
        if x1 - x0 < 3.0 - 1e-6 or y1 - y0 < 3.0 - 1e-6:
            raise ValueError(f"port {name} is under 3 um by 3 um")
        edges[name] = (touching[0], (x0, y0, x1, y1))
    return edges


def write_block(drawing, ports, out):
    """Move the block to the origin, check its ports on the outline and write it; returns the exit status."""
    move_to_origin(drawing)
    try:
        edges = check_ports_on_edge(drawing, ports)
    except ValueError as error:
        print(f"layout: {error}", flush=True)
        return 2
    for name, (edge, box) in edges.items():
        print(f"layout: port {name} on the {edge} edge, Metal4 " + " ".join(f"{v:.2f}" for v in box), flush=True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(out))
    box = drawing.cell.bounding_box()
    print(f"layout: wrote {out}, {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um, "
          f"{len(drawing.cell.polygons)} shapes", flush=True)
    return 0
