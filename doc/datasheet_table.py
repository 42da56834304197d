#!/usr/bin/env python3
"""Datasheet characteristics table"""

import argparse
import csv
import importlib.util
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)(?P<keys>(?: [a-z]+=-?[\d.]+)*)(?: sample (?P<sample>\d+))?$")
BEGIN = "<!-- datasheet_table.py begin -->"
END = "<!-- datasheet_table.py end -->"

# Reuse the bench lists of the README's results table, so both tables label a bench alike
_spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(results_table)


class TableError(Exception):
    pass


@dataclass
class Entry:
    parameter: str
    rows: tuple
    # A condition under which the rows hold that their own words leave out
    extra: str = ""


def entry(parameter, *rows, extra=""):
    return Entry(parameter, rows, extra)


DATASHEET = (
    ("Clamp", (
        entry("Turn-on at 1 uA after trim", "clamp_von_trim", "clamp_von_trim_stretch"),
        entry("Turn-on at 1 uA after trim, mismatch", "clamp_von_trim_mismatch"),
        entry("Smallest trim step", "clamp_monotonic"),
        entry("Test-mode reading error", "clamp_test_mode_error"),
        entry("VRECT with 5 mA shunted", "clamp_rail_5ma"),
        entry("VRECT with 5 mA shunted, 0 C", "clamp_rail_5ma_cold"),
        entry("Leakage at VRECT = 2.2 V", "clamp_leak", "clamp_leak_stretch"),
        entry("Shunt loop phase margin", "clamp_loop_margin"),
        entry("VRECT peak, full field", "top_rail_peak"),
        entry("VRECT peak, full field, 0 C", "top_rail_peak_cold"),
        entry("Largest device voltage, full field", "top_device_voltage"),
        entry("Largest device voltage, full field, 0 C", "top_device_voltage_cold"),
        entry("VRECT peak, field returning after a gap", "field_return_rail_peak"),
        entry("VRECT peak, field returning after a gap, 0 C", "field_return_rail_peak_cold"),
        entry("Largest device voltage, field returning after a gap", "field_return_device_voltage"),
        entry("Largest device voltage, field returning after a gap, 0 C", "field_return_device_voltage_cold"),
    )),
    ("Rectifier", (
        entry("VRECT minimum, weak field", "rail_min_weak_field"),
        entry("VRECT minimum, weak field, mismatch", "rail_min_weak_field_mismatch"),
        entry("LA and LB excursion, no field", "coil_inputs_no_field"),
    )),
    ("Regulator", (
        entry("VCORE, lowest", "vcore_low", extra="load steps of 0 to 200 uA with 1 us edges"),
        entry("VCORE, highest", "vcore_high", extra="load steps of 0 to 200 uA with 1 us edges"),
        entry("VCORE, lowest, mismatch", "vcore_low_mismatch"),
        entry("VCORE, highest, mismatch", "vcore_high_mismatch"),
        entry("Loop phase margin", "ldo_phase_margin"),
        entry("VCORE error, full field", "main"),
    )),
    ("Reset", (
        entry("Release time from zero field", "reset_release"),
        entry("VCORE at release", "reset_vcore_low", "reset_vcore_high"),
        entry("POR_N after release, 200 uA step", "reset_stays"),
        entry("POR_N before release", "porn_before_release"),
        entry("Release time, rail forced", "reset_release_rail"),
        entry("VCORE at release, rail forced", "reset_vcore_low_rail", "reset_vcore_high_rail"),
        entry("POR_N with the rail stopped at 1.7 V", "reset_rail_stopped"),
        entry("VCORE while released, rail sagging", "reset_sag"),
    )),
    ("Quiescent current", (
        entry("VRECT current, no field, no load", "iq"),
    )),
    ("Model and relations", (
        entry("Model VRECT at 5 mA, error", "model_rail_5ma"),
        entry("Turn-on relation, largest error", "relations_turn_on_error"),
        entry("Leakage relation, largest error", "relations_leakage_error"),
    )),
)


