"""Bias block layout against its schematic"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "bias.py"
sys.path.insert(0, str(ROOT / "layout"))
from bias import SCHEMATIC, read_sizes  # noqa: E402
from clamp_core import SchematicError  # noqa: E402


def edited(tmp_path, old, new):
    # Copy the schematic with one line changed
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "bias.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"test: schematic with '{new.strip()}'", flush=True)
    return path


def draw(tmp_path, schematic=SCHEMATIC):
    out = tmp_path / "bias.gds"
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--schematic", str(schematic)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done, out


def test_sizes_follow_the_schematic():
    sizes = read_sizes()
    assert sizes["xr3"] == (0.5, 620.0)
    assert sizes["xref"] == sizes["xo_ldo"] == sizes["xo_por"] == (10.0, 2.0)
    assert sizes["xsw"] == (1.0, 0.6)
    assert sizes["xoff"] == (0.5, 0.6)


def test_script_builds_one_top_cell(tmp_path):
    done, out = draw(tmp_path)
    assert done.returncode == 0
    library = gdstk.read_gds(str(out))
    assert [cell.name for cell in library.top_level()] == ["bias"]
    (x0, y0), _ = library.top_level()[0].bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))


@pytest.mark.parametrize("old, new, message", [
    ("xr2 nr1 nr2 VSS rppd w=0.5u l=620u", "xr2 nr1 nr2 VSS rppd w=0.5u l=600u", "must be equal"),
    ("xr4 nr3 nrb VSS rppd w=0.5u l=620u", "xr4 nr3 nrb VSS rppd w=0.5u l=620u b=1", "straight bars"),
    ("xo_por IB_POR nbg VSS VSS sg13_hv_nmos w=10u l=2u", "xo_por IB_POR nbg VSS VSS sg13_hv_nmos w=10u l=3u",
     "must be equal"),
    ("xsw nbg EN nrb VSS", "xsw nbg ENB nrb VSS", "the layout draws nbg EN nrb VSS"),
])
def test_schematic_change_is_refused(tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        read_sizes(edited(tmp_path, old, new))


def test_script_stops_on_a_changed_length(tmp_path):
    schematic = edited(tmp_path, "xr1 VREF nr1 VSS rppd w=0.5u l=620u", "xr1 VREF nr1 VSS rppd w=0.5u l=640u")
    done, out = draw(tmp_path, schematic)
    assert done.returncode == 2
    assert "xr1" in done.stdout and "cannot follow" in done.stdout
    assert not out.exists()
