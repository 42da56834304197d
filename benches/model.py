#!/usr/bin/env python3
"""Cerap model bench"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tester import ROOT, TRIM_DRIVE, ReadingError, Tester, corner_environment, start_tester, trim_part  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
from relations import Clamp, Mos, NetlistError, chain, read_core  # noqa: E402

OSDI = ROOT / "build" / "model" / "cerap.osdi"
SHUNTED_A = 5e-3
FIT_CODES = (0, 31)
FIT_CURRENTS_A = tuple(1e-6 * 10 ** (step / 6) for step in range(25))
CHECK_CURRENTS_A = (1e-6, 1e-3, 1e-2)
FIT_SWEEP_V = (1.8, 4.6, 0.005)
UNIT_PROBE_V = 0.01
BLOCK_TIMEOUT_S = 300

# Block runs: the shunt current at which the gate's capacitances, the rectifier and the sinks'
# knee are read, and the shunt currents over which the limiter's gain is averaged
OPERATING_A = 1e-3
GATE_LOG_A = (1e-6, 5e-3)
AC_HZ = 500e3
GAIN_CURRENTS_A = tuple(1e-4 * 10 ** (step / 4) for step in range(7))
GATE_SWEEP_V = (0.0, 1.2, 0.002)
# Rectifier drive: a floating 125 kHz source 0.4 V above the rail, 5 ohm a side, about 30 mA
# pulses. Its law is fitted where the pulse is above half its peak, with the pass device fully on.
FIELD_HZ = 125e3
DRIVE_OVER_V = 0.4
SIDE_OHM = 5
DRIVE_CYCLES = 3
PULSE_SHARE = 0.5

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
# Held in the fit: the string's mobility term, R3's unit read from the core's own unit, and
# R3's fixed part read from the core's netlist
HELD = ("string_theta", "unit_ohm", "fixed_units")
# Trim switch resistances, zero unless a parameter file gives them
SWITCHES = tuple(f"switch{bit}_ohm" for bit in range(5))
# Read from the block runs at the corner
BLOCKS = ("speedup_f", "overlap_f", "gate_f", "limiter_gain", "limiter_knee_v", "limiter_supply_ratio",
          "rect_on_ohm", "rect_threshold_v", "ground_on_ohm", "ground_threshold_v")
UNITS = {
    "string_spec_a": "A", "string_threshold_v": "V", "string_slope": "1", "shunt_spec_a": "A",
    "shunt_threshold_v": "V", "shunt_slope": "1", "shunt_dibl": "V/V", "shunt_theta": "1/V",
    "series_ohm": "ohm", "string_theta": "1/V", "unit_ohm": "ohm", "fixed_units": "1", "temp_c": "C", "code": "1",
    "speedup_f": "F", "overlap_f": "F", "gate_f": "F", "limiter_gain": "A/A", "limiter_knee_v": "V",
    "limiter_supply_ratio": "A/A", "rect_on_ohm": "ohm", "rect_threshold_v": "V", "ground_on_ohm": "ohm",
    "ground_threshold_v": "V",
    **{name: "ohm" for name in SWITCHES},
}

CORE_DECK = """* model bench, the clamp core alone
.include {header}
.include {netlist}

xdut vrect gate trim0 trim1 trim2 trim3 trim4 0 clamp_core
vforce vrect 0 dc 0 ac 0
igate 0 gate dc 0 ac 0

* the core's own R3 unit and speed-up capacitor beside it
{copies}
vunit unit 0 dc {unit_probe}
vspeedup speedup 0 dc 0 ac 1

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

RECT_DECK = """* model bench, the rectifier alone
.include {header}
.include {netlist}

xrect la lb vrect run runb 0 rect
vrail vrect 0 dc {rail}
vrun run 0 dc {rail}
vrunb runb 0 dc 0

* floating drive, 5 ohm a side
vdrive drive_a drive_b sin(0 {drive} {field_hz})
rside_a drive_a la {side_ohm}
rside_b drive_b lb {side_ohm}
rfloat_a la 0 100meg
rfloat_b lb 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(la) v(lb) v(drive_a)
tran 5n {stop} 0 10n
let side_a = (v(drive_a) - v(la)) / {side_ohm}
wrdata {result} v(la) v(lb) side_a
.endc
.end
"""

