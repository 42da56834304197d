#!/usr/bin/env python3
"""Cerap datasheet curves"""

import argparse
import datetime
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "cerap" / "spec"
CORNERS = ("tt", "ss_cold", "ff_hot")
IV_TEMPS_C = (0, 27, 60)
IV_CODES = (0, 31)
TRIM_CODES = 32
EXTRACTED_MARK = "* clamp_core, extracted by the project"
FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)(?:_vdd_(?P<vdd>[\d.]+))?(?:_temp_(?P<temp>-?[\d.]+))?"
                    r"(?:_sample_(?P<sample>\d+))?$")
IV_HEADER = re.compile(r"^# clamp core, code (\d+), (-?[\d.]+) C: rail V, rail A(, gate V)?$")
FIT_HEADER = "# code, rail A, transistors V, fitted law V"
CURVES = ("clamp_iv", "trim_law", "core_rail_load", "core_rail_step", "startup", "rail_rejection")
BENCH_OF = {"clamp_iv": "model", "trim_law": "clamp", "core_rail_load": "ldo", "core_rail_step": "ldo",
            "startup": "startup", "rail_rejection": "ldo"}
COLORS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
FIGURE_INCHES = (6.0, 4.0)
DPI = 100


class DataError(Exception):
    pass


@dataclass
class Run:
    corner: str
    vdd: str
    temp: str
    sample: int
    path: Path

    def label(self):
        words = [self.corner + ("," if self.vdd or self.temp or self.sample else "")]
        if self.vdd:
            words.append(f"VRECT {self.vdd} V")
        if self.temp:
            words.append(f"{self.temp} C")
        if self.sample:
            words.append(f"sample {self.sample}")
        return " ".join(words)


# ---- readers ---------------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise DataError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise DataError(f"{path}: empty")
    return text


