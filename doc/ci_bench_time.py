#!/usr/bin/env python3
"""CI time by bench"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(start):
    """Time of one run, from its command file to the last write of its log."""
    end = start.with_suffix("")
    if not end.is_file():
        raise SystemExit(f"ci_bench_time: {start} has no log {end.name} beside it")
    return end.stat().st_mtime - start.stat().st_mtime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes an RST table of run time by bench from a sign-off run's spec folder.")
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run, for example build/signoff/cerap/spec")
    arguments = parser.parse_args(argv)

    # Collect every run folder of every bench
    times = defaultdict(list)
    # Deck benches log to run.log, command benches to command.log
    for start in sorted(arguments.spec.glob("*/*/*.log.cmd")):
        times[start.parent.parent.name].append(run_seconds(start))
    if not times:
        raise SystemExit(f"ci_bench_time: no run folders under {arguments.spec}")
    print(f"ci_bench_time: {sum(map(len, times.values()))} runs of {len(times)} benches", file=sys.stderr)

    # Write the table, the costliest bench first
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Bench")
    print("     - Runs")
    print("     - Each (s)")
    print("     - Total (s)")
    total = 0.0
    for bench, seconds in sorted(times.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        print(f"   * - {bench}")
        print(f"     - {len(seconds)}")
        print(f"     - {min(seconds):.0f} to {max(seconds):.0f}")
        print(f"     - {sum(seconds):.0f}")
    print("   * - all benches")
    print(f"     - {sum(map(len, times.values()))}")
    print("     -")
    print(f"     - {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
