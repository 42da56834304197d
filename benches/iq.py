#!/usr/bin/env python3
"""Cerap quiescent current at the trimmed code"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tester import ROOT, ReadingError, corner_environment, start_tester, trim_part  # noqa: E402

TIMEOUT_S = 900
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")


def main():
    corner = corner_environment("iq")
    workdir = corner["workdir"]

    # Trim the part first, as production does
    tester = start_tester(workdir, corner["header"], corner["netlist"], corner["vlogic"])
    try:
        result = trim_part(tester, "iq")
    except ReadingError as error:
        print(f"iq: trim rejected the readings: {error}", flush=True)
        return 1
    finally:
        tester.close()

    # Write the deck with the corner's models and the trimmed code
    bench = (ROOT / "benches" / "iq.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = bench.split("\n", 1)
    if ".param code=0" not in body:
        print("iq: benches/iq.sp has no '.param code=0' line to set", flush=True)
        return 1
    body = body.replace(".param code=0", f".param code={result.code}")
    deck = workdir / "iq_run.sp"
    deck.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {corner['netlist']}\n{body}")

    # Run it and pass its figures on
    print(f"iq: no field at code {result.code}, {corner['temp']:g} C", flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True,
                          timeout=TIMEOUT_S, env=dict(os.environ, PDK="ihp-sg13g2"))
    (workdir / "iq_run.log").write_text(done.stdout + done.stderr)
    figures = [line.strip() for line in done.stdout.splitlines() if FIGURE.match(line.strip())]
    if done.returncode != 0 or not figures or re.search(r"^Error|aborted", done.stdout, re.M):
        print(f"iq: ngspice failed (exit {done.returncode}); see iq_run.log", flush=True)
        print(done.stdout[-1500:], flush=True)
        return 1
    print(f"code = {result.code}")
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