LIMITER_DECK = """* model bench, the limiter alone
.include {header}
.include {netlist}

xlimiter la lb vrect gate run runb 0 limiter
vrail vrect 0 dc {rail}
vrun run 0 dc {rail}
vrunb runb 0 dc 0
vgate gate 0 dc {gate} ac 1
vla la 0 dc {drain}
vlb lb 0 dc {drain}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate {gate_sweep}
let sink_a = -i(vla)
let sink_b = -i(vlb)
let supply_a = -i(vrail)
wrdata {gain_result} v(gate) sink_a sink_b supply_a
dc vla 0 {drain} 0.005
let sink_a = -i(vla)
wrdata {knee_result} v(la) sink_a
op
ac lin 1 {ac_hz} {ac_hz}
let gate_im = imag(i(vgate))
print gate_im
.endc
.end
"""

FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|iteration limit|no such command|Unable to find|Unknown model", re.M)


def read_sweep(path):
    """Rail volts, rail amps and gate volts of a sweep file, rising in volts."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected rail volts, rail amps and gate volts, got {line!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: too few points")
    volts, amps, gate = np.array(rows).T
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: a point is not a number")
    if np.any(np.diff(volts) <= 0):
        raise ValueError(f"{path}: volts do not rise")
    return volts, amps, gate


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
    return Clamp(string, shunt, parameters["unit_ohm"], parameters["fixed_units"], parameters["series_ohm"], switches)


def fit_clamp(points, unit_ohm, fixed_units, temp_c):
    """Fit the clamp law to (code, amps, volts) points; returns the parameters and the worst error."""
    names = list(FIT_START)

    def unpack(vector):
        parameters = {"unit_ohm": unit_ohm, "fixed_units": fixed_units, "string_theta": 0.0}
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


def gate_capacitances(gate_response, rail_response, speedup_current, hertz):
    """Speed-up, the rest of the rail-to-gate coupling and the gate to VSS, from the two AC runs.

    gate_response is the gate's voltage for 1 A into it with the rail held, rail_response the gate's
    voltage for 1 V on the rail with no current into it, speedup_current the current into a 1 V
    source on a copy of the speed-up capacitor alone.
    """
    omega = 2 * math.pi * hertz
    total = (1 / gate_response).imag / omega
    coupling = (rail_response / gate_response).imag / omega
    speedup = -speedup_current.imag / omega
    if not (0 < speedup and 0 < coupling < total):
        raise ValueError(f"capacitances out of order: speed-up {speedup:g} F, coupling {coupling:g} F, "
                         f"total {total:g} F")
    return {"speedup_f": speedup, "overlap_f": max(coupling - speedup, 0.0), "gate_f": total - coupling}


def straight_line(current, drop):
    """Threshold and resistance of drop = threshold + resistance * current, through the origin if the
    threshold comes out negative, because a conducting path has none."""
    current, drop = np.asarray(current), np.asarray(drop)
    slope, intercept = np.polyfit(current, drop, 1)
    if intercept < 0:
        slope, intercept = float(np.dot(current, drop) / np.dot(current, current)), 0.0
    if slope <= 0:
        raise ValueError(f"resistance {slope:g} ohm is not positive")
    return float(intercept), float(slope)


def fit_rectifier(times, la_v, lb_v, side_a, rail_v, period_s):
    """The model's pass and ground paths from the last cycle of a rectifier run: a straight line of
    each drop against the current where the LA pulse is above half its peak.

    The half-cycle in which LB is the high input is left out, because at its end side B's pass
    device turns off late and the same current flows back from the rail for tens of nanoseconds.
    """
    times, la_v, lb_v, side_a = (np.asarray(column) for column in (times, la_v, lb_v, side_a))
    if len(times) < 10 or times[-1] < period_s:
        raise ValueError("the rectifier run is shorter than one cycle")
    last = (times >= times[-1] - period_s) & (la_v > lb_v)
    if not last.any():
        raise ValueError("LA is never the high input in the last cycle")
    peak = side_a[last].max()
    if peak < 1e-3:
        raise ValueError(f"the rectifier's pulse peaks at {peak * 1e3:.3f} mA, under 1 mA")
    upper = last & (side_a >= PULSE_SHARE * peak)
    if upper.sum() < 10:
        raise ValueError(f"{upper.sum()} points above half the pulse's peak, too few to fit")
    rect_threshold, rect_ohm = straight_line(side_a[upper], la_v[upper] - rail_v)
    ground_threshold, ground_ohm = straight_line(side_a[upper], -lb_v[upper])
    return {"rect_on_ohm": rect_ohm, "rect_threshold_v": rect_threshold,
            "ground_on_ohm": ground_ohm, "ground_threshold_v": ground_threshold, "pulse_peak_a": float(peak)}


def log_interpolate(current, currents, values):
    currents, values = np.asarray(currents), np.asarray(values)
    keep = currents > 0
    if not (currents[keep].min() <= current <= currents[keep].max()):
        raise ValueError(f"{current:g} A lies outside the sweep "
                         f"({currents[keep].min():g} to {currents[keep].max():g} A)")
    order = np.argsort(currents[keep])
    return float(np.interp(math.log(current), np.log(currents[keep][order]), values[keep][order]))


def fit_limiter_gain(gate_v, sink_a, supply_a, core_gate_v, shunt_a, currents_a):
    """Geometric mean over currents_a of each sink's current and of the limiter's supply current over
    the shunt's current, both read at the same gate voltage. Returns the two and the ratios."""
    gate_v, sink_a, supply_a = (np.asarray(column) for column in (gate_v, sink_a, supply_a))
    if np.any(np.diff(gate_v) <= 0):
        raise ValueError("the limiter's gate sweep does not rise")
    gains, supplies = [], []
    for current in currents_a:
        gate = log_interpolate(current, shunt_a, core_gate_v)
        if not gate_v[0] <= gate <= gate_v[-1]:
            raise ValueError(f"gate {gate:.4f} V at {current:g} A lies outside the limiter's sweep")
        sink, supply = np.interp(gate, gate_v, sink_a), np.interp(gate, gate_v, supply_a)
        if sink <= 0 or supply <= 0:
            raise ValueError(f"sink {sink:g} A or supply {supply:g} A at gate {gate:.4f} V is not positive")
        gains.append(sink / current)
        supplies.append(supply / current)
    return (math.exp(np.mean(np.log(gains))), math.exp(np.mean(np.log(supplies))), gains, supplies)


