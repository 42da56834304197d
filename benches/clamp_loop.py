#!/usr/bin/env python3
"""Cerap clamp loop gain"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tester import corner_environment  # noqa: E402

TIMEOUT_S = 600
CURRENTS_A = (10e-6, 1e-3, 5e-3)
CODES = (0, 31)
RAIL_CAP = "10n"

DECK = """* clamp loop gain
.include {header}
.include {netlist}
{cell}

* Two copies at the same operating point: A takes the voltage injection, B the current
* injection. The rail of each is fed through 1 MH, so it is forced at DC and free in AC.
vrail rail_source 0 dc 2.5
lfeed_a rail_source rail_a 1meg
lfeed_b rail_source rail_b 1meg
crail_a rail_a 0 {rail_cap}
crail_b rail_b 0 {rail_cap}
xloop_a rail_a gate_a trim0 trim1 trim2 trim3 trim4 0 shunt_a clamp_loop
xloop_b rail_b gate_b trim0 trim1 trim2 trim3 trim4 0 shunt_b clamp_loop
vinj_a shunt_a gate_a dc 0 ac 1
vinj_b shunt_b gate_b dc 0 ac 0
iinj_b 0 gate_b dc 0 ac 1

* known loop for the method: gm of 1 mS into 100 kohm and 1 nF, back through 10 kohm into 10 pF
gknown_a out_a 0 forward_a 0 1m
gknown_b out_b 0 forward_b 0 1m
rknown_a out_a 0 100k
rknown_b out_b 0 100k
cknown_a out_a 0 1n
cknown_b out_b 0 1n
eknown_a buffer_a 0 out_a 0 1
eknown_b buffer_b 0 out_b 0 1
rback_a buffer_a return_a 10k
rback_b buffer_b return_b 10k
cload_a forward_a 0 10p
cload_b forward_b 0 10p
vknown_a forward_a return_a dc 0 ac 1
vknown_b forward_b return_b dc 0 ac 0
iknown_b 0 return_b dc 0 ac 1

* trim code
vbit0 trim0 0 dc 0
vbit1 trim1 0 dc 0
vbit2 trim2 0 dc 0
vbit3 trim3 0 dc 0
vbit4 trim4 0 dc 0

.control
set num_threads=1
option rshunt=1e12

