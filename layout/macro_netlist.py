#!/usr/bin/env python3
"""Whole-macro netlist of an extracted block"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SIZE = re.compile(r"\b(ad|as|pd|ps|w|l)=([0-9.eE+-]+)(meg|[fpnumk])?(?![A-Za-z])")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
NUMBER = re.compile(r"(?<![A-Za-z_])([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?(?![A-Za-z_0-9])", re.I)


class SchematicError(Exception):
    pass


@dataclass
class Fingered:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int

    def key(self):
        return (self.model, self.gate, frozenset((self.drain, self.source)), self.bulk,
                round(self.w / self.fingers * 1e9), round(self.l * 1e9))


def device_sizes(line):
    return {key: float(value) * SCALE[unit.lower()] for key, value, unit in SIZE.findall(line)}


def evaluate(text, params):
    # Turn SI suffixes into factors, then evaluate with the subcircuit's .params
    expression = text.strip("{}'")
    expression = NUMBER.sub(lambda m: f"({m.group(1)}*{SCALE[(m.group(2) or '').lower()]!r})", expression)
    try:
        return float(eval(expression, {"__builtins__": {}}, params))
    except Exception as error:  # eval raises many types on a bad expression
        raise SchematicError(f"cannot evaluate {text}: {error}") from error


def read_subcircuits(path):
    """Every subcircuit of a file: its ports, .params and instance lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SchematicError(f"cannot read {path}: {error}") from error
    subcircuits, current = {}, None
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            current = subcircuits[fields[1]] = {"ports": fields[2:], "params": {}, "instances": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword == ".param":
            for item in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line.split(".param", 1)[1]):
                current["params"][item[0]] = evaluate(item[1], current["params"])
        elif current is not None and keyword.startswith("x"):
            current["instances"].append(fields)
    return subcircuits


def read_fingered(path, name):
    """The MOS instances of more than one finger under a subcircuit, flattened, sizes in metres.

    A block placed in the subcircuit is expanded with its inner nets named as the flat
    extraction names them (x1/n becomes x1_n)."""
    subcircuits = read_subcircuits(path)
    if name not in subcircuits:
        raise SchematicError(f"no subcircuit {name} in {path}")

    def expand(cell, prefix, nets):
        params = subcircuits[cell]["params"]

        def net(node):
            if node in nets:
                return nets[node]
            return f"{prefix}{node}" if prefix else node

        devices = []
        for fields in subcircuits[cell]["instances"]:
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes.pop()
            if model in MOS_MODELS and len(nodes) == 4:
                values = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", " ".join(fields[5:])))
                fingers = int(evaluate(values.get("ng", "1"), params))
                if fingers > 1:
                    devices.append(Fingered(f"{prefix}{fields[0].lower()}", model, *map(net, nodes),
                                            evaluate(values["w"], params), evaluate(values["l"], params), fingers))
            elif model in subcircuits:
                inner = subcircuits[model]["ports"]
                if len(inner) != len(nodes):
                    raise SchematicError(f"{fields[0]} has {len(nodes)} nodes, {model} {len(inner)} ports")
                mapping = {port: net(node) for port, node in zip(inner, nodes)}
                devices += expand(model, f"{prefix}{fields[0].lower()}_", mapping)
        return devices

    return expand(name, "", {})


def extracted_key(fields, sizes):
    return (fields[5], fields[2], frozenset((fields[1], fields[3])), fields[4],
            round(sizes["w"] * 1e9), round(sizes["l"] * 1e9))


def merge(lines, devices):
    """Replace the fingers of each fingered instance by one instance; returns lines and a summary."""
    groups = {}
    for device in devices:
        groups.setdefault(device.key(), []).append(device)

    kept, fingers = [], {key: [] for key in groups}
    for line in lines:
        fields = line.split()
        if line.startswith("X") and len(fields) > 5 and fields[5] in MOS_MODELS:
            key = extracted_key(fields, device_sizes(line))
            if key in fingers:
                fingers[key].append(device_sizes(line))
                continue
        kept.append(line)

    instances, summary = [], []
    for key, members in groups.items():
        expected = sum(device.fingers for device in members)
        names = " ".join(device.name for device in members)
        if len(fingers[key]) != expected:
            raise SchematicError(f"found {len(fingers[key])} fingers of {names}, expected {expected}")
        totals = {size: sum(finger.get(size, 0.0) for finger in fingers[key]) for size in ("ad", "as", "pd", "ps")}
        for device in members:
            share = device.fingers / expected
            instances.append(
                f"X{device.name[1:]} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                f"w={device.w * 1e6:.6g}u l={device.l * 1e6:.6g}u ng={device.fingers} "
                f"ad={totals['ad'] * share * 1e12:.4g}p as={totals['as'] * share * 1e12:.4g}p "
                f"pd={totals['pd'] * share * 1e6:.6g}u ps={totals['ps'] * share * 1e6:.6g}u pre_layout=0\n")
        summary.append(f"{expected} fingers into {names}")
    start = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    kept[start:start] = instances
    return kept, summary


