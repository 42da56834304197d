#!/usr/bin/env python3
"""gm/ID tables of the sg13_hv MOS devices"""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = MODELS.parent / ".spiceinit"

CORNERS = {"tt": 27, "ss": 0, "ff": 60}
LENGTHS_UM = [0.5, 0.6, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 1.0


def deck(device, process, temp, length_um):
    # Sweep VGS at fixed VDS and record ID, gm and gds for one device.
    polarity = -1 if device == "pmos" else 1
    width = WIDTH_UM
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return f"""* gm/ID sweep {device} {process} L={length_um}u
.lib {MODELS}/cornerMOShv.lib mos_{process}
.temp {temp}
vd d 0 {polarity * VDS}
vg g 0 0
xm d g 0 0 sg13_hv_{device} w={width}u l={length_um}u as={area}p ad={area}p ps={perimeter}u pd={perimeter}u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0 {polarity * 2.5} {polarity * 0.01}
let id = abs(i(vd))
let gm = abs(deriv(id))
wrdata table.txt id gm
.endc
.end
"""


def sweep(device, process, temp, length_um, workdir):
    (workdir / ".spiceinit").write_text(SPICEINIT.read_text())
    (workdir / "run.sp").write_text(deck(device, process, temp, length_um))
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, env=env,
                          capture_output=True, text=True, timeout=120)
    table = workdir / "table.txt"
    if done.returncode != 0 or not table.exists():
        sys.exit(f"gmid: ngspice failed for {device} {process} L={length_um}u\n{done.stdout[-2000:]}")
    rows = []
    with table.open() as handle:
        next(handle)
        for line in handle:
            vgs, current, gm = (float(field) for field in line.split())
            rows.append((abs(vgs), current, gm))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice not found")

    for device in ("nmos", "pmos"):
        for process, temp in CORNERS.items():
            path = out / f"hv_{device}_{process}.csv"
            with tempfile.TemporaryDirectory() as scratch, path.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["l_um", "vgs_v", "id_per_um_a", "gm_over_id", "gm_per_um2_s"])
                for length_um in LENGTHS_UM:
                    for vgs, current, gm in sweep(device, process, temp, length_um, Path(scratch)):
                        if current <= 0:
                            continue
                        writer.writerow([length_um, f"{vgs:.3f}", f"{current / WIDTH_UM:.4e}",
                                         f"{gm / current:.3f}", f"{gm / (WIDTH_UM * length_um):.4e}"])
            print(f"gmid: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


if __name__ == "__main__":
    main()
