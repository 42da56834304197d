"""Known-answer tests of the production trim"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))
import cerap_trim  # noqa: E402
from cerap_trim import ReadingError, trim  # noqa: E402


def logarithmic_part(von_code0, slope=0.26, fixed=3.5):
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
    best = min(range(32), key=lambda code: abs(curve[code] - 2.78))
    print(f"typical part: code {result.code} at {result.volts:.4f} V, best {best}")
    assert result.code == best
    assert result.passed
    assert abs(result.volts - 2.78) <= 0.04


def test_steps_are_unequal_in_the_curve_used():
    curve = logarithmic_part(2.50)
    steps = [curve[code + 1] - curve[code] for code in range(31)]
    assert max(steps) > 5 * min(steps)


@pytest.mark.parametrize("von_code0", [2.30, 2.40, 2.55, 2.62, 2.70])
def test_every_covered_part_passes_within_half_a_step(von_code0):
    curve = logarithmic_part(von_code0)
    result = trim(fake_tester(curve))
    neighbours = [curve[code] for code in (result.code - 1, result.code + 1) if 0 <= code < 32]
    assert all(abs(result.volts - 2.78) <= abs(other - 2.78) for other in neighbours)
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
    curve = straddling_part(2.77, 2.79)
    assert trim(fake_tester(curve)).code == 13


def test_nearer_upper_code_is_chosen():
    curve = straddling_part(2.765, 2.790)
    assert trim(fake_tester(curve)).code == 14


def test_nearer_lower_code_is_chosen():
    curve = straddling_part(2.775, 2.800)
    assert trim(fake_tester(curve)).code == 13


def test_final_reading_outside_window_fails():
    curve = straddling_part(2.70, 2.87)
    result = trim(fake_tester(curve))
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


def test_program_speaks_the_tester_protocol(monkeypatch, capsys):
    import io
    curve = logarithmic_part(2.50)
    answers = []

    class Tester(io.StringIO):
        def readline(self):
            out = capsys.readouterr().out.strip().splitlines()
            request = out[-1].split()
            assert request[0] == "read"
            answers.append(int(request[1]))
            return f"{request[1]} {curve[int(request[1])]:.5f}\n"

    monkeypatch.setattr(sys, "stdin", Tester())
    assert cerap_trim.main() == 0
    assert answers[:2] == [16, 16]


def test_program_exit_code_on_rejection(monkeypatch, capsys):
    import io
    monkeypatch.setattr(sys, "stdin", io.StringIO("16 abc\n"))
    assert cerap_trim.main() == 2
    assert "REJECT non-numeric" in capsys.readouterr().out
