"""Cerap clamp relations"""

import heapq
import math
import re
from dataclasses import dataclass

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
STRING_DEVICES = 3
SEGMENT_UNITS = (1, 2, 4, 8, 16)  # TRIM0 to TRIM4; a set bit shorts its segment
FULL_CODE = sum(SEGMENT_UNITS)
TURN_ON_A = 1e-6
LEAKAGE_RAIL_V = 2.2


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def softplus(x):
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def softplus_inverse(f):
    return f + math.log(-math.expm1(-f))


@dataclass
class Mos:
    """EKV forward current: I = Is * F^2 / (1 + theta * 2 n Ut F), F = ln(1 + exp((Vgs - Vt) / (2 n Ut)))."""

    spec_a: float  # Is, A
    threshold_v: float  # Vt at zero drain voltage, V
    slope: float  # n
    dibl: float = 0.0  # Vt = threshold_v - dibl * Vds, V/V
    theta: float = 0.0  # mobility reduction, 1/V

    def current(self, vgs, temp_c, vds=0.0):
        ut = thermal_voltage(temp_c)
        overdrive = vgs - (self.threshold_v - self.dibl * vds)
        f = softplus(overdrive / (2 * self.slope * ut))
        return self.spec_a * f * f / (1 + self.theta * 2 * self.slope * ut * f)

    def gate_voltage(self, current, temp_c, vds=0.0):
        # Invert the law for theta = 0, then correct for theta by a fixed point
        ut = thermal_voltage(temp_c)
        f = math.sqrt(current / self.spec_a)
        for _ in range(50):
            f_next = math.sqrt(current * (1 + self.theta * 2 * self.slope * ut * f) / self.spec_a)
            if abs(f_next - f) < 1e-12 * max(f, 1e-30):
                break
            f = f_next
        return self.threshold_v - self.dibl * vds + 2 * self.slope * ut * softplus_inverse(f)


@dataclass
class Clamp:
    """Diode string, tapped R3 and shunt, with the model's series resistance."""

    string: Mos
    shunt: Mos
    unit_ohm: float  # Ru, the segment of TRIM0
    fixed_units: float  # F, the part of R3 that no switch shorts, in units
    series_ohm: float = 0.0
    switch_ohm: tuple = (0.0,) * len(SEGMENT_UNITS)  # on-resistance of each trim switch, TRIM0 first

    def r3_ohm(self, code):
        # R3 = Ru (F + 31 - code), and each set bit adds its switch, about 2 % of R3 at code 31
        if not 0 <= code <= FULL_CODE:
            raise ValueError(f"code {code} is outside 0 to {FULL_CODE}")
        switches = sum(ohm for bit, ohm in enumerate(self.switch_ohm) if (code >> bit) & 1)
        return self.unit_ohm * (self.fixed_units + FULL_CODE - code) + switches

    def string_voltage(self, string_a, temp_c):
        # Each pMOS sits in its own well, so the three drops are equal
        return STRING_DEVICES * self.string.gate_voltage(string_a, temp_c)

    def rail_v(self, rail_a, code, temp_c):
        # Solve Vg / R3 + I_shunt(Vg, V) = I for the shunt gate, then V = 3 Vsg + Vg + I Rs
        r3 = self.r3_ohm(code)
        rail = 2.8
        for _ in range(30):
            low, high = 0.0, rail_a * r3
            for _ in range(200):
                gate = 0.5 * (low + high)
                if gate / r3 + self.shunt.current(gate, temp_c, rail) > rail_a:
                    high = gate
                else:
                    low = gate
            gate = 0.5 * (low + high)
            rail_next = self.string_voltage(gate / r3, temp_c) + gate + rail_a * self.series_ohm
            if abs(rail_next - rail) < 1e-7:
                return rail_next
            rail = rail_next
        return rail

    def turn_on_v(self, code, temp_c):
        return self.rail_v(TURN_ON_A, code, temp_c)

    def gate_v(self, rail_v, code, temp_c):
        # Solve 3 Vsg(Vg / R3) + Vg = V for the gate; Rs is neglected here
        r3 = self.r3_ohm(code)
        low, high = 0.0, rail_v
        for _ in range(200):
            gate = 0.5 * (low + high)
            if gate <= 0:
                low = gate
                continue
            if self.string_voltage(gate / r3, temp_c) + gate > rail_v:
                high = gate
            else:
                low = gate
        return 0.5 * (low + high)

    def shunt_a(self, rail_v, code, temp_c):
        return self.shunt.current(self.gate_v(rail_v, code, temp_c), temp_c, rail_v)

    def rail_a(self, rail_v, code, temp_c):
        # The string's current, which is R3's, and the shunt's
        gate = self.gate_v(rail_v, code, temp_c)
        return gate / self.r3_ohm(code) + self.shunt.current(gate, temp_c, rail_v)

    def leakage_a(self, code, temp_c, rail_v=LEAKAGE_RAIL_V):
        return self.rail_a(rail_v, code, temp_c)


