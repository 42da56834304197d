"""Tests of the Verilog-A model and the model bench's measurements"""

import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CODES = (0, 7, 25, 31)
CURRENTS_A = (1e-6, 1e-4, 1e-3, 5e-3, 1e-2)
VLOGIC = 1.2

DECK = """* model against the relations
.model cerap_check cerap {card}
.temp {temp}
nmacro la lb vrect vcore vref ref_ok porn trim0 trim1 trim2 trim3 trim4 test 0 cerap_check
iforce 0 vrect dc 1u
rtest vrect test 1k
rla la 0 10g
rlb lb 0 10g
rvref vref 0 10k
rref_ok ref_ok 0 1k
rcore vcore 0 120k
rporn porn 0 1meg
vbit0 trim0 0 dc 0
vbit1 trim1 0 dc 0
vbit2 trim2 0 dc 0
vbit3 trim3 0 dc 0
vbit4 trim4 0 dc 0
.control
pre_osdi {osdi}
set num_threads=1
{steps}
.endc
.end
"""


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not installed, and the model cannot be checked without it")
    return found


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "cerap.osdi"
    print(f"compiling model/cerap.va into {target}")
    done = subprocess.run([tool("openvaf"), str(ROOT / "model" / "cerap.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert target.is_file()
    return target


def model_rails(osdi, parameters, temp_c, folder):
    # Force each current with the TRIM pins at each code and read the rail
    steps = []
    for code in CODES:
        for bit in range(5):
            steps.append(f"alter vbit{bit} dc={VLOGIC * ((code >> bit) & 1)}")
        for current in CURRENTS_A:
            steps.append(f"alter iforce dc={current:g}\nop\nprint v(vrect)")
    deck = folder / "check.sp"
    deck.write_text(DECK.format(card=bench.model_card(parameters), temp=f"{temp_c:g}", osdi=osdi,
                                steps="\n".join(steps)))
    done = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"^Error", done.stdout, re.M), done.stdout[-2000:]
    rails = [float(value) for value in re.findall(r"^v\(vrect\) = ([-+0-9.eE]+)", done.stdout, re.M)]
    assert len(rails) == len(CODES) * len(CURRENTS_A), done.stdout[-2000:]
    return {(code, current): rails.pop(0) for code in CODES for current in CURRENTS_A}


def check_against_relations(osdi, parameters, temp_c, folder):
    clamp = bench.clamp_of(parameters)
    rails = model_rails(osdi, parameters, temp_c, folder)
    worst = 0.0
    for (code, current), volts in rails.items():
        law = clamp.rail_v(current, code, temp_c)
        print(f"code {code:2d} at {current * 1e3:7.3f} mA: model {volts:.6f} V, relations {law:.6f} V")
        worst = max(worst, abs(volts - law))
    print(f"worst difference {worst * 1e6:.1f} uV")
    assert worst < 1e-4
    return rails


def test_clamp_matches_relations_at_ss_cold_fit(osdi, tmp_path):
    parameters = bench.read_parameters(CASES / "model_clamp_ss_cold.txt")
    rails = check_against_relations(osdi, parameters, 0.0, tmp_path)
    # The rail rises with the code and the current
    assert rails[(31, 1e-6)] > rails[(25, 1e-6)] > rails[(7, 1e-6)] > rails[(0, 1e-6)]
    assert rails[(0, 1e-2)] > rails[(0, 5e-3)] > rails[(0, 1e-6)]


def test_clamp_matches_relations_with_mobility_dibl_and_switches(osdi, tmp_path):
    parameters = bench.read_parameters(CASES / "model_clamp_ss_cold.txt")
    parameters.update(shunt_spec_a=5e-3, shunt_threshold_v=0.8, shunt_dibl=0.03, shunt_theta=0.4,
                      string_theta=0.2, series_ohm=3.0, switch0_ohm=6e3, switch1_ohm=3e3, switch2_ohm=3e3,
                      switch3_ohm=3e3, switch4_ohm=20e3)
    clamp = bench.clamp_of(parameters)
    clamp.string.theta = 0.2
    rails = model_rails(osdi, parameters, 27.0, tmp_path)
    worst = max(abs(volts - clamp.rail_v(current, code, 27.0)) for (code, current), volts in rails.items())
    print(f"worst difference with mobility, DIBL and switch terms {worst * 1e6:.1f} uV")
    assert worst < 1e-4


def test_rail_at_reads_an_exponential_exactly():
    # I = 1 nA exp((V - 2) / 50 mV), sampled every 5 mV
    volts = [2.0 + 0.005 * step for step in range(200)]
    amps = [1e-9 * math.exp((value - 2.0) / 0.05) for value in volts]
    import numpy as np
    reading = bench.rail_at(np.array(volts), np.array(amps), 1e-6)
    expected = 2.0 + 0.05 * math.log(1000)
    print(f"rail at 1 uA {reading:.6f} V, expected {expected:.6f} V")
    assert abs(reading - expected) < 1e-6
    doubled = bench.rail_at(np.array(volts), np.array(amps), 2e-6)
    assert abs(doubled - reading - 0.05 * math.log(2)) < 1e-6


def test_rail_at_fails_outside_the_sweep():
    import numpy as np
    volts = np.array([2.0, 2.1, 2.2])
    amps = np.array([1e-7, 1e-6, 1e-5])
    with pytest.raises(ValueError):
        bench.rail_at(volts, amps, 1e-3)
    with pytest.raises(ValueError):
        bench.rail_at(volts, amps, 1e-8)


def test_garbled_or_missing_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        bench.read_sweep(CASES / "model_sweep_garbled.txt")
    with pytest.raises(FileNotFoundError):
        bench.read_sweep(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        bench.read_parameters(CASES / "model_clamp_garbled.txt")
    short = tmp_path / "short.txt"
    short.write_text("unit_ohm = 125000\n")
    with pytest.raises(ValueError):
        bench.read_parameters(short)


def test_fit_recovers_a_known_clamp():
    # Points from a known law at codes 0 and 31; the fit must predict code 25 at 5 mA
    truth = bench.read_parameters(CASES / "model_clamp_ss_cold.txt")
    truth.update(shunt_spec_a=5e-3, shunt_threshold_v=0.8, shunt_dibl=0.03, shunt_theta=0.4)
    clamp = bench.clamp_of(truth)
    currents = [1e-6 * 10 ** (step / 2) for step in range(9)]
    points = [(code, current, clamp.rail_v(current, code, 27.0)) for code in (0, 31) for current in currents]
    fitted, worst = bench.fit_clamp(points, truth["unit_ohm"], 27.0)
    predicted = bench.clamp_of(fitted).rail_v(5e-3, 25, 27.0)
    expected = clamp.rail_v(5e-3, 25, 27.0)
    print(f"fit worst {worst * 1e3:.3f} mV; code 25 at 5 mA {predicted:.4f} V against {expected:.4f} V")
    assert worst < 1e-3
    assert abs(predicted - expected) < 2e-3


envelope_spec = importlib.util.spec_from_file_location("envelope", ROOT / "model" / "envelope.py")
envelope = importlib.util.module_from_spec(envelope_spec)
envelope_spec.loader.exec_module(envelope)


def power_up(release_s, assert_s, leave_s, off_s=6e-3, again_s=7.1e-3):
    # A made-up record: POR_N and VCORE step with 1 us edges at the given times
    import numpy as np
    times = np.linspace(0, 10e-3, 100001)

    def edge(at, rising):
        step = np.clip((times - at) / 1e-6 + 0.5, 0, 1)
        return step if rising else 1 - step

    por_n = 1.2 * edge(release_s, True) * (edge(assert_s, False) + edge(again_s, True))
    vcore = 1.2 * edge(0.5e-3, True) * (0.8 + 0.2 * (edge(leave_s, False) + edge(again_s - 50e-6, True)))
    vrect = 3.3 - 1.5 * edge(off_s, True) * (times < 7e-3)
    zeros = np.zeros_like(times)
    return {"time": times, "vrect": vrect, "vcore": vcore, "por_n": por_n, "ref_ok": zeros, "envelope": zeros}


def test_crossing_finds_edges_in_each_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert envelope.crossing(times, values, 0.25, rising=True) == pytest.approx(0.25)
    assert envelope.crossing(times, values, 0.25, rising=False) == pytest.approx(1.75)
    assert envelope.crossing(times, values, 0.25, rising=True, after=1.0) == pytest.approx(2.25)
    assert envelope.crossing(times, values, 2.0, rising=True) is None


def test_dropout_order_in_both_orders():
    first = envelope.measure(power_up(1e-3, 6.05e-3, 6.06e-3), off_at=6e-3)
    print(f"reset first: {first}")
    assert first["release_us"] == pytest.approx(1000, abs=0.1)
    assert first["vcore_release_v"] == pytest.approx(1.2, abs=1e-3)
    assert first["dropout_assert_us"] == pytest.approx(50, abs=0.1)
    assert first["dropout_vcore_leaves_us"] == pytest.approx(60, abs=0.5)
    assert first["dropout_reset_first"] == 1
    assert first["vrect_peak_v"] == pytest.approx(3.3)
    late = envelope.measure(power_up(1e-3, 6.06e-3, 6.05e-3), off_at=6e-3)
    print(f"reset late: {late}")
    assert late["dropout_reset_first"] == 0
    assert late["dropout_assert_us"] > late["dropout_vcore_leaves_us"]


def test_envelope_inputs_that_must_fail():
    import numpy as np
    record = power_up(1e-3, 6.05e-3, 6.06e-3)
    record["por_n"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        envelope.measure(record)
    with pytest.raises(ValueError):
        envelope.read_record(CASES / "envelope_garbled.txt")
    with pytest.raises(FileNotFoundError):
        envelope.read_record(CASES / "absent.txt")
