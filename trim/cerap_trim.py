#!/usr/bin/env python3
"""Cerap production trim: successive approximation of the clamp code"""

import sys

CODES = 32
BITS = 5
TARGET_V = 2.78
WINDOW_V = (2.74, 2.86)
AGREE_V = 1e-3
MAX_READS = 6
PLAUSIBLE_V = (0.5, 5.0)
FALL_TOLERANCE_V = 2e-3


class ReadingError(Exception):
    """A reading that the program refuses to trim on."""


class Result:
    def __init__(self, code, volts, passed, readings):
        self.code = code
        self.volts = volts
        self.passed = passed
        self.readings = readings

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        return f"{verdict} code {self.code} volts {self.volts:.4f}"


def parse_reading(line, code):
    """Return the volts of a `code volts` line that answers a request for `code`."""
    if line is None or not line.strip():
        raise ReadingError(f"missing reading for code {code}")
    fields = line.split()
    if len(fields) != 2:
        raise ReadingError(f"garbled reading {line.strip()!r} for code {code}")
    try:
        answered = int(fields[0])
        volts = float(fields[1])
    except ValueError:
        raise ReadingError(f"non-numeric reading {line.strip()!r} for code {code}") from None
    if answered != code:
        raise ReadingError(f"reading for code {answered} where code {code} was asked (repeated or out of order)")
    if not PLAUSIBLE_V[0] <= volts <= PLAUSIBLE_V[1] or volts != volts:
        raise ReadingError(f"out-of-range reading {volts} V for code {code}")
    return volts


class Trimmer:
    def __init__(self, read_line):
        # read_line(code) asks the tester once and returns its answer line
        self.read_line = read_line
        self.settled_volts = {}
        self.count = 0

    def settled(self, code):
        # Repeat until two readings agree, because a rail still charging reads low.
        previous = None
        for _ in range(MAX_READS):
            volts = parse_reading(self.read_line(code), code)
            self.count += 1
            if previous is not None and abs(volts - previous) <= AGREE_V:
                self.check_monotonic(code, volts)
                self.settled_volts[code] = volts
                return volts
            previous = volts
        raise ReadingError(f"code {code} did not settle within {MAX_READS} readings (last {previous:.4f} V)")

    def check_monotonic(self, code, volts):
        for other, other_volts in self.settled_volts.items():
            if other < code and other_volts > volts + FALL_TOLERANCE_V:
                raise ReadingError(f"rail falls as the code rises: code {other} reads {other_volts:.4f} V, code {code} reads {volts:.4f} V")
            if other > code and other_volts < volts - FALL_TOLERANCE_V:
                raise ReadingError(f"rail falls as the code rises: code {code} reads {volts:.4f} V, code {other} reads {other_volts:.4f} V")

    def run(self):
        # Keep each bit, MSB first, while the rail stays at or below target.
        code = 0
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            if self.settled(trial) <= TARGET_V:
                code = trial

        # Compare with the next code up; a tie keeps the lower, cooler rail.
        chosen = code
        if code + 1 < CODES:
            below = self.settled(code)
            above = self.settled(code + 1)
            if abs(above - TARGET_V) < abs(below - TARGET_V) - 1e-9:
                chosen = code + 1

        # Read the chosen code again and judge the part on that reading.
        self.settled_volts.pop(chosen, None)
        final = self.settled(chosen)
        passed = WINDOW_V[0] <= final <= WINDOW_V[1]
        return Result(chosen, final, passed, self.count)


def trim(read_line):
    return Trimmer(read_line).run()


def main():
    # Talk to the tester on stdin and stdout: `read CODE` out, `CODE VOLTS` back.
    def read_line(code):
        print(f"read {code}", flush=True)
        line = sys.stdin.readline()
        return line if line else None

    try:
        result = trim(read_line)
    except ReadingError as error:
        print(f"REJECT {error}", flush=True)
        return 2
    print(result.line(), flush=True)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
