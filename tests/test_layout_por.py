"""Power-on reset layout against its schematic"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "por.py"
sys.path.insert(0, str(ROOT / "layout"))
from por import SCHEMATIC, SchematicError, read_sizes  # noqa: E402


def edited(tmp_path, old, new):
    # Copy the schematic with one line changed
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "por.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"test: schematic with '{new.strip()}'", flush=True)
    return path


def run_script(out, schematic=SCHEMATIC):
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--schematic", str(schematic)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def test_script_builds_into_a_folder(tmp_path):
    out = tmp_path / "gds" / "por.gds"
    assert run_script(out).returncode == 0
    library = gdstk.read_gds(str(out))
    (top,) = library.top_level()
    assert top.name == "por"
    (x0, y0), _ = top.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-6)
    labels = {label.text for label in top.labels if (label.layer, label.texttype) == (50, 25)}
    assert labels == {"VRECT", "VCORE", "VREF", "IB", "EN", "ENB", "POR_N", "VSS"}


def test_divider_is_one_piece_length():
    sizes = read_sizes()
    assert sizes["divider_piece"] == pytest.approx(115.38)


@pytest.mark.parametrize("old, new, message", [
    ("xnin_trip decision trip tail VSS sg13_hv_nmos w=4u", "xnin_trip decision trip tail VSS sg13_hv_nmos w=5u",
     "xnin_trip has w=5"),
    ("xrbot tap_low div_foot VSS rppd w=0.5u l=9577u", "xrbot tap_low div_foot VSS rppd w=0.5u l=9777u",
     "xrbot has l=9777"),
    ("xpout POR_N reset VCORE VCORE", "xpout POR_N reset VCORE VRECT", "the layout draws POR_N reset VCORE VCORE"),
])
def test_schematic_change_is_refused(tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        read_sizes(edited(tmp_path, old, new))


def test_script_stops_on_a_size_change(tmp_path):
    schematic = edited(tmp_path, "xcramp ramp VSS cap_cmim w=37u l=37u", "xcramp ramp VSS cap_cmim w=30u l=30u")
    out = tmp_path / "por.gds"
    done = run_script(out, schematic)
    assert done.returncode == 2
    assert "xcramp has w=30" in done.stdout and "cannot follow" in done.stdout
    assert not out.exists()
