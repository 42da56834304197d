#!/usr/bin/env python3
"""Cerap model power-up record"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "cerap.osdi"
DECK = ROOT / "model" / "envelope.sp"
FIT = ROOT / "build" / "signoff" / "cerap.sim.model" / "spec" / "model" / "tt" / "clamp_fit.txt"
WORKDIR = ROOT / "build" / "model" / "envelope"
PLOT = ROOT / "doc" / "envelope.png"
TIMEOUT_S = 1800
RELEASED_V = 0.6
REGULATION_LOW_V = 1.164
TIMING_LINE = ".param ipk=12m rise=5m off_at=6m back_at=7m edge=10u"
CLAMP_NAMES = ("string_spec_a", "string_threshold_v", "string_slope", "string_theta", "shunt_spec_a",
               "shunt_threshold_v", "shunt_slope", "shunt_dibl", "shunt_theta", "unit_ohm", "series_ohm")

# Full field from zero for 320 us, the span of the top bench
STEP_TIMING = ".param ipk=12m rise=1n off_at=1 back_at=2 edge=10u"


def model_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_fit(path):
    parameters = model_bench().read_parameters(path)
    for name in ("code", "temp_c"):
        if name not in parameters:
            raise ValueError(f"{path}: missing {name}")
    return parameters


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


def clamp_include(parameters, path):
    lines = ["* clamp parameters of the model bench's fit, written by model/envelope.py"]
    lines += [f".param {name}={parameters[name]:.9g}" for name in CLAMP_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def run_case(name, parameters, timing, stop):
    # Write the deck with the fitted clamp and the trimmed code, then run it
    WORKDIR.mkdir(parents=True, exist_ok=True)
    include = WORKDIR / "clamp.spice"
    clamp_include(parameters, include)
    text = DECK.read_text()
    for needed in (TIMING_LINE, ".param code=0"):
        if needed not in text:
            raise ValueError(f"{DECK.relative_to(ROOT)} has no '{needed}' line to set")
    text = text.replace(TIMING_LINE, timing).replace(".param code=0", f".param code={int(parameters['code'])}")
    result = WORKDIR / f"{name}.txt"
    text = (text.replace("$ROOT", str(ROOT)).replace("$PARAMETERS", str(include))
            .replace("$OSDI", str(OSDI)).replace("$RESULT", str(result)).replace("$STOP", stop))
    deck = WORKDIR / f"{name}.sp"
    deck.write_text(text)
    result.unlink(missing_ok=True)
    print(f"envelope: {name} running", flush=True)
    started = time.time()
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=WORKDIR, capture_output=True, text=True,
                          timeout=TIMEOUT_S)
    seconds = time.time() - started
    (WORKDIR / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error|aborted|Timestep too small", done.stdout, re.M):
        raise RuntimeError(f"ngspice failed on {name} (exit {done.returncode}); see {WORKDIR / (name + '.log')}\n"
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", type=Path, default=FIT, help="clamp_fit.txt of a model bench run at tt")
    arguments = parser.parse_args()
    if not OSDI.is_file():
        print(f"envelope: {OSDI.relative_to(ROOT)} is missing; build it with make model", flush=True)
        return 1
    parameters = read_fit(arguments.fit)
    print(f"envelope: clamp from {arguments.fit}, code {int(parameters['code'])}, "
          f"fitted at {parameters['temp_c']:g} C", flush=True)

    # Run full field from zero over the top bench's span, for the run time
    step, step_seconds = run_case("full_field_320us", parameters, STEP_TIMING, "320u")
    step_figures = measure(step)

    # Run the power-up envelope with its dropout
    record, seconds = run_case("envelope_10ms", parameters, TIMING_LINE, "10m")
    figures = measure(record, off_at=6e-3)
    plot(record, figures, int(parameters["code"]))

    lines = [f"step_release_us = {step_figures['release_us']:.2f}",
             f"step_vrect_peak_v = {step_figures['vrect_peak_v']:.4f}",
             f"step_vcore_release_v = {step_figures['vcore_release_v']:.4f}",
             f"step_run_s = {step_seconds:.1f}",
             f"envelope_run_s = {seconds:.1f}"]
    lines += [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in figures.items()]
    (WORKDIR / "figures.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    if not figures["dropout_reset_first"]:
        print("envelope: the core rail left regulation before reset asserted", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