def fit_knee(drain_v, sink_a):
    """Knee of sink = I (tanh(V / knee) / tanh(Vmax / knee)) over a drain sweep from 0 to Vmax."""
    drain_v, sink_a = np.asarray(drain_v), np.asarray(sink_a)
    top = sink_a[-1]
    if top <= 0 or drain_v[-1] <= 0:
        raise ValueError("the sink carries no current at the top of its drain sweep")
    keep = drain_v > 0

    def residuals(knee):
        return np.tanh(drain_v[keep] / knee[0]) / np.tanh(drain_v[-1] / knee[0]) - sink_a[keep] / top

    solution = least_squares(residuals, [0.1], bounds=([1e-3], [10.0]))
    if not solution.success:
        raise ValueError(f"the knee fit did not converge: {solution.message}")
    return float(solution.x[0]), float(np.max(np.abs(solution.fun)))


def write_parameters(path, parameters, header):
    lines = [f"# {header}"]
    lines += [f"{name} = {value:.9g}  # {UNITS[name]}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path, required=(*FIT_START, *HELD)):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        if not equals or not name.strip() or not value.strip():
            raise ValueError(f"{path}:{number}: expected 'name = value', got {line!r}")
        parameters[name.strip()] = float(value)
    missing = [name for name in required if name not in parameters]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return parameters


def card_names(parameters):
    return [*FIT_START, *HELD, *(name for name in (*SWITCHES, *BLOCKS) if name in parameters)]


def model_card(parameters):
    return " ".join(f"{name}={parameters[name]:.9g}" for name in card_names(parameters))


def sweep_core(tester, code, temp_c, path):
    # Sweep the rail and write volts, amps and the gate into the run folder
    tester.set_code(code)
    start, stop, step = FIT_SWEEP_V
    tester.command(f"dc vforce {start} {stop} {step}\nwrdata {path} -i(vforce) v(gate)")
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4:
            rows.append(f"{float(fields[0]):.6f} {float(fields[1]):.6e} {float(fields[3]):.6f}")
    Path(path).write_text(f"# clamp core, code {code}, {temp_c:g} C: rail V, rail A, gate V\n" + "\n".join(rows) + "\n")
    return read_sweep(path)


def values(tester, text, names, temp_c):
    # Run commands and read several printed values, checking the temperature
    output = tester.command(text)
    seen = [float(found) for found in re.findall(r"TEMP = ([-+0-9.eE]+)", output)]
    if not seen or any(abs(found - temp_c) > 1e-6 for found in seen):
        raise RuntimeError(f"expected {temp_c} C, ngspice ran at {seen} during: {text}")
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)", output, re.M)
        if len(matches) != 1:
            raise RuntimeError(f"no single value of {name} from: {text}\n{output[-2000:]}")
        found[name] = float(matches[0])
    return found


