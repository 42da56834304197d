#!/usr/bin/env python3
"""Cerap macro layout and abstract"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clamp_core import (LABEL_DATATYPE, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1,  # noqa: E402
                        VIA2, VIA3, VIA4, snap)

ROOT = Path(__file__).resolve().parent.parent
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)
STACK = [METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
STACK_VIAS = [VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
LAYER_NAMES = {METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
               TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2", (8, 0): "Metal1"}

# Sheet and cut resistances of the kit's technology LEF (ohm/sq and ohm a cut)
SHEET_OHMS = {METAL2: 0.103, METAL3: 0.103, METAL4: 0.103, METAL5: 0.103, TOPMETAL1: 0.021, TOPMETAL2: 0.0145}
CUT_OHMS = {VIA2: 20.0, VIA3: 20.0, VIA4: 20.0, TOPVIA1: 4.0, TOPVIA2: 2.2}
# Cut size, space and the enclosure each metal needs around it
CUTS = {VIA2: (0.19, 0.31, 0.1), VIA3: (0.19, 0.31, 0.1), VIA4: (0.19, 0.31, 0.1),
        TOPVIA1: (0.42, 0.42, 0.5), TOPVIA2: (0.9, 1.06, 0.5)}

BLOCKS = {  # block, its instance in cells/cerap.spice
    "rect": "xrect", "limiter": "xlimiter", "clamp_core": "xclamp", "ldo": "xldo",
    "por": "xpor", "bias": "xbias", "ctl": "xctl",
}


class LayoutError(Exception):
    pass


@dataclass
class Block:
    name: str
    cell: gdstk.Cell
    x: float = 0.0
    y: float = 0.0
    ports: dict = field(default_factory=dict)
    upper: list = field(default_factory=list)

    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y

    def port(self, name):
        if name not in self.ports:
            raise LayoutError(f"{self.name} has no port {name}")
        layer, (x0, y0, x1, y1) = self.ports[name][0]
        return layer, (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)


def load_block(library, name):
    """Read a block's GDS, its port shapes and its upper metal."""
    path = ROOT / "build" / "gds" / f"{name}.gds"
    try:
        source = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises several types on a bad file
        raise LayoutError(f"cannot read {path}: {error}") from error
    tops = [cell for cell in source.top_level() if cell.name == name]
    if len(tops) != 1:
        raise LayoutError(f"{path} has no single top cell {name}")
    for cell in tops[0].dependencies(True) + [tops[0]]:
        if any(other.name == cell.name for other in library.cells):
            raise LayoutError(f"cell {cell.name} of {name} is already in the macro")
        library.add(cell)

    flat = tops[0].copy(f"{name}_flat").flatten()
    block = Block(name, tops[0])
    for label in flat.labels:
        if label.texttype != LABEL_DATATYPE:
            continue
        layer = (label.layer, 0)
        shapes = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer
                  and polygon.contain(label.origin)]
        if not shapes:
            raise LayoutError(f"{name}: label {label.text} lies on no shape of its layer")
        (x0, y0), (x1, y1) = shapes[0].bounding_box()
        block.ports.setdefault(label.text, []).append((layer, (x0, y0, x1, y1)))
    block.upper = [polygon for polygon in flat.polygons
                   if (polygon.layer, polygon.datatype) in (METAL5, TOPMETAL1, TOPMETAL2)]
    return block


