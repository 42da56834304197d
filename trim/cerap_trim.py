#!/usr/bin/env python3
"""Cerap production trim"""

import argparse
import queue
import sys
import threading

CODES = 32
BITS = 5
TARGET_V = 2.80
WINDOW_V = (2.74, 2.86)
AGREE_V = 1e-3
MAX_READS = 6
PLAUSIBLE_V = (0.5, 5.0)
FALL_TOLERANCE_V = 2e-3
REPLY_TIMEOUT_S = 30.0

PROTOCOL = f"""\
Trims the Cerap clamp at 27 C, in test mode with the coil inputs open and VREF at 0 V.

The program writes one request a line, `read CODE` (CODE 0 to {CODES - 1}). The tester then sets
TRIM[4:0] to CODE, forces 1 uA into VRECT and answers with one line, `CODE VOLTS`, the rail in
volts, on the program's input.

Each code is read until two readings agree within {AGREE_V * 1e3:g} mV, at most {MAX_READS} times. The bits
are kept from the MSB down while the rail stays at or below {TARGET_V:.2f} V. That code and the next
one up are then compared. A reading inside {WINDOW_V[0]:.2f} to {WINDOW_V[1]:.2f} V is preferred, then the one
nearer {TARGET_V:.2f} V, and the lower code wins a tie. The chosen code is read once more, and the
part is judged on that reading.

The last line is the verdict:
  PASS code N volts V    final reading inside {WINDOW_V[0]:.2f} to {WINDOW_V[1]:.2f} V, exit 0
  FAIL code N volts V    final reading outside that window, exit 1
  REJECT reason          no code returned, exit 2

A reading is rejected when it is missing, repeated, out of order, non-numeric or outside
{PLAUSIBLE_V[0]:g} to {PLAUSIBLE_V[1]:g} V, when a code does not settle, and when the rail falls as the code
rises. A tester that closes the input, or sends no reply within {REPLY_TIMEOUT_S:g} s of a request
(--timeout sets another time), also ends the run with REJECT.
"""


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


def in_window(volts):
    return WINDOW_V[0] <= volts <= WINDOW_V[1]


def nearer_code(below_code, below_volts, above_volts):
    """Pick between two neighbouring codes, preferring the one inside the window."""
    below_inside, above_inside = in_window(below_volts), in_window(above_volts)
    if below_inside != above_inside:
        return below_code + 1 if above_inside else below_code
    if abs(above_volts - TARGET_V) < abs(below_volts - TARGET_V) - 1e-9:
        return below_code + 1
    return below_code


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
        # Keep bits MSB first
        code = 0
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            if self.settled(trial) <= TARGET_V:
                code = trial

        # Choose between the code and the next one up
        chosen = code
        if code + 1 < CODES:
            chosen = nearer_code(code, self.settled(code), self.settled(code + 1))

        # Read the chosen code again and judge the part on that reading
        self.settled_volts.pop(chosen, None)
        final = self.settled(chosen)
        return Result(chosen, final, in_window(final), self.count)


def trim(read_line):
    return Trimmer(read_line).run()


class TesterLink:
    """Requests on stdout, replies from stdin, each reply awaited for a bounded time."""

    def __init__(self, source, sink, timeout_s):
        self.sink = sink
        self.timeout_s = timeout_s
        self.replies = queue.Queue()
        # Read on a daemon thread, because a blocked readline cannot be interrupted otherwise.
        threading.Thread(target=self.pump, args=(source,), daemon=True).start()

    def pump(self, source):
        while True:
            line = source.readline()
            self.replies.put(line if line else None)
            if not line:
                return

    def read_line(self, code):
        print(f"read {code}", file=self.sink, flush=True)
        try:
            return self.replies.get(timeout=self.timeout_s)
        except queue.Empty:
            raise ReadingError(f"no reply from the tester within {self.timeout_s:g} s for code {code}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="cerap_trim.py", description=PROTOCOL, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--timeout", type=float, default=REPLY_TIMEOUT_S, metavar="SECONDS",
                        help=f"longest wait for each reply of the tester (default {REPLY_TIMEOUT_S:g})")
    arguments = parser.parse_args(argv)
    if not arguments.timeout > 0:
        parser.error("--timeout must be positive")

    link = TesterLink(sys.stdin, sys.stdout, arguments.timeout)
    try:
        result = trim(link.read_line)
    except ReadingError as error:
        print(f"REJECT {error}", flush=True)
        return 2
    print(result.line(), flush=True)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
