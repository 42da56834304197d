#!/usr/bin/env python3
"""Cerap model power-up record"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from relations import spice_number  # noqa: E402

OSDI = ROOT / "build" / "model" / "cerap.osdi"
DECK = ROOT / "model" / "envelope.sp"
TOP_DECK = ROOT / "model" / "envelope_top.sp"
COIL = ROOT / "benches" / "common" / "coil.sp"
CONFIGURATION = ROOT / "signoff" / "cerap.toml"
FIT = ROOT / "build" / "signoff" / "cerap.sim.model" / "spec" / "model" / "tt" / "clamp_fit.txt"
WORKDIR = ROOT / "build" / "model" / "envelope"
PLOT = ROOT / "doc" / "envelope.png"
TIMEOUT_S = 1800
TOP_TIMEOUT_S = 1200
RELEASED_V = 0.6
REGULATION_LOW_V = 1.164
TIMING_LINE = ".param ipk=12m rise=5m off_at=6m back_at=7m edge=10u"
# Where the rail stalls on the slow envelope, and the coil copy's tolerance and least amplitude
STALL_S = (0.84e-3, 0.97e-3)
COIL_TOLERANCE = 0.02
COIL_LEAST_V = 1.0
FIELD_HZ = 125e3

# Full field from zero for 320 us, the span of the top bench
STEP_TIMING = ".param ipk=12m rise=1n off_at=1 back_at=2 edge=10u"


def model_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fit_names():
    bench = model_bench()
    return (*bench.FIT_START, *bench.HELD, *bench.BLOCKS)


def read_fit(path):
    return model_bench().read_parameters(path, required=(*fit_names(), "code", "temp_c"))


def read_record(path):
    """Columns of a wrdata file with vector names: time, vrect, vcore, por_n, ref_ok, envelope."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    names = lines[0].split()
    expected = ["time", "v(vrect)", "v(vcore)", "v(por_n)", "v(ref_ok)", "v(envelope)"]
    if [name.lower() for name in names] != expected:
        raise ValueError(f"{path}: columns {names}, expected {expected}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(expected):
            raise ValueError(f"{path}:{number}: expected {len(expected)} columns, got {line!r}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: a point is not a number, or time does not rise")
    return {key: data[:, column] for column, key in enumerate(("time", "vrect", "vcore", "por_n", "ref_ok",
                                                                "envelope"))}


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` that values cross level in the given direction, or None."""
    times = np.asarray(times)
    values = np.asarray(values)
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            fraction = (level - before) / (now - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def value_at(times, values, at):
    return float(np.interp(at, times, values))


def measure(record, off_at=None):
    """Release, rail peak, core rail at release and, with off_at, the dropout's order of events."""
    times = record["time"]
    release = crossing(times, record["por_n"], RELEASED_V, rising=True)
    if release is None:
        raise ValueError("POR_N never rises through 0.6 V")
    figures = {
        "release_us": release * 1e6,
        "vrect_peak_v": float(np.max(record["vrect"])),
        "vcore_release_v": value_at(times, record["vcore"], release),
    }
    if off_at is None:
        return figures

    # Time the dropout's reset against the core rail leaving regulation
    asserted = crossing(times, record["por_n"], RELEASED_V, rising=False, after=off_at)
    leaves = crossing(times, record["vcore"], REGULATION_LOW_V, rising=False, after=off_at)
    if asserted is None:
        raise ValueError("reset never asserts after the field goes off")
    if leaves is None:
        raise ValueError("the core rail never leaves regulation after the field goes off")
    figures["dropout_assert_us"] = (asserted - off_at) * 1e6
    figures["dropout_vcore_leaves_us"] = (leaves - off_at) * 1e6
    figures["dropout_vrect_assert_v"] = value_at(times, record["vrect"], asserted)
    figures["dropout_reset_first"] = 1 if asserted < leaves else 0
    again = crossing(times, record["por_n"], RELEASED_V, rising=True, after=asserted)
    if again is None:
        raise ValueError("POR_N never rises again after the dropout")
    figures["rerelease_us"] = again * 1e6
    figures["vcore_rerelease_v"] = value_at(times, record["vcore"], again)
    return figures


def stall(record, window=STALL_S):
    """Rail range, REF_OK's rising edges and the reset over the window where the rail stalled."""
    times = record["time"]
    inside = (times >= window[0]) & (times <= window[1])
    if inside.sum() < 2 or times[-1] < window[1] * (1 - 1e-6):
        raise ValueError(f"the record ends at {times[-1] * 1e3:.3f} ms, before {window[1] * 1e3:.3f} ms")
    # REF_OK counts as high above half the rail, where the enable reads it
    high = (record["ref_ok"] - 0.5 * record["vrect"])[inside]
    release = crossing(times, record["por_n"], RELEASED_V, rising=True)
    return {"stall_vrect_min_v": float(record["vrect"][inside].min()),
            "stall_vrect_max_v": float(record["vrect"][inside].max()),
            "stall_ref_ok_rises": int(np.sum((high[:-1] < 0) & (high[1:] >= 0))),
            "released": 0 if release is None or release > window[1] else 1}


def coil_constants(path=COIL):
    # The tank's resistance and capacitance from the benches' coil
    text = Path(path).read_text()
    found = [re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", text) for name in ("rcoil", "ccoil")]
    if not all(found):
        raise ValueError(f"{path}: no rcoil or ccoil line")
    return tuple(spice_number(match[1]) for match in found)


def expected_swing(times, envelope, peak_v, tau_s):
    """Amplitude of a resonant tank whose drive follows envelope: tau dA/dt = peak envelope - A."""
    swing = np.zeros(len(times))
    for index in range(1, len(times)):
        decay = math.exp(-(times[index] - times[index - 1]) / tau_s)
        drive = peak_v * 0.5 * (envelope[index] + envelope[index - 1])
        swing[index] = swing[index - 1] * decay + drive * (1 - decay)
    return swing


def coil_check(times, coil_v, envelope, peak_v, tau_s, period_s=1 / FIELD_HZ, least_v=COIL_LEAST_V):
    """Worst ratio less one of the copy's half peak-to-peak to the expected swing, over every whole cycle
    whose expected swing is at least least_v; returns it and the count of cycles."""
    times, coil_v = np.asarray(times), np.asarray(coil_v)
    expected = expected_swing(times, np.asarray(envelope), peak_v, tau_s)
    worst, cycles = 0.0, 0
    for start in np.arange(times[0], times[-1] - period_s, period_s):
        cycle = (times >= start) & (times < start + period_s)
        want = expected[cycle].mean()
        if cycle.sum() < 8 or want < least_v:
            continue
        error = (coil_v[cycle].max() - coil_v[cycle].min()) / 2 / want - 1
        cycles += 1
        if abs(error) > abs(worst):
            worst = error
    if cycles == 0:
        raise ValueError(f"no whole cycle of the coil copy swings {least_v:g} V or more")
    return worst, cycles


def read_coil(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or [name.lower() for name in lines[0].split()] != ["time", "coil_ref"]:
        raise ValueError(f"{path}: expected the columns time and coil_ref")
    data = np.array([line.split() for line in lines[1:]], dtype=float)
    return data[:, 0], data[:, 1]


def fit_include(parameters, path):
    lines = ["* parameters of the model bench's run, written by model/envelope.py"]
    lines += [f".param {name}={parameters[name]:.9g}" for name in fit_names()]
    Path(path).write_text("\n".join(lines) + "\n")


def cells_include(path):
    # Include the schematic of every block of the sign-off's library, then the macro itself
    import tomllib
    library = tomllib.loads(CONFIGURATION.read_text())["library"]
    files = [ROOT / library["schematic"].replace("{cell}", cell) for cell in library["cells"]]
    files.append(ROOT / "cells" / "cerap.spice")
    Path(path).write_text("".join(f".include {file}\n" for file in files))


def run_case(name, parameters, timing, stop, workdir=WORKDIR, deck_path=DECK, header=None, timeout=TIMEOUT_S):
    # Write the deck with the fitted parameters and the trimmed code, then run it
    workdir = Path(workdir).resolve()
    header = Path(header).resolve() if header is not None else None
    workdir.mkdir(parents=True, exist_ok=True)
    include = workdir / "fit.spice"
    fit_include(parameters, include)
    text = deck_path.read_text()
    for needed in (TIMING_LINE, ".param code=0"):
        if needed not in text:
            raise ValueError(f"{deck_path.relative_to(ROOT)} has no '{needed}' line to set")
    text = text.replace(TIMING_LINE, timing).replace(".param code=0", f".param code={int(parameters['code'])}")
    result, coil, cells = workdir / f"{name}.txt", workdir / f"{name}_coil.txt", workdir / "cells.spice"
    if "$CELLS" in text:
        cells_include(cells)
    text = (text.replace("$ROOT", str(ROOT)).replace("$PARAMETERS", str(include)).replace("$OSDI", str(OSDI))
            .replace("$RESULT", str(result)).replace("$COIL", str(coil)).replace("$STOP", stop)
            .replace("$CELLS", str(cells)).replace("$HEADER", str(header)))
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    result.unlink(missing_ok=True)
    coil.unlink(missing_ok=True)
    if header is not None:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(kit, workdir / ".spiceinit")
    print(f"envelope: {name} running", flush=True)
    started = time.time()
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True,
                          timeout=timeout, env=dict(os.environ, PDK="ihp-sg13g2"))
    seconds = time.time() - started
    (workdir / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error|aborted|Timestep too small", done.stdout, re.M):
        raise RuntimeError(f"ngspice failed on {name} (exit {done.returncode}); see {workdir / (name + '.log')}\n"
                           + done.stdout[-1500:])
    analysis = re.findall(r"Total analysis time.*?=\s*([0-9.]+)", done.stdout)
    print(f"envelope: {name} took {seconds:.1f} s"
          + (f" ({analysis[-1]} s of analysis)" if analysis else ""), flush=True)
    return read_record(result), seconds


def plot(record, figures, code):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    milliseconds = record["time"] * 1e3
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot(milliseconds, record["vrect"], linewidth=0.6, label="VRECT")
    axis.plot(milliseconds, record["vcore"], linewidth=0.8, label="VCORE")
    axis.plot(milliseconds, record["por_n"], linewidth=0.8, linestyle="--", label="POR_N")
    axis.plot(milliseconds, 3.6 * record["envelope"], linewidth=0.6, color="0.6", label="field (to full)")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("V")
    axis.set_ylim(-0.1, 4.0)
    axis.set_title(f"Model power-up at tt, code {code}: release {figures['release_us'] / 1e3:.2f} ms, "
                   f"rail peak {figures['vrect_peak_v']:.3f} V", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, "generated by model/envelope.py from ngspice runs of model/cerap.va", fontsize=6,
                color="0.4")
    figure.tight_layout()
    figure.savefig(PLOT)
    print(f"envelope: wrote {PLOT.relative_to(ROOT)}", flush=True)


def transistors(parameters, stop, workdir, header):
    # Run the schematic macro under the same envelope, then its stall and its coil copy
    record, seconds = run_case("envelope_top", parameters, TIMING_LINE, stop, workdir, TOP_DECK, header,
                               TOP_TIMEOUT_S)
    figures = stall(record)
    times, coil_v = read_coil(workdir / "envelope_top_coil.txt")
    resistance, capacitance = coil_constants()
    peak_a = spice_number_of(TIMING_LINE, "ipk")
    worst, cycles = coil_check(times, coil_v, np.interp(times, record["time"], record["envelope"]),
                               peak_a * resistance, 2 * resistance * capacitance)
    lines = [f"top_run_s = {seconds:.1f}", f"coil_ref_worst_pct = {worst * 100:+.3f}", f"coil_ref_cycles = {cycles}"]
    lines += [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in figures.items()]
    (workdir / "figures_top.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    if abs(worst) > COIL_TOLERANCE:
        print(f"envelope: the coil copy strays {worst * 100:+.2f} % from its envelope, beyond "
              f"{COIL_TOLERANCE * 100:g} %", flush=True)
        return 1
    return 0


def spice_number_of(line, name):
    found = re.search(rf"\b{name}=(\S+)", line)
    if not found:
        raise ValueError(f"no {name} in {line!r}")
    return spice_number(found[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", type=Path, default=FIT, help="clamp_fit.txt of a model bench run at tt")
    parser.add_argument("--transistors", metavar="STOP",
                        help="run the schematic macro from zero to STOP (for example 0.97m) instead of the model")
    parser.add_argument("--header", type=Path,
                        help="corner header for --transistors, default header.spice beside --fit")
    parser.add_argument("--workdir", type=Path, default=WORKDIR, help="run folder")
    arguments = parser.parse_args()
    if arguments.transistors:
        parameters = read_fit(arguments.fit)
        header = arguments.header or arguments.fit.parent / "header.spice"
        print(f"envelope: transistors at code {int(parameters['code'])} to {arguments.transistors}, "
              f"header {header}", flush=True)
        return transistors(parameters, arguments.transistors, arguments.workdir, header)
    if not OSDI.is_file():
        print(f"envelope: {OSDI.relative_to(ROOT)} is missing; build it with make model", flush=True)
        return 1
    parameters = read_fit(arguments.fit)
    print(f"envelope: clamp from {arguments.fit}, code {int(parameters['code'])}, "
          f"fitted at {parameters['temp_c']:g} C", flush=True)

    # Run full field from zero over the top bench's span, for the run time
    workdir = arguments.workdir
    step, step_seconds = run_case("full_field_320us", parameters, STEP_TIMING, "320u", workdir)
    step_figures = measure(step)

    # Run the power-up envelope with its dropout
    record, seconds = run_case("envelope_10ms", parameters, TIMING_LINE, "10m", workdir)
    figures = measure(record, off_at=6e-3)
    figures.update(stall(record))
    plot(record, figures, int(parameters["code"]))

    lines = [f"step_release_us = {step_figures['release_us']:.2f}",
             f"step_vrect_peak_v = {step_figures['vrect_peak_v']:.4f}",
             f"step_vcore_release_v = {step_figures['vcore_release_v']:.4f}",
             f"step_run_s = {step_seconds:.1f}",
             f"envelope_run_s = {seconds:.1f}"]
    lines += [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in figures.items()]
    (workdir / "figures.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    if not figures["dropout_reset_first"]:
        print("envelope: the core rail left regulation before reset asserted", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
