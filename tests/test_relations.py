"""Clamp relations"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import relations  # noqa: E402
from relations import Clamp, Mos, SweepError  # noqa: E402

CASES = ROOT / "tests" / "cases"
UT_27 = 8.617333e-5 * 300.15

# Pure subthreshold clamp: with Is at 1 A every current sits far below Is, so
# I = exp((V - Vt) / (n Ut)) to 1e-3. R3 at code 0 is 3.5 + 31 units of 200 kohm, 6.9 Mohm.
# The string threshold puts the gate at 0.1035 V (15 nA) at a 2.2 V rail, and the shunt
# threshold makes it carry 0.95 uA at a 0.345 V gate (string at 50 nA) at the turn-on.
STRING_VT = (2.2 - 0.1035) / 3 - 1.4 * UT_27 * math.log(15e-9)
TURN_ON_V = 3 * (STRING_VT + 1.4 * UT_27 * math.log(50e-9)) + 0.345
SHUNT_VT = 0.345 + 0.02 * TURN_ON_V - 1.5 * UT_27 * math.log(0.95e-6)


def subthreshold_clamp(**changes):
    fields = dict(string=Mos(1.0, STRING_VT, 1.4), shunt=Mos(1.0, SHUNT_VT, 1.5, dibl=0.02), unit_ohm=200e3,
                  fixed_units=3.5)
    fields.update(changes)
    return Clamp(**fields)


def test_design_values():
    print("checking the hand-computed design values")
    assert STRING_VT == pytest.approx(1.35118, abs=1e-5)
    assert TURN_ON_V == pytest.approx(2.57229, abs=1e-5)
    assert SHUNT_VT == pytest.approx(0.93444, abs=1e-5)


def test_turn_on_known_answer():
    print("turn-on of the subthreshold clamp at code 0")
    assert subthreshold_clamp().turn_on_v(0, 27) == pytest.approx(2.57229, abs=0.2e-3)


def test_turn_on_series_resistance():
    print("a 1 kohm series resistance adds 1 mV at 1 uA")
    # Without DIBL, so that the shunt does not see the higher rail
    shunt = Mos(1.0, SHUNT_VT, 1.5)
    bare = subthreshold_clamp(shunt=shunt).turn_on_v(0, 27)
    assert subthreshold_clamp(shunt=shunt, series_ohm=1e3).turn_on_v(0, 27) - bare == pytest.approx(1e-3, abs=1e-6)


def test_turn_on_catches_doubled_shunt():
    print("twice the shunt current lowers the turn-on by tens of millivolts")
    doubled = subthreshold_clamp(shunt=Mos(2.0, SHUNT_VT, 1.5, dibl=0.02)).turn_on_v(0, 27)
    assert doubled < 2.57229 - 5e-3


def test_leakage_known_answer():
    print("leakage of the subthreshold clamp at code 0 and a 2.2 V rail")
    # 15 nA in the string plus exp((0.1035 - Vt + 0.02 * 2.2) / (1.5 Ut)) = 1.5526 nA in the shunt
    shunt_a = math.exp((0.1035 - SHUNT_VT + 0.02 * 2.2) / (1.5 * UT_27))
    assert shunt_a == pytest.approx(1.5526e-9, rel=1e-4)
    assert subthreshold_clamp().leakage_a(0, 27) == pytest.approx(16.5526e-9, rel=2e-3)


def test_leakage_catches_dibl_sign():
    print("a swapped DIBL sign cuts the shunt's share of the leakage tenfold")
    swapped = subthreshold_clamp(shunt=Mos(1.0, SHUNT_VT, 1.5, dibl=-0.02)).leakage_a(0, 27)
    assert swapped < 15.5e-9


def test_mos_strong_inversion_and_inverse():
    print("EKV current in strong inversion with mobility reduction, and its inverse")
    mos = Mos(1e-6, 0.5, 1.25, dibl=0.01, theta=0.5)
    slope_v = 2 * 1.25 * UT_27
    # 10 units of 2 n Ut above Vt at 1 V drain, F = 10 + ln(1 + exp(-10))
    gate = 0.5 - 0.01 + 10 * slope_v
    inversion = 10 + math.log1p(math.exp(-10))
    expected = 1e-6 * inversion ** 2 / (1 + 0.5 * slope_v * inversion)
    assert expected == pytest.approx(75.57e-6, rel=1e-3)
    assert mos.current(gate, 27, 1.0) == pytest.approx(expected, rel=1e-9)
    assert mos.gate_voltage(expected, 27, 1.0) == pytest.approx(gate, abs=1e-9)


def test_r3_codes():
    print("R3 = Ru (F + 31 - code) at codes 0, 31, 22, 1 and 16, with trim switches")
    clamp = subthreshold_clamp(unit_ohm=250e3, switch_ohm=(2e3, 5e3, 5e3, 5e3, 5e3))
    assert clamp.r3_ohm(0) == pytest.approx(34.5 * 250e3)
    assert clamp.r3_ohm(31) == pytest.approx(3.5 * 250e3 + 22e3)
    # Code 22 sets TRIM1, TRIM2 and TRIM4, so 3.5 + 1 + 8 units and three switches remain
    assert clamp.r3_ohm(0b10110) == pytest.approx(12.5 * 250e3 + 15e3)
    assert clamp.r3_ohm(1) == pytest.approx(33.5 * 250e3 + 2e3)
    assert clamp.r3_ohm(16) == pytest.approx(18.5 * 250e3 + 5e3)


def test_r3_fixed_part():
    print("a larger fixed part adds its units at every code")
    three, six = subthreshold_clamp(unit_ohm=250e3), subthreshold_clamp(unit_ohm=250e3, fixed_units=6)
    for code in (0, 13, 31):
        assert six.r3_ohm(code) - three.r3_ohm(code) == pytest.approx(2.5 * 250e3)
    # More of R3 turns the shunt on at less string current, so the turn-on falls
    assert six.turn_on_v(31, 27) < three.turn_on_v(31, 27)
    with pytest.raises(ValueError):
        three.r3_ohm(32)
    with pytest.raises(ValueError):
        three.r3_ohm(-1)


def test_turn_on_rises_with_code():
    print("the turn-on rises from code 0 to code 31")
    clamp = subthreshold_clamp()
    assert clamp.turn_on_v(31, 27) > clamp.turn_on_v(16, 27) > clamp.turn_on_v(0, 27)


def test_worst_in_both_orders():
    print("the worst error is picked by magnitude in either order")
    assert relations.worst([1.0, -3.0, 2.0]) == (3.0, 1)
    assert relations.worst([2.0, -3.0, 1.0]) == (3.0, 1)
    assert relations.worst([-2.5, 4.0]) == (4.0, 1)
    assert relations.worst([4.0, -2.5]) == (4.0, 0)


def test_read_sweep():
    print("reading a sweep file")
    table = relations.read_sweep(CASES / "relations_sweep.txt", ["gate_v", "current_a"])
    assert table["gate_v"] == [0.0, 0.1, 0.2]
    assert table["current_a"] == [1e-11, 1.5e-10, 2.3e-9]


@pytest.mark.parametrize("name, columns, words", [
    ("relations_missing.txt", ["gate_v"], "cannot read"),
    ("relations_garbled.txt", ["gate_v", "current_a"], "not a number"),
    ("relations_short_row.txt", ["gate_v", "current_a"], "fields"),
    ("relations_nan.txt", ["current_a"], "not finite"),
    ("relations_sweep.txt", ["gate_v", "source_gate_v"], "no column source_gate_v"),
])
def test_read_sweep_rejects(name, columns, words):
    print(f"rejecting {name}")
    with pytest.raises(SweepError, match=words):
        relations.read_sweep(CASES / name, columns)


def write_sweep(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def test_fit_clamp_recovers_devices(tmp_path):
    print("fitting sweeps drawn from known devices")
    string = Mos(2e-8, 0.65, 1.38, theta=0.3)
    one_shunt = Mos(1e-3, 0.70, 1.37, dibl=0.013, theta=1.0)
    temp = 60
    write_sweep(tmp_path / "string_60c.txt", ["v-sweep", "source_gate_v", "current_a"],
                [(v, v, string.current(v, temp)) for v in (0.2 + 0.01 * step for step in range(121))])
    for drain in (2.2, 2.8):
        write_sweep(tmp_path / f"shunt_60c_{drain:g}v.txt", ["v-sweep", "gate_v", "drain_v", "current_a"],
                    [(v, v, drain, one_shunt.current(v, temp, drain)) for v in (0.01 * step for step in range(121))])
    write_sweep(tmp_path / "unit_60c.txt", ["v-sweep", "unit_v", "current_a"],
                [(v, v, v / 120e3) for v in (0.01 * step for step in range(1, 71))])
    switches = (2e3, 4e3, 4.5e3, 5e3, 5.5e3)
    write_sweep(tmp_path / "switch_60c.txt", ["v-sweep", "drain_v", *relations.switch_columns()],
                [(v, v, *(v / ohm for ohm in switches)) for v in (0.001 * step for step in range(5, 51))])

    clamp = relations.fit_clamp(tmp_path, temp, (2.2, 2.8), 6.0, 10)
    assert clamp.unit_ohm == pytest.approx(120e3, rel=1e-9)
    assert clamp.fixed_units == 6.0
    assert clamp.switch_ohm == pytest.approx(switches, rel=1e-9)
    for current in (3e-9, 3e-8, 3e-7):
        assert clamp.string.gate_voltage(current, temp) == pytest.approx(string.gate_voltage(current, temp), abs=0.1e-3)
    # Ten instances carry ten times one instance's current
    for gate in (0.1, 0.3, 0.4):
        for drain in (2.2, 2.8):
            assert clamp.shunt.current(gate, temp, drain) == pytest.approx(10 * one_shunt.current(gate, temp, drain),
                                                                           rel=0.01)
    assert clamp.shunt.dibl == pytest.approx(0.013, abs=1e-3)


def test_fit_clamp_missing_sweep(tmp_path):
    print("a missing sweep stops the fit")
    with pytest.raises(SweepError, match="cannot read"):
        relations.fit_clamp(tmp_path, 27, (2.2, 2.8), 3.5, 10)


def read_case_core(**replace):
    text = (CASES / "core_extracted.spice").read_text()
    for old, new in replace.items():
        text = text.replace(old, new)
    return relations.read_core(text)


def test_read_core_from_an_extracted_netlist():
    print("reading the law's devices from a netlist whose R3 is drawn as bars")
    core = read_case_core()
    # Fixed part: three bars of 400 um; unit: two bars of 100 um, all 0.5 um wide
    assert core.fixed_units == pytest.approx(6.0, rel=1e-12)
    assert core.total_units == pytest.approx(37.0, rel=1e-12)
    assert [device.name for device in core.unit] == ["X41", "X42"]
    assert len(core.fixed) == 3
    assert core.shunt_instances == 2
    assert core.string.value("l") == pytest.approx(8e-6)
    assert core.string.value("w") == pytest.approx(1e-6)
    assert [device.name for device in core.switches] == ["X50", "X51", "X52", "X53", "X54"]
    assert core.speedup.value("w") == pytest.approx(36.5e-6)
    lines = relations.chain(core.unit, "unit", "0", "unit")
    assert lines == ["xunit0 unit unit_1 0 rppd l=100u w=0.5u", "xunit1 unit_1 0 0 rppd l=100u w=0.5u"]


def test_read_core_from_the_schematic():
    print("reading the law's devices from cells/clamp_core.spice")
    core = relations.read_core((ROOT / "cells" / "clamp_core.spice").read_text())
    assert core.fixed_units > 0
    assert core.total_units == pytest.approx(core.fixed_units + 31, rel=1e-3)
    assert core.shunt_instances == 10
    assert core.ports[:2] == ["vrect", "gate"]


def test_read_core_leaves_swapped_trim_gates_to_the_model():
    print("swapped TRIM3 and TRIM4 gates keep F, so the model bench still reads the binary law")
    swapped = read_case_core(**{"seg16 TRIM4 seg8": "seg16 TRIM3 seg8", "seg8 TRIM3 seg4": "seg8 TRIM4 seg4"})
    assert swapped.fixed_units == pytest.approx(6.0, rel=1e-12)
    assert swapped.switches[3].nodes[0] == "seg16"


@pytest.mark.parametrize("replace, words", [
    ({".subckt clamp_core VRECT GATE": ".subckt clamp_core VRECT"}, "no GATE port"),
    ({"X18 seg8 seg4 VSS rppd l=1600u": "X18 seg8 seg4 VSS rppd l=2000u"}, "not F"),
    ({"seg1 TRIM0 VSS": "seg1 TRIM1 VSS"}, "TRIM0"),
    ({"X30 VRECT GATE cap_cmim": "X30 VRECT net_x cap_cmim"}, "capacitors"),
    ({".subckt clamp_core": ".subckt other_core"}, "no subcircuit"),
    ({"X14 net_b net_c VSS rppd l=400u w=0.5u": "X14 net_b net_c VSS rppd l=400u w=0.5u b=1"}, "bent"),
])
def test_read_core_rejects(replace, words):
    print(f"rejecting a core netlist: {words}")
    with pytest.raises(relations.NetlistError, match=words):
        read_case_core(**replace)


def test_spice_numbers():
    print("reading SPICE numbers with their scale")
    assert relations.spice_number("0.2404m") == pytest.approx(0.2404e-3)
    assert relations.spice_number("72.99999u") == pytest.approx(72.99999e-6)
    assert relations.spice_number("1meg") == pytest.approx(1e6)
    assert relations.spice_number("25.3n") == pytest.approx(25.3e-9)
    assert relations.spice_number("1k") == pytest.approx(1e3)
    with pytest.raises(relations.NetlistError):
        relations.spice_number("l=3u")
