#!/usr/bin/env python3
"""Cerap model bench"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tester import ROOT, TRIM_DRIVE, ReadingError, Tester, corner_environment, start_tester, trim_part  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
from relations import Clamp, Mos  # noqa: E402

OSDI = ROOT / "build" / "model" / "cerap.osdi"
SHUNTED_A = 5e-3
FIT_CODES = (0, 31)
FIT_CURRENTS_A = tuple(1e-6 * 10 ** (step / 6) for step in range(25))
CHECK_CURRENTS_A = (1e-6, 1e-3, 1e-2)
FIT_SWEEP_V = (1.8, 4.6, 0.005)
UNIT_PROBE_V = 0.01

# Fitted parameters in the model's names, with the starting point and bounds of the fit.
# The spec currents are fitted as their logarithms.
FIT_START = {
    "string_spec_a": (2e-8, 1e-11, 1e-5),
    "string_threshold_v": (0.75, 0.2, 1.5),
    "string_slope": (1.4, 1.0, 3.0),
    "shunt_spec_a": (5e-3, 1e-6, 1.0),
    "shunt_threshold_v": (0.75, 0.2, 1.5),
    "shunt_slope": (1.3, 1.0, 3.0),
    "shunt_dibl": (0.02, 0.0, 0.3),
    "shunt_theta": (0.1, 0.0, 5.0),
    "series_ohm": (2.0, 0.0, 50.0),
}
LOG_PARAMETERS = ("string_spec_a", "shunt_spec_a")
# Held in the fit: the string's mobility term, and R3's unit, which is read from one kit unit
HELD = ("string_theta", "unit_ohm")
# Trim switch resistances, zero unless a parameter file gives them
SWITCHES = tuple(f"switch{bit}_ohm" for bit in range(5))
UNITS = {
    "string_spec_a": "A", "string_threshold_v": "V", "string_slope": "1", "shunt_spec_a": "A",
    "shunt_threshold_v": "V", "shunt_slope": "1", "shunt_dibl": "V/V", "shunt_theta": "1/V",
    "series_ohm": "ohm", "string_theta": "1/V", "unit_ohm": "ohm", "temp_c": "C", "code": "1",
    **{name: "ohm" for name in (f"switch{bit}_ohm" for bit in range(5))},
}

CORE_DECK = """* model bench, the clamp core alone
.include {header}
.include {netlist}

xdut vrect trim0 trim1 trim2 trim3 trim4 0 clamp_core
vforce vrect 0 dc 0

* one R3 unit beside it, for the model's unit resistance
xunit unit_top 0 0 rppd w=0.5u l=240.4u b=0
vunit unit_top 0 dc {unit_probe}

""" + TRIM_DRIVE + """.end
"""

MODEL_DECK = """* model bench, the Verilog-A macro in test mode
.model cerap_fit cerap {parameters}
.temp {temp}

nmacro la lb vrect vcore vref ref_ok porn trim0 trim1 trim2 trim3 trim4 test 0 cerap_fit
vforce vrect 0 dc 0
rtest vrect test 1k
rla la 0 10g
rlb lb 0 10g
rvref vref 0 10k
rref_ok ref_ok 0 1k
rcore vcore 0 120k
rporn porn 0 1meg

""" + TRIM_DRIVE + """
.control
pre_osdi {osdi}
.endc
.end
"""


def read_sweep(path):
    """Rail volts and rail amps of a sweep file, rising in volts."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected volts and amps, got {line!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 2:
        raise ValueError(f"{path}: too few points")
    volts, amps = np.array(rows).T
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amps)):
        raise ValueError(f"{path}: a point is not a number")
    if np.any(np.diff(volts) <= 0):
        raise ValueError(f"{path}: volts do not rise")
    return volts, amps


def rail_at(volts, amps, current):
    """Rail where the swept current crosses current, interpolated in log current."""
    above = np.nonzero(amps >= current)[0]
    if current <= 0 or len(above) == 0 or above[0] == 0:
        raise ValueError(f"the sweep does not cross {current:g} A (it spans {amps.min():g} to {amps.max():g} A)")
    high = above[0]
    low = high - 1
    if amps[low] <= 0:
        raise ValueError(f"no positive current below the crossing of {current:g} A")
    fraction = (math.log(current) - math.log(amps[low])) / (math.log(amps[high]) - math.log(amps[low]))
    return volts[low] + fraction * (volts[high] - volts[low])


