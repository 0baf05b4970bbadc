"""SCORA behavioural model."""

import dataclasses
import sys

import numpy
import scipy.constants
import scipy.linalg
import scipy.optimize

from scora import measure

BOLTZMANN_V = scipy.constants.k / scipy.constants.e
KELVIN = scipy.constants.zero_Celsius
REFERENCE_C = 27.0
DT2_UNITS = 8
MIRROR_GAIN = 1.0

# A law fit that leaves more than this rms error in ln I is refused
LAW_TOLERANCE = 0.05


def thermal_voltage(temp_c):
    return BOLTZMANN_V * (temp_c + KELVIN)


# Resistors

@dataclasses.dataclass(frozen=True)
class Resistor:
    r0: float
    tc1: float
    tc2: float

    def __call__(self, temp_c):
        delta = temp_c - REFERENCE_C
        return self.r0 * (1 + self.tc1 * delta + self.tc2 * delta**2)


# DTMOST law

@dataclasses.dataclass(frozen=True)
class Dtmost:
    """I = Is(T) exp(V / (n kT/q)) (1 - exp(-V / (kT/q))) for one unit."""

    is0: float
    xti: float
    eg: float
    n: float

    def saturation(self, temp_c):
        """Is(T) = Is0 (T/T0)^xti exp(-(Eg / (n k/q)) (1/T - 1/T0))."""
        kelvin = temp_c + KELVIN
        reference = REFERENCE_C + KELVIN
        return (self.is0 * (kelvin / reference) ** self.xti
                * numpy.exp(-self.eg / (self.n * BOLTZMANN_V) * (1 / kelvin - 1 / reference)))

    def current(self, voltage, temp_c, units=1):
        vt = thermal_voltage(temp_c)
        return units * self.saturation(temp_c) * numpy.exp(voltage / (self.n * vt)) * -numpy.expm1(-voltage / vt)

    def conductance(self, voltage, temp_c, units=1):
        vt = thermal_voltage(temp_c)
        growth = numpy.exp(voltage / (self.n * vt))
        return units * self.saturation(temp_c) * growth * (-numpy.expm1(-voltage / vt) / (self.n * vt)
                                                           + numpy.exp(-voltage / vt) / vt)

    def voltage(self, current, temp_c, units=1):
        """Voltage at which the law carries the current."""
        if not numpy.isfinite(current) or current <= 0:
            raise ValueError(f"DTMOST current {current!r} must be finite and positive")

        # Widen the bracket until the law passes the current
        def excess(voltage):
            return self.current(voltage, temp_c, units) - current

        high = thermal_voltage(temp_c)
        while excess(high) < 0:
            high *= 2
            if high > 10:
                raise ValueError(f"DTMOST law never reaches {current:.4g} A below 10 V")
        return scipy.optimize.brentq(excess, 0.0, high, xtol=1e-15, rtol=1e-13)


# Core and output current

@dataclasses.dataclass(frozen=True)
class Core:
    dtmost: Dtmost
    r1: Resistor
    r2: Resistor
    units: int = DT2_UNITS


def ptat_current(core, temp_c):
    """Current of each DTMOST, from V_DT1 - V_DT2 = I R1 with VA = VB."""
    r1 = core.r1(temp_c)

    def balance(current):
        return (core.dtmost.voltage(current, temp_c) - core.dtmost.voltage(current, temp_c, core.units)
                - current * r1)

    # Bracket the non-zero solution around the ideal n (kT/q) ln 8 / R1
    ideal = core.dtmost.n * thermal_voltage(temp_c) * numpy.log(core.units) / r1
    low, high = ideal * 1e-3, ideal * 10
    if not balance(low) > 0 > balance(high):
        raise ValueError(f"no PTAT operating point between {low:.3g} and {high:.3g} A at {temp_c} C")
    return scipy.optimize.brentq(balance, low, high, xtol=1e-18, rtol=1e-13)


