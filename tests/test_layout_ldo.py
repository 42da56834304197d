"""Regulator layout against its schematic"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ldo.py"
sys.path.insert(0, str(ROOT / "layout"))
from ldo import SCHEMATIC, SchematicError, evaluate, read_sizes  # noqa: E402


def edited(tmp_path, old, new):
    # Copy the schematic with one line changed
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "ldo.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"test: schematic with '{new.strip()}'", flush=True)
    return path


def run_script(out, schematic=SCHEMATIC):
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--schematic", str(schematic)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def test_script_builds_into_a_folder(tmp_path):
    out = tmp_path / "gds" / "ldo.gds"
    assert run_script(out).returncode == 0
    library = gdstk.read_gds(str(out))
    (top,) = library.top_level()
    assert top.name == "ldo"
    (x0, y0), _ = top.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-6)
    labels = {label.text for label in top.labels if (label.layer, label.texttype) == (50, 25)}
    assert labels == {"VRECT", "VREF", "FB", "VCORE", "IB", "EN", "ENB", "VSS"}


def test_parameter_expressions_are_evaluated():
    params = {"comp_side": 120e-6, "pass_width": 100e-6}
    assert evaluate("{comp_side*1.36/sqrt(6)}", params) == pytest.approx(66.626e-6, rel=1e-4)
    assert evaluate("{2*pass_width+20*0.34u}", params) == pytest.approx(206.8e-6)
    assert evaluate("0.5u", params) == pytest.approx(0.5e-6)
    sizes = read_sizes()
    assert sizes["xcomp_mirror"]["w"] == pytest.approx(42e-6)
    assert sizes["xpass"]["ng"] == 10


@pytest.mark.parametrize("old, new, message", [
    ("xin_fb fb_drain FB tail VSS sg13_hv_nmos w=20u", "xin_fb fb_drain FB tail VSS sg13_hv_nmos w=24u",
     "xin_fb has w=24"),
    ("damping_length=570u", "damping_length=600u", "xdamping_res has l=600"),
    ("xncascode_fb mirror_gate ncascode_gate fb_drain", "xncascode_fb mirror_gate ncascode_gate ref_drain",
     "the layout draws mirror_gate ncascode_gate fb_drain"),
])
def test_schematic_change_is_refused(tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        read_sizes(edited(tmp_path, old, new))


def test_script_stops_on_a_size_change(tmp_path):
    schematic = edited(tmp_path, "pass_width=100u", "pass_width=120u")
    out = tmp_path / "ldo.gds"
    done = run_script(out, schematic)
    assert done.returncode == 2
    assert "xpass has w=120" in done.stdout and "cannot follow" in done.stdout
    assert not out.exists()