def gate_ac(tester, rail_v, temp_c):
    # Drive the gate with 1 A while the rail is held, then the rail with 1 V, at one rail voltage
    common = f"ac lin 1 {AC_HZ:g} {AC_HZ:g}\nlet gate_re = real(v(gate))\nlet gate_im = imag(v(gate))\n"
    first = values(tester, f"alter vforce dc={rail_v:.6f}\nalter vforce acmag=0\nalter igate acmag=1\nop\n"
                   + common + "let speedup_im = imag(i(vspeedup))\nprint gate_re gate_im speedup_im",
                   ("gate_re", "gate_im", "speedup_im"), temp_c)
    second = values(tester, "alter igate acmag=0\nalter vforce acmag=1\n" + common + "print gate_re gate_im",
                    ("gate_re", "gate_im"), temp_c)
    tester.command("alter vforce acmag=0")
    return gate_capacitances(complex(first["gate_re"], first["gate_im"]), complex(second["gate_re"], second["gate_im"]),
                             complex(0, first["speedup_im"]), AC_HZ)


def block_netlist(netlist, name):
    # The block from the bench's netlist, or its schematic when the bench lists only the core
    if re.search(rf"(?im)^\.subckt\s+{name}\s", Path(netlist).read_text()):
        return Path(netlist)
    path = ROOT / "cells" / f"{name}.spice"
    print(f"model: {name} is not in the bench's netlist, so its schematic {path.relative_to(ROOT)} is simulated",
          flush=True)
    return path


def run_deck(workdir, name, text, temp_c):
    # Run one deck in batch mode and fail on any ngspice error or a wrong temperature
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=dict(os.environ, PDK="ihp-sg13g2"),
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=BLOCK_TIMEOUT_S)
    deck.with_suffix(".log").write_text(done.stdout)
    seen = {float(found) for found in re.findall(r"TEMP = ([-+0-9.eE]+)", done.stdout)}
    if done.returncode != 0 or FAILED.search(done.stdout):
        raise RuntimeError(f"{deck.name} failed (exit {done.returncode}); see {deck.with_suffix('.log')}")
    if not seen or any(abs(found - temp_c) > 1e-6 for found in seen):
        raise RuntimeError(f"{deck.name} ran at {sorted(seen)} C, not {temp_c:g} C")
    return done.stdout


def read_columns(path, count):
    # A wrdata table with one scale: the columns after the scale
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != count + 1 for row in rows):
        raise ValueError(f"{path}: expected {count + 1} columns in every row")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a point is not a number")
    return data.T


def rectifier_run(workdir, corner, rail_v):
    netlist = block_netlist(corner["netlist"], "rect")
    period = 1 / FIELD_HZ
    result = workdir / "rect_run.txt"
    result.unlink(missing_ok=True)
    run_deck(workdir, "model_rect", RECT_DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=netlist, rail=f"{rail_v:.6f}",
        drive=f"{rail_v + DRIVE_OVER_V:.6f}", field_hz=f"{FIELD_HZ:g}", side_ohm=SIDE_OHM,
        stop=f"{DRIVE_CYCLES * period:g}", result=result), corner["temp"])
    scale, la_v, lb_v, side_a = read_columns(result, 3)
    return fit_rectifier(scale, la_v, lb_v, side_a, rail_v, period)


