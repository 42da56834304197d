#!/usr/bin/env python3
"""Cerap production tester in ngspice"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
from cerap_trim import ReadingError, trim  # noqa: E402,F401

TRIM_TEMP_C = 27
FORCED_A = 1e-6
# Stop the sweep at 3.7 V, above the highest reading (code 31 at ss, about 3.55 V). At 3.9 V a fast
# mismatch sample carried about 1 A and the sweep stopped with a timestep too small in the reset block.
# Start it at 2.0 V, 0.25 V below the lowest reading (code 0 at ff_hot, about 2.25 V).
SWEEP_V = (2.0, 3.7, 0.01)
PROMPT_TIMEOUT_S = 120

# The TRIM pins driven from the 1.2 V domain through 1 kohm, shared by every deck of the clamp core
TRIM_DRIVE = """* trim drive from the 1.2 V domain
vbit0 drive0 0 dc 0
vbit1 drive1 0 dc 0
vbit2 drive2 0 dc 0
vbit3 drive3 0 dc 0
vbit4 drive4 0 dc 0
rbit0 drive0 trim0 1k
rbit1 drive1 trim1 1k
rbit2 drive2 trim2 1k
rbit3 drive3 trim3 1k
rbit4 drive4 trim4 1k
"""

DECK = """* clamp bench, test mode
.include {header}
.include {netlist}
.include {top}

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
vforce vrect 0 dc 0

* bare clamp core beside it at the same rail, for the test-mode error
ebare bare 0 vrect 0 1
xbare bare bare_gate trim0 trim1 trim2 trim3 trim4 0 clamp_core

""" + TRIM_DRIVE + """.end
"""



class MeasureMissed(RuntimeError):
    """A measure of a sweep that ran to its end found no crossing."""


class Tester:
    """ngspice in pipe mode, answering readings of the rail."""

    def __init__(self, deck_path, workdir, vlogic):
        env = dict(os.environ, PDK="ihp-sg13g2")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck_path)], cwd=workdir, env=env, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marker = 0
        self.vlogic = vlogic
        self.log = open(Path(workdir) / "tester.log", "w")
        # Shunt every node with 1 Tohm, because the blocks turned off in test mode leave
        # nodes that Newton cannot settle at ss; it moves a 1 uA reading by under 0.01 mV.
        # Solve with KLU, which takes about a quarter less time on the extracted macro's sweeps.
        self.command("set num_threads=1\noption rshunt=1e12\noption klu")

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
            errors = re.findall(r"^(?:Error|ERROR).*$", output, re.M)
            stopped = re.search(r"Timestep too small|iteration limit|simulation\(s\) aborted", output)
            if errors and not stopped and all(re.match(r"Error: measure ", error) for error in errors):
                raise MeasureMissed(f"a measure found nothing during: {text}\n{output[-2000:]}")
            raise RuntimeError(f"ngspice failed during: {text}\n{output[-2000:]}")
        return output

    def value(self, text, name, temp=None):
        output = self.command(text)
        if temp is not None:
            seen = [float(found) for found in re.findall(r"TEMP = ([-+0-9.eE]+)", output)]
            if not seen or any(abs(found - temp) > 1e-6 for found in seen):
                raise RuntimeError(f"expected {temp} C, ngspice ran at {seen} during: {text}")
        # A measure that fails keeps its old value, so a failure must never be read as an answer.
        if re.search(r"^\s*meas.*failed!?\s*$", output, re.M | re.I):
            raise MeasureMissed(f"a measure failed during: {text}\n{output[-2000:]}")
        found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)", output, re.M)
        if len(found) != 1:
            raise RuntimeError(f"no single value of {name} from: {text}\n{output[-2000:]}")
        return float(found[0])

    def set_code(self, code):
        # Alter the sources rather than reset, so each sweep starts from the last solution.
        self.command("\n".join(f"alter vbit{bit} dc={self.vlogic * ((code >> bit) & 1)}" for bit in range(5)))

    def rail(self, code, window=None):
        # Sweep only the window when one is given, and the whole range when the reading lies outside it
        self.set_code(code)
        if window:
            try:
                return self.forced("vforce", FORCED_A, TRIM_TEMP_C, window)
            except MeasureMissed:
                self.log.write(f"tester: code {code} not within {window[0]:.3f} to {window[1]:.3f} V, full sweep\n")
        return self.forced("vforce", FORCED_A, TRIM_TEMP_C)

    def forced(self, source, current, temp, window=None):
        # Sweep the rail and read where the current crosses the forced value, which is
        # the point a current-forcing tester settles at. A current-forced op fails at ss.
        # A point of the sweep may still be found by ngspice's transient fallback. The
        # bare core beside the macro is the cross-check (test_mode_error_mv).
        low, high = window or SWEEP_V[:2]
        return self.value(f"dc vforce {low:.3f} {high:.3f} {SWEEP_V[2]}\n"
                          f"meas dc reading when i({source})={-current}\nprint reading", "reading", temp)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=PROMPT_TIMEOUT_S)
        self.log.close()


def start_tester(workdir, header, netlist, vlogic, deck_text=DECK, deck_name="clamp.sp"):
    # Hold the deck at 27 C and reach the corner's temperature by option temp, which
    # lasts until the next reset, so the trimmed part keeps its mismatch draw.
    header = re.sub(r"^\.temp .*$", f".temp {TRIM_TEMP_C}", header, flags=re.M)
    (workdir / "trim_header.spice").write_text(header)
    deck = workdir / deck_name
    deck.write_text(deck_text.format(header=workdir / "trim_header.spice", netlist=netlist,
                                     top=ROOT / "cells" / "cerap.spice", vlogic=vlogic))
    return Tester(deck, workdir, vlogic)


def trim_part(tester, label):
    # Trim at 27 C through the production program, with ngspice as the tester.
    def read_line(code):
        volts = tester.rail(code)
        print(f"{label}: read code {code:2d} -> {volts:.4f} V", flush=True)
        return f"{code} {volts:.6f}\n"

    result = trim(read_line)
    print(f"{label}: trim {result.line()} after {result.readings} readings", flush=True)
    return result


def corner_environment(label):
    environment = {
        "workdir": Path(os.environ["SIGNOFF_DIR"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vlogic": float(os.environ["SIGNOFF_VLOGIC"]),
    }
    print(f"{label}: corner {os.environ.get('SIGNOFF_CORNER')} process {os.environ.get('SIGNOFF_PROCESS')} "
          f"seed {os.environ.get('SIGNOFF_SEED') or 'none'} temperature {environment['temp']:g} C", flush=True)
    return environment