def impedances(core, temp_c):
    """Z_A = R2 || r_DT1 and Z_B = R2 || (R1 + r_DT2) at the operating point."""
    current = ptat_current(core, temp_c)
    r1, r2 = core.r1(temp_c), core.r2(temp_c)
    r_dt1 = 1 / core.dtmost.conductance(core.dtmost.voltage(current, temp_c), temp_c)
    r_dt2 = 1 / core.dtmost.conductance(core.dtmost.voltage(current, temp_c, core.units), temp_c, core.units)
    return 1 / (1 / r2 + 1 / r_dt1), 1 / (1 / r2 + 1 / (r1 + r_dt2))


def branch_current(core, temp_c, offset_v=0.0):
    """(V_DT1 - V_DT2) / R1 + V_DT1 / R2 + V_os / (Z_B - Z_A)."""
    ptat = ptat_current(core, temp_c)
    ctat = core.dtmost.voltage(ptat, temp_c) / core.r2(temp_c)
    if offset_v == 0:
        return ptat + ctat
    z_a, z_b = impedances(core, temp_c)
    return ptat + ctat + offset_v / (z_b - z_a)


def output_current(core, temp_c, code, gain=MIRROR_GAIN, offset_v=0.0):
    """I(T, code) = r(code) K [branch current]."""
    return measure.ratio(code) * gain * branch_current(core, temp_c, offset_v)


def output_curve(core, temps_c, code, gain=MIRROR_GAIN, offset_v=0.0):
    return numpy.array([output_current(core, temp, code, gain, offset_v) for temp in temps_c])


# Mismatch and noise

def offset_share(core, temp_c):
    """Relative output change for 1 V of op-amp offset, 1 / ((Z_B - Z_A) I_B)."""
    z_a, z_b = impedances(core, temp_c)
    return 1 / ((z_b - z_a) * branch_current(core, temp_c))


def mismatch_sigma(core, temp_c, offset_sigma_v, mirror_sigma=0.0):
    """Relative sigma of the output from the offset and the mirror, summed in power."""
    return float(numpy.hypot(offset_sigma_v * offset_share(core, temp_c), mirror_sigma))


def noise_density(core, temp_c, code, input_noise_v, gain=MIRROR_GAIN):
    """Output current noise in A/rtHz from the op-amp input noise, r(code) K vn / (Z_B - Z_A)."""
    z_a, z_b = impedances(core, temp_c)
    return measure.ratio(code) * gain * input_noise_v / (z_b - z_a)


# Fit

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


def fit_resistor(temps_c, ohms):
    """R0, tc1 and tc2 of R(T) = R0 (1 + tc1 dT + tc2 dT^2)."""
    temps_c = measure.vector(temps_c, "temperature", 3)
    ohms = measure.vector(ohms, "resistance", 3)
    if temps_c.size != ohms.size:
        raise ValueError(f"{temps_c.size} temperatures for {ohms.size} resistances")
    delta = temps_c - REFERENCE_C
    (r0, slope, bow), _ = solve_linear(numpy.column_stack([numpy.ones_like(delta), delta, delta**2]), ohms,
                                       "resistor temperature fit")
    if r0 <= 0:
        raise ValueError(f"resistor fit gives R0 = {r0:.4g} Ohm")
    return Resistor(r0, slope / r0, bow / r0)