def limiter_run(workdir, corner, rail_v, gate_v, core_gate_v, shunt_a):
    netlist = block_netlist(corner["netlist"], "limiter")
    gain_result, knee_result = workdir / "limiter_gain.txt", workdir / "limiter_knee.txt"
    for path in (gain_result, knee_result):
        path.unlink(missing_ok=True)
    output = run_deck(workdir, "model_limiter", LIMITER_DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=netlist, rail=f"{rail_v:.6f}", gate=f"{gate_v:.6f}",
        drain=f"{rail_v / 2:.6f}", gate_sweep=" ".join(f"{value:g}" for value in GATE_SWEEP_V),
        gain_result=gain_result, knee_result=knee_result, ac_hz=f"{AC_HZ:g}"), corner["temp"])
    _, gate, sink_a, sink_b, supply = read_columns(gain_result, 4)
    gain, supply_ratio, gains, supplies = fit_limiter_gain(gate, (sink_a + sink_b) / 2, supply, core_gate_v, shunt_a,
                                                           GAIN_CURRENTS_A)
    _, drain, sink = read_columns(knee_result, 2)
    knee, knee_error = fit_knee(drain, sink)
    found = re.findall(r"^gate_im = ([-+0-9.eE]+)", output, re.M)
    if len(found) != 1:
        raise RuntimeError("model_limiter.sp printed no single gate_im")
    sense_f = -float(found[0]) / (2 * math.pi * AC_HZ)
    for current, ratio, supply in zip(GAIN_CURRENTS_A, gains, supplies):
        print(f"model: limiter at {current * 1e3:.3f} mA of shunt: each sink {ratio:.2f} A/A, "
              f"supply {supply:.4f} A/A", flush=True)
    print(f"model: sink knee {knee * 1e3:.1f} mV, worst misfit {knee_error * 100:.1f} % of the sink current; "
          f"limiter sense {sense_f * 1e12:.3f} pF on the gate", flush=True)
    return {"limiter_gain": gain, "limiter_supply_ratio": supply_ratio, "limiter_knee_v": knee}, sense_f