def parse_floats(path, number, fields, count):
    if len(fields) != count:
        raise DataError(f"{path}:{number}: {len(fields)} fields, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise DataError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    if not all(np.isfinite(values)):
        raise DataError(f"{path}:{number}: a value is not finite")
    return values


def check_rising(path, name, values):
    if len(values) > 1 and not np.all(np.diff(values) > 0):
        raise DataError(f"{path}: {name} does not rise from row to row")


def read_wrdata(path, columns, min_rows):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then one row a point"""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    header = lines[0].split()
    if header != list(columns):
        raise DataError(f"{path}: columns {header}, expected {list(columns)}")
    rows = [parse_floats(path, number, line.split(), len(columns))
            for number, line in enumerate(lines[1:], start=2)]
    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    data = np.array(rows)
    check_rising(path, columns[0], data[:, 0])
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_trim_sweep(path):
    """The clamp bench's turn-on at 1 uA for codes 0 to 31, as CSV with a code,rail_v header"""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if lines[0].strip() != "code,rail_v":
        raise DataError(f"{path}: header '{lines[0].strip()}', expected 'code,rail_v'")
    rows = [parse_floats(path, number, line.split(","), 2) for number, line in enumerate(lines[1:], start=2)]
    codes = [row[0] for row in rows]
    if codes != list(range(TRIM_CODES)):
        raise DataError(f"{path}: codes are not 0 to {TRIM_CODES - 1} in order")
    return np.array([row[1] for row in rows])


def read_iv_sweep(path):
    """The model bench's sweep of the clamp core: a header with code and temperature, then rail V and A, and gate V in newer runs"""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    match = IV_HEADER.match(lines[0].strip())
    if not match:
        raise DataError(f"{path}: unparsed header '{lines[0].strip()}'")
    # Newer runs add the gate's voltage as a third column
    columns = 3 if match.group(3) else 2
    rows = [parse_floats(path, number, line.split(), columns) for number, line in enumerate(lines[1:], start=2)]
    if len(rows) < 10:
        raise DataError(f"{path}: {len(rows)} rows, expected at least 10")
    data = np.array(rows)
    check_rising(path, "rail V", data[:, 0])
    return int(match.group(1)), float(match.group(2)), data[:, 0], data[:, 1]


def read_fit_points(path):
    """The model bench's fit points: code, rail A, transistors V, fitted law V"""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if lines[0].strip() != FIT_HEADER:
        raise DataError(f"{path}: header '{lines[0].strip()}', expected '{FIT_HEADER}'")
    rows = [parse_floats(path, number, line.split(), 4) for number, line in enumerate(lines[1:], start=2)]
    if not rows:
        raise DataError(f"{path}: no points")
    return np.array(rows)


def netlist_of(run):
    """Which clamp core the run simulated, from the cells that signoff wrote into its folder"""
    text = read_text(run.path / "cells.spice")
    if EXTRACTED_MARK in text:
        return "extracted"
    return "schematic"


def bench_folder(folders, bench):
    found = [folder / bench for folder in folders if (folder / bench).is_dir()]
    if not found:
        raise DataError(f"no {bench} bench in {', '.join(str(folder) for folder in folders)}")
    if len(found) > 1:
        raise DataError(f"the {bench} bench is in more than one folder: {', '.join(map(str, found))}")
    return found[0]


def bench_runs(folders, bench):
    runs = []
    for path in sorted(bench_folder(folders, bench).iterdir()):
        if not path.is_dir():
            continue
        match = FOLDER.match(path.name)
        if not match:
            raise DataError(f"{path}: unparsed run folder name")
        runs.append(Run(match.group("corner"), match.group("vdd") or "", match.group("temp") or "",
                        int(match.group("sample") or 0), path))
    return runs


def nominal_runs(folders, bench, corners):
    """Runs at each named corner without mismatch or a changed temperature; every corner must have one"""
    runs = [run for run in bench_runs(folders, bench) if not run.sample and not run.temp and run.corner in corners]
    for corner in corners:
        if not any(run.corner == corner for run in runs):
            raise DataError(f"no {bench} run at {corner}")
    return sorted(runs, key=lambda run: (corners.index(run.corner), run.vdd))


# ---- curves ----------------------------------------------------------------------------------

def load_clamp_iv(folders, corners):
    curves = []
    for run in nominal_runs(folders, "model", corners):
        netlist = netlist_of(run)
        points = read_fit_points(run.path / "fit_points.txt")
        for code in IV_CODES:
            found_code, temp_c, volts, amps = read_iv_sweep(run.path / f"sweep_code{code}.txt")
            if found_code != code:
                raise DataError(f"{run.path}/sweep_code{code}.txt: header names code {found_code}")
            fit = points[points[:, 0] == code]
            curves.append((run, netlist, code, temp_c, volts, amps, fit))
    if set(corners) == set(CORNERS):
        temps = {round(curve[3]) for curve in curves}
        missing = [temp for temp in IV_TEMPS_C if temp not in temps]
        if missing:
            raise DataError(f"model bench: no sweep at {missing} C")
    return curves


def draw_clamp_iv(axis, curves):
    for run, netlist, code, temp_c, volts, amps, fit in curves:
        color = COLORS.get(run.corner)
        style = "-" if code == IV_CODES[0] else "--"
        shown = amps > 0
        axis.semilogy(volts[shown], amps[shown], style, color=color,
                      label=f"{run.label()}, {temp_c:g} C, code {code}, {netlist}")
        if len(fit):
            axis.semilogy(fit[:, 3], fit[:, 1], "o", color=color, markerfacecolor="none", markersize=4,
                          label=f"{run.label()}, {temp_c:g} C, code {code}, model (fitted law)")
    axis.set_xlabel("VRECT (V)")
    axis.set_ylabel("clamp current (A)")
    axis.set_ylim(1e-8, 2e-2)
    axis.set_title("Clamp I-V")


def load_trim_law(folders, corners, min_samples):
    runs = bench_runs(folders, "clamp")
    nominal = nominal_runs(folders, "clamp", corners)
    curves = [(run, netlist_of(run), read_trim_sweep(run.path / "trim_sweep.csv")) for run in nominal]
    samples = [run for run in runs if run.sample and not run.temp]
    if len(samples) < min_samples:
        raise DataError(f"clamp bench: {len(samples)} mismatch samples, expected at least {min_samples}")
    for run in samples:
        if run.corner not in corners:
            raise DataError(f"{run.path}: a mismatch sample at {run.corner}, which has no corner curve here")
    spread = [(run, netlist_of(run), read_trim_sweep(run.path / "trim_sweep.csv")) for run in samples]
    return curves, spread


def draw_trim_law(axes, loaded):
    law, spread_axis = axes
    curves, spread = loaded
    codes = np.arange(TRIM_CODES)
    nominal = {run.corner: volts for run, _, volts in curves}
    for run, netlist, volts in curves:
        law.plot(codes, volts, ".-", color=COLORS.get(run.corner), markersize=3, label=f"{run.label()}, {netlist}")

    # Draw each sample against its own corner's run, because the spread is a few mV on a 0.7 V law
    for corner in sorted({run.corner for run, _, _ in spread}):
        group = [(netlist, volts) for run, netlist, volts in spread if run.corner == corner]
        table = (np.array([volts for _, volts in group]) - nominal[corner]) * 1e3
        netlists = sorted({netlist for netlist, _ in group})
        spread_axis.fill_between(codes, table.min(axis=0), table.max(axis=0), color=COLORS.get(corner), alpha=0.3,
                                 label=f"{corner}, {len(group)} mismatch samples, range, {', '.join(netlists)}")
    law.set_ylabel("turn-on at 1 uA, 27 C (V)")
    law.set_title("Trim law")
    spread_axis.axhline(0, color="0.5", linewidth=0.5)
    spread_axis.set_ylabel("sample - corner (mV)")
    spread_axis.set_xlabel("TRIM code")


def load_core_rail_load(folders, corners):
    columns = ("i-sweep", "v(vcore)")
    return [(run, netlist_of(run), read_wrdata(run.path / "ldo_dc.txt", columns, 5))
            for run in nominal_runs(folders, "ldo", corners)]


def draw_core_rail_load(axis, curves):
    for run, netlist, data in curves:
        style = "-" if run.vdd == curves[0][0].vdd else "--"
        axis.plot(data["i-sweep"] * 1e6, data["v(vcore)"], style, color=COLORS.get(run.corner),
                  label=f"{run.label()}, {netlist}")
    axis.set_xlabel("load current (uA)")
    axis.set_ylabel("VCORE (V)")
    axis.set_title("Core rail against DC load")


def load_core_rail_step(folders, corners):
    columns = ("step_time", "vcore", "sw_full")
    return [(run, netlist_of(run), read_wrdata(run.path / "ldo_step.txt", columns, 100))
            for run in nominal_runs(folders, "ldo", corners)]


def draw_core_rail_step(axis, curves):
    for run, netlist, data in curves:
        style = "-" if run.vdd == curves[0][0].vdd else "--"
        axis.plot(data["step_time"] * 1e6, data["vcore"], style, color=COLORS.get(run.corner), linewidth=0.8,
                  label=f"{run.label()}, {netlist}")
    data = curves[0][2]
    switch = data["sw_full"]
    on = switch > 0.5 * switch.max()
    axis.fill_between(data["step_time"] * 1e6, 0, 1, where=on, transform=axis.get_xaxis_transform(),
                      color="0.9", label="200 uA step on, 10 uA held")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VCORE (V)")
    axis.set_title("Core rail across a 10 to 210 uA load step")


def load_startup(folders, corners):
    columns = ("startup_time", "vrect", "vcore", "por_n")
    return [(run, netlist_of(run), read_wrdata(run.path / "startup.txt", columns, 100))
            for run in nominal_runs(folders, "startup", corners)]


def draw_startup(axes, curves):
    rail, core = axes
    for run, netlist, data in curves:
        color = COLORS.get(run.corner)
        time_us = data["startup_time"] * 1e6
        rail.plot(time_us, data["vrect"], color=color, linewidth=0.8, label=f"{run.label()}, {netlist} clamp core")
        core.plot(time_us, data["vcore"], color=color, linewidth=0.8, label=f"VCORE, {run.label()}")
        core.plot(time_us, data["por_n"], ":", color=color, linewidth=0.8, label=f"POR_N, {run.label()}")
    rail.set_ylabel("VRECT (V)")
    rail.set_title("Start-up from zero field, 2.8 V peak, 10 uA load")
    core.set_ylabel("VCORE, POR_N (V)")
    core.set_xlabel("time (us)")


def load_rail_rejection(folders, corners):
    columns = ("frequency", "rej")
    return [(run, netlist_of(run), read_wrdata(run.path / "ldo_rejection.txt", columns, 10))
            for run in nominal_runs(folders, "ldo", corners)]


def draw_rail_rejection(axis, curves):
    for run, netlist, data in curves:
        style = "-" if run.vdd == curves[0][0].vdd else "--"
        axis.semilogx(data["frequency"], data["rej"], style, color=COLORS.get(run.corner),
                      label=f"{run.label()}, {netlist}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection, VRECT to VCORE (dB)")
    axis.set_title("Rail rejection at 200 uA")


# ---- drawing ---------------------------------------------------------------------------------

def footer(figure, source):
    try:
        name = str(source.resolve().relative_to(ROOT))
    except ValueError:
        name = str(source)
    times = [path.stat().st_mtime for path in source.rglob("*") if path.is_file()]
    date = datetime.datetime.fromtimestamp(max(times)).strftime("%Y-%m-%d %H:%M")
    figure.text(0.01, 0.005, f"generated by doc/datasheet_plots.py from {name}, files of {date}",
                fontsize=5.5, color="0.4", va="bottom")


def save(curve, loaded, out, folders):
    plt.rcParams.update({"font.size": 7, "legend.fontsize": 5.5})
    if curve in ("startup", "trim_law"):
        heights = [1, 1] if curve == "startup" else [2, 1]
        figure, axes = plt.subplots(2, 1, figsize=FIGURE_INCHES, dpi=DPI, sharex=True,
                                    gridspec_kw={"height_ratios": heights})
        (draw_startup if curve == "startup" else draw_trim_law)(axes, loaded)
        for axis in axes:
            axis.grid(True, linewidth=0.3)
            axis.legend(loc="best", ncol=2)
    else:
        figure, axis = plt.subplots(figsize=FIGURE_INCHES, dpi=DPI)
        DRAW[curve](axis, loaded)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(loc="best")
    footer(figure, bench_folder(folders, BENCH_OF[curve]))
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    path = out / f"datasheet_{curve}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}", flush=True)


