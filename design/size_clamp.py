#!/usr/bin/env python3
"""Clamp sizing sweep"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SHEET_OHM = 260
WIDTH_UM = 0.5
TARGET_V = 2.78
CORNERS = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}


def deck(process, resistor, temp, size, body):
    pieces = int(size.shunt_w // 1200)
    shunt = "\n".join(f"xshunt{index} vrect gate 0 0 sg13_hv_nmos w=1200u l=0.6u ng=120" for index in range(pieces))
    return f"""* clamp sizing
.lib {MODELS}/cornerMOShv.lib mos_{process}
.lib {MODELS}/cornerRES.lib {resistor}
.temp {temp}
.param rlength=10u
irail 0 vrect dc 1u
xstring1 string1 string1 vrect vrect sg13_hv_pmos w={size.string_w}u l={size.string_l}u
xstring2 string2 string2 string1 string1 sg13_hv_pmos w={size.string_w}u l={size.string_l}u
xstring3 gate gate string2 string2 sg13_hv_pmos w={size.string_w}u l={size.string_l}u
{shunt}
xr3 gate 0 0 rppd w={WIDTH_UM}u l={{rlength}}
.control
set num_threads=1
{body}
.endc
.end
"""


def simulate(text, workdir):
    (workdir / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text())
    (workdir / "size.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "size.sp"], cwd=workdir, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    rails = [float(value) for value in re.findall(r"^v\(vrect\) = ([-+\d.eE]+)", done.stdout, re.M)]
    currents = [float(value) for value in re.findall(r"^i\(vforce\) = ([-+\d.eE]+)", done.stdout, re.M)]
    if done.returncode != 0 or not (rails or currents):
        sys.exit(f"size_clamp: ngspice failed\n{done.stdout[-1500:]}")
    return rails, currents


def evaluate(size, workdir):
    unit_um = size.unit_ohm / SHEET_OHM * WIDTH_UM

    def length(code):
        return f"{unit_um * (size.fixed + 31 - code):.3f}u"

    for process, resistor in CORNERS.items():
        # Sweep all codes at 27 C and choose the code nearest the target
        body = "".join(f"alterparam rlength={length(code)}\nreset\nop\nprint v(vrect)\n" for code in range(32))
        von, _ = simulate(deck(process, resistor, 27, size, body), workdir)
        code = min(range(32), key=lambda index: abs(von[index] - TARGET_V))
        steps = [von[index + 1] - von[index] for index in range(31)]
        line = (f"{process}: code 0 {von[0]:.3f} V, code 31 {von[31]:.3f} V, trim code {code} at {von[code]:.3f} V, "
                f"steps {min(steps) * 1e3:.0f} to {max(steps) * 1e3:.0f} mV")

        # Rail at 5 mA and leakage at 2.2 V at the trimmed code, cold and hot
        for temp in (0, 27, 60):
            body = f"alterparam rlength={length(code)}\nreset\nalter irail dc=5m\nop\nprint v(vrect)\n"
            rails, _ = simulate(deck(process, resistor, temp, size, body), workdir)
            leak_deck = deck(process, resistor, temp, size,
                             f"alterparam rlength={length(code)}\nreset\nop\nprint i(vforce)\n")
            _, leak = simulate(leak_deck.replace("irail 0 vrect dc 1u", "vforce vrect 0 2.2"), workdir)
            line += f" | {temp} C: 5 mA {rails[0]:.3f} V, leak {-leak[0] * 1e9:.0f} nA"
        print(line, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--string-w", dest="string_w", type=float, default=1.0, help="um")
    parser.add_argument("--string-l", dest="string_l", type=float, default=3.8, help="um")
    parser.add_argument("--unit-ohm", dest="unit_ohm", type=float, default=250e3)
    parser.add_argument("--fixed", type=float, default=3.5, help="fixed part of R3 in units")
    parser.add_argument("--shunt-w", dest="shunt_w", type=float, default=12000, help="um, in instances of 1200 um")
    size = parser.parse_args()
    print(f"size_clamp: string {size.string_w}/{size.string_l} um, unit {size.unit_ohm / 1e3:.0f} kohm, "
          f"fixed {size.fixed} units, shunt {size.shunt_w:.0f} um", flush=True)
    with tempfile.TemporaryDirectory() as scratch:
        evaluate(size, Path(scratch))


if __name__ == "__main__":
    main()
