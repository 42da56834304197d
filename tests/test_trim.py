"""Known-answer tests of the production trim"""

import subprocess
import sys
import time
from pathlib import Path

import pytest

PROGRAM = Path(__file__).resolve().parent.parent / "trim" / "cerap_trim.py"
sys.path.insert(0, str(PROGRAM.parent))
from cerap_trim import TARGET_V, ReadingError, trim  # noqa: E402


def logarithmic_part(von_code0, slope=0.30, fixed=2.5):
    # Unequal steps: the turn-on rises with ln(R3 at code 0 / R3 at the code).
    import math
    return [von_code0 + slope * math.log((fixed + 31) / (fixed + 31 - code)) for code in range(32)]


def fake_tester(curve, log=None):
    def read_line(code):
        if log is not None:
            log.append(code)
        return f"{code} {curve[code]:.5f}\n"
    return read_line


def test_typical_part_lands_on_nearest_code():
    curve = logarithmic_part(2.50)
    result = trim(fake_tester(curve))
    best = min(range(32), key=lambda code: abs(curve[code] - TARGET_V))
    print(f"typical part: code {result.code} at {result.volts:.4f} V, best {best}")
    assert result.code == best
    assert result.passed
    assert abs(result.volts - TARGET_V) <= 0.04


def test_steps_are_unequal_in_the_curve_used():
    curve = logarithmic_part(2.50)
    steps = [curve[code + 1] - curve[code] for code in range(31)]
    assert max(steps) > 5 * min(steps)


@pytest.mark.parametrize("von_code0", [2.30, 2.40, 2.55, 2.62, 2.70])
def test_every_covered_part_passes_within_half_a_step(von_code0):
    curve = logarithmic_part(von_code0)
    result = trim(fake_tester(curve))
    neighbours = [curve[code] for code in (result.code - 1, result.code + 1) if 0 <= code < 32]
    assert all(abs(result.volts - TARGET_V) <= abs(other - TARGET_V) for other in neighbours)
    assert result.passed


def test_part_needing_code_below_zero_fails():
    curve = logarithmic_part(2.93)
    result = trim(fake_tester(curve))
    assert result.code == 0
    assert not result.passed
    assert result.line().startswith("FAIL code 0")


def test_part_needing_code_above_31_fails():
    curve = logarithmic_part(1.80)
    result = trim(fake_tester(curve))
    assert result.code == 31
    assert not result.passed


def straddling_part(below, above, code=13):
    curve = [2.0 + 0.01 * index for index in range(32)]
    curve = [value - curve[code] + below for value in curve]
    curve[code + 1] = above
    for index in range(code + 2, 32):
        curve[index] = above + 0.01 * (index - code - 1)
    return curve


def test_exact_tie_keeps_lower_code():
    curve = straddling_part(2.79, 2.81)
    assert trim(fake_tester(curve)).code == 13


def test_nearer_upper_code_is_chosen():
    curve = straddling_part(2.785, 2.810)
    assert trim(fake_tester(curve)).code == 14


def test_nearer_lower_code_is_chosen():
    curve = straddling_part(2.795, 2.820)
    assert trim(fake_tester(curve)).code == 13


def test_final_reading_outside_window_fails():
    curve = straddling_part(2.70, 2.87)
    result = trim(fake_tester(curve))
    assert not result.passed


def test_in_window_neighbour_beats_nearer_one_outside():
    # Steps near code 31 are about 94 mV at ff, so the nearer neighbour can miss the window.
    curve = straddling_part(2.735, 2.829, code=30)
    result = trim(fake_tester(curve))
    print(f"code 30 at 2.735 V, code 31 at 2.829 V: {result.line()}")
    assert result.code == 31
    assert result.passed
    assert result.line() == "PASS code 31 volts 2.8290"


def test_in_window_lower_code_is_kept_over_outside_upper():
    curve = straddling_part(2.745, 2.865)
    result = trim(fake_tester(curve))
    assert result.code == 13
    assert result.passed


def test_nearer_code_is_kept_when_neither_is_in_window():
    curve = straddling_part(2.730, 2.870)
    result = trim(fake_tester(curve))
    assert result.code == 13
    assert not result.passed
    curve = straddling_part(2.690, 2.862)
    result = trim(fake_tester(curve))
    assert result.code == 14
    assert not result.passed


def test_still_rising_reading_is_rejected():
    count = {"reads": 0}

    def read_line(code):
        count["reads"] += 1
        return f"{code} {2.0 + 0.01 * count['reads']:.4f}\n"

    with pytest.raises(ReadingError, match="did not settle"):
        trim(read_line)


