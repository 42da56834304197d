#!/usr/bin/env python3
"""Clamp trim law sweep"""

import argparse
import itertools
import json
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SHEET_OHM = 260
WIDTH_UM = 0.5
CODES = 32
TRIM_HIGH_V = 1.2
SWITCH_L_UM = 0.45
SWITCH_W_UM = {4: 1.0, 3: 1.0, 2: 1.0, 1: 1.0, 0: 2.0}
CORNERS = {"tt": ("mos_tt", "res_typ"), "ss": ("mos_ss", "res_wcs"), "ff": ("mos_ff", "res_bcs")}
TEMPS = (0, 27, 60)
RAIL_A = 5e-3
LEAK_RAIL_V = 2.2

# Limits of the law
SS_CODE0_MAX_V = 2.72
FF_CODE31_MIN_V = 2.88
TARGETS_V = tuple(round(2.78 + 0.005 * step, 3) for step in range(9))
TRIM_ERROR_V = 0.025
WINDOW_V = (2.70, 2.90)
STEP_MAX_V = 0.050
RAIL_MAX_V = 3.55
RAIL_CASES = (("ss", 0), ("tt", 0), ("ff", 0), ("ff", 60))
LEAK_MAX_A = 250e-9
LEAK_STRETCH_A = 100e-9


@dataclass(frozen=True)
class Law:
    fixed: float
    unit_ohm: float
    string_w: float
    string_l: float

    def label(self):
        return (f"F {self.fixed:g}, Ru {self.unit_ohm / 1e3:g}k, "
                f"string {self.string_w:g}/{self.string_l:g} um")

    def length_um(self, units):
        return self.unit_ohm / SHEET_OHM * WIDTH_UM * units


def code_lines(code):
    return "".join(f"alter vtrim{bit} dc={TRIM_HIGH_V if code >> bit & 1 else 0}\n" for bit in range(5))


def deck(law, libraries, body, seed=None):
    process, resistor = libraries
    shunt = "\n".join(f"xshunt{index} vrect gate 0 0 sg13_hv_nmos w=1200u l=0.6u ng=120" for index in range(10))

    # Build R3 from the gate down, each segment shorted by its switch
    tops = ["gate", "seg16", "seg8", "seg4", "seg2", "seg1", "0"]
    units = [law.fixed, 16, 8, 4, 2, 1]
    resistors = "\n".join(f"xr3_{index} {tops[index]} {tops[index + 1]} 0 rppd w={WIDTH_UM}u "
                          f"l={law.length_um(count):.3f}u" for index, count in enumerate(units))
    switches = "\n".join(f"xtrim{bit} {tops[5 - bit]} trim{bit} {tops[6 - bit]} 0 sg13_hv_nmos "
                         f"w={SWITCH_W_UM[bit]}u l={SWITCH_L_UM}u\nvtrim{bit} trim{bit} 0 dc 0" for bit in range(5))
    option = f".option seed={seed}\n" if seed is not None else ""

    # Give every node 1 Tohm to ground, or a forced 5 mA operating point can fail to converge
    return f"""* clamp trim law
.lib {MODELS}/cornerMOShv.lib {process}
.lib {MODELS}/cornerRES.lib {resistor}
{option}.option rshunt=1e12
.temp 27
irail 0 vrect dc 1u
vforce force 0 dc {LEAK_RAIL_V}
rforce force vrect 1e15
xstring1 string1 string1 vrect vrect sg13_hv_pmos w={law.string_w}u l={law.string_l}u
xstring2 string2 string2 string1 string1 sg13_hv_pmos w={law.string_w}u l={law.string_l}u
xstring3 gate gate string2 string2 sg13_hv_pmos w={law.string_w}u l={law.string_l}u
{shunt}
{resistors}
{switches}
.control
set num_threads=1
{body}.endc
.end
"""


