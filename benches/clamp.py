#!/usr/bin/env python3
"""Cerap clamp bench"""

import os
import sys

from tester import FORCED_A, SWEEP_V, TRIM_TEMP_C, ReadingError, corner_environment, start_tester, trim_part

SHUNTED_A = 5e-3
LEAK_RAIL_V = 2.2
TRIM_SWEEP_FILE = "trim_sweep.csv"


def write_sweep(path, sweep):
    # Write the 32 readings for the datasheet
    lines = ["code,rail_v"] + [f"{code},{volts:.5f}" for code, volts in enumerate(sweep)]
    path.write_text("\n".join(lines) + "\n")


def main():
    corner = corner_environment("clamp")
    corner_temp = corner["temp"]
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    tester = start_tester(corner["workdir"], corner["header"], corner["netlist"], corner["vlogic"])
    try:
        result = trim_part(tester, "clamp")
    except ReadingError as error:
        print(f"clamp: trim rejected the readings: {error}", flush=True)
        return 1

    # Sweep all codes at 27 C
    sweep = []
    # Sweep each code from just below the last reading, because the law rises with the code and
    # no step exceeds 0.2 V; a reading outside that window takes the whole range.
    for code in range(32):
        window = (sweep[-1] - 0.05, min(SWEEP_V[1], sweep[-1] + 0.35)) if sweep else None
        sweep.append(tester.rail(code, window))
        print(f"clamp: sweep code {code:2d} -> {sweep[-1]:.4f} V", flush=True)
    steps_mv = [(sweep[code + 1] - sweep[code]) * 1e3 for code in range(31)]
    write_sweep(corner["workdir"] / TRIM_SWEEP_FILE, sweep)
    tester.set_code(result.code)

    # Compare the macro with the bare core
    # The bare core is a second instance with a mismatch draw of its own, so in a mismatch
    # sample the difference would be the spread between two cores. Read it at the corners only.
    error_mv = None
    if sample:
        print("clamp: test-mode error left out of the mismatch sample", flush=True)
    else:
        macro = tester.forced("vforce", FORCED_A, TRIM_TEMP_C)
        bare = tester.forced("ebare", FORCED_A, TRIM_TEMP_C)
        error_mv = abs(macro - bare) * 1e3
        print(f"clamp: test mode at code {result.code}, macro {macro:.5f} V, bare core {bare:.5f} V", flush=True)

    # Rail at 5 mA and leakage at 2.2 V, at the corner's temperature
    print(f"clamp: 5 mA rail and leakage at {corner_temp:g} C", flush=True)
    tester.command(f"option temp={corner_temp:g}")
    rail_5ma = tester.forced("vforce", SHUNTED_A, corner_temp)
    leak_a = -tester.value(f"dc vforce {SWEEP_V[0]} {LEAK_RAIL_V} {SWEEP_V[2]}\n"
                           "let leak = i(ebare)[length(i(ebare)) - 1]\nprint leak", "leak", corner_temp)
    tester.close()

    print(f"trim_temp_c = {TRIM_TEMP_C}")
    print(f"von_trim_v = {result.volts:.5f}")
    print(f"code = {result.code}")
    print(f"trim_pass = {1 if result.passed else 0}")
    print(f"von_untrim_v = {sweep[0]:.5f}")
    print(f"von_code31_v = {sweep[31]:.5f}")
    print(f"step_min_mv = {min(steps_mv):.3f}")
    print(f"step_max_mv = {max(steps_mv):.3f}")
    if error_mv is not None:
        print(f"test_mode_error_mv = {error_mv:.3f}")
    print(f"temp_c = {corner_temp:g}")
    print(f"rail_5ma_v = {rail_5ma:.5f}")
    print(f"leak_na = {leak_a * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
