#!/usr/bin/env python3
"""README results tables"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

# Benches that instantiate the whole macro, so they simulate every block extracted, and those that
# simulate the clamp core or the regulator alone
WITH_CORE = {"clamp", "field_return", "field_sag", "iq", "limiter_step", "nofield", "por", "rect", "reset_cases", "startup", "stress", "top"}
CORE_ALONE = {"clamp_loop", "relations"}
REGULATOR_ALONE = {"ldo"}
ROOT = Path(__file__).resolve().parent.parent
# The netlist words that open a row's text, which the Netlist column replaces
PREFIX = re.compile(r"^(Extracted clamp core alone|Extracted clamp core, other blocks schematic|Schematic|Extracted"
                    r"|Transistors|Stretch)[,:]\s*")
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SECTIONS = {"spec": "the specification's rows", "own": "the project's own rows"}


class TableError(Exception):
    """A table or README that the generator cannot use."""


def begin_marker(section):
    return f"<!-- results_table.py {section} begin -->"


def end_marker(section):
    return f"<!-- results_table.py {section} end -->"


def config_rows(config):
    """Rows of the configuration, each with its text, section and bench, in the file's order."""
    data = tomllib.loads(config.read_text())
    sources = []
    include = data.get("include")
    if include:
        sources.append(("spec", tomllib.loads((ROOT / include).read_text()).get("spec", [])))
    sources.append(("own", data.get("spec", [])))
    return [{"name": row["name"], "text": row.get("about", row["name"]).strip(), "section": section,
             "bench": row["figure"].split(".", 1)[0]} for section, entries in sources for row in entries]


def netlist_of(bench, row):
    if bench == "model":
        return "model against the extracted clamp core alone"
    if bench in CORE_ALONE:
        return "extracted clamp core alone"
    if bench in WITH_CORE:
        return "every block extracted"
    if bench in REGULATOR_ALONE:
        return "extracted regulator alone"
    raise TableError(f"bench '{bench}' of row '{row}' is in no netlist list")


def with_unit(text, unit):
    return f"{text} {unit}".strip() if text else ""


def limit_text(limit, unit):
    # Write a two-sided limit as a range
    both = re.fullmatch(r"at least (\S+), at most (\S+)", limit)
    if both:
        return with_unit(f"{both[1]} to {both[2]}", unit)
    return with_unit(limit, unit)


def verdict_text(status):
    verdict = "met" if status.startswith("met") else "missed" if status.startswith("missed") else status
    if "(stretch)" in status:
        verdict += " (stretch, gates nothing)"
    return verdict


def read_table(table, config):
    """Rows of signoff's spec/table.md, each placed in its section of the configuration."""
    rows = config_rows(config)
    unused = {}
    for row in rows:
        unused.setdefault(row["text"], []).append(row)
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if not lines:
        raise TableError(f"{table} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise TableError(f"unexpected columns {header} in {table}")

    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise TableError(f"unparsed line in {table}: {line}")
        text, limit, worst, unit, where, least, greatest, status = cells
        # Take rows that read the same in the file's order, as signoff prints them
        if not unused.get(text):
            raise TableError(f"no row in {config} reads '{text}'")
        row = unused[text].pop(0)
        span = f"{least} to {greatest}" if least and greatest else ""
        found.append({
            "name": row["name"],
            "section": row["section"],
            "cells": [PREFIX.sub("", text), limit_text(limit, unit), with_unit(worst, unit), where,
                      with_unit(span, unit), netlist_of(row["bench"], text), verdict_text(status)],
        })
    return found, rows


def markdown(found, section):
    lines = ["| Row | Limit | Worst | Where | Range | Netlist | Status |", "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(entry["cells"]) + " |" for entry in found if section in ("all", entry["section"])]
    return lines


def fill_readme(readme, found, rows, table):
    # Refuse a partial run, so that no row drops out of the README unnoticed
    measured = {entry["name"] for entry in found}
    missing = [row["name"] for row in rows if row["name"] not in measured]
    if missing:
        raise TableError(f"{table} has no line for {', '.join(missing)}")

    text = readme.read_text()
    for section, words in SECTIONS.items():
        begin, end = begin_marker(section), end_marker(section)
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise TableError(f"{readme} needs one '{begin}' and one '{end}' after it")
        note = f"The table of {words} is generated by doc/results_table.py from that run's spec/table.md."
        block = "\n".join([begin, note, "", *markdown(found, section), end])
        text = text[:text.index(begin)] + block + text[text.index(end) + len(end):]
        print(f"results_table: {sum(entry['section'] == section for entry in found)} of {words} written", flush=True)
    readme.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results_table.py",
                                     description="Write the README's results tables from signoff's spec/table.md.")
    parser.add_argument("table", type=Path, help="spec/table.md of a signoff run")
    parser.add_argument("config", type=Path, help="the configuration that made it, signoff/cerap.toml")
    parser.add_argument("--rows", choices=["all", *SECTIONS], default="all", help="rows to print (default all)")
    parser.add_argument("--readme", type=Path, help="rewrite the generated tables of this README in place")
    arguments = parser.parse_args(argv)

    try:
        found, rows = read_table(arguments.table, arguments.config)
        if arguments.readme:
            fill_readme(arguments.readme, found, rows, arguments.table)
        else:
            print("\n".join(markdown(found, arguments.rows)))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
