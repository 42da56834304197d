"""Known-answer tests of the whole-macro netlist of the extracted clamp core"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "macro_netlist.py"


def write_extracted(path, fingers=1200, gate="GATE"):
    # Build a small flat netlist in Magic's form: shunt fingers both ways round, one string
    # pMOS, one rppd unit with a floating body net, and wiring capacitors
    lines = ["* clamp_core, extracted by Magic\n",
             ".subckt clamp_core VRECT GATE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS\n"]
    for index in range(fingers):
        drain, source = ("VRECT", "VSS") if index % 2 else ("VSS", "VRECT")
        drain_area = "3.4p" if index == 0 else "1.9p"
        lines.append(f"X{index} {drain} {gate} {source} VSS sg13_hv_nmos ad={drain_area} pd=10.38u "
                     "as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0\n")
    lines += [
        "Xstring string2 string2 string1 string1 sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=6u\n",
        "Xunit seg1 body0 VSS rppd l=0.20192m w=0.5u\n",
        "Cw0 TRIM0 VSS 1e-15\n",
        "Cw1 body1 VSS 3e-14\n",
        "Cw2 GATE body1 2e-15\n",
        "Rfloat0 body1 0 1e15\n",
        ".ends clamp_core\n",
    ]
    path.write_text("".join(lines))


def run(*args):
    print(f"test: macro_netlist {' '.join(str(arg) for arg in args)}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_fingers_merge_into_groups(tmp_path):
    write_extracted(tmp_path / "magic.spice")
    done = run(tmp_path / "magic.spice", tmp_path / "macro.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    text = (tmp_path / "macro.spice").read_text()
    shunts = [line for line in text.splitlines() if line.startswith("Xshunt")]
    assert len(shunts) == 10
    assert all("w=1200u" in line and "l=0.6u" in line and "ng=120" in line for line in shunts)
    assert all(line.split()[1:5] == ["VRECT", "GATE", "VSS", "VSS"] for line in shunts)
    assert ".subckt clamp_core VRECT GATE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS" in text

    # One finger has the larger drain, so each group carries a tenth of the total
    expected_ad = (1199 * 1.9 + 3.4) / 10
    assert f"ad={expected_ad:.4g}p" in shunts[0]
    assert "as=228p" in shunts[0]
    assert " X5 " not in f" {text} " and "sg13_hv_pmos" in text and "Xunit" in text


def test_floating_body_net_is_dropped(tmp_path):
    write_extracted(tmp_path / "magic.spice")
    done = run(tmp_path / "magic.spice", tmp_path / "macro.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    text = (tmp_path / "macro.spice").read_text()
    assert "body1" not in text
    assert "Cw0 TRIM0 VSS" in text
    assert "1 of 33 fF kept" in done.stdout


def test_wrong_finger_count_fails(tmp_path):
    write_extracted(tmp_path / "magic.spice", fingers=1199)
    done = run(tmp_path / "magic.spice", tmp_path / "macro.spice")
    assert done.returncode == 1
    assert "found 1199 fingers of xshunt0" in done.stdout and "expected 1200" in done.stdout
    assert not (tmp_path / "macro.spice").exists()


def test_fingers_on_another_gate_are_not_merged(tmp_path):
    write_extracted(tmp_path / "magic.spice", gate="string2")
    done = run(tmp_path / "magic.spice", tmp_path / "macro.spice")
    assert done.returncode == 1
    assert "found 0 fingers of xshunt0" in done.stdout


def test_unreadable_schematic_fails(tmp_path):
    write_extracted(tmp_path / "magic.spice")
    schematic = tmp_path / "clamp_core.spice"
    schematic.write_text("* no subcircuit here\n")
    done = run(tmp_path / "magic.spice", tmp_path / "macro.spice", "--schematic", schematic)
    assert done.returncode == 2
    assert "no subcircuit clamp_core" in done.stdout
    assert not (tmp_path / "macro.spice").exists()


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "absent.spice", tmp_path / "macro.spice")
    assert done.returncode != 0
    assert not (tmp_path / "macro.spice").exists()


def test_parameter_sizes_and_two_groups(tmp_path):
    # A pass device sized by .param and a pair of sinks on two nets, each merged on its own
    schematic = tmp_path / "pair.spice"
    schematic.write_text(
        "* pair\n.subckt pair A B G VDD VSS\n.param width=40u\n"
        "xpass A G VDD VDD sg13_hv_pmos w={width} l=0.5u ng={width/10u} ; four fingers\n"
        "xsink_a A G VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2\n"
        "xsink_b B G VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2\n"
        "xsmall B G VSS VSS sg13_hv_nmos w=1u l=0.6u\n.ends pair\n")
    lines = ["* pair, extracted by Magic\n", ".subckt pair A B G VDD VSS\n"]
    for index in range(4):
        lines.append(f"X{index} A G VDD VDD sg13_hv_pmos ad=2p pd=10.4u as=2p ps=10.4u w=10u l=0.5u\n")
    for index, net in enumerate("AABB"):
        lines.append(f"X{4 + index} VSS G {net} VSS sg13_hv_nmos ad=1p pd=10.4u as=1p ps=10.4u w=10u l=0.6u\n")
    lines += ["X9 B G VSS VSS sg13_hv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.6u\n", ".ends pair\n"]
    (tmp_path / "magic.spice").write_text("".join(lines))
    done = run(tmp_path / "magic.spice", tmp_path / "macro.spice", "--schematic", schematic)
    assert done.returncode == 0, done.stdout + done.stderr
    text = (tmp_path / "macro.spice").read_text()
    assert "Xpass A G VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 ad=8p" in text
    assert "Xsink_a A G VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2 ad=2p" in text
    assert "Xsink_b B G VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2" in text
    assert "X9 B G VSS VSS" in text and "X4 " not in text


def test_rppd_chains_join_with_their_end_resistance(tmp_path):
    # Three pieces in series between A and B with capacitance on the inner nodes, one lone piece
    # on another width, and a piece whose inner node also feeds a gate: only the first chain joins
    schematic = tmp_path / "chain.spice"
    schematic.write_text("* chain\n.subckt chain A B C G VSS\n.ends chain\n")
    lines = ["* chain, extracted by Magic\n", ".subckt chain A B C G VSS\n",
             "X1 A n1 VSS rppd l=10u w=0.5u\n", "X2 n1 n2 VSS rppd l=10u w=0.5u\n",
             "X3 n2 B VSS rppd l=0.01m w=0.5u\n", "X4 B C VSS rppd l=5u w=1u\n",
             "X5 C n3 VSS rppd l=4u w=0.5u\n", "X6 n3 G VSS rppd l=4u w=0.5u\n",
             "X7 VSS n3 G VSS sg13_hv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.6u\n",
             "Cw0 n1 VSS 2e-15\n", "Cw1 n2 G 1e-15\n", "Cw2 n1 n2 1e-16\n", ".ends chain\n"]
    (tmp_path / "magic.spice").write_text("".join(lines))
    done = run(tmp_path / "magic.spice", tmp_path / "macro.spice", "--schematic", schematic)
    assert done.returncode == 0, done.stdout + done.stderr
    text = (tmp_path / "macro.spice").read_text()
    assert "2 rppd junctions joined" in done.stdout
    assert "X1 A B VSS rppd l=30.5514u w=0.5u" in text
    assert "X2 " not in text and "X3 " not in text
    assert "X4 B C VSS rppd" in text and "X5 C n3" in text and "X6 n3 G" in text
    assert "Cw0 A VSS 2e-15" in text and "Cw1 A G 1e-15" in text and "Cw2" not in text