class Macro:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.blocks = {}
        self.top = None
        self.pins = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return x0, y0, x1, y1

    def cuts(self, via, x0, y0, x1, y1):
        size, space, inset = CUTS[via]
        pitch = size + space
        columns = int((x1 - x0 - 2 * inset - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - 2 * inset - size) / pitch + 1e-6) + 1
        if columns < 1 or rows < 1:
            raise LayoutError(f"no room for a {LAYER_NAMES.get(via, via)} cut in {x1 - x0:.2f} x {y1 - y0:.2f} um")
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                self.rect(via, left + column * pitch, bottom + row * pitch,
                          left + column * pitch + size, bottom + row * pitch + size)
        return columns * rows

    def stack(self, lower, upper, x0, y0, x1, y1, owner=None):
        """Via stack between two metals over one rectangle; returns its resistance."""
        first, last = STACK.index(lower), STACK.index(upper)
        box = gdstk.rectangle((x0, y0), (x1, y1))
        if owner is not None:
            for polygon in owner.upper:
                if (polygon.layer, polygon.datatype) in STACK[first + 1:last] and gdstk.boolean(
                        [polygon.copy().translate(owner.x, owner.y)], [box], "and"):
                    raise LayoutError(f"a via stack at ({x0:.1f}, {y0:.1f}) meets {owner.name}'s upper metal")
        ohms = 0.0
        for level in range(first, last + 1):
            self.rect(STACK[level], x0, y0, x1, y1)
        for level in range(first, last):
            ohms += CUT_OHMS[STACK_VIAS[level]] / self.cuts(STACK_VIAS[level], x0, y0, x1, y1)
        return ohms

    def pin(self, name, x0, y0, x1, y1):
        box = self.rect(TOPMETAL2, x0, y0, x1, y1)
        self.top.add(gdstk.Label(name, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2),
                                 layer=TOPMETAL2[0], texttype=LABEL_DATATYPE))
        self.pins.append((name, box))


def wire_ohms(layer, length, width):
    return SHEET_OHMS[layer] * length / width


# ---- abstract ---------------------------------------------------------------------------

PIN_USE = {"LA": ("INOUT", "ANALOG"), "LB": ("INOUT", "ANALOG"), "VRECT": ("INOUT", "POWER"),
           "VCORE": ("INOUT", "POWER"), "VREF": ("INPUT", "ANALOG"), "REF_OK": ("INPUT", "SIGNAL"),
           "POR_N": ("OUTPUT", "SIGNAL"), "TEST": ("INPUT", "SIGNAL"), "VSS": ("INOUT", "GROUND"),
           **{f"TRIM{bit}": ("INPUT", "SIGNAL") for bit in range(5)}}
OBSTRUCTED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def write_lef(path, width, height, pins, straps):
    """LEF abstract: size, pins on TopMetal2, every lower metal obstructed, and the straps on TopMetal2."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO cerap",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN cerap 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for name, (x0, y0, x1, y1) in pins:
        direction, use = PIN_USE[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;",
                  "    PORT", "      LAYER TopMetal2 ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                  "    END", f"  END {name}"]
    lines.append("  OBS")
    for layer in OBSTRUCTED:
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    if straps:
        lines.append("    LAYER TopMetal2 ;")
        for polygon in straps:
            points = polygon.points
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if len(points) == 4 and abs(polygon.area() - (x1 - x0) * (y1 - y0)) < 1e-6:
                lines.append(f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
            else:
                lines.append("      POLYGON " + " ".join(f"{x:.3f} {y:.3f}" for x, y in points) + " ;")
    lines += ["  END", "END cerap", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# ---- floorplan ---------------------------------------------------------------------------

MARGIN = 10.0
COIL_CHANNEL = 70.0          # below the rectifier and limiter, the coil tracks
GAP = 20.0                   # between neighbouring blocks
TRACK_SPACE = 4.0            # between the Metal3 tracks of the signal channel
TRACK_WIDTH = {"VCORE": 10.0, "VRECT": 4.0, "VSS": 4.0}   # 2 um unless listed
CHANNEL_NETS = [             # bottom track first
    "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VSS", "VRECT", "run", "runb", "en", "enb",
    "ib_ldo", "ib_por", "VCORE", "VREF", "POR_N", "REF_OK", "TEST",
]
LEFT_PINS = ["VCORE", "VREF", "POR_N", "REF_OK", "TEST"]
RIGHT_PINS = ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]


def place(macro, name, x, y, mirror=False):
    """Place a block with its box's lower-left corner at (x, y), mirrored about a horizontal axis."""
    block = macro.blocks[name]
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    if mirror:
        block.x, block.y = x - x0, y + y1
        reference = gdstk.Reference(block.cell, (block.x, block.y), x_reflection=True)
        block.ports = {port: [(layer, (a, -d, c, -b)) for layer, (a, b, c, d) in shapes]
                       for port, shapes in block.ports.items()}
        block.upper = [polygon.copy().mirror((0, 0), (1, 0)) for polygon in block.upper]
        block.mirrored = True
    else:
        block.x, block.y = x - x0, y - y0
        reference = gdstk.Reference(block.cell, (block.x, block.y))
        block.mirrored = False
    macro.top.add(reference)
    return block


