"""Known-answer tests of the layout rule measures"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    library = gdstk.Library()
    cell = library.new_cell("case")
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))
    return path


def measure(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout


def tie(x, y):
    # Contacted substrate tie, 1 um square
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# Latch-up

def test_n_plus_near_a_tie_passes(tmp_path):
    # Farthest corner (0, 0) or (0, 5) is 18.1 um from the tie's near edge
    code, out = measure(write(tmp_path / "a.gds", [(ACTIV, 0, 0, 10, 5)] + tie(18, 2)))
    assert code == 0
    assert "LU.b: farthest N+ point lies 18.1" in out


def test_n_plus_beyond_reach_fails(tmp_path):
    code, out = measure(write(tmp_path / "a.gds", [(ACTIV, 0, 0, 10, 5)] + tie(30, 0)))
    assert code == 1
    assert "LU.b" in out and "VIOLATION" in out


def test_far_corner_counts(tmp_path):
    # Tie beside one end of a long area: the far end is 23 um away
    code, _ = measure(write(tmp_path / "a.gds", [(ACTIV, 0, 0, 25, 1)] + tie(-3, 0)))
    assert code == 1


def test_n_plus_without_any_tie_fails(tmp_path):
    code, _ = measure(write(tmp_path / "a.gds", [(ACTIV, 0, 0, 10, 5)]))
    assert code == 1


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(ACTIV, 0, 0, 10, 5), (ACTIV, 12, 0, 13, 1), (PSD, 11.9, -0.1, 13.1, 1.1)]
    code, _ = measure(write(tmp_path / "a.gds", shapes))
    assert code == 1


def test_n_plus_inside_a_well_is_not_measured(tmp_path):
    shapes = [(ACTIV, 0, 0, 10, 5), (NWELL, -1, -1, 11, 6)] + tie(100, 0)
    code, _ = measure(write(tmp_path / "a.gds", shapes))
    assert code == 0


# Wide-metal spacing, wide line on either side and in both orientations

def pair(layer, wide, narrow, space, run, wide_first=True, vertical=False):
    # A wide line beside a narrow one that runs along it for `run`
    shapes = []
    x = 0.0
    for width in ((wide, narrow) if wide_first else (narrow, wide)):
        y0, y1 = (2.0, 2.0 + run) if width == narrow else (0.0, run + 4.0)
        shapes.append((layer, y0, x, y1, x + width) if vertical else (layer, x, y0, x + width, y1))
        x += width + space
    return shapes


CASES = [
    # rule, layer, wide, narrow, passing space, failing space, run
    ("M1.e", METAL1, 0.4, 0.16, 0.23, 0.20, 2.0),
    ("M2.e", METAL2, 0.5, 0.2, 0.25, 0.22, 2.0),
    ("M3.f", METAL3, 12.0, 0.5, 0.65, 0.5, 15.0),
    ("M1.f", METAL1, 12.0, 0.5, 0.65, 0.5, 15.0),
    ("TM2.bR", TOPMETAL2, 6.0, 2.0, 5.2, 4.5, 55.0),
]


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("vertical", [False, True], ids=["side_by_side", "stacked"])
@pytest.mark.parametrize("rule, layer, wide, narrow, good, bad, run", CASES, ids=[case[0] for case in CASES])
def test_spacing(tmp_path, rule, layer, wide, narrow, good, bad, run, wide_first, vertical):
    code, out = measure(write(tmp_path / "good.gds", pair(layer, wide, narrow, good, run, wide_first, vertical)))
    assert code == 0, out
    code, out = measure(write(tmp_path / "bad.gds", pair(layer, wide, narrow, bad, run, wide_first, vertical)))
    assert code == 1, out
    assert f"{rule}: VIOLATION" in out


@pytest.mark.parametrize("rule, layer, wide, narrow, good, bad, run", CASES, ids=[case[0] for case in CASES])
def test_short_run_needs_no_wide_space(tmp_path, rule, layer, wide, narrow, good, bad, run):
    # The same failing space over a run under the rule's run is no violation of it
    code, out = measure(write(tmp_path / "a.gds", pair(layer, wide, narrow, bad, run * 0.4)))
    assert f"{rule}: VIOLATION" not in out


def test_two_narrow_lines_need_no_wide_space(tmp_path):
    code, _ = measure(write(tmp_path / "a.gds", pair(METAL2, 0.3, 0.2, 0.22, 5.0)))
    assert code == 0


def test_notch_in_one_wide_line(tmp_path):
    # A U of wide metal with a 0.2 um slot between its arms
    shapes = [(METAL2, 0, 0, 1, 5), (METAL2, 1.2, 0, 2.2, 5), (METAL2, 0, -1, 2.2, 0)]
    code, out = measure(write(tmp_path / "a.gds", shapes))
    assert code == 1
    assert "M2.e: VIOLATION" in out


# Files it cannot read

def test_missing_gds_fails(tmp_path):
    code, out = measure(tmp_path / "none.gds")
    assert code == 2
    assert "cannot read" in out


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"this is no stream file\x00\x01\x02")
    code, _ = measure(path)
    assert code == 2


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    code, _ = measure(path)
    assert code == 2
