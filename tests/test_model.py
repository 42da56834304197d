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

# Loads and trim sources that both decks give the macro
LOADS = """rvref vref 0 10k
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
"""

DECK = """* model against the relations
.model cerap_check cerap {card}
.temp {temp}
nmacro la lb vrect vcore vref ref_ok porn trim0 trim1 trim2 trim3 trim4 test 0 cerap_check
iforce 0 vrect dc 1u
rtest vrect test 1k
rla la 0 10g
rlb lb 0 10g
""" + LOADS + """{steps}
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


LIMITER_DECK = """* limiter of the model against the relations
.model cerap_check cerap {card}
.temp 27
nmacro la lb vrect vcore vref ref_ok porn trim0 trim1 trim2 trim3 trim4 test 0 cerap_check
vforce vrect 0 dc {rail}
vla la 0 dc {la}
vlb lb 0 dc {lb}
vtest test 0 dc 0
""" + LOADS + """op
print i(vla) i(vlb) i(vforce)
alter vtest dc={rail}
op
print i(vla) i(vlb) i(vforce)
.endc
.end
"""


def limiter_currents(osdi, parameters, rail, la, lb, folder):
    # Sinks and rail current with TEST low, then with TEST at the rail
    deck = folder / "limiter.sp"
    deck.write_text(LIMITER_DECK.format(card=bench.model_card(parameters), osdi=osdi, rail=rail, la=la, lb=lb))
    done = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.findall(r"^i\((vla|vlb|vforce)\) = ([-+0-9.eE]+)", done.stdout, re.M)
    assert len(found) == 6, done.stdout[-2000:]
    currents = [-float(value) for _, value in found]
    return currents[:3], currents[3:]


def test_limiter_sinks_follow_the_shunt(osdi, tmp_path):
    parameters = bench.read_parameters(CASES / "model_clamp_ss_cold.txt")
    parameters.update(series_ohm=0.0, limiter_gain=14.0, limiter_knee_v=0.2, limiter_supply_ratio=0.04)
    clamp = bench.clamp_of(parameters)
    rail, la, lb = 3.2, 1.5, 0.05
    run, test = limiter_currents(osdi, parameters, rail, la, lb, tmp_path)
    shunt = clamp.shunt_a(rail, 0, 27.0)
    string = clamp.rail_a(rail, 0, 27.0) - shunt
    print(f"shunt {shunt * 1e3:.4f} mA; run: LA {run[0] * 1e3:.4f} mA, LB {run[1] * 1e3:.4f} mA, "
          f"rail {run[2] * 1e3:.4f} mA; test: {test}")
    assert shunt > 1e-4
    # Each sink is 14 times the shunt, saturated on LA and in its knee on LB, beside the 0.9 uA floor
    floor = [0.9e-6 * math.tanh(volts / 0.1) for volts in (la, lb)]
    assert run[0] - floor[0] == pytest.approx(14.0 * shunt * math.tanh(la / 0.2), rel=1e-3)
    assert run[1] - floor[1] == pytest.approx(14.0 * shunt * math.tanh(lb / 0.2), rel=1e-3)
    assert run[2] == pytest.approx(string + 1.04 * shunt, rel=1e-3)
    # TEST high turns the sinks and their supply off
    assert test[0] == pytest.approx(floor[0], abs=1e-10)
    assert test[1] == pytest.approx(floor[1], abs=1e-10)
    assert test[2] == pytest.approx(string + shunt, rel=1e-3)


def test_clamp_with_a_larger_fixed_part(osdi, tmp_path):
    parameters = bench.read_parameters(CASES / "model_clamp_ss_cold.txt")
    parameters.update(fixed_units=8.0, unit_ohm=200e3)
    check_against_relations(osdi, parameters, 0.0, tmp_path)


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
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("2.000 1e-9 0.01\n2.005 nan 0.02\n")
    with pytest.raises(ValueError):
        bench.read_sweep(sweep)
    sweep.write_text("2.005 1e-9 0.01\n2.000 2e-9 0.02\n")
    with pytest.raises(ValueError):
        bench.read_sweep(sweep)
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
    fitted, worst = bench.fit_clamp(points, truth["unit_ohm"], truth["fixed_units"], 27.0)
    predicted = bench.clamp_of(fitted).rail_v(5e-3, 25, 27.0)
    expected = clamp.rail_v(5e-3, 25, 27.0)
    print(f"fit worst {worst * 1e3:.3f} mV; code 25 at 5 mA {predicted:.4f} V against {expected:.4f} V")
    assert worst < 1e-3
    assert abs(predicted - expected) < 2e-3


def test_gate_capacitances_known_answer():
    # Speed-up 2 pF and 2.5 pF more from the rail to the gate, 12 pF to VSS, with R3 and the string's conductance
    hertz = 500e3
    omega = 2 * math.pi * hertz
    coupling, ground, speedup = 4.5e-12, 12e-12, 2e-12
    total = 1 / 3e6 + 1e-7 + 1j * omega * (coupling + ground)
    gate_response = 1 / total
    rail_response = (1e-7 + 1j * omega * coupling) / total
    found = bench.gate_capacitances(gate_response, rail_response, -1j * omega * speedup, hertz)
    print(found)
    assert found["speedup_f"] == pytest.approx(2e-12, rel=1e-9)
    assert found["overlap_f"] == pytest.approx(2.5e-12, rel=1e-9)
    assert found["gate_f"] == pytest.approx(12e-12, rel=1e-9)
    # A response of the wrong sign fails
    with pytest.raises(ValueError):
        bench.gate_capacitances(gate_response.conjugate(), rail_response, -1j * omega * speedup, hertz)


def rectifier_cycles(pass_ohm, pass_threshold, ground_ohm, ground_threshold, cycles=3, rail=3.2):
    # Half-sine pulses of 30 mA on LA in each cycle's first half, LB below VSS by the ground drop,
    # and LB the high input in the second half
    import numpy as np
    period = 8e-6
    times = np.linspace(0, cycles * period, cycles * 800 + 1)
    phase = np.mod(times, period) / period
    current = np.where(phase < 0.25, 0.03 * np.sin(4 * math.pi * phase), 0.0)
    la = np.where(current > 0, rail + pass_threshold + pass_ohm * current, np.where(phase < 0.5, rail - 1.0, 0.0))
    lb = np.where(current > 0, -(ground_threshold + ground_ohm * current), np.where(phase < 0.5, 1.0, rail))
    return times, la, lb, current, rail, period


def test_fit_rectifier_known_answer():
    found = bench.fit_rectifier(*rectifier_cycles(1.5, 0.004, 0.75, 0.002))
    print(found)
    assert found["rect_on_ohm"] == pytest.approx(1.5, rel=1e-6)
    assert found["rect_threshold_v"] == pytest.approx(0.004, abs=1e-9)
    assert found["ground_on_ohm"] == pytest.approx(0.75, rel=1e-6)
    assert found["ground_threshold_v"] == pytest.approx(0.002, abs=1e-9)
    assert found["pulse_peak_a"] == pytest.approx(0.03, rel=1e-3)
    # A negative intercept gives a line through the origin
    through = bench.fit_rectifier(*rectifier_cycles(1.5, -0.004, 0.75, 0.0))
    assert through["rect_threshold_v"] == 0.0
    assert 1.2 < through["rect_on_ohm"] < 1.5


def test_fit_rectifier_leaves_out_the_reverse_current():
    # A 25 mA reverse spike while LB is high must not enter the fit
    times, la, lb, current, rail, period = rectifier_cycles(1.5, 0.004, 0.75, 0.002)
    phase = (times % period) / period
    current = current + 0.025 * ((phase > 0.76) & (phase < 0.78))
    found = bench.fit_rectifier(times, la, lb, current, rail, period)
    assert found["rect_on_ohm"] == pytest.approx(1.5, rel=1e-6)
    assert found["pulse_peak_a"] == pytest.approx(0.03, rel=1e-3)


def test_fit_rectifier_rejects():
    import numpy as np
    times, la, lb, current, rail, period = rectifier_cycles(1.5, 0.0, 0.75, 0.0)
    with pytest.raises(ValueError):
        bench.fit_rectifier(times, la, lb, current * 0.01, rail, period)
    with pytest.raises(ValueError):
        bench.fit_rectifier(times[:5], la[:5], lb[:5], current[:5], rail, period)
    with pytest.raises(ValueError):
        bench.fit_rectifier(times, 2 * rail - la, lb, current, rail, period)
    assert np.all(np.isfinite(la))


def limiter_sweeps(gain, supply_ratio):
    # Shunt I = 1 nA exp(Vg / 50 mV); the limiter swept over the same gate
    import numpy as np
    core_gate = np.linspace(0.2, 0.9, 141)
    shunt = 1e-9 * np.exp(core_gate / 0.05)
    gate = np.linspace(0.0, 1.0, 501)
    sink = gain * 1e-9 * np.exp(gate / 0.05)
    return gate, sink, supply_ratio * sink / gain, core_gate, shunt


def test_fit_limiter_gain_known_answer():
    gain, supply, gains, supplies = bench.fit_limiter_gain(*limiter_sweeps(14.0, 0.04), bench.GAIN_CURRENTS_A)
    print(f"gain {gain:.4f}, supply {supply:.5f}")
    assert gain == pytest.approx(14.0, rel=1e-3)
    assert supply == pytest.approx(0.04, rel=1e-3)
    assert len(gains) == len(bench.GAIN_CURRENTS_A)
    # The geometric mean of 10 and 20 is 14.14, not their arithmetic 15
    import numpy as np
    gate, sink, supply_a, core_gate, shunt = limiter_sweeps(10.0, 0.04)
    sink = sink * np.where(gate < 0.5, 1.0, 2.0)
    mixed, _, _, _ = bench.fit_limiter_gain(gate, sink, supply_a, core_gate, shunt, (1e-6, 1e-3))
    assert mixed == pytest.approx(math.sqrt(200), rel=1e-3)


def test_fit_limiter_gain_rejects():
    gate, sink, supply, core_gate, shunt = limiter_sweeps(14.0, 0.04)
    with pytest.raises(ValueError):
        bench.fit_limiter_gain(gate[::-1], sink, supply, core_gate, shunt, bench.GAIN_CURRENTS_A)
    with pytest.raises(ValueError):
        bench.fit_limiter_gain(gate, sink, supply, core_gate, shunt, (1.0,))
    with pytest.raises(ValueError):
        bench.fit_limiter_gain(gate, -sink, supply, core_gate, shunt, bench.GAIN_CURRENTS_A)


def test_fit_knee_known_answer():
    import numpy as np
    drain = np.linspace(0, 1.6, 321)
    knee, misfit = bench.fit_knee(drain, 0.013 * np.tanh(drain / 0.2))
    print(f"knee {knee:.5f} V, misfit {misfit:.2e}")
    assert knee == pytest.approx(0.2, rel=1e-4)
    assert misfit < 1e-6
    assert bench.fit_knee(drain, 0.013 * np.tanh(drain / 0.05))[0] == pytest.approx(0.05, rel=1e-4)
    with pytest.raises(ValueError):
        bench.fit_knee(drain, -0.013 * np.tanh(drain / 0.2))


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


def test_stall_counts_ref_ok_edges():
    import numpy as np
    times = np.linspace(0, 1e-3, 10001)
    vrect = np.full_like(times, 1.8)
    # REF_OK rises every 10 us from 0.85 ms and stays high for 5 us
    ref_ok = np.where((times > 0.85e-3) & (np.mod(times, 10e-6) < 5e-6), 1.8, 0.0)
    record = {"time": times, "vrect": vrect, "vcore": vrect * 0, "por_n": vrect * 0, "ref_ok": ref_ok,
              "envelope": vrect * 0}
    found = envelope.stall(record, (0.84e-3, 0.97e-3))
    print(found)
    assert found["stall_ref_ok_rises"] == 12
    assert found["stall_vrect_min_v"] == pytest.approx(1.8)
    assert found["released"] == 0
    with pytest.raises(ValueError):
        envelope.stall(record, (0.84e-3, 2e-3))


def test_coil_check_against_a_known_swing():
    import numpy as np
    tau, peak = 50.6e-6, 12.0
    times = np.linspace(0, 1e-3, 200001)
    ramp = times / 5e-3
    # A ramp's exact lag: A = peak (t - tau (1 - exp(-t / tau))) / 5 ms
    swing = peak * (times - tau * (1 - np.exp(-times / tau))) / 5e-3
    coil = swing * np.sin(2 * math.pi * 125e3 * times)
    worst, cycles = envelope.coil_check(times, coil, ramp, peak, tau)
    print(f"exact swing: worst {worst * 100:+.3f} %, {cycles} cycles")
    assert abs(worst) < 2e-3
    assert cycles > 50
    low, _ = envelope.coil_check(times, 0.95 * coil, ramp, peak, tau)
    assert low == pytest.approx(-0.05, abs=2e-3)
    # Read against the envelope without its lag, the copy looks 10 % low at 0.5 ms
    unlagged, _ = envelope.coil_check(times, coil, ramp, peak, 1e-9)
    assert unlagged < -0.05
    with pytest.raises(ValueError):
        envelope.coil_check(times, coil, ramp * 0, peak, tau)


def test_coil_constants_of_the_benches():
    resistance, capacitance = envelope.coil_constants()
    assert resistance == pytest.approx(1e3)
    assert capacitance == pytest.approx(25.3e-9)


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