def box_of(block):
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    if block.mirrored:
        y0, y1 = -y1, -y0
    return x0 + block.x, y0 + block.y, x1 + block.x, y1 + block.y


class Nets:
    """Shapes drawn for each net on each layer, to refuse a short between two straps."""

    def __init__(self):
        self.shapes = []

    def add(self, net, layer, box):
        x0, y0, x1, y1 = box
        for other, other_layer, (a, b, c, d) in self.shapes:
            if other != net and other_layer == layer and x0 < c + 1.0 and a < x1 + 1.0 and y0 < d + 1.0 and b < y1 + 1.0:
                raise LayoutError(f"{net} and {other} come within 1 um on {LAYER_NAMES[layer]} "
                                  f"at ({x0:.1f}, {y0:.1f})")
        self.shapes.append((net, layer, box))


def build(macro):
    nets = Nets()
    blocks = macro.blocks
    strap_ohms = {}

    def draw(net, layer, x0, y0, x1, y1):
        box = macro.rect(layer, x0, y0, x1, y1)
        nets.add(net, layer, box)
        return box

    def split(low, high, gap, keep=None):
        # Cut an interval into strips of at most 28 um, one of them holding keep whole
        if keep:
            return split(low, keep[0] - gap, gap) + [keep] + split(keep[1] + gap, high, gap)
        if high - low < 2.0:
            return []
        count = max(1, math.ceil((high - low + gap) / (28.0 + gap)))
        strip = (high - low - gap * (count - 1)) / count
        return [(low + index * (strip + gap), low + index * (strip + gap) + strip) for index in range(count)]

    def wide(net, layer, x0, y0, x1, y1, horizontal, keep=None):
        # Draw a strap as parallel strips, because top metal over 30 um wide needs slits;
        # returns the strips
        gap = 5.0 if layer == TOPMETAL2 else 2.0
        strips = split(y0, y1, gap, keep) if horizontal else split(x0, x1, gap, keep)
        for low, high in strips:
            if horizontal:
                draw(net, layer, x0, low, x1, high)
            else:
                draw(net, layer, low, y0, high, y1)
        return strips

    def conducting(strips):
        return sum(high - low for low, high in strips)

    def drop(net, upper, lower, x0, y0, x1, y1, owner=None):
        # Stack from a strap down to a port, every metal between drawn and listed
        first, last = STACK.index(lower), STACK.index(upper)
        for level in range(first, last + 1):
            nets.add(net, STACK[level], (x0, y0, x1, y1))
        return macro.stack(lower, upper, x0, y0, x1, y1, owner)

    # Bottom row: rectifier, limiter (mirrored, coil ports down) and the clamp core above the limiter
    # (mirrored, trim ports up). The limiter's GATE port lies under the clamp's gate line.
    rect = place(macro, "rect", MARGIN + 10.0, COIL_CHANNEL)
    rect_box = box_of(rect)
    clamp = blocks["clamp_core"]
    (cx0, _), _ = clamp.cell.bounding_box()
    clamp_left = rect_box[2] + GAP
    _, gate_line = clamp.ports["GATE"][0]
    gate_x = clamp_left - cx0 + (gate_line[0] + gate_line[2]) / 2
    limiter = blocks["limiter"]
    _, limiter_gate = limiter.ports["GATE"][0]
    limiter_x = gate_x - (limiter_gate[0] + limiter_gate[2]) / 2
    place(macro, "limiter", limiter_x, COIL_CHANNEL, mirror=True)
    limiter_box = box_of(limiter)
    place(macro, "clamp_core", clamp_left, limiter_box[3] + GAP, mirror=True)
    clamp_box = box_of(clamp)

    def free(owner, box):
        # True where no upper metal of the block lies within 2 um of a stack
        target = gdstk.rectangle((box[0] - 2.0, box[1] - 2.0), (box[2] + 2.0, box[3] + 2.0))
        return not any(gdstk.boolean([polygon.copy().translate(owner.x, owner.y)], [target], "and")
                       for polygon in owner.upper)

    def drops(net, upper, owner, x0, y0, x1, y1, step, size):
        # Stacks every step along a port strip, where the block leaves room above it
        ohms, count = [], 0
        horizontal = x1 - x0 > y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        position = (length - size) % step / 2
        while position + size <= length + 1e-6:
            box = (x0 + position, y0, x0 + position + size, y1) if horizontal else \
                  (x0, y0 + position, x1, y0 + position + size)
            if free(owner, box):
                ohms.append(drop(net, upper, METAL4, *box, owner))
                count += 1
            position += step
        if not count:
            raise LayoutError(f"no room for a {net} stack on {owner.name}")
        return 1.0 / sum(1.0 / value for value in ohms)

    # ---- coil tracks, TopMetal2 along the bottom, pins on the bottom edge under the rectifier
    # The upper track (LA) rises straight to its ports and drops to its pin on TopMetal1 under the
    # lower one. The lower track (LB) drops straight to its pin and rises on TopMetal1.
    tracks = {"LA": (COIL_CHANNEL - 32.0, COIL_CHANNEL - 7.0), "LB": (2.0, COIL_CHANNEL - 39.0)}
    for net, (bottom, top) in tracks.items():
        ports = [(block, block.port(net)[1]) for block in (rect, limiter)]
        pin_x = (ports[0][1][0] + ports[0][1][2]) / 2
        draw(net, TOPMETAL2, pin_x - 10.0, bottom, max(port[2] for _, port in ports), top)
        upper = net == "LA"
        for block, (x0, y0, x1, y1) in ports:
            width = min(x1 - x0, 28.0)
            middle = (x0 + x1) / 2
            left, right = middle - width / 2, middle + width / 2
            if upper:
                draw(net, TOPMETAL2, left, top, right, y0)
                drop(net, TOPMETAL2, METAL4, left, y0, right, min(y1, y0 + 20.0), block)
            else:
                drop(net, TOPMETAL2, TOPMETAL1, left, bottom, right, top)
                draw(net, TOPMETAL1, left, top, right, y0)
                drop(net, TOPMETAL1, METAL4, left, y0, right, min(y1, y0 + 20.0), block)
        if upper:
            drop(net, TOPMETAL2, TOPMETAL1, pin_x - 10.0, bottom, pin_x + 10.0, top)
            draw(net, TOPMETAL1, pin_x - 10.0, 0.0, pin_x + 10.0, bottom)
            drop(net, TOPMETAL2, TOPMETAL1, pin_x - 10.0, 0.0, pin_x + 10.0, 8.0)
        else:
            draw(net, TOPMETAL2, pin_x - 10.0, 0.0, pin_x + 10.0, bottom)
        macro.pin(net, pin_x - 10.0, 0.0, pin_x + 10.0, 8.0)
        # The pin lies under the rectifier's port, so only the limiter's branch runs along the track
        riser = TOPMETAL1 if upper else TOPMETAL2
        strap_ohms[net] = [
            ("pin to rect", wire_ohms(riser, bottom, 20.0) + wire_ohms(TOPMETAL2 if upper else TOPMETAL1,
                                                                      ports[0][1][1] - top, 20.0)),
            ("track to limiter", wire_ohms(TOPMETAL2, (ports[1][1][0] + ports[1][1][2]) / 2 - pin_x, top - bottom)),
        ]

    # ---- VSS: TopMetal2 strips over the rectifier's ground bar, down to the limiter, up over the clamp
    # The strips below the limiter's rail stub go on past the rectifier.
    _, rect_vss = rect.port("VSS")
    _, limiter_vrect = limiter.port("VRECT")
    _, limiter_vss = limiter.port("VSS")
    _, clamp_vss = clamp.port("VSS")
    vss_branch = (clamp.x + 62.0, clamp.x + 126.0)
    channel_bottom = max(clamp_box[3], rect_box[3]) + 8.0
    track, y = {}, channel_bottom + TRACK_SPACE / 2
    for net in CHANNEL_NETS:
        track[net] = (y, y + TRACK_WIDTH.get(net, 2.0))
        y = track[net][1] + TRACK_SPACE
    channel_top = y - TRACK_SPACE / 2
    strips = split(rect_vss[1] - 20.0, rect_vss[3] + 37.0, 5.0, (rect_vss[1] - 2.0, rect_vss[3] + 2.0))
    through = [strip for strip in strips if strip[1] <= limiter_vrect[1] - 6.0]
    for low, high in strips:
        draw("VSS", TOPMETAL2, 0.0, low, vss_branch[1] if (low, high) in through else rect_box[2], high)
    macro.pin("VSS", 0.0, strips[0][0], 8.0, strips[-1][1])
    rect_stack = drops("VSS", TOPMETAL2, rect, rect_box[0] + 2.0, rect_vss[1], rect_box[2] - 2.0, rect_vss[3], 20.0, 10.0)
    draw("VSS", TOPMETAL2, limiter_vss[0], limiter_vss[1] + 6.0, limiter_vss[2], through[0][0])
    limiter_stack = drop("VSS", TOPMETAL2, METAL4, limiter_vss[0], limiter_vss[1] + 6.0, limiter_vss[2],
                         limiter_vss[3], limiter)
    branch = wide("VSS", TOPMETAL2, vss_branch[0], through[0][0], vss_branch[1],
                  channel_top, False)
    clamp_stack = []
    for left, right in [(60.0, 80.6), (82.6, 103.2), (105.2, 125.9)]:
        for low, high in branch:
            x0, x1 = max(clamp.x + left, low) + 0.5, min(clamp.x + right, high) - 0.5
            if x1 - x0 > 3.0:
                clamp_stack.append(drops("VSS", TOPMETAL2, clamp, x0, clamp_vss[1] + 2.0, x1, clamp_vss[3] - 2.0,
                                         24.0, 12.0))
    rect_middle = (rect_box[0] + rect_box[2]) / 2
    limiter_middle = (limiter_vss[0] + limiter_vss[2]) / 2
    strap_ohms["VSS"] = [
        ("pin to rect", wire_ohms(TOPMETAL2, rect_middle, conducting(strips))),
        ("rect stacks", rect_stack),
        ("rect to limiter", wire_ohms(TOPMETAL2, rect_box[2] - rect_middle, conducting(strips))
         + wire_ohms(TOPMETAL2, limiter_middle - rect_box[2], conducting(through))),
        ("limiter stub", wire_ohms(TOPMETAL2, through[0][0] - limiter_vss[1], limiter_vss[2] - limiter_vss[0])
         + limiter_stack),
        ("limiter to clamp", wire_ohms(TOPMETAL2, sum(vss_branch) / 2 - limiter_middle, conducting(through))
         + wire_ohms(TOPMETAL2, (clamp_vss[1] + clamp_vss[3]) / 2 - through[-1][1], conducting(branch))
         + 1.0 / sum(1.0 / value for value in clamp_stack)),
    ]
    vss_feed = (branch[0][0] + 2.0, branch[0][1] - 2.0)

    # ---- VRECT: TopMetal2 strips over the rectifier's rail bar, on over the clamp, down to the limiter
    _, rect_vrect = rect.port("VRECT")
    _, clamp_vrect = clamp.port("VRECT")
    vrect_branch = (clamp.x + 0.5, clamp.x + 55.0)
    strips = split(strips[-1][1] + 8.0, rect_box[3] - 10.0, 5.0, (rect_vrect[1] - 2.0, rect_vrect[3] + 2.0))
    for low, high in strips:
        draw("VRECT", TOPMETAL2, 0.0, low, vrect_branch[1], high)
    macro.pin("VRECT", 0.0, strips[0][0], 8.0, strips[-1][1])
    rect_stack = drops("VRECT", TOPMETAL2, rect, rect_box[0] + 2.0, rect_vrect[1], rect_box[2] - 2.0, rect_vrect[3],
                       20.0, 10.0)
    draw("VRECT", TOPMETAL2, limiter_vrect[0], limiter_vrect[1] + 2.0, limiter_vrect[2], strips[0][0])
    limiter_stack = drop("VRECT", TOPMETAL2, METAL4, limiter_vrect[0], limiter_vrect[1] + 2.0, limiter_vrect[2],
                         limiter_vrect[3] - 1.0, limiter)
    branch = wide("VRECT", TOPMETAL2, vrect_branch[0], strips[0][0], vrect_branch[1], channel_bottom, False)
    clamp_stack = []
    for left, right in [(0.0, 18.0), (20.0, 38.0), (40.0, 58.0)]:
        for low, high in branch:
            x0, x1 = max(clamp.x + left, low) + 0.5, min(clamp.x + right, high) - 0.5
            if x1 - x0 > 3.0:
                clamp_stack.append(drops("VRECT", TOPMETAL2, clamp, x0, clamp_vrect[1] + 2.0, x1,
                                         clamp_vrect[3] - 2.0, 24.0, 12.0))
    limiter_middle = (limiter_vrect[0] + limiter_vrect[2]) / 2
    strap_ohms["VRECT"] = [
        ("pin to rect", wire_ohms(TOPMETAL2, rect_middle, conducting(strips))),
        ("rect stacks", rect_stack),
        ("rect to limiter", wire_ohms(TOPMETAL2, limiter_middle - rect_middle, conducting(strips))),
        ("limiter stub", wire_ohms(TOPMETAL2, strips[0][0] - limiter_vrect[1], limiter_vrect[2] - limiter_vrect[0])
         + limiter_stack),
        ("limiter to clamp", wire_ohms(TOPMETAL2, sum(vrect_branch) / 2 - limiter_middle, conducting(strips))
         + wire_ohms(TOPMETAL2, (clamp_vrect[1] + clamp_vrect[3]) / 2 - strips[-1][1], conducting(branch))
         + 1.0 / sum(1.0 / value for value in clamp_stack)),
    ]
    vrect_column = branch[0]

    # ---- shunt gate: up from the limiter's GATE port on Metal5 to a stack on the clamp's gate line
    _, line = clamp.port("GATE")
    _, limiter_gate = limiter.port("GATE")
    line_y = clamp.y - 184.0 if clamp.mirrored else clamp.y + 184.0
    draw("clamp_gate", METAL5, line[0], limiter_gate[1] + 4.0, line[2], line_y + 1.5)
    drop("clamp_gate", METAL5, METAL2, line[0], line_y - 1.5, line[2], line_y + 1.5, clamp)
    drop("clamp_gate", METAL5, METAL4, limiter_gate[0], limiter_gate[1] + 4.0, limiter_gate[2], limiter_gate[3] - 1.0,
         limiter)
    gate_length = line_y - limiter_gate[1]

    # ---- blocks of the upper left, ports up, and the top row, ports down
    bias = place(macro, "bias", rect_box[0] + 90.0, channel_bottom - 6.0 - 95.6, mirror=True)
    bias_box = box_of(bias)
    if abs(bias_box[3] - (channel_bottom - 6.0)) > 0.5:
        bias = place(macro, "bias", rect_box[0] + 90.0, channel_bottom - 6.0 - (bias_box[3] - bias_box[1]), mirror=True)
    ctl = blocks["ctl"]
    (_, t0), (_, t1) = ctl.cell.bounding_box()
    place(macro, "ctl", rect_box[0] + 230.0, channel_bottom - 6.0 - (t1 - t0))
    top_y = channel_top + GAP
    por = place(macro, "por", rect_box[0], top_y)
    ldo = blocks["ldo"]
    _, ldo_vrect_local = ldo.ports["VRECT"][0]
    ldo_x = sum(vrect_column) / 2 - (ldo_vrect_local[0] + ldo_vrect_local[2]) / 2
    place(macro, "ldo", ldo_x, top_y)

    # Rail branch up to the regulator's VRECT strip
    _, ldo_vrect = ldo.port("VRECT")
    for low, high in branch:
        draw("VRECT", TOPMETAL2, low, channel_bottom, high, ldo_vrect[1] + 60.0)
    drop("VRECT", TOPMETAL2, METAL4, ldo_vrect[0], ldo_vrect[1] + 10.0, ldo_vrect[2], ldo_vrect[1] + 60.0, ldo)

    # ---- limiter's enables: Metal3 legs under the clamp to a corridor beside the rectifier
    corridor = {"run": rect_box[2] + 5.0, "runb": rect_box[2] + 12.0}
    risers = {}
    for index, (net, port) in enumerate((("run", "RUN"), ("runb", "RUNB"))):
        _, box = limiter.port(port)
        leg = limiter_box[3] + 5.0 + 7.0 * index
        draw(net, METAL4, box[0], box[3] - 1.0, box[2], leg + 2.0)
        draw(net, METAL3, corridor[net] - 1.5, leg, box[2], leg + 2.0)
        macro.cuts(VIA3, box[0], leg, box[2], leg + 2.0)
        macro.cuts(VIA3, corridor[net] - 1.5, leg, corridor[net] + 1.5, leg + 2.0)
        risers[net] = (corridor[net] - 1.5, leg, corridor[net] + 1.5)

    # ---- signal channel: a Metal3 track a net, Metal4 stubs to the ports above and below
    connections = block_nets()
    spans = {net: [] for net in CHANNEL_NETS}
    for name in ("bias", "ctl", "clamp_core", "rect", "por", "ldo"):
        block = blocks[name]
        for port, net in connections[name].items():
            if net not in track or (name in ("rect", "clamp_core") and net in ("VRECT", "VSS")):
                continue
            layer, (x0, y0, x1, y1) = block.port(port)
            middle = (x0 + x1) / 2
            width = min(x1 - x0, 3.0)
            left, right = middle - width / 2, middle + width / 2
            low, high = track[net]
            if name in ("por", "ldo"):
                draw(net, METAL4, left, low, right, y0 + 1.0)
            elif layer == METAL2:
                draw(net, METAL2, left, y1 - 1.0, right, high)
            else:
                draw(net, METAL4, left, y1 - 1.0, right, high)
            macro.cuts(VIA2 if layer == METAL2 else VIA3, left, low, right, high)
            spans[net].append((left, right))
            if name == "ldo" and port == "VCORE":
                vcore_x = middle
    for net, (x0, leg, x1) in risers.items():
        draw(net, METAL4, x0, leg, x1, track[net][1])
        macro.cuts(VIA3, x0, track[net][0], x1, track[net][1])
        spans[net].append((x0, x1))

    # Ground feed from the clamp's VSS branch
    feed = vss_feed
    drop("VSS", TOPMETAL2, METAL3, feed[0], track["VSS"][0], feed[1], track["VSS"][1])
    spans["VSS"].append(feed)

    # Outline, pins at the left and right edges
    width = max(box_of(block)[2] for block in blocks.values()) + MARGIN
    width = max(width, vss_branch[1] + MARGIN)
    height = max(box_of(block)[3] for block in blocks.values()) + MARGIN
    for net in LEFT_PINS:
        spans[net].append((0.0, 8.0))
    for net in RIGHT_PINS:
        spans[net].append((width - 8.0, width))
    for net in CHANNEL_NETS:
        if len(spans[net]) < 2:
            raise LayoutError(f"net {net} reaches fewer than two places in the channel")
        draw(net, METAL3, min(x0 for x0, _ in spans[net]), track[net][0], max(x1 for _, x1 in spans[net]),
             track[net][1])
    for net in LEFT_PINS + RIGHT_PINS:
        x0 = 0.0 if net in LEFT_PINS else width - 8.0
        middle = sum(track[net]) / 2
        half = max(1.5, (track[net][1] - track[net][0]) / 2)
        drop(net, TOPMETAL2, METAL3, x0, middle - half, x0 + 8.0, middle + half)
        macro.pin(net, x0, middle - half, x0 + 8.0, middle + half)
    strap_ohms["VCORE"] = [("ldo to pin", wire_ohms(METAL3, vcore_x, track["VCORE"][1] - track["VCORE"][0]))]

    strap_ohms["clamp_gate"] = [("limiter to clamp", wire_ohms(METAL5, gate_length, line[2] - line[0]))]
    return width, height, strap_ohms


