#!/usr/bin/env python3
"""Connectivity netlist of the macro for LVS"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["rect", "clamp_core", "limiter", "bias", "ldo", "por", "ctl"]
STRAP_MODELS = {"rparasitic": "short", "cparasitic": "drop"}


class NetlistError(Exception):
    pass


def macro_lines(text, name="cerap"):
    """The macro's subcircuit with its strap loads taken out: resistors shorted, capacitors dropped."""
    inside, ports, instances, shorts = False, None, [], []
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == name:
            inside, ports = True, fields[2:]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            model = [field for field in fields[1:] if "=" not in field][-1]
            kind = STRAP_MODELS.get(model.lower())
            if kind == "short":
                shorts.append(fields[1:3])
            elif kind is None:
                instances.append(fields)
        elif inside:
            raise NetlistError(f"unexpected line in {name}: {line}")
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")

    # Join the nets on either side of each strap resistor, keeping a port's name
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for first, second in shorts:
        first, second = find(first), find(second)
        if first == second:
            continue
        if second in ports and first in ports:
            raise NetlistError(f"a strap joins the ports {first} and {second}")
        keep, other = (second, first) if second in ports else (first, second)
        parent[other] = keep

    lines = [f".subckt {name} {' '.join(ports)}"]
    for fields in instances:
        nodes = [find(field) if "=" not in field else field for field in fields[1:-1]]
        lines.append(" ".join([fields[0], *nodes, fields[-1]]))
    lines.append(f".ends {name}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write the macro's netlist for LVS, without strap loads")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        lines = macro_lines((ROOT / "cells" / "cerap.spice").read_text())
    except (OSError, NetlistError) as error:
        print(f"lvs_netlist: {error}", flush=True)
        return 1
    text = ["* cerap for LVS, written by layout/lvs_netlist.py from cells/cerap.spice and its blocks"]
    for block in BLOCKS:
        text.append((ROOT / "cells" / f"{block}.spice").read_text().rstrip())
    text += lines
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(text) + "\n")
    print(f"lvs_netlist: {len(lines) - 2} block instances, wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