def fit_dtmost(volts, amps, temps_c):
    """Law parameters of one unit and the rms error left in ln I.

    With a = q / (n k) and b = a Eg, ln(I / (1 - exp(-V/Vt))) is linear in
    ln Is0, xti, a and b, so one least-squares solve gives the fit.
    """
    volts = measure.vector(volts, "DTMOST voltage", 4)
    amps = measure.vector(amps, "DTMOST current", 4)
    temps_c = measure.vector(temps_c, "DTMOST temperature", 4)
    if not volts.size == amps.size == temps_c.size:
        raise ValueError("DTMOST voltage, current and temperature differ in length")
    if numpy.any(amps <= 0) or numpy.any(volts <= 0):
        raise ValueError("DTMOST points must have positive voltage and current")

    # Solve the linear form
    kelvin = temps_c + KELVIN
    reference = REFERENCE_C + KELVIN
    target = numpy.log(amps / -numpy.expm1(-volts / thermal_voltage(temps_c)))
    columns = [numpy.ones_like(volts), numpy.log(kelvin / reference), volts / kelvin, -(1 / kelvin - 1 / reference)]
    (log_is0, xti, a, b), residual = solve_linear(numpy.column_stack(columns), target, "DTMOST law fit")
    if a <= 0:
        raise ValueError("DTMOST law fit gives a negative slope")
    rms = float(numpy.sqrt(numpy.mean(residual**2)))
    if rms > LAW_TOLERANCE:
        raise ValueError(f"DTMOST law leaves {rms:.3g} rms in ln I, more than {LAW_TOLERANCE}")
    return Dtmost(is0=float(numpy.exp(log_is0)), xti=float(xti), eg=float(b / a), n=float(1 / (a * BOLTZMANN_V))), rms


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
class Fit:
    core: Core
    law_rms: float
    law_points: int
    r1_ohms: numpy.ndarray
    r2_ohms: numpy.ndarray
    crossing_v: numpy.ndarray
    ptat_a: numpy.ndarray


def fit_core(sweeps):
    """Fit the law and both resistors from core sweeps at several temperatures.

    The law is fitted only where the DTMOSTs work in the loop, from the DT2 unit
    current I_P / 8 to the DT1 current I_P at each temperature. Far above that,
    the devices leave weak inversion and the single slope n no longer holds.
    """
    if len(sweeps) < 4:
        raise ValueError(f"{len(sweeps)} temperatures, at least 4 are needed")
    temps = numpy.array([sweep.temp_c for sweep in sweeps], dtype=float)
    if numpy.unique(temps).size != temps.size:
        raise ValueError("a temperature is swept twice")

    # Fit both resistors at each temperature
    pairs = [fit_branch_resistors(sweep.volts, sweep.vb1, sweep.current_b) for sweep in sweeps]
    r1_ohms = numpy.array([pair[0] for pair in pairs])
    r2_ohms = numpy.array([pair[1] for pair in pairs])

    # Split each branch into its DTMOST and keep the points near the loop's own
    volts, amps, points_c, crossings, ptats = [], [], [], [], []
    for sweep, r1, r2 in zip(sweeps, r1_ohms, r2_ohms):
        dt1 = sweep.current_a - sweep.volts / r2
        dt2_unit = (sweep.volts - sweep.vb1) / r1 / DT2_UNITS
        crossing = branch_crossing(sweep.volts, sweep.current_a, sweep.current_b)
        ptat = float(numpy.interp(crossing, sweep.volts, dt1))
        if ptat <= 0:
            raise ValueError(f"DT1 carries no current at the crossing at {sweep.temp_c} C")
        for voltage, current in ((sweep.volts, dt1), (sweep.vb1, dt2_unit)):
            keep = (current >= ptat / DT2_UNITS) & (current <= ptat)
            volts.append(voltage[keep])
            amps.append(current[keep])
            points_c.append(numpy.full(keep.sum(), sweep.temp_c))
        crossings.append(crossing)
        ptats.append(ptat)
    dtmost, rms = fit_dtmost(numpy.concatenate(volts), numpy.concatenate(amps), numpy.concatenate(points_c))

    core = Core(dtmost=dtmost, r1=fit_resistor(temps, r1_ohms), r2=fit_resistor(temps, r2_ohms))
    return Fit(core=core, law_rms=rms, law_points=int(sum(part.size for part in amps)), r1_ohms=r1_ohms,
               r2_ohms=r2_ohms, crossing_v=numpy.array(crossings), ptat_a=numpy.array(ptats))


def drift_error_ppm(model_ppm, circuit_ppm):
    return abs(model_ppm - circuit_ppm)


if __name__ == "__main__":
    from scora import model_bench
    sys.exit(model_bench.main())
