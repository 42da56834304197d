#!/usr/bin/env python3
"""Cerap clamp core bench"""

import sys

from tester import TRIM_DRIVE, TRIM_TEMP_C, ReadingError, corner_environment, start_tester, trim_part

SHUNTED_A = 5e-3

DECK = """* clamp core bench, the core alone
.include {header}
.include {netlist}

xdut vrect gate trim0 trim1 trim2 trim3 trim4 0 clamp_core
vforce vrect 0 dc 0

""" + TRIM_DRIVE + """.end
"""


def main():
    corner = corner_environment("core")
    corner_temp = corner["temp"]
    tester = start_tester(corner["workdir"], corner["header"], corner["netlist"], corner["vlogic"],
                          deck_text=DECK, deck_name="core.sp")
    try:
        result = trim_part(tester, "core")
    except ReadingError as error:
        print(f"core: trim rejected the readings: {error}", flush=True)
        return 1

    # Rail at 5 mA at the corner's temperature, trimmed code kept
    tester.set_code(result.code)
    tester.command(f"option temp={corner_temp:g}")
    rail_5ma = tester.forced("vforce", SHUNTED_A, corner_temp)
    tester.close()

    print(f"trim_temp_c = {TRIM_TEMP_C}")
    print(f"code = {result.code}")
    print(f"von_trim_v = {result.volts:.5f}")
    print(f"trim_pass = {1 if result.passed else 0}")
    print(f"temp_c = {corner_temp:g}")
    print(f"rail_5ma_v = {rail_5ma:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