* check the method on the known loop first
op
ac dec 40 10 1g
let tv = -v(return_a) / v(forward_a)
let forward = -i(vknown_b)
let ti = (1 - forward) / forward
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let exact = 1m / (1 / 100k + j(2 * pi * real(frequency)) * 1n) / (1 + j(2 * pi * real(frequency)) * 10k * 10p)
let exact_db = db(exact)
let exact_deg = 180 / pi * cph(exact)
meas ac known_fc when loop_db=0 fall=1
meas ac known_phase find loop_deg at=$&known_fc
meas ac exact_fc when exact_db=0 fall=1
meas ac exact_phase find exact_deg at=$&exact_fc
let known_error = abs(known_phase - exact_phase) + abs(known_fc / exact_fc - 1) * 100
echo "known loop: phase at crossover $&known_phase deg against $&exact_phase deg, error $&known_error"
{cases}
.endc
.end
"""

CASE = """
* code {code}, {current_ua:g} uA
dc vrail 1.8 5.0 0.005
meas dc rail_{tag} when i(vrail)={twice}
set rail_{tag} = "$&rail_{tag}"
alter vrail dc=$rail_{tag}
ac dec 40 10 1g
let tv = -v(gate_a) / v(shunt_a)
let forward = -i(vinj_b)
let ti = (1 - forward) / forward
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_db_{tag} = loop_db[0]
meas ac fc_{tag} when loop_db=0 fall=1
meas ac phase_{tag} find loop_deg at=$&fc_{tag}
let pm_{tag} = 180 + phase_{tag}
echo "case code {code} {current_ua:g} uA: rail $rail_{tag} V, dc gain $&dc_db_{tag} dB, crossover $&fc_{tag} Hz, margin $&pm_{tag} deg"
"""


def loop_cell(netlist):
    # Copy the clamp core with the shunt gates on a net of their own, so the loop can be cut there
    found = re.search(r"^\.subckt\s+clamp_core\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        raise RuntimeError("no clamp_core subcircuit in the netlist")
    ports = found.group(1).split()
    rail, gate, ground = ports[0], ports[1], ports[-1]
    lines = []
    shunts = 0
    for line in found.group(2).splitlines():
        fields = line.split()
        if (len(fields) > 5 and fields[0].lower().startswith("x") and fields[5] == "sg13_hv_nmos"
                and fields[1] == rail and fields[2].lower() == gate.lower() and fields[3] == ground):
            fields[2] = "gate_shunt"
            line = " ".join(fields)
            shunts += 1
        lines.append(line)
    if shunts == 0:
        raise RuntimeError(f"no shunt device (drain on the rail, gate on net {gate}) in clamp_core")
    print(f"clamp_loop: cut the gate of {shunts} shunt instances", flush=True)
    return "\n".join([f".subckt clamp_loop {' '.join(ports)} gate_shunt", *lines, ".ends clamp_loop"])


def main():
    corner = corner_environment("clamp_loop")
    workdir = corner["workdir"]
    netlist = Path(corner["netlist"]).read_text()

    # Write one deck with every code and current
    cases = []
    for code in CODES:
        bits = "\n".join(f"alter vbit{bit} dc={corner['vlogic'] * ((code >> bit) & 1)}" for bit in range(5))
        cases.append(f"\n* trim code {code}\n{bits}")
        for current in CURRENTS_A:
            tag = f"c{code}_{round(current * 1e6)}u"
            cases.append(CASE.format(code=code, current_ua=current * 1e6, tag=tag, twice=-2 * current))
    deck = workdir / "clamp_loop.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=corner["netlist"],
                                cell=loop_cell(netlist), rail_cap=RAIL_CAP, cases="".join(cases)))

    # Run it and take the smallest margin
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True,
                          timeout=TIMEOUT_S, env=dict(os.environ, PDK="ihp-sg13g2"))
    (workdir / "clamp_loop.log").write_text(done.stdout + done.stderr)
    known = re.search(r"^known loop: phase at crossover .* error ([-+\d.eE]+)$", done.stdout, re.M)
    if not known or float(known.group(1)) > 0.5:
        print("clamp_loop: the injection method failed on the known loop; see clamp_loop.log", flush=True)
        return 1
    results = re.findall(r"^case code (\d+) ([\d.]+) uA: rail ([-+\d.eE]+) V, dc gain ([-+\d.eE]+) dB, "
                         r"crossover ([-+\d.eE]+) Hz, margin ([-+\d.eE]+) deg$", done.stdout, re.M)
    expected = len(CODES) * len(CURRENTS_A)
    if done.returncode != 0 or len(results) != expected or re.search(r"^Error|aborted|failed", done.stdout, re.M):
        print(f"clamp_loop: ngspice failed (exit {done.returncode}, {len(results)} of {expected} cases); "
              "see clamp_loop.log", flush=True)
        print(done.stdout[-1500:], flush=True)
        return 1
    for code, current, rail, gain, crossover, margin in results:
        print(f"clamp_loop: code {code}, {float(current):g} uA at {float(rail):.3f} V: loop gain {float(gain):.1f} dB, "
              f"crossover {float(crossover) / 1e3:.1f} kHz, phase margin {float(margin):.1f} deg", flush=True)
    margins = [float(found[5]) for found in results]
    worst = min(range(expected), key=lambda index: margins[index])
    print(f"pm_deg = {margins[worst]:.2f}")
    print(f"fc_worst_khz = {float(results[worst][4]) / 1e3:.2f}")
    for current in CURRENTS_A:
        label = f"{round(current * 1e6)}ua"
        print(f"pm_{label}_deg = {min(float(found[5]) for found in results if round(float(found[1])) == round(current * 1e6)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