def clamp_of(parameters):
    string = Mos(parameters["string_spec_a"], parameters["string_threshold_v"], parameters["string_slope"],
                 theta=parameters["string_theta"])
    shunt = Mos(parameters["shunt_spec_a"], parameters["shunt_threshold_v"], parameters["shunt_slope"],
                parameters["shunt_dibl"], parameters["shunt_theta"])
    switches = tuple(parameters.get(name, 0.0) for name in SWITCHES)
    return Clamp(string, shunt, parameters["unit_ohm"], parameters["series_ohm"], switches)


def fit_clamp(points, unit_ohm, temp_c):
    """Fit the clamp law to (code, amps, volts) points; returns the parameters and the worst error."""
    names = list(FIT_START)

    def unpack(vector):
        parameters = {"unit_ohm": unit_ohm, "string_theta": 0.0}
        for name, value in zip(names, vector):
            parameters[name] = 10 ** value if name in LOG_PARAMETERS else value
        return parameters

    def pack(table, column):
        return [math.log10(table[name][column]) if name in LOG_PARAMETERS else table[name][column]
                for name in names]

    def residuals(vector):
        clamp = clamp_of(unpack(vector))
        return [clamp.rail_v(amps, code, temp_c) - volts for code, amps, volts in points]

    start = pack(FIT_START, 0)
    solution = least_squares(residuals, start, bounds=(pack(FIT_START, 1), pack(FIT_START, 2)),
                             x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=400)
    if not solution.success:
        raise RuntimeError(f"fit did not converge: {solution.message}")
    parameters = unpack(solution.x)
    worst = max(abs(value) for value in residuals(solution.x))
    return parameters, worst


