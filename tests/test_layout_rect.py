"""Rectifier layout against its schematic"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rect.py"
sys.path.insert(0, str(ROOT / "layout"))
from rect import SCHEMATIC, SchematicError, read_sizes  # noqa: E402


def edited(tmp_path, old, new):
    # Copy the schematic with one line changed
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "rect.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"test: schematic with '{new.strip()}'", flush=True)
    return path


def draw(tmp_path, schematic=SCHEMATIC):
    out = tmp_path / "rect.gds"
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--schematic", str(schematic)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr, flush=True)
    return done, out


# Sizes read from the schematic

def test_sizes_follow_the_schematic():
    parts = read_sizes()
    assert (parts["xpass_a1"].w, parts["xpass_a1"].l, parts["xpass_a1"].fingers) == (1200.0, 0.5, 120)
    assert (parts["xgnd_b2"].w, parts["xgnd_b2"].l, parts["xgnd_b2"].fingers) == (1200.0, 0.6, 120)
    assert (parts["xsink_a1"].w, parts["xsink_a2"].w, parts["xsink_a3"].w) == (1.8, 1.2, 0.4)
    assert (parts["xbias_r"].w, parts["xbias_r"].l) == (0.5, 3560.0)


@pytest.mark.parametrize("old, new, message", [
    ("xpass_a2 VRECT gate_a LA well_a sg13_hv_pmos w=1200u", "xpass_a2 VRECT gate_a LA well_a sg13_hv_pmos w=1100u",
     "differ in size"),
    ("xsink_b2 cmp_b bias VSS VSS sg13_hv_nmos w=1.2u", "xsink_b2 cmp_b bias VSS VSS sg13_hv_nmos w=1.4u",
     "xsink_b2 differs from xsink_a2"),
    ("xfloor_a LA bias VSS VSS sg13_hv_nmos w=2u l=4u", "xfloor_a LA bias VSS VSS sg13_hv_nmos w=2u l=3u",
     "differ in L"),
    ("xgnd_a1 LA LB VSS VSS", "xgnd_a1 LA LA VSS VSS", "the layout draws LA LB VSS VSS"),
    ("xcmp_cap_a cmp_a VSS cap_cmim w=2.3u l=2.3u", "* no comparator load", r"drawn but missing \['xcmp_cap_a'\]"),
])
def test_schematic_change_stops_the_layout(tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        read_sizes(edited(tmp_path, old, new))


# The script itself

def test_script_builds_one_top_cell_at_the_origin(tmp_path):
    done, out = draw(tmp_path)
    assert done.returncode == 0
    library = gdstk.read_gds(str(out))
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["rect"]
    (x0, y0), _ = tops[0].bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-6)
    labels = sorted(label.text for label in tops[0].labels if (label.layer, label.texttype) == (50, 25))
    assert labels == sorted(["LA", "LB", "VRECT", "RUN", "RUNB", "VSS"])


def test_script_refuses_a_changed_size(tmp_path):
    schematic = edited(tmp_path, "xpass_b3 VRECT gate_b LB well_b sg13_hv_pmos w=1200u l=0.5u",
                       "xpass_b3 VRECT gate_b LB well_b sg13_hv_pmos w=1200u l=0.6u")
    done, out = draw(tmp_path, schematic)
    assert done.returncode == 2
    assert "xpass_b3" in done.stdout and "cannot follow" in done.stdout
    assert not out.exists()
