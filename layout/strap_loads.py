#!/usr/bin/env python3
"""Capacitance of the macro's straps from its extraction"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cerap import BLOCKS, block_nets  # noqa: E402


class ExtractionError(Exception):
    pass


def net_farads(path):
    """Total wiring capacitance on each net of a flat extracted netlist, coupling counted on both nets."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None
    totals = {}
    for line in lines:
        if not line.startswith("C"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ExtractionError(f"{path}: unreadable capacitor line: {line}")
        value = float(fields[3])
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise ExtractionError(f"{path}: no wiring capacitance")
    return totals


def strap_farads(macro, blocks, connections):
    """The macro's capacitance on each top-level net less what the blocks' own extractions hold."""
    top_nets = {net for ports in connections.values() for net in ports.values()}
    straps = {}
    for net in sorted(top_nets):
        inside = sum(blocks[block].get(port, 0.0) for block, ports in connections.items()
                     for port, joined in ports.items() if joined == net)
        straps[net] = macro.get(net, 0.0) - inside
    return straps


def main():
    parser = argparse.ArgumentParser(description="Strap capacitance per net of the assembled macro")
    parser.add_argument("--macro", default="build/extracted/cerap.spice")
    parser.add_argument("--blocks", default="build/extracted")
    args = parser.parse_args()
    try:
        macro = net_farads(args.macro)
        blocks = {block: net_farads(Path(args.blocks) / f"{block}.spice") for block in BLOCKS}
    except ExtractionError as error:
        print(f"strap_loads: {error}", flush=True)
        return 1
    for net, farads in strap_farads(macro, blocks, block_nets()).items():
        print(f"strap_loads: {net} {farads * 1e15:.1f} fF (macro {macro.get(net, 0.0) * 1e15:.1f} fF)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
