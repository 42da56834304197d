#!/usr/bin/env python3
"""Whole-macro netlist of the extracted clamp core"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clamp_core import SCHEMATIC, SchematicError, read_sizes  # noqa: E402

SIZE = re.compile(r"\b(ad|as|pd|ps|w|l)=([0-9.eE+-]+)([pu]?)")
SCALE = {"p": 1e-12, "u": 1e-6, "": 1.0}


def device_sizes(line):
    return {key: float(value) * SCALE[unit] for key, value, unit in SIZE.findall(line)}


def main():
    parser = argparse.ArgumentParser(description="Reduce the extracted clamp core for the whole-macro benches")
    parser.add_argument("extracted", help="Magic's flat netlist from signoff extract")
    parser.add_argument("out")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()

    # Read the shunt's size and nodes from the schematic
    try:
        sizes = read_sizes(Path(args.schematic))
    except SchematicError as error:
        print(f"macro_netlist: {args.schematic}: {error}", flush=True)
        return 2
    rail, gate, ground = sizes.shunt_nodes
    groups, per_group = sizes.shunt_groups, sizes.shunt_fingers

    # Read Magic's netlist
    lines = Path(args.extracted).read_text().splitlines(keepends=True)
    magic_farads = sum(float(line.split()[3]) for line in lines if line.startswith("C"))

    # Drop the rppd body nets, which hold only capacitors. The rppd model already puts its
    # body capacitance on its third terminal, and these nets more than double the top bench's time.
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    for line in lines:
        fields = line.split()
        if line.startswith("X") and floating.intersection(fields):
            print(f"macro_netlist: {fields[0]} touches a net that signoff marked floating", flush=True)
            return 1
    lines = [line for line in lines if not (line.startswith(("C", "Rfloat")) and floating.intersection(line.split()[1:3]))]

    # Pick out the shunt fingers: sg13_hv_nmos of the finger size between rail and ground, on the shunt gate
    kept, fingers = [], []
    for line in lines:
        fields = line.split()
        if line.startswith("X") and "sg13_hv_nmos" in fields and fields[2] == gate \
                and {fields[1], fields[3]} == {rail, ground}:
            size = device_sizes(line)
            if abs(size["w"] - sizes.shunt_finger_w * 1e-6) < 1e-9 and abs(size["l"] - sizes.shunt_l * 1e-6) < 1e-9:
                fingers.append(size)
                continue
        kept.append(line)
    expected = groups * per_group
    if len(fingers) != expected:
        print(f"macro_netlist: found {len(fingers)} shunt fingers, expected {expected}", flush=True)
        return 1

    # Share the junction areas and perimeters out equally, one instance a group
    totals = {key: sum(finger[key] for finger in fingers) / groups for key in ("ad", "as", "pd", "ps")}
    instances = [
        f"Xshunt{group} {rail} {gate} {ground} {ground} sg13_hv_nmos w={per_group * sizes.shunt_finger_w:g}u "
        f"l={sizes.shunt_l:g}u ng={per_group} ad={totals['ad'] * 1e12:.4g}p as={totals['as'] * 1e12:.4g}p "
        f"pd={totals['pd'] * 1e6:.6g}u ps={totals['ps'] * 1e6:.6g}u pre_layout=0\n"
        for group in range(groups)]
    start = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    kept[start:start] = instances
    kept.insert(0, f"* {len(fingers)} shunt fingers merged into {groups} instances, "
                   f"{len(floating)} rppd body nets dropped, by layout/macro_netlist.py\n")
    Path(args.out).write_text("".join(kept))
    kept_farads = sum(float(line.split()[3]) for line in kept if line.startswith("C"))
    print(f"macro_netlist: {len(fingers)} fingers into {groups} instances of {per_group}, "
          f"{len(floating)} body nets dropped, {kept_farads * 1e15:.0f} of {magic_farads * 1e15:.0f} fF kept, "
          f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
