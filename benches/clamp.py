#!/usr/bin/env python3
"""Cerap clamp bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
from cerap_trim import ReadingError, trim  # noqa: E402

TRIM_TEMP_C = 27
FORCED_A = 1e-6
SHUNTED_A = 5e-3
LEAK_RAIL_V = 2.2
LEAK_SWEEP_A = 1.5e-6
LEAK_STEP_A = 0.5e-9
PROMPT_TIMEOUT_S = 120

DECK = """* clamp bench, test mode
.include {header}
.include {netlist}
.include {top}
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* macro in test mode: TEST tied to the rail, coil inputs open, VREF and REF_OK low
xdut la lb vrect vcore vref ref_ok porn trim0 trim1 trim2 trim3 trim4 test 0 cerap
rtest vrect test 1k
rla la 0 10g
rlb lb 0 10g
rvref vref 0 10k
rref_ok ref_ok 0 1k
rcore vcore 0 120k
ccore vcore 0 100p
cext vrect 0 10n
irail 0 vrect dc {forced}

* bare clamp core beside it, for the test-mode error
xbare bare trim0 trim1 trim2 trim3 trim4 0 clamp_core
ibare 0 bare dc {forced}

* trim drive from the 1.2 V domain
vbit0 drive0 0 dc {{bit0*{vlogic}}}
vbit1 drive1 0 dc {{bit1*{vlogic}}}
vbit2 drive2 0 dc {{bit2*{vlogic}}}
vbit3 drive3 0 dc {{bit3*{vlogic}}}
vbit4 drive4 0 dc {{bit4*{vlogic}}}
rbit0 drive0 trim0 1k
rbit1 drive1 trim1 1k
rbit2 drive2 trim2 1k
rbit3 drive3 trim3 1k
rbit4 drive4 trim4 1k
.end
"""


class Tester:
    """ngspice in pipe mode, answering readings of the rail."""

    def __init__(self, deck_path, workdir):
        env = dict(os.environ, PDK="ihp-sg13g2")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck_path)], cwd=workdir, env=env, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marker = 0
        self.log = open(Path(workdir) / "tester.log", "w")
        self.command("set num_threads=1")

    def command(self, text):
        # Send commands, then wait for an echo marker so each answer is complete.
        self.marker += 1
        tag = f"cerap_done_{self.marker}"
        self.process.stdin.write(f"{text}\necho {tag}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError(f"ngspice ended during: {text}\n" + "".join(lines[-20:]))
            self.log.write(line)
            if line.strip() == tag:
                break
            lines.append(line)
        output = "".join(lines)
        if re.search(r"^(Error|ERROR)|Timestep too small|iteration limit|simulation\(s\) aborted", output, re.M):
            raise RuntimeError(f"ngspice failed during: {text}\n{output[-2000:]}")
        return output

    def value(self, text, name):
        output = self.command(text)
        found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)", output, re.M)
        if len(found) != 1:
            raise RuntimeError(f"no single value of {name} from: {text}\n{output[-2000:]}")
        return float(found[0])

    def set_code(self, code):
        # Set one parameter a line, because alterparam takes only the first of a list.
        bits = "\n".join(f"alterparam bit{bit}={(code >> bit) & 1}" for bit in range(5))
        self.command(f"{bits}\nreset")

    def set_temp(self, temp):
        self.command(f"option temp={temp}\nreset")

    def rail(self, code):
        self.set_code(code)
        return self.value("op\nprint v(vrect)", "v(vrect)")

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=PROMPT_TIMEOUT_S)
        self.log.close()


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vlogic = float(os.environ.get("SIGNOFF_VLOGIC", "1.2"))
    print(f"clamp: corner {os.environ.get('SIGNOFF_CORNER')} process {os.environ.get('SIGNOFF_PROCESS')} "
          f"seed {os.environ.get('SIGNOFF_SEED') or 'none'} temperature {corner_temp:g} C", flush=True)

    # Write the deck with the corner's models
    (workdir / "header.spice").write_text(header)
    deck = workdir / "clamp.sp"
    deck.write_text(DECK.format(header=workdir / "header.spice", netlist=os.environ["SIGNOFF_NETLIST"],
                                top=ROOT / "cells" / "cerap.spice", forced=FORCED_A, vlogic=vlogic))
    tester = Tester(deck, workdir)

    # Trim at 27 C through the production program
    tester.set_temp(TRIM_TEMP_C)
    readings = []

    def read_line(code):
        volts = tester.rail(code)
        readings.append((code, volts))
        print(f"clamp: read code {code:2d} -> {volts:.4f} V", flush=True)
        return f"{code} {volts:.6f}\n"

    try:
        result = trim(read_line)
    except ReadingError as error:
        print(f"clamp: trim rejected the readings: {error}", flush=True)
        return 1
    print(f"clamp: trim {result.line()} after {result.readings} readings", flush=True)

    # Sweep all codes at 27 C for the law's steps
    sweep = [tester.rail(code) for code in range(32)]
    steps_mv = [(sweep[code + 1] - sweep[code]) * 1e3 for code in range(31)]
    tester.set_code(result.code)
    bare = tester.value("op\nprint v(bare)", "v(bare)")
    macro = tester.value("print v(vrect)", "v(vrect)")

    # Rail at 5 mA and leakage at 2.2 V, at the corner's temperature
    tester.set_temp(corner_temp)
    tester.command(f"alter irail dc={SHUNTED_A}")
    rail_5ma = tester.value("op\nprint v(vrect)", "v(vrect)")
    leak_a = tester.value(f"dc irail 0 {LEAK_SWEEP_A} {LEAK_STEP_A}\n"
                          f"meas dc leak when v(vrect)={LEAK_RAIL_V}\nprint leak", "leak")
    tester.close()

    print(f"trim_temp_c = {TRIM_TEMP_C}")
    print(f"von_trim_v = {result.volts:.5f}")
    print(f"code = {result.code}")
    print(f"trim_pass = {1 if result.passed else 0}")
    print(f"von_untrim_v = {sweep[0]:.5f}")
    print(f"von_code31_v = {sweep[31]:.5f}")
    print(f"step_min_mv = {min(steps_mv):.3f}")
    print(f"step_max_mv = {max(steps_mv):.3f}")
    print(f"test_mode_error_mv = {(macro - bare) * 1e3:.3f}")
    print(f"temp_c = {corner_temp:g}")
    print(f"rail_5ma_v = {rail_5ma:.5f}")
    print(f"leak_na = {leak_a * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
