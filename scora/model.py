"""SCORA behavioural model."""

import dataclasses

import numpy
import scipy.constants
import scipy.linalg
import scipy.optimize
from numpy.polynomial import polynomial

from scora import measure

BOLTZMANN_V = scipy.constants.k / scipy.constants.e
BOLTZMANN = scipy.constants.k
KELVIN = scipy.constants.zero_Celsius
REFERENCE_C = 27.0

# Unit counts of the drawn core
DT2_UNITS = 8
R1_UNITS = 5
R2_UNITS = 19
TRIM_BITS = 4

OUTPUT_COUNT = 4
ALL_ENABLED = (True,) * OUTPUT_COUNT

# Temperature polynomials: the law's coefficients, the resistor and the mirror and op-amp terms
LAW_DEGREE = 3
RESISTOR_DEGREE = 2
BLOCK_DEGREE = 3

# A law fit that leaves more than this rms error in ln I is refused
LAW_TOLERANCE = 0.01

# A filter whose loss departs from a single pole by more than this is refused
FILTER_TOLERANCE = 0.05


def thermal_voltage(temp_c):
    return BOLTZMANN_V * (temp_c + KELVIN)


def in_temperature(coefficients, temp_c):
    """Polynomial in T - 27 C, lowest power first."""
    return polynomial.polyval(numpy.asarray(temp_c, dtype=float) - REFERENCE_C, coefficients)


# Resistors

@dataclasses.dataclass(frozen=True)
class Resistor:
    """One rppd unit, R(T) = R0 (1 + tc1 dT + tc2 dT^2)."""

    r0: float
    tc1: float
    tc2: float

    def __call__(self, temp_c, units=1):
        delta = temp_c - REFERENCE_C
        return units * self.r0 * (1 + self.tc1 * delta + self.tc2 * delta**2)


# DTMOST law

@dataclasses.dataclass(frozen=True)
class Dtmost:
    """One unit, I = exp(a0 + a1 V + a2 V^2) (1 - exp(-V / (kT/q))).

    a0 is ln Is, and a1 + 2 a2 V is 1 / (n kT/q), because the slope factor n
    of a DTMOST moves with its forward body bias V. Each coefficient is a
    polynomial in T - 27 C.
    """

    a0: tuple
    a1: tuple
    a2: tuple

    def coefficients(self, temp_c):
        return tuple(float(in_temperature(part, temp_c)) for part in (self.a0, self.a1, self.a2))

    def current(self, voltage, temp_c, units=1):
        a0, a1, a2 = self.coefficients(temp_c)
        voltage = numpy.asarray(voltage, dtype=float)
        return units * numpy.exp(a0 + a1 * voltage + a2 * voltage**2) * -numpy.expm1(-voltage / thermal_voltage(temp_c))

    def conductance(self, voltage, temp_c, units=1):
        a0, a1, a2 = self.coefficients(temp_c)
        vt = thermal_voltage(temp_c)
        growth = numpy.exp(a0 + a1 * voltage + a2 * voltage**2)
        return units * growth * ((a1 + 2 * a2 * voltage) * -numpy.expm1(-voltage / vt) + numpy.exp(-voltage / vt) / vt)

    def slope_factor(self, voltage, temp_c):
        _, a1, a2 = self.coefficients(temp_c)
        return 1 / ((a1 + 2 * a2 * voltage) * thermal_voltage(temp_c))

    def voltage(self, current, temp_c, units=1, highest=0.6):
        """Voltage at which the law carries the current, searched up to highest."""
        if not numpy.isfinite(current) or current <= 0:
            raise ValueError(f"DTMOST current {current!r} must be finite and positive")
        excess = lambda voltage: float(self.current(voltage, temp_c, units)) - current  # noqa: E731
        if excess(highest) < 0:
            raise ValueError(f"DTMOST law never reaches {current:.4g} A below {highest} V at {temp_c} C")
        return scipy.optimize.brentq(excess, 0.0, highest, xtol=1e-15, rtol=1e-13)


# Core

@dataclasses.dataclass(frozen=True)
class Core:
    dtmost: Dtmost
    unit: Resistor

    def r1(self, temp_c):
        return self.unit(temp_c, R1_UNITS)

    def r2(self, temp_c):
        return self.unit(temp_c, R2_UNITS)


