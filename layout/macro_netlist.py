#!/usr/bin/env python3
"""Whole-macro netlist of an extracted block"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SIZE = re.compile(r"\b(ad|as|pd|ps|w|l)=([0-9.eE+-]+)([pu]?)")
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
    return {key: float(value) * SCALE[unit] for key, value, unit in SIZE.findall(line)}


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
    except SchematicError as error:
        print(f"macro_netlist: {block}: {error}", flush=True)
        return 2 if "subcircuit" in str(error) or "cannot" in str(error) else 1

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
