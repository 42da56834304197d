#!/usr/bin/env python3
"""Cerap clamp relations bench"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from core import DECK as CORE_DECK
from tester import ROOT, SWEEP_V, TRIM_TEMP_C, corner_environment, start_tester

sys.path.insert(0, str(ROOT / "model"))
import relations  # noqa: E402

DRAINS_V = (2.2, 2.8)
CODES = range(relations.FULL_CODE + 1)

DEVICE_DECK = """* clamp relations, kit devices alone
.include {header}

* string pMOS, diode-connected, body on source
{string}
vsource source 0 dc 0.8

* one of the shunt instances
{shunt}
vdrain drain 0 dc {drain0}
vgate gate 0 dc 0

* the R3 unit, bodies at VSS
{unit}
vunit unit 0 dc 0.1

* trim switches on, gate at the logic high
{switches}
vswitch switch 0 dc 0.01
vlogic logic 0 dc {vlogic:g}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
echo relations: sweeps at {temp:g} C
dc vsource 0.2 1.4 0.01
let source_gate_v = v(source)
let current_a = -i(vsource)
wrdata {string_file} source_gate_v current_a
{shunt_sweeps}
dc vunit 0.01 0.7 0.01
let unit_v = v(unit)
let current_a = -i(vunit)
wrdata {unit_file} unit_v current_a
dc vswitch 0.005 0.05 0.001
let drain_v = v(switch)
{switch_currents}
wrdata {switch_file} drain_v {switch_columns}
.endc
.end
"""

SHUNT_SWEEP = """alter vdrain dc={drain:g}
dc vgate 0 1.2 0.01
let gate_v = v(gate)
let drain_v = v(drain)
let current_a = -i(vdrain)
wrdata {shunt_file} gate_v drain_v current_a"""

FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|iteration limit|no such command|Unable to find|Unknown model", re.M)


def device_lines(core):
    # Copy the core's own devices, so that a change of the cell reaches the fit
    bits = range(len(core.switches))
    return {
        "string": core.string.line("xstring", ["0", "0", "source", "source"]),
        "shunt": core.shunt.line("xshunt", ["drain", "gate", "0", "0"]),
        "unit": "\n".join(relations.chain(core.unit, "unit", "0", "unit")),
        "switches": "\n".join([core.switches[bit].line(f"xswitch{bit}", [f"switch{bit}", "logic", "0", "0"])
                               for bit in bits] + [f"vswitch{bit} switch switch{bit} dc 0" for bit in bits]),
        "switch_currents": "\n".join(f"let switch{bit}_a = i(vswitch{bit})" for bit in bits),
        "switch_columns": " ".join(relations.switch_columns()),
    }


def sweep_devices(workdir, header, temp_c, vlogic, core):
    # Run the device sweeps at one temperature and fail on any ngspice error
    header = re.sub(r"^\.temp .*$", f".temp {temp_c:g}", header, flags=re.M)
    header_path = workdir / f"relations_header_{temp_c:g}c.spice"
    header_path.write_text(header)
    shunts = "\n".join(SHUNT_SWEEP.format(drain=drain, shunt_file=relations.sweep_name("shunt", temp_c, drain))
                       for drain in DRAINS_V)
    deck = workdir / f"relations_devices_{temp_c:g}c.sp"
    deck.write_text(DEVICE_DECK.format(header=header_path, temp=temp_c, drain0=DRAINS_V[0], shunt_sweeps=shunts,
                                       vlogic=vlogic, string_file=relations.sweep_name("string", temp_c),
                                       unit_file=relations.sweep_name("unit", temp_c),
                                       switch_file=relations.sweep_name("switch", temp_c), **device_lines(core)))
    for name in ("string", "unit", "switch"):
        (workdir / relations.sweep_name(name, temp_c)).unlink(missing_ok=True)
    for drain in DRAINS_V:
        (workdir / relations.sweep_name("shunt", temp_c, drain)).unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=600)
    (deck.with_suffix(".log")).write_text(done.stdout)
    found = FAILED.findall(done.stdout)
    if done.returncode != 0 or found:
        raise RuntimeError(f"device sweeps at {temp_c:g} C failed (exit {done.returncode}): "
                           f"see {deck.with_suffix('.log')}")


def fit(workdir, header, temp_c, vlogic, core):
    sweep_devices(workdir, header, temp_c, vlogic, core)
    clamp = relations.fit_clamp(workdir, temp_c, DRAINS_V, core.fixed_units, core.shunt_instances)
    print(f"relations: fitted at {relations.describe(clamp, temp_c)}", flush=True)
    return clamp


def main():
    started = time.monotonic()
    corner = corner_environment("relations")
    workdir, corner_temp = corner["workdir"], corner["temp"]

    # Read the law's devices from the core's netlist
    try:
        core = relations.read_core(Path(corner["netlist"]).read_text())
    except relations.NetlistError as error:
        print(f"relations: {error}", flush=True)
        return 1
    print(f"relations: R3 = Ru (F + {relations.FULL_CODE} - code) with F = {core.fixed_units:.4f} units "
          f"({len(core.fixed)} resistors over {len(core.unit)} of the unit), {core.shunt_instances} shunt instances",
          flush=True)

    # Fit the law to the kit's devices, at 27 C and at the corner's temperature
    try:
        turn_on_law = fit(workdir, corner["header"], TRIM_TEMP_C, corner["vlogic"], core)
        leakage_law = (turn_on_law if corner_temp == TRIM_TEMP_C
                       else fit(workdir, corner["header"], corner_temp, corner["vlogic"], core))
    except (RuntimeError, relations.SweepError, subprocess.TimeoutExpired) as error:
        print(f"relations: {error}", flush=True)
        return 1
    fitted_s = time.monotonic() - started

    # Read the extracted core at every code, turn-on at 27 C and leakage at the corner
    tester = None
    try:
        tester = start_tester(workdir, corner["header"], corner["netlist"], corner["vlogic"],
                              deck_text=CORE_DECK, deck_name="relations_core.sp")
        turn_on = [tester.rail(code) for code in CODES]
        tester.command(f"option temp={corner_temp:g}")
        leakage = []
        for code in CODES:
            tester.set_code(code)
            leakage.append(-tester.value(f"dc vforce {SWEEP_V[0]} {relations.LEAKAGE_RAIL_V} {SWEEP_V[2]}\n"
                                         "let leak = i(vforce)[length(i(vforce)) - 1]\nprint leak",
                                         "leak", corner_temp))
        tester.close()
    except RuntimeError as error:
        print(f"relations: {error}", flush=True)
        if tester is not None:
            tester.process.kill()
        return 1

    # Compare the relations with the extracted core
    print("relations: code, turn-on extracted and relation (V), leakage extracted and relation (nA)")
    turn_on_error_mv, leakage_error_pct = [], []
    for code in CODES:
        law_v = turn_on_law.turn_on_v(code, TRIM_TEMP_C)
        law_a = leakage_law.leakage_a(code, corner_temp)
        if leakage[code] <= 0:
            print(f"relations: leakage at code {code} is {leakage[code]:g} A, not positive", flush=True)
            return 1
        turn_on_error_mv.append((law_v - turn_on[code]) * 1e3)
        leakage_error_pct.append((law_a / leakage[code] - 1) * 100)
        print(f"relations: {code:2d} {turn_on[code]:.5f} {law_v:.5f} {leakage[code] * 1e9:9.3f} {law_a * 1e9:9.3f}")
    turn_on_max, turn_on_code = relations.worst(turn_on_error_mv)
    leakage_max, leakage_code = relations.worst(leakage_error_pct)
    print(f"relations: largest turn-on error {turn_on_error_mv[turn_on_code]:+.3f} mV at code {turn_on_code}, "
          f"largest leakage error {leakage_error_pct[leakage_code]:+.3f} % at code {leakage_code}")
    print(f"relations: fit {fitted_s:.1f} s, whole bench {time.monotonic() - started:.1f} s", flush=True)

    print(f"fixed_units = {core.fixed_units:.4f}")
    print(f"unit_kohm = {turn_on_law.unit_ohm / 1e3:.3f}")
    print(f"trim_temp_c = {TRIM_TEMP_C}")
    print(f"temp_c = {corner_temp:g}")
    print(f"von_code0_v = {turn_on[0]:.5f}")
    print(f"von_code31_v = {turn_on[relations.FULL_CODE]:.5f}")
    print(f"leak_code0_na = {leakage[0] * 1e9:.3f}")
    print(f"leak_code31_na = {leakage[relations.FULL_CODE] * 1e9:.3f}")
    print(f"von_err_max_mv = {turn_on_max:.3f}")
    print(f"von_err_code = {turn_on_code}")
    print(f"leak_err_max_pct = {leakage_max:.3f}")
    print(f"leak_err_code = {leakage_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