# ---- the clamp core's netlist ------------------------------------------------------------

RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
SI_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LAW_TOLERANCE = 0.02  # R3 from the gate to VSS against F + 31 units


class NetlistError(ValueError):
    pass


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found[1]) * SI_SCALE.get(found[2], 1.0)


@dataclass
class Device:
    """One subcircuit instance of a kit device, nodes in lower case."""

    name: str
    nodes: list
    model: str
    parameters: str

    def value(self, key, default=None):
        found = re.search(rf"(?:^|\s){re.escape(key)}\s*=\s*(\S+)", self.parameters, re.I)
        if found:
            return spice_number(found[1])
        if default is None:
            raise NetlistError(f"{self.name} has no {key}")
        return default

    def line(self, name, nodes):
        return f"{name} {' '.join(nodes)} {self.model} {self.parameters}"

    def squares(self):
        # Straight bars only, so that l / w is the resistor's length in squares
        if self.value("b", 0.0) != 0:
            raise NetlistError(f"{self.name} is bent (b != 0), and its squares are not l / w")
        return self.value("l") / self.value("w")


def subcircuit(text, name):
    # Ports and instances of one subcircuit, continuation lines joined and comments dropped
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices = None, []
    for line in lines:
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            continue
        if words[0].lower().startswith(".ends"):
            break
        if not words[0].lower().startswith("x"):
            continue
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if first >= 3:
            devices.append(Device(words[0], [word.lower() for word in words[1:first - 1]], words[first - 1].lower(),
                                  " ".join(words[first:])))
    if ports is None:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return ports, devices


def resistor_path(resistors, start, targets):
    # Shortest chain of resistors from start to the nearest of targets, in squares, start first
    best, previous, queue = {start: 0.0}, {}, [(0.0, start)]
    while queue:
        squares, node = heapq.heappop(queue)
        if squares > best[node]:
            continue
        if node in targets:
            path = []
            while node != start:
                node, device = previous[node]
                path.append(device)
            return squares, path[::-1]
        for device in resistors:
            if node not in device.nodes[:2]:
                continue
            other = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
            total = squares + device.squares()
            if total < best.get(other, math.inf):
                best[other], previous[other] = total, (node, device)
                heapq.heappush(queue, (total, other))
    raise NetlistError(f"no resistor path from {start} to {' or '.join(sorted(targets))}")


@dataclass
class CoreNetlist:
    """The devices of clamp_core that set its law, read from its schematic or extracted netlist."""

    ports: list
    string: Device  # the pMOS whose source is on the rail
    shunt: Device  # one shunt instance
    shunt_instances: int
    switches: tuple  # TRIM0 to TRIM4
    unit: list  # resistors of TRIM0's segment
    fixed: list  # resistors from the gate to the top of the segments
    speedup: Device
    fixed_units: float  # F
    total_units: float  # R3 at code 0, F + 31 by design


def read_core(text, name="clamp_core"):
    ports, devices = subcircuit(text, name)
    rail, ground = ports[0], ports[-1]
    if "gate" not in ports:
        raise NetlistError(f"{name} has no GATE port (ports {' '.join(ports)})")
    gate = "gate"
    resistors = [device for device in devices if device.model in RESISTOR_MODELS and device.nodes[0] != device.nodes[1]]
    mos = [device for device in devices if device.model.endswith(("_nmos", "_pmos")) and len(device.nodes) == 4]

    # Find the string's top device and the shunt instances
    strings = [device for device in mos if device.model.endswith("_pmos") and device.nodes[2] == rail
               and device.nodes[0] == device.nodes[1]]
    shunts = [device for device in mos if device.model.endswith("_nmos") and device.nodes[:3] == [rail, gate, ground]]
    if not strings or not shunts:
        raise NetlistError(f"{name}: no diode-connected pMOS on {rail}, "
                           f"or no nMOS from {rail} to {ground} gated by {gate}")

    # Find each TRIM bit's switch, the unit between TRIM0's terminals and the fixed part above the segments
    switches = []
    for bit in range(len(SEGMENT_UNITS)):
        found = [device for device in mos if device.model.endswith("_nmos") and device.nodes[1] == f"trim{bit}"]
        if len(found) != 1:
            raise NetlistError(f"{name}: {len(found)} switches gated by TRIM{bit}, expected one")
        switches.append(found[0])
    unit_squares, unit = resistor_path(resistors, switches[0].nodes[0], {switches[0].nodes[2]})
    terminals = {node for device in switches for node in (device.nodes[0], device.nodes[2])}
    fixed_squares, fixed = resistor_path(resistors, gate, terminals)
    total_squares, _ = resistor_path(resistors, gate, {ground})

    speedups = [device for device in devices
                if device.model.startswith("cap_") and set(device.nodes[:2]) == {rail, gate}]
    if len(speedups) != 1:
        raise NetlistError(f"{name}: {len(speedups)} capacitors from {rail} to {gate}, expected one")

    # Check the whole of R3 against the law, which reads only F and Ru
    fixed_units, total_units = fixed_squares / unit_squares, total_squares / unit_squares
    if abs(total_units / (fixed_units + FULL_CODE) - 1) > LAW_TOLERANCE:
        raise NetlistError(f"{name}: R3 is {total_units:.3f} units at code 0, not F + {FULL_CODE} = "
                           f"{fixed_units + FULL_CODE:.3f}")
    return CoreNetlist(ports, strings[0], shunts[0], len(shunts), tuple(switches), unit, fixed, speedups[0],
                       fixed_units, total_units)


