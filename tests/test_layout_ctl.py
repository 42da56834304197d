"""Enable block layout against its schematic"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ctl.py"
sys.path.insert(0, str(ROOT / "layout"))
from clamp_core import SchematicError  # noqa: E402
from ctl import SCHEMATIC, read_sizes  # noqa: E402


def edited(tmp_path, old, new):
    # Copy the schematic with one line changed
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "ctl.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"test: schematic with '{new.strip()}'", flush=True)
    return path


def draw(tmp_path, schematic=SCHEMATIC):
    out = tmp_path / "ctl.gds"
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--schematic", str(schematic)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done, out


def test_sizes_follow_the_schematic():
    sizes = read_sizes()
    assert sizes["xrun_n"] == (0.5, 0.6)
    assert sizes["xnand_na"] == (1.0, 0.6)
    assert sizes["xen_p"] == (1.0, 0.5)
    assert len(sizes) == 10


def test_script_builds_one_top_cell(tmp_path):
    done, out = draw(tmp_path)
    assert done.returncode == 0
    library = gdstk.read_gds(str(out))
    assert [cell.name for cell in library.top_level()] == ["ctl"]
    (x0, y0), _ = library.top_level()[0].bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))


@pytest.mark.parametrize("old, new, message", [
    ("xen_p EN ENB VRECT VRECT sg13_hv_pmos w=1u", "xen_p EN ENB VRECT VRECT sg13_hv_pmos w=2u",
     "xen_p has junctions other than drawn"),
    ("xnand_nb nand_mid REF_OK VSS", "xnand_nb nand_mid RUN VSS", "the layout draws nand_mid REF_OK VSS VSS"),
    ("sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, L",
     "sg13_hv_nmos w=0.5u l=0.6u ng=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, L", "junctions"),
])
def test_schematic_change_is_refused(tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        read_sizes(edited(tmp_path, old, new))


def test_script_stops_on_a_changed_width(tmp_path):
    schematic = edited(tmp_path, "xrunb_n RUNB RUN VSS VSS sg13_hv_nmos w=0.5u",
                       "xrunb_n RUNB RUN VSS VSS sg13_hv_nmos w=0.6u")
    done, out = draw(tmp_path, schematic)
    assert done.returncode == 2
    assert "xrunb_n" in done.stdout and "cannot follow" in done.stdout
    assert not out.exists()
