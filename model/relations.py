"""Cerap clamp relations"""

import math
from dataclasses import dataclass

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
STRING_DEVICES = 3
FIXED_UNITS = 7
SEGMENT_UNITS = (2, 4, 8, 16, 32)  # TRIM0 to TRIM4; a set bit shorts its segment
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
    unit_ohm: float  # one R3 unit
    series_ohm: float = 0.0
    switch_ohm: tuple = (0.0,) * len(SEGMENT_UNITS)  # on-resistance of each trim switch, TRIM0 first

    def r3_ohm(self, code):
        # A set bit replaces its segment by its switch, about 2.5 % of R3 at code 31
        units = FIXED_UNITS + sum(size for bit, size in enumerate(SEGMENT_UNITS) if not (code >> bit) & 1)
        switches = sum(ohm for bit, ohm in enumerate(self.switch_ohm) if (code >> bit) & 1)
        return self.unit_ohm * units + switches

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

    def rail_a(self, rail_v, code, temp_c):
        # Solve 3 Vsg(Vg / R3) + Vg = V for the gate, then I = Vg / R3 + I_shunt(Vg, V); Rs is neglected here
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
        gate = 0.5 * (low + high)
        return gate / r3 + self.shunt.current(gate, temp_c, rail_v)

    def leakage_a(self, code, temp_c, rail_v=LEAKAGE_RAIL_V):
        return self.rail_a(rail_v, code, temp_c)


# ---- device sweeps and the fit -----------------------------------------------------------

SHUNT_INSTANCES = 10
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


def fit_shunt(gate_v, current_a, drain_v, temp_c, instances=SHUNT_INSTANCES):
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


def fit_switches(drain_v, narrow_a, wide_a):
    # TRIM0's switch is the wide one, twice the others
    narrow, wide = (through_origin(drain_v, current, SWITCH_RANGE_V, "switch") for current in (narrow_a, wide_a))
    return (wide,) + (narrow,) * (len(SEGMENT_UNITS) - 1)


def fit_clamp(folder, temp_c, drains_v):
    # Fit the clamp's law at one temperature from the sweep files in folder
    string = read_sweep(f"{folder}/{sweep_name('string', temp_c)}", ["source_gate_v", "current_a"])
    gate, current, drain = [], [], []
    for drain_v in drains_v:
        shunt = read_sweep(f"{folder}/{sweep_name('shunt', temp_c, drain_v)}", ["gate_v", "drain_v", "current_a"])
        gate += shunt["gate_v"]
        current += shunt["current_a"]
        drain += shunt["drain_v"]
    unit = read_sweep(f"{folder}/{sweep_name('unit', temp_c)}", ["unit_v", "current_a"])
    switch = read_sweep(f"{folder}/{sweep_name('switch', temp_c)}", ["drain_v", "narrow_a", "wide_a"])
    return Clamp(string=fit_string(string["source_gate_v"], string["current_a"], temp_c),
                 shunt=fit_shunt(gate, current, drain, temp_c),
                 unit_ohm=fit_unit(unit["unit_v"], unit["current_a"]),
                 switch_ohm=fit_switches(switch["drain_v"], switch["narrow_a"], switch["wide_a"]))


def worst(errors):
    # Largest error by magnitude and its index; the first wins a tie
    index = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return abs(errors[index]), index


def describe(clamp, temp_c):
    # Words only, no "name = value", so that no line reads as a figure
    string, shunt = clamp.string, clamp.shunt
    return (f"{temp_c:g} C: string Is {string.spec_a:.4g} A, Vt {string.threshold_v:.4f} V, n {string.slope:.4f}, "
            f"theta {string.theta:.4g} 1/V; shunt (ten) Is {shunt.spec_a:.4g} A, Vt {shunt.threshold_v:.4f} V, "
            f"n {shunt.slope:.4f}, DIBL {shunt.dibl:.4f} V/V, theta {shunt.theta:.4g} 1/V; "
            f"R3 unit {clamp.unit_ohm / 1e3:.3f} kohm; trim switches {clamp.switch_ohm[1] / 1e3:.3f} kohm, "
            f"TRIM0's {clamp.switch_ohm[0] / 1e3:.3f} kohm")
