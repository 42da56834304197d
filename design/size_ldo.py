#!/usr/bin/env python3
"""Loop-gain check of the ldo while sizing: phase margin, gain margin and the number of
0 dB crossings at loads 0, 10 and 200 uA, for tt, ss and ff at rails 2.0 and 3.4 V.

It reads cells/ctl.spice, cells/bias.spice and cells/ldo.spice (or --ldo FILE, a variant
under study) and the body of benches/ldo.sp, so what it checks is what the bench runs.
More than one 0 dB crossing means the inner loop (VCORE, Cc, cascode, pass gate) peaks
above the crossover; the bench's pm_deg takes the last one.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = MODELS.parent / ".spiceinit"
# process, resistor and capacitor corner, temperature (as in cerap.limits.toml)
CORNERS = {"tt": ("tt", "typ", 27), "ss": ("ss", "wcs", 0), "ff": ("ff", "bcs", 60)}
LOADS = ["0", "10u", "200u"]


def deck(process, res, temp, vdd, ldo_text, tag):
    cells = "".join((ROOT / "cells" / f"{c}.spice").read_text() for c in ("ctl", "bias"))
    cells += (ROOT / "benches" / "common" / "load.sp").read_text()
    bench = (ROOT / "benches" / "ldo.sp").read_text()
    body = bench[bench.index("* rail"):bench.index(".control")]
    ctl = ".control\nset num_threads=1\nalter vinj acmag=1\n"
    for load in LOADS:
        ctl += (f"alter iload dc={load}\nac dec 40 1k 100meg\nlet tl = -v(vcore) / v(fb)\n"
                f"let tdb = db(tl)\nlet tph = cph(tl) * 180 / pi\nwrdata ac_{tag}_{load}.txt tdb tph\n")
    return f"""* ldo loop gain {tag}
.lib {MODELS}/cornerMOShv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{res}
.lib {MODELS}/cornerCAP.lib cap_{res}
.option method=gear reltol=1e-4
.temp {temp}
.param vdd={vdd} vref=1.2
{cells}{ldo_text}
{body}{ctl}.endc
.end
"""


def margins(table):
    data = np.loadtxt(table)
    freq, gain, phase = data[:, 0], data[:, 1], data[:, 3]
    cross = [i for i in range(1, len(freq)) if (gain[i - 1] > 0) != (gain[i] > 0)]
    pm = min(180 + phase[i] for i in cross) if cross else float("nan")
    lag = phase < -180
    gm = -gain[lag].max() if lag.any() else float("inf")
    ugf = freq[cross[-1]] if cross else float("nan")
    return ugf, pm, gm, len(cross)


def run(args):
    corner, vdd, ldo_text, work = args
    process, res, temp = CORNERS[corner]
    tag = f"{corner}_{vdd}"
    (work / f"{tag}.sp").write_text(deck(process, res, temp, vdd, ldo_text, tag))
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=work, env=env,
                          capture_output=True, text=True, timeout=300)
    rows = []
    for load in LOADS:
        table = work / f"ac_{tag}_{load}.txt"
        if done.returncode != 0 or not table.exists():
            sys.exit(f"size_ldo: ngspice failed at {tag}\n{done.stdout[-2000:]}")
        rows.append((load,) + margins(table))
    return corner, vdd, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ldo", default=str(ROOT / "cells" / "ldo.spice"))
    parser.add_argument("--min-pm", type=float, default=55.0)
    args = parser.parse_args()
    ldo_text = Path(args.ldo).read_text()
    worst = 360.0
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(scratch)
        (work / ".spiceinit").write_text(SPICEINIT.read_text())
        jobs = [(c, v, ldo_text, work) for c in CORNERS for v in (2.0, 3.4)]
        with ThreadPoolExecutor(2) as pool:
            for corner, vdd, rows in pool.map(run, jobs):
                for load, ugf, pm, gm, n in rows:
                    worst = min(worst, pm)
                    print(f"{corner} vdd={vdd} load={load:>4}: ugf {ugf / 1e3:6.1f} kHz  "
                          f"pm {pm:6.1f} deg  gm {gm:5.1f} dB  crossings {n}")
    print(f"worst phase margin {worst:.1f} deg")
    return 0 if worst >= args.min_pm else 1


if __name__ == "__main__":
    sys.exit(main())