def block_nets():
    """The net on each port of each block, from the macro's netlist with its straps shorted."""
    from lvs_netlist import macro_lines
    lines = macro_lines((ROOT / "cells" / "cerap.spice").read_text())
    instances = {fields[0]: fields for fields in (line.split() for line in lines[1:-1])}
    connections = {}
    for block, instance in BLOCKS.items():
        fields = instances[instance]
        ports = next(line.split()[2:] for line in (ROOT / "cells" / f"{block}.spice").read_text().splitlines()
                     if line.lower().startswith(".subckt"))
        connections[block] = dict(zip(ports, fields[1:-1]))
    return connections


def main():
    parser = argparse.ArgumentParser(description="Assemble the Cerap macro from its drawn blocks")
    parser.add_argument("--out", default="build/gds/cerap.gds")
    parser.add_argument("--lef", default="build/lef/cerap.lef")
    args = parser.parse_args()

    # Read the blocks
    macro = Macro()
    try:
        for name in BLOCKS:
            macro.blocks[name] = load_block(macro.library, name)
            print(f"cerap: {name}, ports {' '.join(sorted(macro.blocks[name].ports))}", flush=True)
        macro.top = macro.library.new_cell("cerap")
        width, height, straps = build(macro)
    except LayoutError as error:
        print(f"cerap: {error}", flush=True)
        return 2

    # Write the GDS
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    macro.library.write_gds(str(out))
    print(f"cerap: wrote {out}, {width:.1f} x {height:.1f} um", flush=True)
    for name, block in macro.blocks.items():
        x0, y0, x1, y1 = box_of(block)
        print(f"cerap: {name} at ({x0:.1f}, {y0:.1f}) to ({x1:.1f}, {y1:.1f})"
              f"{', mirrored' if block.mirrored else ''}", flush=True)

    # Write the abstract: TopMetal2 outside the pins is obstruction
    pins = [gdstk.rectangle(box[:2], box[2:]) for _, box in macro.pins]
    metal = [polygon for polygon in macro.top.polygons if (polygon.layer, polygon.datatype) == TOPMETAL2]
    obstruction = gdstk.boolean(metal, pins, "not")
    write_lef(Path(args.lef), width, height, macro.pins, obstruction)
    print(f"cerap: wrote {args.lef}, {len(macro.pins)} pins", flush=True)

    # Report the straps' resistance
    for net, parts in straps.items():
        for branch, ohms in parts:
            print(f"cerap: strap {net}, {branch}: {ohms * 1e3:.1f} mohm", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
