#!/usr/bin/env python3
"""Cerap field benches at the trimmed code"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tester import ROOT, ReadingError, corner_environment, start_tester, trim_part  # noqa: E402

TIMEOUT_S = 1500
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")


def main():
    # Take the deck to run from the command line, benches/top.sp unless given
    deck_path = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "benches/top.sp")
    label = deck_path.stem
    corner = corner_environment(label)
    workdir = corner["workdir"]

    # Trim the part first, as production does
    tester = start_tester(workdir, corner["header"], corner["netlist"], corner["vlogic"])
    try:
        result = trim_part(tester, label)
    except ReadingError as error:
        print(f"{label}: trim rejected the readings: {error}", flush=True)
        return 1
    finally:
        tester.close()

    # Write the full-field deck with the corner's models and the trimmed code
    bench = deck_path.read_text().replace("$ROOT", str(ROOT))
    title, body = bench.split("\n", 1)
    if ".param code=0" not in body:
        print(f"{label}: {deck_path.name} has no '.param code=0' line to set", flush=True)
        return 1
    body = body.replace(".param code=0", f".param code={result.code}")
    deck = workdir / f"{label}_run.sp"
    deck.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {corner['netlist']}\n{body}")

    # Run it and pass its figures on
    print(f"{label}: field at code {result.code}, {corner['temp']:g} C", flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True,
                          timeout=TIMEOUT_S, env=dict(os.environ, PDK="ihp-sg13g2"))
    (workdir / f"{label}_run.log").write_text(done.stdout + done.stderr)
    figures = [line for line in done.stdout.splitlines() if FIGURE.match(line.strip())]
    if done.returncode != 0 or not figures or re.search(r"^Error|aborted", done.stdout, re.M):
        print(f"{label}: ngspice failed (exit {done.returncode}); see {label}_run.log", flush=True)
        print(done.stdout[-1500:], flush=True)
        return 1
    print(f"code = {result.code}")
    print(f"von_trim_v = {result.volts:.5f}")
    for line in figures:
        print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