def write_parameters(path, parameters, header):
    lines = [f"# {header}"]
    lines += [f"{name} = {value:.9g}  # {UNITS[name]}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        if not equals or not name.strip() or not value.strip():
            raise ValueError(f"{path}:{number}: expected 'name = value', got {line!r}")
        parameters[name.strip()] = float(value)
    missing = [name for name in (*FIT_START, *HELD) if name not in parameters]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return parameters


def model_card(parameters):
    names = (*FIT_START, *HELD, *(name for name in SWITCHES if name in parameters))
    return " ".join(f"{name}={parameters[name]:.9g}" for name in names)


def sweep_core(tester, code, temp_c, path):
    # Sweep the rail and write volts and amps into the run folder
    tester.set_code(code)
    start, stop, step = FIT_SWEEP_V
    tester.command(f"dc vforce {start} {stop} {step}\nwrdata {path} -i(vforce)")
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            rows.append(f"{float(fields[0]):.6f} {float(fields[1]):.6e}")
    Path(path).write_text(f"# clamp core, code {code}, {temp_c:g} C: rail V, rail A\n" + "\n".join(rows) + "\n")
    return read_sweep(path)


def main():
    corner = corner_environment("model")
    workdir = corner["workdir"]
    temp_c = corner["temp"]
    if not OSDI.is_file():
        print(f"model: {OSDI.relative_to(ROOT)} is missing; build it with make model", flush=True)
        return 1
    started = time.time()

    # Trim the core at 27 C, as production does
    tester = start_tester(workdir, corner["header"], corner["netlist"], corner["vlogic"],
                          deck_text=CORE_DECK.replace("{unit_probe}", f"{UNIT_PROBE_V:g}"),
                          deck_name="model_core.sp")
    try:
        result = trim_part(tester, "model")
    except ReadingError as error:
        print(f"model: trim rejected the readings: {error}", flush=True)
        return 1

    # Sweep codes 0 and 31 and read one R3 unit at the corner's temperature
    tester.command(f"option temp={temp_c:g}")
    unit_a = -tester.value("op\nlet unit_current = i(vunit)\nprint unit_current", "unit_current", temp_c)
    if not unit_a > 0:
        print(f"model: R3 unit current {unit_a:g} A is not positive", flush=True)
        return 1
    unit_ohm = UNIT_PROBE_V / unit_a
    print(f"model: R3 unit {unit_ohm / 1e3:.3f} kohm at {temp_c:g} C", flush=True)
    points = []
    for code in FIT_CODES:
        volts, amps = sweep_core(tester, code, temp_c, workdir / f"sweep_code{code}.txt")
        for current in FIT_CURRENTS_A:
            points.append((code, current, rail_at(volts, amps, current)))
        print(f"model: code {code} swept, {rail_at(volts, amps, 1e-6):.4f} V at 1 uA, "
              f"{rail_at(volts, amps, 1e-2):.4f} V at 10 mA", flush=True)

    # Read the transistors at the trimmed code and the corner's temperature
    tester.set_code(result.code)
    xtor = {current: tester.forced("vforce", current, temp_c) for current in (*CHECK_CURRENTS_A, SHUNTED_A)}
    tester.close()
    (workdir / "tester.log").rename(workdir / "tester_core.log")
    print(f"model: transistors done in {time.time() - started:.0f} s", flush=True)

    # Fit the clamp law to both sweeps
    fit_started = time.time()
    parameters, worst = fit_clamp(points, unit_ohm, temp_c)
    print(f"model: fit over {len(points)} points in {time.time() - fit_started:.0f} s, "
          f"worst error {worst * 1e3:.2f} mV", flush=True)
    for name, value in parameters.items():
        bound = name in FIT_START and any(math.isclose(value, limit, rel_tol=1e-6, abs_tol=1e-12)
                                          for limit in FIT_START[name][1:])
        kind = "held" if name in HELD else "fitted"
        print(f"model: {kind} {name} = {value:.6g} {UNITS[name]}" + (", at its bound" if bound else ""), flush=True)
    write_parameters(workdir / "clamp_fit.txt", dict(parameters, temp_c=temp_c, code=result.code),
                     f"written by benches/model.py: clamp law fitted to codes {FIT_CODES} from 1 uA to 10 mA, corner "
                     f"{os.environ.get('SIGNOFF_CORNER', 'unknown')}, trimmed code {result.code}")
    clamp = clamp_of(parameters)
    with open(workdir / "fit_points.txt", "w") as table:
        table.write("# code, rail A, transistors V, fitted law V\n")
        for code, current, volts in points:
            table.write(f"{code} {current:.6e} {volts:.6f} {clamp.rail_v(current, code, temp_c):.6f}\n")

    # Run the compiled model at the trimmed code, its rail forced as the tester does
    deck = workdir / "model_macro.sp"
    deck.write_text(MODEL_DECK.format(parameters=model_card(parameters), temp=f"{temp_c:g}", osdi=OSDI))
    macro = Tester(deck, workdir, corner["vlogic"])
    macro.set_code(result.code)
    model = {current: macro.forced("vforce", current, temp_c) for current in (*CHECK_CURRENTS_A, SHUNTED_A)}
    macro.close()

    # Compare at the trimmed code
    for current in (*CHECK_CURRENTS_A, SHUNTED_A):
        law = clamp.rail_v(current, result.code, temp_c)
        print(f"model: code {result.code} at {current * 1e3:g} mA: transistors {xtor[current]:.4f} V, "
              f"model {model[current]:.4f} V, law {law:.4f} V, "
              f"error {(model[current] - xtor[current]) * 1e3:+.1f} mV", flush=True)
    print(f"model: total {time.time() - started:.0f} s", flush=True)

    print(f"code = {result.code}")
    print(f"temp_c = {temp_c:g}")
    print(f"fit_worst_mv = {worst * 1e3:.3f}")
    print(f"rail_5ma_model_v = {model[SHUNTED_A]:.5f}")
    print(f"rail_5ma_xtor_v = {xtor[SHUNTED_A]:.5f}")
    print(f"rail_5ma_err_mv = {abs(model[SHUNTED_A] - xtor[SHUNTED_A]) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