def ptat_current(core, temp_c):
    """Current of DT1 and of the DT2 array, from V_DT1 - V_DT2 = I R1."""
    r1 = core.r1(temp_c)

    def balance(current):
        return (core.dtmost.voltage(current, temp_c) - core.dtmost.voltage(current, temp_c, DT2_UNITS)
                - current * r1)

    # Bracket the non-zero solution around the ideal (kT/q) ln 8 / R1
    ideal = thermal_voltage(temp_c) * numpy.log(DT2_UNITS) / r1
    low, high = ideal * 0.1, ideal * 5
    if not balance(low) > 0 > balance(high):
        raise ValueError(f"no PTAT operating point between {low:.3g} and {high:.3g} A at {temp_c} C")
    return scipy.optimize.brentq(balance, low, high, xtol=1e-18, rtol=1e-13)


def core_voltage(core, temp_c):
    """VA = VB with the loop ideal."""
    return core.dtmost.voltage(ptat_current(core, temp_c), temp_c)


def core_current(core, temp_c):
    """Branch current with VA = VB, (V_DT1 - V_DT2) / R1 + V_DT1 / R2."""
    ptat = ptat_current(core, temp_c)
    return ptat + core.dtmost.voltage(ptat, temp_c) / core.r2(temp_c)


def impedances(core, temp_c):
    """Z_A = R2 || r_DT1 and Z_B = R2 || (R1 + r_DT2) at the operating point."""
    current = ptat_current(core, temp_c)
    r1, r2 = core.r1(temp_c), core.r2(temp_c)
    r_dt1 = 1 / core.dtmost.conductance(core.dtmost.voltage(current, temp_c), temp_c)
    r_dt2 = 1 / core.dtmost.conductance(core.dtmost.voltage(current, temp_c, DT2_UNITS), temp_c, DT2_UNITS)
    return 1 / (1 / r2 + 1 / r_dt1), 1 / (1 / r2 + 1 / (r1 + r_dt2))


def offset_gain(core, temp_c):
    """Branch current per volt of VA - VB, -1 / (Z_B - Z_A)."""
    z_a, z_b = impedances(core, temp_c)
    return -1 / (z_b - z_a)


# Mirror and op-amp

@dataclasses.dataclass(frozen=True)
class Mirror:
    """Output over branch current, r(T, code) = r0(T) + sum of bit_k w_k(T), the gate voltage and MP2's gm.

    transconductance is the branch current per volt of GATE. An output at the
    same density and degeneration draws r times as much per volt of GATEF.
    """

    base: tuple
    weights: tuple
    gate: tuple
    transconductance: tuple

    def ratio(self, temp_c, code):
        measure.ratio(code)
        value = in_temperature(self.base, temp_c)
        for bit, weight in enumerate(self.weights):
            if (code >> bit) & 1:
                value = value + in_temperature(weight, temp_c)
        return value

    def gate_voltage(self, temp_c):
        return in_temperature(self.gate, temp_c)

    def output_transconductance(self, temp_c, code):
        return self.ratio(temp_c, code) * in_temperature(self.transconductance, temp_c)


@dataclasses.dataclass(frozen=True)
class Filter:
    """GATE to GATEF through R_f into C_f to VDD, each a polynomial in T - 27 C."""

    resistance: tuple
    capacitance: tuple

    def pole(self, temp_c):
        """f_p = 1 / (2 pi R_f C_f)."""
        return 1 / (2 * numpy.pi * in_temperature(self.resistance, temp_c) * in_temperature(self.capacitance, temp_c))

    def transfer(self, temp_c, frequency_hz):
        """|1 / (1 + j f / f_p)|, the same for GATE's noise and for R_f's own."""
        return 1 / numpy.hypot(1, frequency_hz / self.pole(temp_c))

    def resistor_noise(self, temp_c):
        """R_f's thermal noise before the filter, sqrt(4 k T R_f) in V/rtHz."""
        resistance = in_temperature(self.resistance, temp_c)
        return numpy.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * resistance)


@dataclasses.dataclass(frozen=True)
class Opamp:
    """VA - VB = Vos(T) + (V_GATE(T) - V_ref) / A(T), Vos taken with GATE at V_ref."""

    offset: tuple
    gain: tuple
    reference_v: float

    def error(self, temp_c, gate_v):
        return in_temperature(self.offset, temp_c) + (gate_v - self.reference_v) / in_temperature(self.gain, temp_c)


