"""Clamp core layout against its schematic"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "clamp_core.py"
sys.path.insert(0, str(ROOT / "layout"))
from clamp_core import SCHEMATIC, SchematicError, r3_plan, read_sizes  # noqa: E402


def edited(tmp_path, old, new):
    # Copy the schematic with one line changed
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "clamp_core.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"test: schematic with '{new.strip()}'", flush=True)
    return path


# Sizes read from the schematic

def test_sizes_follow_the_schematic():
    sizes = read_sizes()
    assert (sizes.string_w, sizes.string_l) == (1.0, 6.0)
    assert (sizes.shunt_groups, sizes.shunt_fingers, sizes.shunt_finger_w, sizes.shunt_l) == (10, 120, 10.0, 0.6)
    assert sizes.shunt_nodes == ("VRECT", "GATE", "VSS")
    assert (sizes.cap_w, sizes.cap_l) == (36.5, 36.5)
    assert sizes.r3_unit_l == pytest.approx(807.7)
    assert sizes.r3_piece_l == pytest.approx(201.925)
    assert [count for _, _, count in sizes.r3_parts] == [10, 64, 32, 16, 8, 4]
    assert [(name, w) for name, *_, w, _ in sizes.switches] == [
        ("xtrim4", 1.0), ("xtrim3", 1.0), ("xtrim2", 1.0), ("xtrim1", 1.0), ("xtrim0", 2.0)]


@pytest.mark.parametrize("old, new, message", [
    ("xstring2 string2 string2 string1 string1 sg13_hv_pmos w=1u l=6u",
     "xstring2 string2 string2 string1 string1 sg13_hv_pmos w=1u l=5u", "differ in l"),
    ("xr3_seg4 seg4 seg2 VSS rppd w=0.5u l=3230.8u", "xr3_seg4 seg4 seg2 VSS rppd w=0.5u l=3100u",
     "no even number"),
    ("xtrim3 seg8 TRIM3 seg4", "xtrim3 seg8 TRIM4 seg4", "the layout draws seg8 TRIM3 seg4"),
    ("xshunt9 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120",
     "xshunt9 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=60", "differ in ng"),
    (".subckt clamp_core VRECT GATE", ".subckt clamp_core VRECT GATE LIMIT", "the layout labels"),
])
def test_schematic_change_stops_the_layout(tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        read_sizes(edited(tmp_path, old, new))


def test_script_stops_on_a_difference(tmp_path):
    schematic = edited(tmp_path, "xspeedup VRECT GATE cap_cmim", "xspeedup GATE VRECT cap_cmim")
    out = tmp_path / "clamp_core.gds"
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--schematic", str(schematic)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 2
    assert "xspeedup" in done.stdout and "cannot follow" in done.stdout
    assert not out.exists()


# R3 placement

def test_every_part_is_centred_on_the_row():
    plan = r3_plan(read_sizes().r3_parts)
    row = plan["row"]
    middle = (len(row) - 1) / 2
    for part in set(row):
        slots = [slot for slot, name in enumerate(row) if name == part]
        print(f"test: {part}, {len(slots)} pieces, centroid {sum(slots) / len(slots):.2f}", flush=True)
        assert sum(slots) / len(slots) == pytest.approx(middle)


def test_chain_visits_every_piece_once_in_part_order():
    sizes = read_sizes()
    plan = r3_plan(sizes.r3_parts)
    slots = [slot for slot, _ in plan["chain"]]
    assert sorted(slots) == list(range(len(plan["row"])))
    parts = [top for _, top in plan["chain"]]
    expected = [top for top, _, count in sizes.r3_parts for _ in range(count)]
    assert parts == expected
    assert set(plan["nets"]) >= {"GATE", "seg16", "seg8", "seg4", "seg2", "seg1", "VSS"}