# ---- readers ---------------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise TableError(f"{path}: missing")
    return path.read_text()


def read_rows(config):
    """Every row of a configuration and its include, by name"""
    data = tomllib.loads(read_text(config))
    rows = list(data.get("spec", []))
    include = data.get("include")
    if include:
        rows += tomllib.loads(read_text(ROOT / include)).get("spec", [])
    found = {}
    for row in rows:
        name = row.get("name")
        if not name or "figure" not in row or "unit" not in row:
            raise TableError(f"{config}: a row without name, figure or unit: {row}")
        if "min" not in row and "max" not in row:
            raise TableError(f"{config}: row {name} has no limit")
        if name in found:
            raise TableError(f"{config}: row {name} appears twice")
        found[name] = row
    return found


def read_values(path):
    """values.csv of a sign-off run: each row's figure where it ran"""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split(",") != HEADER:
        raise TableError(f"{path}: header {lines[0] if lines else 'missing'!r}, expected {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(HEADER) or not all(field.strip() for field in fields):
            raise TableError(f"{path}:{number}: unparsed line {','.join(fields)!r}")
        row, where, text, unit, _ = (field.strip() for field in fields)
        if not WHERE.match(where):
            raise TableError(f"{path}:{number}: unparsed place {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {text!r} is not finite")
        places = values.setdefault(row, {})
        if where in places:
            raise TableError(f"{path}:{number}: row {row} at {where} appears twice")
        places[where] = (value, unit)
    return values


# ---- table -----------------------------------------------------------------------------------

def netlist_of(bench):
    if bench == "model":
        return "model against extracted core"
    if bench in results_table.CORE_ALONE:
        return "extracted (core alone)"
    if bench in results_table.WITH_CORE:
        return "extracted"
    if bench in results_table.REGULATOR_ALONE:
        return "extracted (regulator alone)"
    raise TableError(f"bench '{bench}' is in no netlist list of doc/results_table.py")


def words_of(row):
    return results_table.PREFIX.sub("", row.get("about", row["name"]).strip())


def condition_of(rows):
    # Keep the clauses that the rows share, because a low and a high row differ only in their bound
    clauses = [words_of(row).split(", ") for row in rows]
    shared = []
    for group in zip(*clauses):
        if len(set(group)) != 1:
            break
        shared.append(group[0])
    if not shared:
        raise TableError(f"rows {', '.join(row['name'] for row in rows)} share no words")
    return ", ".join(shared)


def number(value):
    return f"{value:.5g}"


def bounds(low, high):
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    return f"at most {number(high)}"


def limit_of(rows):
    text = []
    for stretch in (False, True):
        low = {row["min"] for row in rows if row.get("stretch", False) == stretch and "min" in row}
        high = {row["max"] for row in rows if row.get("stretch", False) == stretch and "max" in row}
        if len(low) > 1 or len(high) > 1:
            raise TableError(f"rows {', '.join(row['name'] for row in rows)} hold conflicting limits")
        if low or high:
            limit = bounds(min(low, default=None), max(high, default=None))
            text.append(f"(stretch {limit})" if stretch else limit)
    return " ".join(text)


def typical_of(places):
    """The tt values without mismatch or a changed temperature, labelled by rail where there are several"""
    typical = []
    for where, value in places.items():
        match = WHERE.match(where)
        keys = dict(key.split("=") for key in match.group("keys").split())
        if match.group("corner") != "tt" or match.group("sample") or "temp" in keys:
            continue
        typical.append((keys.get("vdd", ""), value))
    if len(typical) == 1:
        return number(typical[0][1])
    return ", ".join(f"{number(value)} (VRECT {vdd} V)" for vdd, value in sorted(typical))


def measured(item, config_rows, values, not_measured):
    """One line of the table: min, typical and max over every place where the row ran"""
    rows = []
    for name in item.rows:
        if name not in config_rows:
            raise TableError(f"row {name} is not in the configuration")
        rows.append(config_rows[name])
    benches = {row["figure"].split(".", 1)[0] for row in rows}
    units = {row["unit"] for row in rows}
    if len(benches) != 1 or len(units) != 1:
        raise TableError(f"rows {', '.join(item.rows)} come from more than one bench or unit")
    bench, unit = benches.pop(), units.pop()
    gating = [row for row in rows if not row.get("stretch", False)] or rows
    condition = condition_of(gating)
    if item.extra:
        condition += f", {item.extra}"
    cells = [item.parameter, condition]

    found = [name for name in item.rows if name in values]
    if not found:
        if not all(name in not_measured for name in item.rows):
            raise TableError(f"row {item.rows[0]} is not in the run's values")
        return cells + ["", "not measured in this run", "", limit_of(rows), unit, netlist_of(bench)]
    if len(found) != len(item.rows):
        missing = [name for name in item.rows if name not in values]
        raise TableError(f"rows {', '.join(missing)} are not in the run's values")
    stale = [name for name in item.rows if name in not_measured]
    if stale:
        raise TableError(f"rows {', '.join(stale)} are named as not measured, but the run has them")

    places = None
    for name in item.rows:
        read = {where: value for where, (value, _) in values[name].items()}
        wrong = {found_unit for _, found_unit in values[name].values()} - {unit}
        if wrong:
            raise TableError(f"row {name} is in {', '.join(sorted(wrong))} in the run, {unit} in the configuration")
        if places is not None and read != places:
            raise TableError(f"rows {', '.join(item.rows)} differ in the run, so they cannot share a line")
        places = read
    figures = list(places.values())
    return cells + [number(min(figures)), typical_of(places), number(max(figures)), limit_of(rows), unit,
                    netlist_of(bench)]


def table(config_rows, values, groups, not_measured=()):
    unknown = [name for name in not_measured if not any(name in item.rows for _, items in groups for item in items)]
    if unknown:
        raise TableError(f"rows {', '.join(unknown)} are named as not measured but are in no line of the table")
    lines = ["| Parameter | Condition | Min | Typical | Max | Limit | Unit | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for group, items in groups:
        lines.append(f"| **{group}** | | | | | | | |")
        for item in items:
            lines.append("| " + " | ".join(measured(item, config_rows, values, set(not_measured))) + " |")
    return lines


def into(path, text):
    """Replace what lies between the markers of a Markdown file"""
    document = read_text(path)
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise TableError(f"{path}: expected one '{BEGIN}' and one '{END}' after it")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv):
    parser = argparse.ArgumentParser(description="Characteristics table of doc/datasheet.md from a sign-off run")
    parser.add_argument("values", type=Path, help="the run's spec/values.csv")
    parser.add_argument("config", type=Path, help="the sign-off configuration, e.g. signoff/cerap.toml")
    parser.add_argument("--run", required=True, help="the run, e.g. 'bash .ci/run in a fresh clone of commit X on DATE'")
    parser.add_argument("--not-measured", default="", help="rows, comma-separated, that the run does not have")
    parser.add_argument("--into", type=Path, help="write the table between the markers of this Markdown file")
    args = parser.parse_args(argv)
    not_measured = [name for name in args.not_measured.split(",") if name]

    try:
        print(f"datasheet_table: reading {args.config} and {args.values}", file=sys.stderr, flush=True)
        lines = table(read_rows(args.config), read_values(args.values), DATASHEET, not_measured)
        lines += ["", f"Figures from one run: {args.run}. The table was written by doc/datasheet_table.py "
                      f"from that run's spec/values.csv and {shown(args.config)}."]
        text = "\n".join(lines)
        if args.into:
            into(args.into, text)
            print(f"datasheet_table: wrote the table into {args.into}", file=sys.stderr, flush=True)
        else:
            print(text)
    except (TableError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
