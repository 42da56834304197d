#!/usr/bin/env python3
"""Results table of the README, from a sign-off run's spec/table.md

Writes a Markdown table to stdout: each row's limit, worst figure, where it fell, the range over
the corners and samples, the netlist that made it and whether it is met. signoff labels a row of an
analog macro "on the schematic" while any block of its bench is a schematic, so the netlist column
says which rows ran with the extracted clamp core.

    python3 doc/results_table.py build/signoff/cerap/spec/table.md signoff/cerap.toml
"""

import re
import sys
import tomllib
from pathlib import Path

# Benches that instantiate the whole macro, so they simulate the extracted core, and the one that
# simulates the core alone
WITH_CORE = {"clamp", "iq", "nofield", "por", "rect", "reset_cases", "startup", "stress", "top"}
CORE_ALONE = {"clamp_loop", "relations"}
# Benches of blocks without the clamp core, which run on schematics alone
SCHEMATIC_ONLY = {"ldo"}
ROOT = Path(__file__).resolve().parent.parent
# The netlist words that open a row's text, which the Netlist column replaces
PREFIX = re.compile(r"^(Extracted clamp core alone|Extracted clamp core, other blocks schematic|Schematic|Extracted"
                    r"|Transistors|Stretch)[,:]\s*")


def rows_by_about(config):
    """Map each row's words, as the table prints them, to its bench"""
    data = tomllib.loads(config.read_text())
    rows = list(data.get("spec", []))
    include = data.get("include")
    if include:
        rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    found = {}
    for row in rows:
        about = PREFIX.sub("", row.get("about", row["name"]).strip())
        found[about] = row["figure"].split(".", 1)[0]
    return found


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    table, config = Path(argv[1]), Path(argv[2])
    benches = rows_by_about(config)
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        print(f"results_table: unexpected columns {header}", file=sys.stderr)
        return 1
    print("| Row | Limit | Worst | Where | Range | Netlist | Status |")
    print("|---|---|---|---|---|---|---|")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(expected):
            print(f"results_table: unparsed line: {line}", file=sys.stderr)
            return 1
        row, limit, worst, unit, where, least, greatest, status = cells
        words = PREFIX.sub("", row)
        bench = benches.get(words)
        if bench is None:
            print(f"results_table: no row in {config} reads '{row}'", file=sys.stderr)
            return 1
        if bench == "model":
            netlist = "model against the extracted clamp core alone"
        elif bench in CORE_ALONE:
            netlist = "extracted clamp core alone"
        elif bench in WITH_CORE:
            netlist = "extracted clamp core, other blocks schematic"
        elif bench in SCHEMATIC_ONLY:
            netlist = "schematic"
        else:
            print(f"results_table: bench '{bench}' of row '{row}' is in no netlist list", file=sys.stderr)
            return 1
        verdict = "met" if status.startswith("met") else "missed" if status.startswith("missed") else status
        if "(stretch)" in status:
            verdict += " (stretch, gates nothing)"
        span = f"{least} to {greatest}" if least and greatest else ""
        figure = f"{worst} {unit}".strip() if worst else ""
        print(f"| {words} | {limit} | {figure} | {where} | {span} | {netlist} | {verdict} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