def test_settling_reading_is_accepted_after_it_agrees():
    curve = logarithmic_part(2.50)
    seen = {}

    def read_line(code):
        seen[code] = seen.get(code, 0) + 1
        lag = 0.02 if seen[code] == 1 else 0.0
        return f"{code} {curve[code] - lag:.5f}\n"

    assert trim(read_line).passed


@pytest.mark.parametrize("answer, message", [
    (None, "missing"),
    ("\n", "missing"),
    ("16 2.7a\n", "non-numeric"),
    ("sixteen 2.7\n", "non-numeric"),
    ("16\n", "garbled"),
    ("16 2.7 extra\n", "garbled"),
    ("16 12.7\n", "out-of-range"),
    ("16 -2.7\n", "out-of-range"),
    ("16 nan\n", "out-of-range"),
])
def test_garbled_first_reading_is_rejected(answer, message):
    with pytest.raises(ReadingError, match=message):
        trim(lambda code: answer)


def test_repeated_reading_is_rejected():
    curve = logarithmic_part(2.50)
    lines = []

    def read_line(code):
        # The third answer repeats the second, which was for another code.
        line = lines[1] if len(lines) == 2 else f"{code} {curve[code]:.5f}\n"
        lines.append(line)
        return line

    with pytest.raises(ReadingError, match="repeated or out of order"):
        trim(read_line)


def test_falling_rail_is_rejected_when_higher_code_reads_lower():
    curve = logarithmic_part(2.50)
    curve[24] = curve[16] - 0.05
    with pytest.raises(ReadingError, match="falls as the code rises"):
        trim(fake_tester(curve))


def test_falling_rail_is_rejected_when_lower_code_reads_higher():
    curve = logarithmic_part(2.70)
    curve[8] = curve[16] + 0.05
    with pytest.raises(ReadingError, match="falls as the code rises"):
        trim(fake_tester(curve))


def run_program(curve, arguments=(), silent_after=None):
    # Answer the program's requests through pipes, as a tester would
    process = subprocess.Popen([sys.executable, str(PROGRAM), *arguments], stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, text=True)
    requests = []
    started = time.monotonic()
    for line in process.stdout:
        fields = line.split()
        if fields[:1] != ["read"]:
            verdict = line.strip()
            break
        code = int(fields[1])
        requests.append(code)
        if silent_after is not None and len(requests) > silent_after:
            continue
        process.stdin.write(f"{code} {curve[code]:.5f}\n")
        process.stdin.flush()
    else:
        verdict = ""
    process.stdin.close()
    status = process.wait(timeout=60)
    return status, verdict, requests, time.monotonic() - started


def test_program_speaks_the_tester_protocol():
    curve = logarithmic_part(2.50)
    status, verdict, requests, _ = run_program(curve)
    print(f"program: {verdict} after {len(requests)} requests")
    assert status == 0
    assert verdict.startswith("PASS code ")
    assert requests[:2] == [16, 16]


def test_program_exit_code_on_failure():
    status, verdict, _, _ = run_program(logarithmic_part(2.93))
    assert status == 1
    assert verdict.startswith("FAIL code 0 ")


def test_program_exit_code_on_rejection():
    process = subprocess.run([sys.executable, str(PROGRAM)], input="16 abc\n", capture_output=True,
                             text=True, timeout=60)
    assert process.returncode == 2
    assert process.stdout.splitlines()[-1].startswith("REJECT non-numeric")


def test_program_rejects_closed_input():
    process = subprocess.run([sys.executable, str(PROGRAM)], input="16 2.5\n", capture_output=True,
                             text=True, timeout=60)
    assert process.returncode == 2
    assert process.stdout.splitlines()[-1] == "REJECT missing reading for code 16"


def test_program_rejects_a_silent_tester_after_its_timeout():
    curve = logarithmic_part(2.50)
    status, verdict, requests, elapsed = run_program(curve, ["--timeout", "0.5"], silent_after=3)
    print(f"silent tester: {verdict} after {elapsed:.2f} s")
    assert status == 2
    assert verdict == f"REJECT no reply from the tester within 0.5 s for code {requests[-1]}"
    assert len(requests) == 4
    assert elapsed >= 0.5


def test_help_prints_the_protocol_and_the_timeout():
    process = subprocess.run([sys.executable, str(PROGRAM), "--help"], capture_output=True, text=True,
                             timeout=60)
    assert process.returncode == 0
    assert "read CODE" in process.stdout
    assert "CODE VOLTS" in process.stdout
    assert "REJECT" in process.stdout
    assert "30 s" in process.stdout


def test_program_refuses_a_timeout_that_is_not_positive():
    process = subprocess.run([sys.executable, str(PROGRAM), "--timeout", "0"], capture_output=True,
                             text=True, timeout=60)
    assert process.returncode == 2
    assert "--timeout must be positive" in process.stderr