@dataclasses.dataclass(frozen=True)
class Model:
    core: Core
    mirror: Mirror
    opamp: Opamp
    filter: Filter


def enable_factor(enabled):
    """1 for an enabled output and 0 for a disabled one."""
    if isinstance(enabled, (bool, numpy.bool_)) or (isinstance(enabled, int) and enabled in (0, 1)):
        return float(enabled)
    raise ValueError(f"an output enable must be True, False, 1 or 0, not {enabled!r}")


def enable_factors(enables):
    if isinstance(enables, (str, bytes)) or not hasattr(enables, "__len__") or len(enables) != OUTPUT_COUNT:
        raise ValueError(f"{OUTPUT_COUNT} output enables are needed, got {enables!r}")
    return numpy.array([enable_factor(enabled) for enabled in enables])


def branch_current(scora, temp_c):
    """Core current moved by the op-amp's error, I_B = I_core - (VA - VB) / (Z_B - Z_A)."""
    error = scora.opamp.error(temp_c, scora.mirror.gate_voltage(temp_c))
    return core_current(scora.core, temp_c) + error * offset_gain(scora.core, temp_c)


def output_current(scora, temp_c, code, enabled=True):
    """I(T, code) = r(T, code) I_B(T) for an enabled output, 0 for a disabled one."""
    factor = enable_factor(enabled)
    return float(factor * scora.mirror.ratio(temp_c, code) * branch_current(scora, temp_c))


def output_currents(scora, temp_c, code, enables=ALL_ENABLED):
    """IOUT0 to IOUT3, each its enabled current times 1 or 0."""
    factors = enable_factors(enables)
    return factors * output_current(scora, temp_c, code)


@dataclasses.dataclass(frozen=True)
class SampleTerms:
    """Parts of the output at one temperature that a mismatch sample moves."""

    ideal_a: float
    error_v: float
    gain_a_per_v: float
    branch_a: float

    def current(self, ratio, core=0.0, offset_v=0.0, branches=0.0):
        """I_B (1 + ratio error) for relative ratio and core errors, an extra offset and I_A / I_B - 1."""
        current = (self.ideal_a * (1 + core) + (self.error_v + offset_v) * self.gain_a_per_v
                   + branches * self.branch_a)
        return ratio * current


def sample_terms(scora, temp_c):
    """Terms of one temperature. A mirror error I_A = (1 + d) I_B adds d I Z_A / (Z_B - Z_A)."""
    z_a, z_b = impedances(scora.core, temp_c)
    ideal = core_current(scora.core, temp_c)
    return SampleTerms(ideal_a=ideal, error_v=float(scora.opamp.error(temp_c, scora.mirror.gate_voltage(temp_c))),
                       gain_a_per_v=offset_gain(scora.core, temp_c), branch_a=ideal * z_a / (z_b - z_a))


def sample_current(scora, temp_c, code, ratio=0.0, core=0.0, offset_v=0.0, branches=0.0, enabled=True):
    """Output of one mismatch sample: relative errors of the ratio and the core, an extra op-amp offset, and I_A / I_B - 1."""
    factor = enable_factor(enabled)
    terms = sample_terms(scora, temp_c)
    return float(factor * terms.current(scora.mirror.ratio(temp_c, code) * (1 + ratio), core, offset_v, branches))


def output_curve(scora, temps_c, code, enabled=True):
    return numpy.array([output_current(scora, temp, code, enabled) for temp in temps_c])


def curve_error_ppm(temps_c, model_a, circuit_a):
    """Box drift of the difference of two curves, (max - min of Imodel - Icircuit) / (mean I span)."""
    temps_c = measure.vector(temps_c, "temperature", 3)
    model_a = measure.vector(model_a, "model curve", 3)
    circuit_a = measure.vector(circuit_a, "circuit curve", 3)
    if not temps_c.size == model_a.size == circuit_a.size:
        raise ValueError("temperature, model and circuit curves differ in length")
    span = temps_c.max() - temps_c.min()
    mean = circuit_a.mean()
    if span <= 0 or mean <= 0:
        raise ValueError(f"curve spans {span:g} C with mean {mean:.4g} A")
    difference = model_a - circuit_a
    return float((difference.max() - difference.min()) / (mean * span) * 1e6)