def simulate(text, scratch):
    workdir = Path(tempfile.mkdtemp(dir=scratch))
    (workdir / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text())
    (workdir / "law.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "law.sp"], cwd=workdir, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    values = [float(value) for value in re.findall(r"^(?:v\(vrect\)|i\(vforce\)) = ([-+\d.eE]+)", done.stdout, re.M)]
    if done.returncode != 0 or not values:
        sys.exit(f"size_clamp: ngspice failed in {workdir}\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return values


def sweep_body():
    return "".join(f"{code_lines(code)}op\nprint v(vrect)\n" for code in range(CODES))


def rail_body():
    # Force 5 mA for the rail, then hold 2.2 V through 1 ohm for the leakage
    lines = []
    for temp in TEMPS:
        lines.append(f"option temp={temp}\n")
        for code in range(CODES):
            lines.append(f"{code_lines(code)}alter irail dc={RAIL_A}\nalter rforce resistance=1e15\nop\n"
                         "print v(vrect)\nalter irail dc=0\nalter rforce resistance=1\nop\nprint i(vforce)\n")
    return "".join(lines)


def check_rails(values, what):
    # A failed operating point falls back to a transient that can return a rail near 0 V
    if any(not 0.5 < value < 20.0 for value in values):
        sys.exit(f"size_clamp: implausible rail in {what}: {values}")
    return values


def measure(law, corner, scratch):
    """Turn-on of every code at 27 C, and the 5 mA rail and the leakage of every code per temperature."""
    turn_on = check_rails(simulate(deck(law, CORNERS[corner], sweep_body()), scratch), f"{law.label()} {corner}")
    values = simulate(deck(law, CORNERS[corner], rail_body()), scratch)
    rails, leaks = {}, {}
    for index, temp in enumerate(TEMPS):
        block = values[index * 2 * CODES:(index + 1) * 2 * CODES]
        rails[temp] = check_rails(block[0::2], f"{law.label()} {corner} 5 mA")
        leaks[temp] = [-value for value in block[1::2]]
    return {"von": turn_on, "rail": rails, "leak": leaks}


def fit_unit(law, volts, scratch):
    """Unit resistance that puts ss at code 0 on the given turn-on, by bisection on its logarithm."""
    low, high = 10e3, 10e6
    for _ in range(16):
        middle = (low * high) ** 0.5
        trial = Law(law.fixed, middle, law.string_w, law.string_l)
        reading = check_rails(simulate(deck(trial, CORNERS["ss"], f"{code_lines(0)}op\nprint v(vrect)\n"), scratch),
                              f"{trial.label()} ss code 0")[0]
        # Move the bracket, a larger unit lowers the turn-on
        if reading > volts:
            low = middle
        else:
            high = middle
    if high < 10.1e3 or low > 9.9e6:
        print(f"size_clamp: {law.label()} cannot reach {volts:.3f} V at ss and code 0, dropped", flush=True)
        return None
    fitted = Law(law.fixed, round((low * high) ** 0.5, -3), law.string_w, law.string_l)
    print(f"size_clamp: fitted {fitted.label()}", flush=True)
    return fitted


def nearest(von, target):
    return min(range(CODES), key=lambda code: (abs(von[code] - target), code))


def steps(von):
    return [von[code + 1] - von[code] for code in range(CODES - 1)]


def window_step(von, edges=False):
    """Largest step between two codes inside 2.70 to 2.90 V.

    With edges set, a step that straddles 2.70 or 2.90 V counts too, because a part whose curve lies
    a little beyond the corner trims on it.
    """
    low, high = WINDOW_V
    chosen = [step for code, step in enumerate(steps(von))
              if (min(von[code], von[code + 1]) <= high and max(von[code], von[code + 1]) >= low if edges
                  else low <= von[code] <= high and low <= von[code + 1] <= high)]
    return max(chosen, default=0.0)


def judge(data, target, edges):
    """Margins in volts (negative fails), and the trimmed code per corner."""
    codes = {corner: nearest(data[corner]["von"], target) for corner in CORNERS}
    margins = {
        "ss code 0": SS_CODE0_MAX_V - data["ss"]["von"][0],
        "ff code 31": data["ff"]["von"][CODES - 1] - FF_CODE31_MIN_V,
    }
    for corner in CORNERS:
        von = data[corner]["von"]
        margins[f"{corner} trim"] = TRIM_ERROR_V - abs(von[codes[corner]] - target)
        margins[f"{corner} step"] = STEP_MAX_V - window_step(von, edges)
    for corner, temp in RAIL_CASES:
        margins[f"{corner} {temp} C rail"] = RAIL_MAX_V - data[corner]["rail"][temp][codes[corner]]
    leak = data["ff"]["leak"][60][codes["ff"]]
    monotonic = all(min(steps(data[corner]["von"])) > 0 for corner in CORNERS)
    return codes, margins, leak, monotonic


def rank(data, edges):
    """Best target: every limit met first, then the margins compared from the worst up."""
    best = None
    for target in TARGETS_V:
        codes, margins, leak, monotonic = judge(data, target, edges)
        worst = min(margins, key=margins.get)
        met = margins[worst] >= 0 and leak < LEAK_MAX_A and monotonic
        key = (met, leak < LEAK_MAX_A and monotonic, tuple(sorted(round(value, 4) for value in margins.values())))
        if best is None or key > best["key"]:
            best = {"key": key, "target": target, "codes": codes, "margins": margins, "leak": leak,
                    "monotonic": monotonic, "worst": worst, "met": met}
    return best


def report(law, data, verdict):
    print(f"law {law.label()}: target {verdict['target']:.3f} V, "
          f"{'all limits met' if verdict['met'] else 'fails'}, worst margin {verdict['margins'][verdict['worst']] * 1e3:+.0f} mV "
          f"({verdict['worst']}), ff 60 C leak {verdict['leak'] * 1e9:.0f} nA "
          f"({'under' if verdict['leak'] < LEAK_STRETCH_A else 'over'} the {LEAK_STRETCH_A * 1e9:.0f} nA stretch), "
          f"{'monotonic' if verdict['monotonic'] else 'NOT monotonic'}, R3 ratio {(law.fixed + 31) / law.fixed:.2f}",
          flush=True)
    for corner in CORNERS:
        von = data[corner]["von"]
        code = verdict["codes"][corner]
        below = f"{(von[code] - von[code - 1]) * 1e3:.0f}" if code > 0 else "-"
        above = f"{(von[code + 1] - von[code]) * 1e3:.0f}" if code < CODES - 1 else "-"
        rails = "/".join(f"{data[corner]['rail'][temp][code]:.3f}" for temp in TEMPS)
        print(f"  {corner}: code 0 {von[0]:.3f} V, code 31 {von[-1]:.3f} V, trim code {code} at {von[code]:.3f} V, "
              f"steps {below}/{above} mV, window step {window_step(von) * 1e3:.0f} mV "
              f"({window_step(von, edges=True) * 1e3:.0f} mV across its edges), "
              f"smallest step {min(steps(von)) * 1e3:.1f} mV, 5 mA {rails} V at 0/27/60 C, "
              f"leak {data[corner]['leak'][60][code] * 1e9:.0f} nA at 60 C", flush=True)


def mismatch(law, nominal, target, edges, seeds, corners, pool, scratch):
    """Sigma of the turn-on at the nominal trim code, and the trim of the extreme samples."""
    for corner in corners:
        process, resistor = CORNERS[corner]
        libraries = (f"{process}_mismatch", f"{resistor}_mismatch")
        code = nearest(nominal[corner]["von"], target)
        print(f"mismatch: {corner}, seeds 1 to {seeds}, at the nominal trim code {code}", flush=True)
        samples = list(pool.map(lambda seed: check_rails(simulate(deck(law, libraries, sweep_body(), seed), scratch),
                                                         f"seed {seed}"), range(1, seeds + 1)))
        readings = [von[code] for von in samples]
        print(f"mismatch: {corner} turn-on at code {code}: mean {statistics.mean(readings):.4f} V "
              f"(nominal {nominal[corner]['von'][code]:.4f} V), sigma {statistics.stdev(readings) * 1e3:.1f} mV, "
              f"range {min(readings):.4f} to {max(readings):.4f} V", flush=True)
        passed = 0
        for seed, von in enumerate(samples, start=1):
            trimmed = nearest(von, target)
            error = von[trimmed] - target
            good = abs(error) <= TRIM_ERROR_V and window_step(von, edges) <= STEP_MAX_V and min(steps(von)) > 0
            passed += good
            if von[code] in (min(readings), max(readings)):
                print(f"mismatch: seed {seed} ({'lowest' if von[code] == min(readings) else 'highest'}) "
                      f"trims to code {trimmed} at {von[trimmed]:.3f} V ({error * 1e3:+.0f} mV), "
                      f"window step {window_step(von) * 1e3:.0f} mV "
                      f"({window_step(von, edges=True) * 1e3:.0f} mV across its edges), "
                      f"{'meets' if good else 'fails'} the trim limits", flush=True)
        print(f"mismatch: {corner} {passed} of {seeds} samples meet the trim limits", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fixed", type=float, nargs="+", default=[2.5], help="fixed part of R3 in units")
    parser.add_argument("--unit-ohm", dest="unit_ohm", type=float, nargs="+", default=[420e3])
    parser.add_argument("--ss-code0", dest="ss_code0", type=float,
                        help="fit the unit so that ss at code 0 reads this many volts, instead of --unit-ohm")
    parser.add_argument("--string-w", dest="string_w", type=float, nargs="+", default=[1.0], help="um")
    parser.add_argument("--string-l", dest="string_l", type=float, nargs="+", default=[6.0], help="um")
    parser.add_argument("--seeds", type=int, default=16, help="mismatch samples of the best law, 0 for none")
    parser.add_argument("--mismatch-corners", dest="mismatch_corners", nargs="+", default=["tt"],
                        choices=sorted(CORNERS))
    parser.add_argument("--edges", action="store_true",
                        help="also hold steps that straddle 2.70 or 2.90 V to the step limit")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at a time")
    parser.add_argument("--json", type=Path, help="write every law's sweeps and verdict to this file")
    options = parser.parse_args()

    units = [options.unit_ohm[0]] if options.ss_code0 else options.unit_ohm
    laws = [Law(*values) for values in itertools.product(options.fixed, units, options.string_w, options.string_l)]
    print(f"size_clamp: {len(laws)} laws, targets {TARGETS_V[0]:.2f} to {TARGETS_V[-1]:.2f} V, "
          f"{options.jobs} ngspice at a time", flush=True)
    results = []
    pool = ThreadPoolExecutor(options.jobs)
    with tempfile.TemporaryDirectory() as scratch:
        # Stop queued runs when one fails, rather than finishing the grid
        try:
            # Fit the unit of each law
            if options.ss_code0:
                print(f"size_clamp: fitting each unit to ss at code 0 of {options.ss_code0:.3f} V", flush=True)
                laws = [law for law in pool.map(lambda law: fit_unit(law, options.ss_code0, scratch), laws) if law]

            # Sweep every law at every corner
            pending = [[pool.submit(measure, law, corner, scratch) for corner in CORNERS] for law in laws]
            for law, futures in zip(laws, pending):
                data = {corner: future.result() for corner, future in zip(CORNERS, futures)}
                verdict = rank(data, options.edges)
                report(law, data, verdict)
                results.append((verdict["key"], law, data, verdict))
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

        # Save the sweeps
        if options.json:
            options.json.write_text(json.dumps([{"law": vars(law), "verdict": {key: value for key, value in verdict.items()
                                                                             if key != "key"}, "corners": data}
                                                for _, law, data, verdict in results], indent=1))
            print(f"size_clamp: sweeps written to {options.json}", flush=True)

        # Rank the laws
        results.sort(key=lambda result: result[0], reverse=True)
        if len(results) > 1:
            print("size_clamp: ranking, best first", flush=True)
            for _, law, _, verdict in results[:10]:
                print(f"  {law.label()}: target {verdict['target']:.3f} V, worst margin "
                      f"{verdict['margins'][verdict['worst']] * 1e3:+.0f} mV ({verdict['worst']}), "
                      f"{'met' if verdict['met'] else 'fails'}", flush=True)
        _, law, data, verdict = results[0]
        print(f"size_clamp: best law {law.label()}, target {verdict['target']:.3f} V", flush=True)

        # Sample the mismatch of the best law
        if options.seeds > 1:
            mismatch(law, data, verdict["target"], options.edges, options.seeds, options.mismatch_corners, pool, scratch)
    pool.shutdown()


if __name__ == "__main__":
    main()