def chain(devices, top, bottom, prefix):
    # Instance lines of a copy of a resistor chain between two new nodes, bodies on node 0
    nodes = [top] + [f"{prefix}_{index}" for index in range(1, len(devices))] + [bottom]
    return [device.line(f"x{prefix}{index}", [nodes[index], nodes[index + 1], "0"])
            for index, device in enumerate(devices)]


# ---- device sweeps and the fit -----------------------------------------------------------

# Fit ranges, the currents that the clamp's relations reach at the three corners
STRING_RANGE_A = (3e-9, 6e-7)  # per device, leakage at ss and 0 C to the turn-on at code 31
SHUNT_RANGE_A = (1e-11, 2e-6)  # per instance, 0.1 nA to 20 uA for the ten
UNIT_RANGE_V = (0.01, 0.7)
SWITCH_RANGE_V = (0.005, 0.05)


class SweepError(ValueError):
    pass


def read_sweep(path, columns):
    # Read a whitespace table whose first line names its columns, as ngspice's wrdata writes it
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise SweepError(f"{path}: cannot read the sweep ({error.strerror})") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 2:
        raise SweepError(f"{path}: no data")
    names = rows[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")
    table = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise SweepError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        for name in columns:
            text = row[names.index(name)]
            try:
                value = float(text)
            except ValueError:
                raise SweepError(f"{path}:{number}: {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise SweepError(f"{path}:{number}: {name} is not finite: {text!r}")
            table[name].append(value)
    return table


def sweep_name(device, temp_c, drain_v=None):
    name = f"{device}_{temp_c:g}c"
    return f"{name}_{drain_v:g}v.txt" if drain_v is not None else f"{name}.txt"


def log_error(mos, gate_v, current_a, drain_v, temp_c):
    return [math.log(mos.current(gate, temp_c, drain) / current)
            for gate, current, drain in zip(gate_v, current_a, drain_v)]


def within(current_a, bounds, *columns):
    keep = [index for index, current in enumerate(current_a) if bounds[0] <= current <= bounds[1]]
    return [[column[index] for index in keep] for column in columns]


def fit_string(source_gate_v, current_a, temp_c):
    # Fit Is, Vt, n and theta in log current over the string's range; the diode-connected
    # sweep holds Vsd = Vsg, so its DIBL is folded into the other parameters
    from scipy.optimize import least_squares

    gate, current = within(current_a, STRING_RANGE_A, source_gate_v, current_a)
    if len(gate) < 8:
        raise SweepError(f"string: {len(gate)} points in {STRING_RANGE_A} A, too few to fit")
    drain = [0.0] * len(gate)

    def residual(p):
        return log_error(Mos(math.exp(p[0]), p[1], p[2], 0.0, p[3]), gate, current, drain, temp_c)

    result = least_squares(residual, [math.log(2e-8), 0.7, 1.4, 0.1],
                           bounds=([math.log(1e-13), 0.0, 0.8, 0.0], [math.log(1e-3), 1.5, 4.0, 20.0]))
    if not result.success:
        raise SweepError(f"string: the fit did not converge ({result.message})")
    return Mos(math.exp(result.x[0]), result.x[1], result.x[2], 0.0, result.x[3])


def fit_shunt(gate_v, current_a, drain_v, temp_c, instances):
    # Fit one instance in two steps, then scale Is by the instances. The clamp's range is
    # all subthreshold, where Is and Vt trade against each other, so Is and theta come from
    # the whole sweep first and Vt, n and DIBL are then fitted over the range alone.
    from scipy.optimize import least_squares

    bounds = ([math.log(1e-9), 0.0, 0.8, -0.2, 0.0], [math.log(10.0), 1.5, 4.0, 0.3, 20.0])
    whole = [column for column in zip(*[(g, i, d) for g, i, d in zip(gate_v, current_a, drain_v)
                                        if i >= SHUNT_RANGE_A[0]])]
    if not whole or len(whole[0]) < 8:
        raise SweepError("shunt: too few points above the range's lower end to fit")

    def residual_whole(p):
        return log_error(Mos(math.exp(p[0]), p[1], p[2], p[3], p[4]), *whole, temp_c)

    first = least_squares(residual_whole, [math.log(1e-3), 0.7, 1.4, 0.02, 1.0], bounds=bounds)
    spec_a, theta = math.exp(first.x[0]), first.x[4]

    gate, current, drain = within(current_a, SHUNT_RANGE_A, gate_v, current_a, drain_v)
    if len(gate) < 8 or len(set(drain)) < 2:
        raise SweepError("shunt: the range needs points at two drain voltages")

    def residual(p):
        return log_error(Mos(spec_a, p[0], p[1], p[2], theta), gate, current, drain, temp_c)

    result = least_squares(residual, first.x[1:4], bounds=(bounds[0][1:4], bounds[1][1:4]))
    if not (first.success and result.success):
        raise SweepError(f"shunt: the fit did not converge ({first.message}; {result.message})")
    return Mos(instances * spec_a, result.x[0], result.x[1], result.x[2], theta)


def through_origin(voltage, current_a, bounds, device):
    # Least-squares conductance through the origin, returned as a resistance
    points = [(v, i) for v, i in zip(voltage, current_a) if bounds[0] <= v <= bounds[1]]
    if len(points) < 2:
        raise SweepError(f"{device}: {len(points)} points in {bounds} V, too few to fit")
    conductance = sum(v * i for v, i in points) / sum(v * v for v, _ in points)
    if conductance <= 0:
        raise SweepError(f"{device}: conductance {conductance:g} S is not positive")
    return 1 / conductance


def fit_unit(unit_v, current_a):
    return through_origin(unit_v, current_a, UNIT_RANGE_V, "unit")


def fit_switches(drain_v, currents_a):
    # One resistance for each TRIM bit's switch, TRIM0 first
    return tuple(through_origin(drain_v, current, SWITCH_RANGE_V, f"switch {bit}")
                 for bit, current in enumerate(currents_a))


def switch_columns():
    return [f"switch{bit}_a" for bit in range(len(SEGMENT_UNITS))]


def fit_clamp(folder, temp_c, drains_v, fixed_units, instances):
    # Fit the clamp's law at one temperature from the sweep files in folder
    string = read_sweep(f"{folder}/{sweep_name('string', temp_c)}", ["source_gate_v", "current_a"])
    gate, current, drain = [], [], []
    for drain_v in drains_v:
        shunt = read_sweep(f"{folder}/{sweep_name('shunt', temp_c, drain_v)}", ["gate_v", "drain_v", "current_a"])
        gate += shunt["gate_v"]
        current += shunt["current_a"]
        drain += shunt["drain_v"]
    unit = read_sweep(f"{folder}/{sweep_name('unit', temp_c)}", ["unit_v", "current_a"])
    switch = read_sweep(f"{folder}/{sweep_name('switch', temp_c)}", ["drain_v", *switch_columns()])
    return Clamp(string=fit_string(string["source_gate_v"], string["current_a"], temp_c),
                 shunt=fit_shunt(gate, current, drain, temp_c, instances),
                 unit_ohm=fit_unit(unit["unit_v"], unit["current_a"]),
                 fixed_units=fixed_units,
                 switch_ohm=fit_switches(switch["drain_v"], [switch[name] for name in switch_columns()]))


def worst(errors):
    # Largest error by magnitude and its index; the first wins a tie
    index = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return abs(errors[index]), index


def describe(clamp, temp_c):
    # Words only, no "name = value", so that no line reads as a figure
    string, shunt = clamp.string, clamp.shunt
    switches = ", ".join(f"{ohm / 1e3:.3f}" for ohm in clamp.switch_ohm)
    return (f"{temp_c:g} C: string Is {string.spec_a:.4g} A, Vt {string.threshold_v:.4f} V, n {string.slope:.4f}, "
            f"theta {string.theta:.4g} 1/V; shunt (all instances) Is {shunt.spec_a:.4g} A, "
            f"Vt {shunt.threshold_v:.4f} V, n {shunt.slope:.4f}, DIBL {shunt.dibl:.4f} V/V, "
            f"theta {shunt.theta:.4g} 1/V; "
            f"R3 unit {clamp.unit_ohm / 1e3:.3f} kohm, fixed part {clamp.fixed_units:.4f} units; "
            f"trim switches TRIM0 to TRIM4 {switches} kohm")