def level_error(model_a, circuit_a):
    """Largest relative difference of two curves, max |Imodel / Icircuit - 1|."""
    model_a = measure.vector(model_a, "model curve")
    circuit_a = measure.vector(circuit_a, "circuit curve")
    if model_a.size != circuit_a.size:
        raise ValueError("model and circuit curves differ in length")
    if numpy.any(circuit_a <= 0):
        raise ValueError("circuit curve must be positive")
    return float(numpy.max(numpy.abs(model_a / circuit_a - 1)))


# Mismatch

@dataclasses.dataclass(frozen=True)
class Spread:
    """Relative sigmas of the output ratio, of I_A / I_B and of the core current, and the op-amp offset sigma."""

    ratio: float
    branches: float
    core: float
    offset_v: float


def mismatch_shares(scora, temp_c, spread):
    """Relative sigma of the output from each block.

    A mirror error I_A = (1 + d) I_B acts on the core as an offset of -d I Z_A.
    """
    z_a, z_b = impedances(scora.core, temp_c)
    current = branch_current(scora, temp_c)
    return {"output ratio": spread.ratio,
            "core": spread.core,
            "op-amp offset": spread.offset_v / ((z_b - z_a) * current),
            "MP1 against MP2": spread.branches * z_a / (z_b - z_a)}


def mismatch_sigma(scora, temp_c, spread):
    return float(numpy.sqrt(sum(share**2 for share in mismatch_shares(scora, temp_c, spread).values())))


# Noise

@dataclasses.dataclass(frozen=True)
class NoiseSources:
    """Densities at frequency_hz: op-amp input (V/rtHz), currents (A/rtHz) into VA and VB and at the output.

    gatef_v is the filter block's own noise at GATEF (V/rtHz) with GATE held.
    """

    frequency_hz: float
    gatef_v: float
    opamp_v: float
    core_a: float
    core_b: float
    mirror_a: float
    mirror_b: float
    output: float


def noise_shares(scora, temp_c, code, sources):
    """Each group's share of the output noise.

    A current into VB reaches GATE's share of the output with r Z_B / (Z_B - Z_A),
    one into VA with r Z_A / (Z_B - Z_A), and the op-amp's input noise with
    r / (Z_B - Z_A). The outputs see GATE through the filter, and R_f's own noise
    through the same pole. What the filter block adds at GATEF beyond R_f (its
    output switches above all) is not filtered. The output stack sits after the filter.
    """
    z_a, z_b = impedances(scora.core, temp_c)
    filtered = scora.filter.transfer(temp_c, sources.frequency_hz)
    gain = scora.mirror.ratio(temp_c, code) / (z_b - z_a) * filtered
    transconductance = scora.mirror.output_transconductance(temp_c, code)
    resistor_v = scora.filter.resistor_noise(temp_c) * filtered
    rest_v = numpy.sqrt(max(sources.gatef_v**2 - resistor_v**2, 0.0))
    return {"op-amp input": gain * sources.opamp_v,
            "core at VB (R1, DT2, R2b)": gain * z_b * sources.core_b,
            "core at VA (DT1, R2a)": gain * z_a * sources.core_a,
            "MP2": gain * z_b * sources.mirror_b,
            "MP1": gain * z_a * sources.mirror_a,
            "filter resistor": float(transconductance * resistor_v),
            "filter switches": float(transconductance * rest_v),
            "output stack": sources.output}


def noise_density(scora, temp_c, code, sources):
    return float(numpy.sqrt(sum(share**2 for share in noise_shares(scora, temp_c, code, sources).values())))


# Fits