def main():
    corner = corner_environment("model")
    workdir = corner["workdir"]
    temp_c = corner["temp"]
    if not OSDI.is_file():
        print(f"model: {OSDI.relative_to(ROOT)} is missing; build it with make model", flush=True)
        return 1
    started = time.time()

    # Read R3's law and the copies for the deck from the core's netlist
    try:
        core = read_core(Path(corner["netlist"]).read_text())
    except NetlistError as error:
        print(f"model: {error}", flush=True)
        return 1
    copies = "\n".join(chain(core.unit, "unit", "0", "unit") + [core.speedup.line("xspeedup", ["speedup", "0"])])
    print(f"model: R3 fixed part {core.fixed_units:.4f} units, read from the core's netlist", flush=True)

    # Trim the core at 27 C, as production does
    deck_text = CORE_DECK.replace("{copies}", copies).replace("{unit_probe}", f"{UNIT_PROBE_V:g}")
    tester = start_tester(workdir, corner["header"], corner["netlist"], corner["vlogic"], deck_text=deck_text,
                          deck_name="model_core.sp")
    try:
        result = trim_part(tester, "model")
    except ReadingError as error:
        print(f"model: trim rejected the readings: {error}", flush=True)
        return 1

    # Sweep codes 0 and 31 and read the R3 unit at the corner's temperature
    tester.command(f"option temp={temp_c:g}")
    unit_a = -tester.value("op\nlet unit_current = i(vunit)\nprint unit_current", "unit_current", temp_c)
    if not unit_a > 0:
        print(f"model: R3 unit current {unit_a:g} A is not positive", flush=True)
        return 1
    unit_ohm = UNIT_PROBE_V / unit_a
    print(f"model: R3 unit {unit_ohm / 1e3:.3f} kohm at {temp_c:g} C", flush=True)
    points = []
    for code in FIT_CODES:
        volts, amps, _ = sweep_core(tester, code, temp_c, workdir / f"sweep_code{code}.txt")
        for current in FIT_CURRENTS_A:
            points.append((code, current, rail_at(volts, amps, current)))
        print(f"model: code {code} swept, {rail_at(volts, amps, 1e-6):.4f} V at 1 uA, "
              f"{rail_at(volts, amps, 1e-2):.4f} V at 10 mA", flush=True)

    # Read the transistors at the trimmed code and the corner's temperature
    trimmed = sweep_core(tester, result.code, temp_c, workdir / f"sweep_code{result.code}_trimmed.txt")
    tester.set_code(result.code)
    xtor = {current: tester.forced("vforce", current, temp_c) for current in (*CHECK_CURRENTS_A, SHUNTED_A)}

    # Read the gate's capacitances at the operating current, and log them at the ends of the range
    try:
        capacitances = gate_ac(tester, xtor[OPERATING_A], temp_c)
        for current in GATE_LOG_A:
            logged = gate_ac(tester, rail_at(trimmed[0], trimmed[1], current), temp_c)
            coupling = logged["speedup_f"] + logged["overlap_f"]
            print(f"model: gate at {current * 1e3:g} mA: coupling {coupling * 1e12:.3f} pF, "
                  f"to VSS {logged['gate_f'] * 1e12:.3f} pF", flush=True)
    except (RuntimeError, ValueError) as error:
        print(f"model: gate AC runs: {error}", flush=True)
        return 1
    tester.close()
    (workdir / "tester.log").rename(workdir / "tester_core.log")
    print(f"model: transistors of the core done in {time.time() - started:.0f} s", flush=True)

    # Fit the clamp law to both sweeps
    fit_started = time.time()
    parameters, worst = fit_clamp(points, unit_ohm, core.fixed_units, temp_c)
    print(f"model: fit over {len(points)} points in {time.time() - fit_started:.0f} s, "
          f"worst error {worst * 1e3:.2f} mV", flush=True)
    clamp = clamp_of(parameters)

    # Run the rectifier and the limiter at the trimmed core's rail for the operating current
    rail_v = xtor[OPERATING_A]
    volts, amps, gate = trimmed
    shunt_a = amps - gate / clamp.r3_ohm(result.code)
    try:
        rectifier = rectifier_run(workdir, corner, rail_v)
        limiter, sense_f = limiter_run(workdir, corner, rail_v, log_interpolate(OPERATING_A, shunt_a, gate), gate,
                                       shunt_a)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: block runs: {error}", flush=True)
        return 1
    print(f"model: rectifier pulse peak {rectifier.pop('pulse_peak_a') * 1e3:.1f} mA at a {rail_v:.4f} V rail",
          flush=True)
    capacitances["gate_f"] += sense_f
    parameters.update(capacitances, **limiter, **rectifier)
    for name, value in parameters.items():
        bound = name in FIT_START and any(math.isclose(value, limit, rel_tol=1e-6, abs_tol=1e-12)
                                          for limit in FIT_START[name][1:])
        kind = "held" if name in HELD else "read" if name in BLOCKS else "fitted"
        print(f"model: {kind} {name} = {value:.6g} {UNITS[name]}" + (", at its bound" if bound else ""), flush=True)
    corner_name = os.environ.get("SIGNOFF_CORNER", "unknown")
    write_parameters(workdir / "clamp_fit.txt", dict(parameters, temp_c=temp_c, code=result.code),
                     f"written by benches/model.py: clamp law fitted to codes {FIT_CODES} from 1 uA to 10 mA, blocks "
                     f"read at {OPERATING_A * 1e3:g} mA of shunt, corner {corner_name}, trimmed code {result.code}")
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
    print(f"fixed_units = {core.fixed_units:.4f}")
    print(f"fit_worst_mv = {worst * 1e3:.3f}")
    print(f"speedup_pf = {parameters['speedup_f'] * 1e12:.4f}")
    print(f"overlap_pf = {parameters['overlap_f'] * 1e12:.4f}")
    print(f"gate_pf = {parameters['gate_f'] * 1e12:.4f}")
    print(f"limiter_gain = {parameters['limiter_gain']:.3f}")
    print(f"limiter_knee_mv = {parameters['limiter_knee_v'] * 1e3:.2f}")
    print(f"rect_on_ohm = {parameters['rect_on_ohm']:.4f}")
    print(f"ground_on_ohm = {parameters['ground_on_ohm']:.4f}")
    print(f"rail_5ma_model_v = {model[SHUNTED_A]:.5f}")
    print(f"rail_5ma_xtor_v = {xtor[SHUNTED_A]:.5f}")
    print(f"rail_5ma_err_mv = {abs(model[SHUNTED_A] - xtor[SHUNTED_A]) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