DRAW = {"clamp_iv": draw_clamp_iv, "core_rail_load": draw_core_rail_load,
        "core_rail_step": draw_core_rail_step, "rail_rejection": draw_rail_rejection}


def load(curve, folders, corners, min_samples):
    if curve == "clamp_iv":
        return load_clamp_iv(folders, corners)
    if curve == "trim_law":
        return load_trim_law(folders, corners, min_samples)
    if curve == "core_rail_load":
        return load_core_rail_load(folders, corners)
    if curve == "core_rail_step":
        return load_core_rail_step(folders, corners)
    if curve == "startup":
        return load_startup(folders, corners)
    return load_rail_rejection(folders, corners)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet curves from the run folders of a sign-off run")
    parser.add_argument("folders", nargs="*", type=Path, default=[DEFAULT_RUN],
                        help="spec folders holding BENCH/CORNER run folders (default build/signoff/cerap/spec)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default doc)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners that every curve must hold")
    parser.add_argument("--samples", type=int, default=1,
                        help="mismatch samples of the clamp bench that the trim law needs (default 1)")
    parser.add_argument("--curves", default=",".join(CURVES), help="curves to draw (default all)")
    args = parser.parse_args(argv)
    corners = tuple(args.corners.split(","))
    curves = args.curves.split(",")
    unknown = [curve for curve in curves if curve not in CURVES]
    if unknown:
        print(f"datasheet_plots: unknown curves {unknown}; curves are {', '.join(CURVES)}", file=sys.stderr)
        return 2

    # Read every file before drawing, so a bad run leaves no PNG half renewed
    loaded = {}
    try:
        for curve in curves:
            print(f"datasheet_plots: reading {curve}", flush=True)
            loaded[curve] = load(curve, args.folders, corners, args.samples)
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for curve in curves:
        save(curve, loaded[curve], args.out, args.folders)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
