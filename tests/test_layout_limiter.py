"""Limiter layout against its schematic"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "limiter.py"
sys.path.insert(0, str(ROOT / "layout"))
from clamp_core import SchematicError  # noqa: E402
from limiter import SCHEMATIC, read_sizes  # noqa: E402


def edited(tmp_path, old, new):
    # Copy the schematic with one line changed
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "limiter.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"test: schematic with '{new.strip()}'", flush=True)
    return path


def draw(tmp_path, schematic=SCHEMATIC):
    out = tmp_path / "limiter.gds"
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--schematic", str(schematic)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done, out


def test_sizes_follow_the_schematic():
    sizes = read_sizes()
    assert sizes["xsink_a"] == sizes["xsink_b"] == (1200.0, 0.6, 120)
    assert sizes["xsense"] == (120.0, 0.6, 12)
    assert sizes["xmirror_in"] == sizes["xmirror_out4"] == (10.0, 1.0, 1)
    assert sizes["xgate_bleed"][:2] == (0.5, 1250.0)


def test_script_builds_one_top_cell(tmp_path):
    done, out = draw(tmp_path)
    assert done.returncode == 0
    library = gdstk.read_gds(str(out))
    assert [cell.name for cell in library.top_level()] == ["limiter"]
    (x0, y0), _ = library.top_level()[0].bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))
    assert "port LA on the north edge" in done.stdout and "port LB on the north edge" in done.stdout


@pytest.mark.parametrize("old, new, message", [
    ("xmirror_out3 lg sense VRECT VRECT sg13_hv_pmos w=10u l=1u", "xmirror_out3 lg sense VRECT VRECT sg13_hv_pmos w=10u l=1.2u",
     "must be equal"),
    ("xsense sense GATE VSS VSS sg13_hv_nmos w=120u l=0.6u", "xsense sense GATE VSS VSS sg13_hv_nmos w=120u l=0.5u",
     "clamp's shunt finger"),
    ("xsink_b LB lg VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120", "xsink_b LB lg VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=60",
     "xsink_b has junctions other than drawn"),
    ("xgate_bleed lg VSS VSS rppd w=0.5u l=1250u b=0", "xgate_bleed lg VSS VSS rppd w=0.5u l=1250u b=2",
     "straight bars"),
])
def test_schematic_change_is_refused(tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        read_sizes(edited(tmp_path, old, new))


def test_script_stops_on_a_changed_width(tmp_path):
    schematic = edited(tmp_path, "xsink_a LA lg VSS VSS sg13_hv_nmos w=1200u", "xsink_a LA lg VSS VSS sg13_hv_nmos w=1100u")
    done, out = draw(tmp_path, schematic)
    assert done.returncode == 2
    assert "xsink_a" in done.stdout and "cannot follow" in done.stdout
    assert not out.exists()
