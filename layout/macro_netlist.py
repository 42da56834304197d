#!/usr/bin/env python3
"""Whole-macro netlist of the extracted clamp core"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clamp_core import SHUNT_FINGER_W, SHUNT_FINGERS, SHUNT_GROUPS, SHUNT_L  # noqa: E402

SIZE = re.compile(r"\b(ad|as|pd|ps|w|l)=([0-9.eE+-]+)([pu]?)")
SCALE = {"p": 1e-12, "u": 1e-6, "": 1.0}


def sizes(line):
    return {key: float(value) * SCALE[unit] for key, value, unit in SIZE.findall(line)}


def main():
    parser = argparse.ArgumentParser(description="Reduce the extracted clamp core for the whole-macro benches")
    parser.add_argument("extracted", help="Magic's flat netlist from signoff extract")
    parser.add_argument("out")
    args = parser.parse_args()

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

    # Pick out the shunt fingers: sg13_hv_nmos of the finger size between VRECT and VSS, gate on 'gate'
    kept, fingers = [], []
    for line in lines:
        fields = line.split()
        if line.startswith("X") and "sg13_hv_nmos" in fields and fields[2] == "gate" \
                and {fields[1], fields[3]} == {"VRECT", "VSS"}:
            size = sizes(line)
            if abs(size["w"] - SHUNT_FINGER_W * 1e-6) < 1e-9 and abs(size["l"] - SHUNT_L * 1e-6) < 1e-9:
                fingers.append(size)
                continue
        kept.append(line)
    expected = SHUNT_GROUPS * SHUNT_FINGERS
    if len(fingers) != expected:
        print(f"macro_netlist: found {len(fingers)} shunt fingers, expected {expected}", flush=True)
        return 1

    # Share the junction areas and perimeters out equally, one instance a group
    totals = {key: sum(finger[key] for finger in fingers) / SHUNT_GROUPS for key in ("ad", "as", "pd", "ps")}
    instances = [
        f"Xshunt{group} VRECT gate VSS VSS sg13_hv_nmos w={SHUNT_FINGERS * SHUNT_FINGER_W:g}u l={SHUNT_L:g}u "
        f"ng={SHUNT_FINGERS} ad={totals['ad'] * 1e12:.4g}p as={totals['as'] * 1e12:.4g}p "
        f"pd={totals['pd'] * 1e6:.6g}u ps={totals['ps'] * 1e6:.6g}u pre_layout=0\n"
        for group in range(SHUNT_GROUPS)]
    start = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    kept[start:start] = instances
    kept.insert(0, f"* {len(fingers)} shunt fingers merged into {SHUNT_GROUPS} instances, "
                   f"{len(floating)} rppd body nets dropped, by layout/macro_netlist.py\n")
    Path(args.out).write_text("".join(kept))
    kept_farads = sum(float(line.split()[3]) for line in kept if line.startswith("C"))
    print(f"macro_netlist: {len(fingers)} fingers into {SHUNT_GROUPS} instances of {SHUNT_FINGERS}, "
          f"{len(floating)} body nets dropped, {kept_farads * 1e15:.0f} of {magic_farads * 1e15:.0f} fF kept, "
          f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
