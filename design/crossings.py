#!/usr/bin/env python3
"""Cerap crossing runs"""

import argparse
import concurrent.futures
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "design/crossings.toml"
OUT = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings.rst"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?|nan|inf)(?:\s|$)", re.I)

# Shortest bench of each block, and the whole macro under full field
BLOCK_BENCHES = ["clamp", "clamp_loop", "rect", "ldo", "por", "iq", "nofield"]
RAIL_BENCHES = ["ldo", "por", "iq", "nofield", "reset_cases"]

CASES = [
    ("slow and cold at a 3.4 V rail", "ss_cold", ["vdd=3.4"], RAIL_BENCHES),
    ("fast and hot at a 2.0 V rail", "ff_hot", ["vdd=2.0"], RAIL_BENCHES),
    ("slow MOS with bcs passives, 0 C", "ss_bcs", [], BLOCK_BENCHES),
    ("fast MOS with wcs passives, 60 C", "ff_wcs", [], BLOCK_BENCHES),
    ("typical at 0 C", "tt", ["temp=0"], ["clamp", "top"]),
    ("typical at 60 C", "tt", ["temp=60"], ["clamp", "top"]),
    ("slow at 60 C", "ss_cold", ["temp=60"], ["clamp", "top"]),
    ("fast at 0 C", "ff_hot", ["temp=0"], ["clamp", "top"]),
]


def run_name(corner, at, bench):
    return "_".join([bench, corner] + [item.replace("=", "") for item in at])


def run_case(corner, at, bench):
    # Run one bench at one crossing in a folder of its own
    name = run_name(corner, at, bench)
    out = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(out.relative_to(ROOT)), "-j", "1"]
    for item in at:
        command += ["--at", item]
    print(f"crossings: start {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(done.stdout + done.stderr)
    (OUT / f"{name}.run").write_text(f"{done.returncode} {commit()} {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M}\n")
    print(f"crossings: {name} ended with exit {done.returncode}", flush=True)
    return name, done.returncode


def read_rows(name):
    # Take the rows that signoff sim judged for this run
    values = OUT / name / "spec" / "values.csv"
    if not values.exists():
        return []
    with values.open() as handle:
        return list(csv.DictReader(handle))


def read_verdicts(name):
    log = (OUT / f"{name}.log").read_text()
    return [line.strip() for line in log.splitlines() if line.startswith("row ")]


def read_figures(name):
    # Collect what the bench printed, from each run's own log
    figures = {}
    for log in sorted((OUT / name / "spec").glob("*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE.match(line.strip())
            if found:
                figures.setdefault(log.parent.name, {})[found.group(1)] = found.group(2)
    return figures


def write_report(results, started):
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once at the crossings that the specification's ranges",
        "allow, outside CI, by ``make crossings`` (design/crossings.py with design/crossings.toml), on",
        f"{started:%Y-%m-%d}. Each run names the commit it ran at. Mismatch is off. Every row and figure below",
        "is as that run printed it, misses and failed runs included. The rows are judged by",
        "``signoff sim``; a row marked missed here is a crossing that binds.",
        "",
    ]
    note = OUT / "note.txt"
    if note.exists():
        lines += [note.read_text().strip(), ""]
    for title, corner, at, benches in CASES:
        heading = f"{title} (corner {corner}{', ' + ', '.join(at) if at else ''})"
        lines += [heading, "-" * len(heading), ""]
        for bench in benches:
            name = run_name(corner, at, bench)
            record = OUT / f"{name}.run"
            code, made_at, date, time = record.read_text().split() if record.exists() else ("none", "none", "", "")
            lines.append(f"``{bench}``, run ``{name}`` at commit ``{made_at}``, {date} {time}, exit {code}.")
            lines.append("")
            verdicts = read_verdicts(name)
            for verdict in verdicts:
                lines.append(f"- {verdict}")
            if not verdicts:
                lines.append("- no row was judged: the run failed or printed no figure (see its log)")
            lines.append("")
            for where, figures in read_figures(name).items():
                text = ", ".join(f"{key} {shown(value)}" for key, value in figures.items())
                lines.append(f"  Figures at ``{where}``: {text}.")
                lines.append("")
    REPORT.write_text("\n".join(lines).rstrip() + "\n")
    print(f"crossings: wrote {REPORT.relative_to(ROOT)}", flush=True)


def shown(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--report", action="store_true", help="write the report from the runs in build/crossings")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc)

    # Run every case, a few at a time
    runs = [(corner, at, bench) for _, corner, at, benches in CASES for bench in benches]
    results = {}
    if args.report:
        results = {run_name(*run): None for run in runs}
        write_report(results, started)
        return 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name, code in pool.map(lambda run: run_case(*run), runs):
            results[name] = code
    write_report(results, started)

    # Fail when a run could not be made; a missed row is reported, not fatal
    broken = [name for name, code in results.items() if not read_rows(name)]
    if broken:
        print(f"crossings: no rows from {', '.join(broken)}", file=sys.stderr)
        return 1
    missed = [name for name, _ in results.items() if any("missed" in verdict for verdict in read_verdicts(name))]
    print(f"crossings: {len(results)} runs, {len(missed)} with a missed row: {', '.join(missed) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