def solve_linear(matrix, values, what):
    """Least squares that refuses a rank-deficient or non-finite problem."""
    matrix = numpy.asarray(matrix, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if not (numpy.all(numpy.isfinite(matrix)) and numpy.all(numpy.isfinite(values))):
        raise ValueError(f"{what}: data holds a non-finite value")
    if matrix.shape[0] < matrix.shape[1]:
        raise ValueError(f"{what}: {matrix.shape[0]} points for {matrix.shape[1]} parameters")
    solution, _, rank, _ = scipy.linalg.lstsq(matrix, values)
    if rank < matrix.shape[1]:
        raise ValueError(f"{what}: the data does not determine all {matrix.shape[1]} parameters")
    return solution, values - matrix @ solution


def fit_in_temperature(temps_c, values, degree, what):
    """Polynomial in T - 27 C through values at several temperatures, lowest power first."""
    temps_c = measure.vector(temps_c, f"{what} temperatures", degree + 1)
    values = measure.vector(values, what, degree + 1)
    if temps_c.size != values.size:
        raise ValueError(f"{what}: {temps_c.size} temperatures for {values.size} values")
    if numpy.unique(temps_c).size != temps_c.size:
        raise ValueError(f"{what}: a temperature appears twice")
    delta = temps_c - REFERENCE_C
    solution, _ = solve_linear(numpy.column_stack([delta**power for power in range(degree + 1)]), values, what)
    return tuple(float(value) for value in solution)


def fit_branch_resistors(volts, vb1, current_b):
    """R1 and R2 at one temperature from I_B = (VB - V_B1) / R1 + VB / R2."""
    volts = measure.vector(volts, "VB", 3)
    vb1 = measure.vector(vb1, "V_B1", 3)
    current_b = measure.vector(current_b, "I_B", 3)
    if not volts.size == vb1.size == current_b.size:
        raise ValueError("VB, V_B1 and I_B differ in length")
    (g1, g2), _ = solve_linear(numpy.column_stack([volts - vb1, volts]), current_b, "branch B resistors")
    if g1 <= 0 or g2 <= 0:
        raise ValueError(f"branch B fit gives non-positive conductances {g1:.4g} and {g2:.4g} S")
    return 1 / g1, 1 / g2


def fit_unit_resistor(temps_c, r1_ohms, r2_ohms):
    """One rppd unit from R1 and R2 with the design's unit counts, R0, tc1 and tc2."""
    temps_c = measure.vector(temps_c, "temperature", 3)
    r1_ohms = measure.vector(r1_ohms, "R1", 3)
    r2_ohms = measure.vector(r2_ohms, "R2", 3)
    if not temps_c.size == r1_ohms.size == r2_ohms.size:
        raise ValueError("temperatures, R1 and R2 differ in length")
    temps = numpy.concatenate([temps_c, temps_c])
    units = numpy.concatenate([r1_ohms / R1_UNITS, r2_ohms / R2_UNITS])
    delta = temps - REFERENCE_C
    (r0, slope, bow), _ = solve_linear(numpy.column_stack([numpy.ones_like(delta), delta, delta**2]), units,
                                       "resistor temperature fit")
    if r0 <= 0:
        raise ValueError(f"resistor fit gives R0 = {r0:.4g} Ohm")
    return Resistor(float(r0), float(slope / r0), float(bow / r0))


def fit_law(volts, amps, temp_c):
    """a0, a1 and a2 of one unit at one temperature, and the rms error left in ln I."""
    volts = measure.vector(volts, "DTMOST voltage", 4)
    amps = measure.vector(amps, "DTMOST current", 4)
    if volts.size != amps.size:
        raise ValueError("DTMOST voltage and current differ in length")
    if numpy.any(amps <= 0) or numpy.any(volts <= 0):
        raise ValueError("DTMOST points must have positive voltage and current")
    target = numpy.log(amps / -numpy.expm1(-volts / thermal_voltage(temp_c)))
    solution, residual = solve_linear(numpy.column_stack([numpy.ones_like(volts), volts, volts**2]), target,
                                      f"DTMOST law fit at {temp_c:g} C")
    rms = float(numpy.sqrt(numpy.mean(residual**2)))
    if rms > LAW_TOLERANCE:
        raise ValueError(f"DTMOST law leaves {rms:.3g} rms in ln I at {temp_c:g} C, more than {LAW_TOLERANCE}")
    if solution[1] <= 0:
        raise ValueError(f"DTMOST law fit at {temp_c:g} C gives a negative slope")
    return solution, rms


def branch_crossing(volts, current_a, current_b):
    """Voltage where the two branch currents are equal, as with the loop closed."""
    volts = measure.vector(volts, "V")
    current_a = measure.vector(current_a, "I_A")
    current_b = measure.vector(current_b, "I_B")
    if not volts.size == current_a.size == current_b.size:
        raise ValueError("V, I_A and I_B differ in length")
    if numpy.any(numpy.diff(volts) <= 0):
        raise ValueError("sweep voltage must rise")

    # Count a zero at a sweep point as below, so that it gives one crossing and not two
    difference = current_a - current_b
    above = difference > 0
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise ValueError(f"branch currents cross {changes.size} times in the sweep, once is needed")
    k = changes[0]
    fraction = difference[k] / (difference[k] - difference[k + 1])
    return float(volts[k] + fraction * (volts[k + 1] - volts[k]))


@dataclasses.dataclass(frozen=True)
class Sweep:
    """Core block swept at one temperature, VA = VB = volts."""

    temp_c: float
    volts: numpy.ndarray
    current_a: numpy.ndarray
    current_b: numpy.ndarray
    vb1: numpy.ndarray


@dataclasses.dataclass(frozen=True)
class CoreFit:
    core: Core
    law_rms: numpy.ndarray
    r1_ohms: numpy.ndarray
    r2_ohms: numpy.ndarray
    crossing_v: numpy.ndarray
    crossing_a: numpy.ndarray


def fit_core(sweeps):
    """Fit the rppd unit and the DTMOST law from core sweeps at several temperatures.

    The law is fitted on DT1 alone, from a twelfth of its loop current to 1.5
    times it, which covers both DT1 and the DT2 units in the loop. DT2 enters
    the model only through the design's unit count, as do R1 and R2.
    """
    if len(sweeps) < LAW_DEGREE + 2:
        raise ValueError(f"{len(sweeps)} temperatures, at least {LAW_DEGREE + 2} are needed")
    temps = numpy.array([sweep.temp_c for sweep in sweeps], dtype=float)
    if numpy.unique(temps).size != temps.size:
        raise ValueError("a temperature is swept twice")

    # Fit the unit resistor from both resistors at each temperature
    pairs = [fit_branch_resistors(sweep.volts, sweep.vb1, sweep.current_b) for sweep in sweeps]
    r1_ohms = numpy.array([pair[0] for pair in pairs])
    r2_ohms = numpy.array([pair[1] for pair in pairs])
    unit = fit_unit_resistor(temps, r1_ohms, r2_ohms)

    # Fit DT1's law at each temperature near the loop's own currents
    laws, rms, crossings, currents = [], [], [], []
    for sweep in sweeps:
        dt1 = sweep.current_a - sweep.volts / unit(sweep.temp_c, R2_UNITS)
        crossing = branch_crossing(sweep.volts, sweep.current_a, sweep.current_b)
        ptat = float(numpy.interp(crossing, sweep.volts, dt1))
        if ptat <= 0:
            raise ValueError(f"DT1 carries no current at the crossing at {sweep.temp_c} C")
        keep = (dt1 >= ptat / (1.5 * DT2_UNITS)) & (dt1 <= 1.5 * ptat)
        solution, error = fit_law(sweep.volts[keep], dt1[keep], sweep.temp_c)
        laws.append(solution)
        rms.append(error)
        crossings.append(crossing)
        currents.append(float(numpy.interp(crossing, sweep.volts, sweep.current_a)))

    # Smooth each coefficient over temperature
    laws = numpy.array(laws)
    dtmost = Dtmost(*(fit_in_temperature(temps, laws[:, k], LAW_DEGREE, f"law coefficient a{k}") for k in range(3)))
    return CoreFit(core=Core(dtmost=dtmost, unit=unit), law_rms=numpy.array(rms), r1_ohms=r1_ohms,
                   r2_ohms=r2_ohms, crossing_v=numpy.array(crossings), crossing_a=numpy.array(currents))


def at_current(current_b, values, target_a, what):
    """Value of a swept quantity where the swept branch current reaches the target."""
    current_b = measure.vector(current_b, f"{what} branch current", 2)
    values = measure.vector(values, what, 2)
    if current_b.size != values.size:
        raise ValueError(f"{what}: branch current and values differ in length")
    order = numpy.argsort(current_b)
    current_b, values = current_b[order], values[order]
    if numpy.any(numpy.diff(current_b) <= 0):
        raise ValueError(f"{what}: branch current is not monotonic in the sweep")
    if not current_b[0] <= target_a <= current_b[-1]:
        raise ValueError(f"{what}: {target_a * 1e6:.4g} uA lies outside the sweep "
                         f"({current_b[0] * 1e6:.4g} to {current_b[-1] * 1e6:.4g} uA)")
    return float(numpy.interp(target_a, current_b, values))


def fit_mirror(temps_c, ratios, gates_v, transconductances):
    """Mirror from its ratio at codes 0, 1, 2, 4 and 8, its gate voltage and MP2's gm at each temperature.

    ratios maps each of those codes to one ratio a temperature.
    """
    codes = [0] + [1 << bit for bit in range(TRIM_BITS)]
    missing = [code for code in codes if code not in ratios]
    if missing:
        raise ValueError(f"mirror fit needs codes {codes}, missing {missing}")
    base = fit_in_temperature(temps_c, ratios[0], BLOCK_DEGREE, "mirror ratio at code 0")
    weights = tuple(fit_in_temperature(temps_c, numpy.asarray(ratios[1 << bit]) - numpy.asarray(ratios[0]),
                                       BLOCK_DEGREE, f"weight of trim bit {bit}") for bit in range(TRIM_BITS))
    gate = fit_in_temperature(temps_c, gates_v, BLOCK_DEGREE, "gate voltage")
    transconductances = measure.vector(transconductances, "MP2 transconductance", BLOCK_DEGREE + 1)
    if numpy.any(transconductances <= 0):
        raise ValueError("MP2 transconductance must be positive at every temperature")
    transconductance = fit_in_temperature(temps_c, transconductances, BLOCK_DEGREE, "MP2 transconductance")
    return Mirror(base=base, weights=weights, gate=gate, transconductance=transconductance)


def crossing_of(inputs_v, outputs_v, level_v, what):
    """Input at which a swept output passes a level, and the slope there."""
    inputs_v = measure.vector(inputs_v, f"{what} input", 3)
    outputs_v = measure.vector(outputs_v, f"{what} output", 3)
    if inputs_v.size != outputs_v.size:
        raise ValueError(f"{what}: input and output differ in length")
    if numpy.any(numpy.diff(inputs_v) <= 0):
        raise ValueError(f"{what}: input must rise")
    above = outputs_v > level_v
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise ValueError(f"{what}: output passes {level_v:.4g} V {changes.size} times, once is needed")
    k = changes[0]
    slope = (outputs_v[k + 1] - outputs_v[k]) / (inputs_v[k + 1] - inputs_v[k])
    return float(inputs_v[k] + (level_v - outputs_v[k]) / slope), float(slope)


def fit_opamp(temps_c, offsets_v, gains, reference_v):
    if not numpy.isfinite(reference_v):
        raise ValueError("op-amp reference gate voltage is not finite")
    gains = measure.vector(gains, "op-amp gain", 2)
    if numpy.any(gains == 0):
        raise ValueError("op-amp gain is zero at a temperature")
    return Opamp(offset=fit_in_temperature(temps_c, offsets_v, BLOCK_DEGREE, "op-amp offset"),
                 gain=fit_in_temperature(temps_c, gains, BLOCK_DEGREE, "op-amp gain"),
                 reference_v=float(reference_v))


def filter_point(frequencies_hz, transfer, admittance):
    """Time constant and capacitance of the filter at one temperature, from an .ac of GATE to GATEF.

    transfer is V(GATEF) / V(GATE) and admittance is the current into the
    filter's GATE pin over V(GATEF), both complex. A single pole gives
    |1 / H|^2 = 1 + (w R C)^2. The magnitude alone is fitted, because the
    distributed capacitance of the long rppd adds phase but hardly any loss.
    The current through R_f charges C_f alone, so C_f is taken at the lowest
    frequency, where GATE's own load counts least.
    """
    frequencies_hz = measure.vector(frequencies_hz, "filter frequency", 2)
    transfer = numpy.asarray(transfer, dtype=complex)
    admittance = numpy.asarray(admittance, dtype=complex)
    if not frequencies_hz.size == transfer.size == admittance.size:
        raise ValueError("filter frequencies, transfer and admittance differ in length")
    if not (numpy.all(numpy.isfinite(transfer)) and numpy.all(numpy.isfinite(admittance))):
        raise ValueError("filter transfer or admittance holds a non-finite value")
    if numpy.any(transfer == 0) or numpy.any(frequencies_hz <= 0):
        raise ValueError("filter transfer is zero or a frequency is not positive")

    # Fit w R C to the loss at each frequency
    omega = 2 * numpy.pi * frequencies_hz
    loss = numpy.abs(1 / transfer) ** 2 - 1
    if numpy.any(loss <= 0):
        raise ValueError("GATEF is not below GATE at every frequency, so the filter is bypassed or open")
    (time_constant,), residual = solve_linear(omega[:, None], numpy.sqrt(loss), "filter time constant")
    if numpy.max(numpy.abs(residual / (omega * time_constant))) > FILTER_TOLERANCE:
        raise ValueError("GATE to GATEF is no single pole: w R C does not grow with frequency")

    # Take C_f from the charging current at the lowest frequency
    lowest = numpy.argmin(frequencies_hz)
    capacitance = float(admittance[lowest].imag / omega[lowest])
    if capacitance <= 0:
        raise ValueError(f"filter capacitance {capacitance:.4g} F is not positive")
    return float(time_constant), capacitance


def fit_filter(temps_c, time_constants, capacitances):
    """R_f and C_f as polynomials in T - 27 C, with R_f = R_f C_f / C_f at each temperature."""
    time_constants = measure.vector(time_constants, "filter time constant", BLOCK_DEGREE + 1)
    capacitances = measure.vector(capacitances, "filter capacitance", BLOCK_DEGREE + 1)
    if time_constants.size != capacitances.size:
        raise ValueError("filter time constants and capacitances differ in length")
    if numpy.any(time_constants <= 0) or numpy.any(capacitances <= 0):
        raise ValueError("filter time constants and capacitances must be positive")
    return Filter(resistance=fit_in_temperature(temps_c, time_constants / capacitances, BLOCK_DEGREE,
                                                "filter resistance"),
                  capacitance=fit_in_temperature(temps_c, capacitances, BLOCK_DEGREE, "filter capacitance"))


def relative_sigma(values, what, minimum=5):
    values = measure.vector(values, what, minimum)
    mean = values.mean()
    if mean == 0:
        raise ValueError(f"{what}: mean is zero")
    return float(values.std(ddof=1) / abs(mean))


def sigma(values, what, minimum=5):
    return float(measure.vector(values, what, minimum).std(ddof=1))


# Storage

def to_dict(scora):
    return dataclasses.asdict(scora)


def from_dict(record):
    """Model from to_dict's output, refused when a part is missing or malformed."""
    def numbers(values, what):
        if isinstance(values, (str, bytes)) or not isinstance(values, (list, tuple)) or not values:
            raise ValueError(f"model record: {what} must be a list of numbers")
        return tuple(number(value, what) for value in values)

    def number(value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not numpy.isfinite(value):
            raise ValueError(f"model record: {what} holds {value!r}, a finite number is needed")
        return float(value)

    def part(values, names, what):
        if not isinstance(values, dict) or set(values) != set(names):
            found = sorted(values) if isinstance(values, dict) else type(values).__name__
            raise ValueError(f"model record: {what} holds {found}, {sorted(names)} expected")
        return values

    try:
        top = part(record, ("core", "mirror", "opamp", "filter"), "the model")
        core = part(top["core"], ("dtmost", "unit"), "the core")
        law = part(core["dtmost"], ("a0", "a1", "a2"), "the DTMOST law")
        unit = part(core["unit"], ("r0", "tc1", "tc2"), "the rppd unit")
        mirror = part(top["mirror"], ("base", "weights", "gate", "transconductance"), "the mirror")
        opamp = part(top["opamp"], ("offset", "gain", "reference_v"), "the op-amp")
        filtered = part(top["filter"], ("resistance", "capacitance"), "the filter")
        weights = mirror["weights"]
        if not isinstance(weights, (list, tuple)) or len(weights) != TRIM_BITS:
            raise ValueError(f"model record: {TRIM_BITS} trim bit weights are needed")
        return Model(core=Core(dtmost=Dtmost(*(numbers(law[name], f"law {name}") for name in ("a0", "a1", "a2"))),
                               unit=Resistor(*(number(unit[name], f"resistor {name}") for name in ("r0", "tc1", "tc2")))),
                     mirror=Mirror(base=numbers(mirror["base"], "mirror base"),
                                   weights=tuple(numbers(weight, f"weight of bit {bit}")
                                                 for bit, weight in enumerate(weights)),
                                   gate=numbers(mirror["gate"], "gate voltage"),
                                   transconductance=numbers(mirror["transconductance"], "MP2 transconductance")),
                     opamp=Opamp(offset=numbers(opamp["offset"], "op-amp offset"),
                                 gain=numbers(opamp["gain"], "op-amp gain"),
                                 reference_v=number(opamp["reference_v"], "op-amp reference")),
                     filter=Filter(resistance=numbers(filtered["resistance"], "filter resistance"),
                                   capacitance=numbers(filtered["capacitance"], "filter capacitance")))
    except (KeyError, TypeError) as error:
        raise ValueError(f"model record is incomplete: {error}") from None