# The rppd model adds rzspec/w (70 ohm at 0.5 um) at each end of a piece. A chain of pieces joined
# into one resistor keeps its value by growing by the length that carries both ends of a junction:
# 0.2757 um at 0.5 um wide, where a piece measured 507.8 ohm/um and 140 ohm more a junction in the
# kit's model at tt and 27 C (0.988 of 260 ohm/sq over the drawn width plus 6 nm).
RZSPEC_OHM_M = 35e-6
SHEET_SCALE_OHM = 0.98822 * 260.0


def junction_um(w_um):
    return 2 * RZSPEC_OHM_M / (w_um * 1e-6) * (w_um + 0.006) / SHEET_SCALE_OHM


def join_series(lines, ports):
    """Join chains of rppd pieces whose inner nodes hold nothing but wiring capacitance."""
    pieces, users = {}, {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not line.startswith("X") or len(fields) < 5:
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes.pop()
        if model == "rppd" and len(nodes) == 3:
            sizes = device_sizes(line)
            if "w" in sizes and "l" in sizes and "b=" not in line.replace("b=0", ""):
                pieces[index] = {"ends": nodes[:2], "body": nodes[2], "l": sizes["l"] * 1e6, "w": sizes["w"] * 1e6}
                for node in nodes[:2]:
                    users.setdefault(node, []).append(index)
                users.setdefault(nodes[2], []).append(-1)
                continue
        for node in nodes:
            users.setdefault(node, []).append(-1)

    # Join across each inner node of exactly two pieces on one body net
    removed, moved = set(), {}
    for node, indices in users.items():
        if node in ports or len(indices) != 2 or -1 in indices or indices[0] == indices[1]:
            continue
        first, second = pieces[indices[0]], pieces[indices[1]]
        if first["body"] != second["body"] or abs(first["w"] - second["w"]) > 1e-6:
            continue
        outer = [end for end in first["ends"] if end != node] + [end for end in second["ends"] if end != node]
        if len(outer) != 2:
            continue
        first["ends"], first["l"] = outer, first["l"] + second["l"] + junction_um(first["w"])
        removed.add(indices[1])
        for end in second["ends"]:
            if end != node:
                users[end] = [indices[0] if index == indices[1] else index for index in users[end]]
        moved[node] = outer[0]

    # Rewrite the pieces and move each inner node's capacitors to one end of its chain
    def final(node):
        while node in moved:
            node = moved[node]
        return node

    out = []
    for index, line in enumerate(lines):
        if index in removed:
            continue
        if index in pieces:
            piece = pieces[index]
            out.append(f"{line.split()[0]} {piece['ends'][0]} {piece['ends'][1]} {piece['body']} rppd "
                       f"l={piece['l']:.6g}u w={piece['w']:g}u\n")
        elif line.startswith("C"):
            fields = line.split()
            first, second = final(fields[1]), final(fields[2])
            if first != second:
                out.append(" ".join([fields[0], first, second, *fields[3:]]) + "\n")
        else:
            out.append(line)
    return out, len(removed)


def main():
    parser = argparse.ArgumentParser(description="Reduce an extracted block for the whole-macro benches")
    parser.add_argument("extracted", help="Magic's flat netlist from signoff extract")
    parser.add_argument("out")
    parser.add_argument("--schematic", help="default cells/<block>.spice")
    args = parser.parse_args()

    # Read Magic's netlist and the block's name
    lines = Path(args.extracted).read_text().splitlines(keepends=True)
    header = next((line.split() for line in lines if line.lower().startswith(".subckt")), None)
    if not header:
        print(f"macro_netlist: {args.extracted}: no .subckt line", flush=True)
        return 2
    block = header[1]
    schematic = args.schematic or str(ROOT / "cells" / f"{block}.spice")
    magic_farads = sum(float(line.split()[3]) for line in lines if line.startswith("C"))

    # Drop the rppd body nets, which hold only capacitors. The rppd model already puts its
    # body capacitance on its third terminal, and these nets slow every full-field run.
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    for line in lines:
        fields = line.split()
        if line.startswith("X") and floating.intersection(fields):
            print(f"macro_netlist: {fields[0]} touches a net that signoff marked floating", flush=True)
            return 1
    lines = [line for line in lines if not (line.startswith(("C", "Rfloat")) and floating.intersection(line.split()[1:3]))]

    # Merge the fingers of every fingered schematic instance
    try:
        devices = read_fingered(schematic, block)
        kept, summary = merge(lines, devices)
        ports = next(line.split()[2:] for line in kept if line.lower().startswith(".subckt"))
        kept, joined = join_series(kept, set(ports))
    except SchematicError as error:
        print(f"macro_netlist: {block}: {error}", flush=True)
        return 2 if "subcircuit" in str(error) or "cannot" in str(error) else 1

    summary.append(f"{joined} rppd junctions joined")
    kept.insert(0, f"* {block}: {', '.join(summary) or 'no fingers'} merged, {len(floating)} rppd body nets "
                   f"dropped, by layout/macro_netlist.py\n")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("".join(kept))
    kept_farads = sum(float(line.split()[3]) for line in kept if line.startswith("C"))
    devices_left = sum(1 for line in kept if line.startswith("X"))
    print(f"macro_netlist: {block}: {'; '.join(summary) or 'no fingers merged'}, {devices_left} devices, "
          f"{len(floating)} body nets dropped, {kept_farads * 1e15:.0f} of {magic_farads * 1e15:.0f} fF kept, "
          f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
