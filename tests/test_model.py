"""Behavioural model tests."""

import functools
import json
import math
import pathlib

import numpy
import pytest
import scipy.optimize

from scora import model, model_bench

from conftest import load_case

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BOLTZMANN_V = 1.380649e-23 / 1.602176634e-19
TEMPS_C = numpy.arange(-20, 86, 5, dtype=float)
CORE_VOLTS = model_bench.steps(model_bench.CORE_SWEEP_V)


fake = load_case("fake_ngspice")
LAW = model.Dtmost(*fake.LAW)
UNIT = model.Resistor(*fake.UNIT)
CORE = model.Core(dtmost=LAW, unit=UNIT)
MIRROR = model.Mirror(base=(0.4038, 1.2e-6, 2e-9, 0.0),
                      weights=((0.00951, 5e-8, 0.0, 0.0), (0.01898, 1e-7, 0.0, 0.0), (0.03807, 2e-7, 1e-10, 0.0),
                               (0.07594, 4e-7, 2e-10, 0.0)),
                      gate=(0.6135, 7.5e-4, 1e-6, 0.0), transconductance=(3.2e-4, -1.1e-6, 0.0, 0.0))
OPAMP = model.Opamp(offset=(0.23e-3, 2e-6, 5e-9, 0.0), gain=(-1460.0, 2.92, 0.0, 0.0), reference_v=0.6135)
FILTER = model.Filter(resistance=(405e3, 405e3 * 170e-6, 0.0, 0.0), capacitance=(121.9e-12, 0.0, 0.0, 0.0))
SCORA = model.Model(core=CORE, mirror=MIRROR, opamp=OPAMP, filter=FILTER)


def vt(temp):
    return BOLTZMANN_V * (temp + 273.15)


def exponential_law(saturation_a, slope_factor, temp):
    """A law with a2 = 0 and a fixed n, valid at one temperature."""
    return model.Dtmost(a0=(math.log(saturation_a),), a1=(1 / (slope_factor * vt(temp)),), a2=(0.0,))


def with_error(error_v):
    """The known SCORA with the op-amp holding VA - VB at error_v."""
    gate = model.Mirror(base=MIRROR.base, weights=MIRROR.weights, gate=(0.6,), transconductance=(3.2e-4,))
    return model.Model(core=CORE, mirror=gate, opamp=model.Opamp(offset=(error_v,), gain=(-1460.0,), reference_v=0.6),
                       filter=FILTER)


# Direct solves of the two branches, with no use of the model's own route

def branch_a(volts, temp, core=CORE):
    return core.dtmost.current(volts, temp) + volts / core.r2(temp)


def node_b1(volts, temp, core=CORE, units=model.DT2_UNITS):
    def excess(node):
        return float(core.dtmost.current(node, temp, units)) - (volts - node) / core.r1(temp)
    return scipy.optimize.brentq(excess, 0.0, volts, xtol=1e-16, rtol=1e-14)


def branch_b(volts, temp, core=CORE):
    return (volts - node_b1(volts, temp, core)) / core.r1(temp) + volts / core.r2(temp)


def va_at(current, temp):
    return scipy.optimize.brentq(lambda volts: float(branch_a(volts, temp)) - current, 0.05, 0.6,
                                 xtol=1e-16, rtol=1e-14)


def vb_at(current, temp):
    return scipy.optimize.brentq(lambda volts: branch_b(volts, temp) - current, 0.05, 0.6, xtol=1e-16, rtol=1e-14)


def solve_loop(temp, error_v=0.0, branches=0.0, into_a=0.0, into_b=0.0):
    """I_B with VA - VB = error_v, I_A = (1 + branches) I_B, and extra currents into VA and VB."""
    def excess(current):
        return va_at((1 + branches) * current + into_a, temp) - vb_at(current + into_b, temp) - error_v
    return scipy.optimize.brentq(excess, 12e-6, 30e-6, xtol=1e-20, rtol=1e-14)


@functools.lru_cache(maxsize=None)
def known_sweep(temp, units=model.DT2_UNITS):
    """Core sweep of the stand-in's circuit at one temperature."""
    circuit = fake.Circuit(units=units)
    rows = [(circuit.branch_a(volts, temp), *circuit.branch_b(volts, temp)) for volts in CORE_VOLTS]
    current_a, current_b, vb1 = (numpy.array(column) for column in zip(*rows))
    return model.Sweep(temp_c=float(temp), volts=CORE_VOLTS, current_a=current_a, current_b=current_b, vb1=vb1)


@functools.lru_cache(maxsize=None)
def known_fit(units=model.DT2_UNITS):
    return model.fit_core([known_sweep(temp, units) for temp in TEMPS_C])


# DTMOST law

def test_thermal_voltage():
    print("law: kT/q is 25.865 mV at 27 C")
    assert model.thermal_voltage(27.0) == pytest.approx(0.0258649, rel=1e-5)
    assert model.thermal_voltage(-273.15) == pytest.approx(0.0, abs=1e-18)


def test_coefficients_are_polynomials_in_t_minus_27():
    print("law: a0, a1 and a2 evaluated at 27 C and 77 C")
    law = model.Dtmost(a0=(-20.0, 0.05, -1e-4, 2e-7), a1=(35.0, -0.12), a2=(-4.0,))
    assert law.coefficients(27.0) == pytest.approx((-20.0, 35.0, -4.0), rel=1e-15)
    assert law.coefficients(77.0) == pytest.approx((-20.0 + 2.5 - 0.25 + 0.025, 35.0 - 6.0, -4.0), rel=1e-12)
    assert model.in_temperature((1.0, 2.0, 3.0), 29.0) == pytest.approx(17.0)


@pytest.mark.parametrize("temp", [-20.0, 27.0, 85.0])
def test_pure_exponential_law(temp):
    print(f"law: a2 = 0 gives Is exp(V / (n kT/q)) (1 - exp(-V / (kT/q))) at {temp:g} C")
    law = exponential_law(2e-10, 1.15, temp)
    for volts in (0.005, 0.05, 0.27, 0.4):
        expected = 2e-10 * math.exp(volts / (1.15 * vt(temp))) * (1 - math.exp(-volts / vt(temp)))
        assert float(law.current(volts, temp)) == pytest.approx(expected, rel=1e-12, abs=0)
        assert law.slope_factor(volts, temp) == pytest.approx(1.15, rel=1e-12)
    assert float(law.current(0.0, temp)) == 0.0


def test_law_is_linear_near_zero():
    print("law: I = Is V / (kT/q) well below kT/q")
    law = exponential_law(2e-10, 1.15, 27.0)
    assert float(law.current(1e-7, 27.0)) == pytest.approx(2e-10 * 1e-7 / vt(27.0), rel=1e-5, abs=0)


def test_slope_factor_moves_with_the_body_bias():
    print("law: n = 1 / ((a1 + 2 a2 V) kT/q)")
    for volts in (0.2, 0.3):
        expected = 1 / ((35.78 - 8.0 * volts) * vt(27.0))
        assert LAW.slope_factor(volts, 27.0) == pytest.approx(expected, rel=1e-12)
    assert LAW.slope_factor(0.3, 27.0) > LAW.slope_factor(0.2, 27.0)


def test_units_scale_the_current():
    print("law: eight units carry eight times one unit's current")
    assert float(LAW.current(0.25, 40.0, units=8)) == pytest.approx(8 * float(LAW.current(0.25, 40.0)), rel=1e-14,
                                                                    abs=0)


@pytest.mark.parametrize("temp", [-20.0, 27.0, 85.0])
@pytest.mark.parametrize("current", [1e-9, 1e-7, 9.5e-6, 1e-4])
def test_voltage_inverts_the_law(temp, current):
    print(f"law: voltage at {current:.1e} A and {temp:g} C gives the current back")
    for units in (1, 8):
        volts = LAW.voltage(current, temp, units)
        assert float(LAW.current(volts, temp, units)) == pytest.approx(current, rel=1e-10, abs=0)
    assert LAW.voltage(current, temp, 8) < LAW.voltage(current, temp)


@pytest.mark.parametrize("volts", [0.002, 0.02, 0.1, 0.27, 0.4])
def test_conductance_is_the_slope(volts):
    print(f"law: conductance at {volts} V against a central difference")
    step = 1e-7
    for units in (1, 8):
        rise = float(LAW.current(volts + step, 27.0, units)) - float(LAW.current(volts - step, 27.0, units))
        slope = rise / (2 * step)
        assert float(LAW.conductance(volts, 27.0, units)) == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan, math.inf, 10.0])
def test_voltage_refuses_a_current_it_cannot_reach(current):
    print(f"law: refusing current {current!r}")
    with pytest.raises(ValueError):
        LAW.voltage(current, 27.0)


# Resistors and the PTAT solve

def test_resistor_temperature_law():
    print("resistor: R(77 C) = R0 (1 + 50 tc1 + 2500 tc2), R1 = 5 units, R2 = 19 units")
    assert UNIT(27.0) == pytest.approx(1300.0, rel=1e-15)
    assert UNIT(77.0) == pytest.approx(1300.0 * (1 + 50 * 155e-6 + 2500 * 0.4e-6), rel=1e-14)
    assert CORE.r1(77.0) == pytest.approx(5 * UNIT(77.0), rel=1e-15)
    assert CORE.r2(-20.0) == pytest.approx(19 * UNIT(-20.0), rel=1e-15)


@pytest.mark.parametrize("temp", [-20.0, 27.0, 85.0])
def test_ptat_current_of_a_pure_exponential(temp):
    print(f"core: I_ptat = n (kT/q) ln 8 / R1 at {temp:g} C")
    core = model.Core(dtmost=exponential_law(1e-11, 1.15, temp), unit=UNIT)
    expected = 1.15 * vt(temp) * math.log(8) / (5 * UNIT(temp))
    assert model.ptat_current(core, temp) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("temp", [-20.0, 27.0, 85.0])
def test_core_current_against_a_direct_solve(temp):
    print(f"core: VA = VB where the two branches carry equal currents, at {temp:g} C")
    volts = scipy.optimize.brentq(lambda v: float(branch_a(v, temp)) - branch_b(v, temp), 0.12, 0.45, xtol=1e-16)
    assert model.core_voltage(CORE, temp) == pytest.approx(volts, abs=1e-10)
    assert model.core_current(CORE, temp) == pytest.approx(float(branch_a(volts, temp)), rel=1e-9, abs=0)
    ptat = model.ptat_current(CORE, temp)
    assert model.core_current(CORE, temp) == pytest.approx(ptat + volts / CORE.r2(temp), rel=1e-12, abs=0)
    assert ptat == pytest.approx((volts - node_b1(volts, temp)) / CORE.r1(temp), rel=1e-8, abs=0)


@pytest.mark.parametrize("temp", [-20.0, 27.0, 85.0])
def test_impedances_are_the_branch_slopes(temp):
    print(f"core: Z_A and Z_B against the slopes of the two branches at {temp:g} C")
    volts, step = model.core_voltage(CORE, temp), 1e-6
    z_a = 2 * step / float(branch_a(volts + step, temp) - branch_a(volts - step, temp))
    z_b = 2 * step / (branch_b(volts + step, temp) - branch_b(volts - step, temp))
    assert model.impedances(CORE, temp) == pytest.approx((z_a, z_b), rel=1e-6)
    assert model.offset_gain(CORE, temp) == pytest.approx(-1 / (z_b - z_a), rel=1e-6)
    assert 0 < z_a < z_b < CORE.r2(temp)


def test_no_ptat_operating_point_is_refused():
    print("core: an R1 far too large for any PTAT point is refused")
    core = model.Core(dtmost=LAW, unit=model.Resistor(1e9, 0.0, 0.0))
    with pytest.raises(ValueError, match="PTAT"):
        model.ptat_current(core, 27.0)


# Op-amp error and the branch current

@pytest.mark.parametrize("error_v", [0.2e-3, -0.2e-3, 1e-3])
def test_op_amp_error_moves_the_branch_current(error_v):
    print(f"loop: VA - VB = {error_v * 1e3:+.1f} mV changes I_B by -(VA - VB) / (Z_B - Z_A)")
    z_a, z_b = model.impedances(CORE, 27.0)
    shift = model.branch_current(with_error(error_v), 27.0) - model.core_current(CORE, 27.0)
    assert shift == pytest.approx(-error_v / (z_b - z_a), rel=1e-12, abs=0)
    direct = solve_loop(27.0, error_v) - solve_loop(27.0)
    assert shift == pytest.approx(direct, rel=3e-3 * max(1, abs(error_v) / 0.2e-3), abs=0)
    assert (shift < 0) == (error_v > 0)


def test_op_amp_error_formula():
    print("op-amp: VA - VB = Vos(T) + (V_GATE - V_ref) / A(T)")
    opamp = model.Opamp(offset=(0.25e-3, 2e-6), gain=(-1500.0, 3.0), reference_v=0.61)
    assert opamp.error(27.0, 0.61) == pytest.approx(0.25e-3, rel=1e-12)
    assert opamp.error(27.0, 0.64) == pytest.approx(0.25e-3 + 0.03 / -1500.0, rel=1e-12)
    assert opamp.error(77.0, 0.58) == pytest.approx(0.25e-3 + 1e-4 + -0.03 / (-1500.0 + 150.0), rel=1e-12)


@pytest.mark.parametrize("temp", [-20.0, 27.0, 85.0])
def test_branch_current_uses_the_gate_voltage(temp):
    print(f"loop: I_B at {temp:g} C is I_core moved by the op-amp's error at the mirror's GATE")
    error = OPAMP.error(temp, float(MIRROR.gate_voltage(temp)))
    z_a, z_b = model.impedances(CORE, temp)
    expected = model.core_current(CORE, temp) - error / (z_b - z_a)
    assert model.branch_current(SCORA, temp) == pytest.approx(expected, rel=1e-12, abs=0)


# Mirror ratio and output

def test_mirror_ratio_adds_the_bit_weights():
    print("mirror: r(T, code) = r0(T) + the weights of the set bits, every code at three temperatures")
    for temp in (-20.0, 27.0, 85.0):
        delta = temp - 27.0
        base = 0.4038 + 1.2e-6 * delta + 2e-9 * delta**2
        weights = [0.00951 + 5e-8 * delta, 0.01898 + 1e-7 * delta, 0.03807 + 2e-7 * delta + 1e-10 * delta**2,
                   0.07594 + 4e-7 * delta + 2e-10 * delta**2]
        for code in range(16):
            expected = base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            assert float(MIRROR.ratio(temp, code)) == pytest.approx(expected, rel=1e-13), code


def test_gate_voltage_polynomial():
    print("mirror: GATE(T) is a polynomial in T - 27 C")
    assert float(MIRROR.gate_voltage(27.0)) == pytest.approx(0.6135)
    assert float(MIRROR.gate_voltage(-13.0)) == pytest.approx(0.6135 - 0.03 + 1.6e-3, rel=1e-12)


@pytest.mark.parametrize("code", [16, -1, 2.5, True, "8"])
def test_mirror_ratio_refuses_a_bad_code(code):
    print(f"mirror: refusing code {code!r}")
    with pytest.raises(ValueError):
        MIRROR.ratio(27.0, code)


@pytest.mark.parametrize("code", [0, 8, 15])
def test_output_current_is_ratio_times_branch_current(code):
    print(f"output: I(T, {code}) = r(T, {code}) I_B(T)")
    for temp in (-20.0, 40.0):
        expected = float(MIRROR.ratio(temp, code)) * model.branch_current(SCORA, temp)
        assert model.output_current(SCORA, temp, code) == pytest.approx(expected, rel=1e-14, abs=0)
    curve = model.output_curve(SCORA, [-20.0, 40.0], code)
    expected = [model.output_current(SCORA, temp, code) for temp in (-20.0, 40.0)]
    assert curve == pytest.approx(expected, rel=1e-14, abs=0)


# Curve error

def bowed(bow, temps=TEMPS_C):
    """A 40 ppm/C slope with a bow of the given size over -20 to 85 C."""
    middle = (temps.min() + temps.max()) / 2
    return 10e-6 * (1 + 40e-6 * (temps - middle) + bow * ((temps - middle) ** 2 - 918.75))


def test_curve_error_sees_opposite_bows():
    print("curve error: bows of equal size and opposite sign, the case of review finding R7")
    model_a, circuit_a = bowed(7.6e-7), bowed(-7.6e-7)
    drifts = [measure_drift(curve) for curve in (model_a, circuit_a)]
    print(f"curve error: box drifts {drifts[0]:.2f} and {drifts[1]:.2f} ppm/C")
    assert abs(drifts[0] - drifts[1]) < 0.1
    spread = (model_a / circuit_a - 1).max() - (model_a / circuit_a - 1).min()
    assert spread > 0.004
    error = model.curve_error_ppm(TEMPS_C, model_a, circuit_a)
    assert error == pytest.approx(((model_a - circuit_a).max() - (model_a - circuit_a).min())
                                  / (circuit_a.mean() * 105) * 1e6, rel=1e-12)
    assert error > 30


def measure_drift(curve):
    return (curve.max() - curve.min()) / (curve.mean() * 105) * 1e6


@pytest.mark.parametrize("ratio", [1.005, 0.995, 1.02])
def test_curve_error_of_a_constant_ratio_in_both_orders(ratio):
    print(f"curve error: curves in a constant ratio {ratio}, each order")
    circuit_a = bowed(-7.6e-7)
    drift = measure_drift(circuit_a)
    assert model.curve_error_ppm(TEMPS_C, ratio * circuit_a, circuit_a) == pytest.approx(abs(ratio - 1) * drift,
                                                                                         rel=1e-9)
    assert model.curve_error_ppm(TEMPS_C, circuit_a, ratio * circuit_a) == pytest.approx(abs(1 / ratio - 1) * drift,
                                                                                         rel=1e-9)


def test_curve_error_ignores_a_constant_offset():
    print("curve error: a constant difference has no drift")
    circuit_a = bowed(3e-7)
    assert model.curve_error_ppm(TEMPS_C, circuit_a + 20e-9, circuit_a) == pytest.approx(0.0, abs=1e-6)
    assert model.curve_error_ppm(TEMPS_C, circuit_a, circuit_a) == 0.0


@pytest.mark.parametrize("case", ["short", "mismatched", "nan", "flat", "negative", "two-dimensional"])
def test_curve_error_refuses_bad_curves(case):
    print(f"curve error: refusing {case} curves")
    temps, model_a, circuit_a = TEMPS_C.copy(), bowed(1e-7), bowed(-1e-7)
    if case == "short":
        temps, model_a, circuit_a = temps[:2], model_a[:2], circuit_a[:2]
    elif case == "mismatched":
        model_a = model_a[:-1]
    elif case == "nan":
        circuit_a[4] = math.nan
    elif case == "flat":
        temps = numpy.full(temps.size, 27.0)
    elif case == "negative":
        circuit_a = -circuit_a
    else:
        model_a = numpy.vstack([model_a, model_a])
    with pytest.raises(ValueError):
        model.curve_error_ppm(temps, model_a, circuit_a)


# Level error

@pytest.mark.parametrize("ratio", [1.05, 0.95, 1.0011])
def test_level_error_of_a_constant_ratio_in_both_orders(ratio):
    print(f"level error: curves in a constant ratio {ratio}, each order")
    circuit_a = bowed(-7.6e-7)
    assert model.level_error(ratio * circuit_a, circuit_a) == pytest.approx(abs(ratio - 1), rel=1e-9)
    assert model.level_error(circuit_a, ratio * circuit_a) == pytest.approx(abs(1 / ratio - 1), rel=1e-9)


def test_level_error_takes_the_largest_point_of_either_sign():
    print("level error: +0.2 % at one end and -0.3 % at the other give 0.3 %")
    circuit_a = bowed(3e-7)
    model_a = circuit_a.copy()
    model_a[0] *= 1.002
    model_a[-1] *= 0.997
    assert model.level_error(model_a, circuit_a) == pytest.approx(0.003, rel=1e-9)
    model_a[-1] = circuit_a[-1] * 1.001
    assert model.level_error(model_a, circuit_a) == pytest.approx(0.002, rel=1e-9)


@pytest.mark.parametrize("case", ["mismatched", "nan", "zero", "negative", "two-dimensional", "empty"])
def test_level_error_refuses_bad_curves(case):
    print(f"level error: refusing {case} curves")
    model_a, circuit_a = bowed(1e-7), bowed(-1e-7)
    if case == "mismatched":
        model_a = model_a[:-1]
    elif case == "nan":
        model_a[4] = math.nan
    elif case == "zero":
        circuit_a[3] = 0.0
    elif case == "negative":
        circuit_a = -circuit_a
    elif case == "two-dimensional":
        model_a = numpy.vstack([model_a, model_a])
    else:
        model_a, circuit_a = numpy.array([]), numpy.array([])
    with pytest.raises(ValueError):
        model.level_error(model_a, circuit_a)


# Mismatch and noise shares

def test_mismatch_shares_against_direct_solves():
    print("mismatch: the op-amp offset and MP1 against MP2 shares against direct solves")
    spread = model.Spread(ratio=2e-3, branches=1e-3, core=3e-3, offset_v=0.2e-3)
    shares = model.mismatch_shares(SCORA, 27.0, spread)
    current = model.branch_current(SCORA, 27.0)
    base = solve_loop(27.0)
    assert shares["output ratio"] == 2e-3
    assert shares["core"] == 3e-3
    assert shares["op-amp offset"] == pytest.approx(abs(solve_loop(27.0, 0.2e-3) / base - 1), rel=5e-3)
    assert shares["MP1 against MP2"] == pytest.approx(abs(solve_loop(27.0, branches=1e-3) / base - 1), rel=5e-3)
    z_a, z_b = model.impedances(CORE, 27.0)
    assert shares["op-amp offset"] == pytest.approx(0.2e-3 / ((z_b - z_a) * current), rel=1e-12)
    total = math.sqrt(sum(share**2 for share in shares.values()))
    assert model.mismatch_sigma(SCORA, 27.0, spread) == pytest.approx(total, rel=1e-14)


@pytest.mark.parametrize("deviation, size", [("ratio", 2e-3), ("core", -3e-3), ("offset_v", 0.2e-3),
                                             ("offset_v", -0.2e-3), ("branches", 1e-3)])
def test_sample_current_moves_with_each_deviation(deviation, size):
    print(f"mismatch: one sample with {deviation} = {size:g} against a direct solve")
    base = model.sample_current(SCORA, 27.0, 8)
    assert base == model.output_current(SCORA, 27.0, 8)
    shift = model.sample_current(SCORA, 27.0, 8, **{deviation: size}) / base - 1
    error = OPAMP.error(27.0, float(MIRROR.gate_voltage(27.0)))
    loop = solve_loop(27.0, error)
    expected = {"ratio": size, "core": size * model.core_current(CORE, 27.0) / model.branch_current(SCORA, 27.0),
                "offset_v": solve_loop(27.0, error + size) / loop - 1,
                "branches": solve_loop(27.0, error, branches=size) / loop - 1}[deviation]
    assert shift == pytest.approx(expected, rel=5e-3, abs=0)


NOISE_FIELDS = ["opamp_v", "core_a", "core_b", "mirror_a", "mirror_b", "output"]


@pytest.mark.parametrize("code", [0, 15])
def test_noise_shares_against_direct_solves(code):
    print(f"noise: each source's transfer to the output against direct solves, code {code}, below the filter's pole")
    ratio = float(MIRROR.ratio(27.0, code))
    base = solve_loop(27.0)
    step_a, step_v = 1e-9, 1e-6
    per_amp_a = abs(solve_loop(27.0, into_a=step_a) - base) / step_a
    per_amp_b = abs(solve_loop(27.0, into_b=step_a) - base) / step_a
    per_volt = abs(solve_loop(27.0, step_v) - base) / step_v
    expected = {"op-amp input": per_volt, "core at VB (R1, DT2, R2b)": per_amp_b, "core at VA (DT1, R2a)": per_amp_a,
                "MP2": per_amp_b, "MP1": per_amp_a}
    for source, name in enumerate(["opamp_v", "core_b", "core_a", "mirror_b", "mirror_a"]):
        densities = dict.fromkeys(NOISE_FIELDS, 0.0)
        densities[name] = 1.0
        shares = model.noise_shares(SCORA, 27.0, code, model.NoiseSources(frequency_hz=1e-3, gatef_v=0.0,
                                                                          **densities))
        label = list(expected)[source]
        assert shares[label] == pytest.approx(ratio * expected[label], rel=5e-3), label
        assert sum(1 for key, value in shares.items() if value and key != "filter resistor") == 1
    sources = model.NoiseSources(frequency_hz=1e5, gatef_v=5e-9, opamp_v=15e-9, core_a=3e-12, core_b=1.6e-12,
                                 mirror_a=1.2e-12, mirror_b=2.2e-12, output=1.4e-12)
    shares = model.noise_shares(SCORA, 27.0, code, sources)
    assert shares["output stack"] == 1.4e-12
    assert model.noise_density(SCORA, 27.0, code, sources) == pytest.approx(
        math.sqrt(sum(share**2 for share in shares.values())), rel=1e-14, abs=0)


def test_filter_pole_transfer_and_resistor_noise():
    print("filter: 405 kOhm and 121.9 pF put the pole at 3.224 kHz, 0.0322 at 100 kHz, 81.9 nV/rtHz at 27 C")
    assert FILTER.pole(27.0) == pytest.approx(3224.0, rel=1e-3)
    assert FILTER.transfer(27.0, 3224.0) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert FILTER.transfer(27.0, 1e5) == pytest.approx(0.032226, rel=1e-3)
    assert FILTER.transfer(27.0, 0.0) == 1.0
    assert FILTER.resistor_noise(27.0) == pytest.approx(81.93e-9, rel=1e-3)
    assert FILTER.pole(85.0) == pytest.approx(3224.0 / (1 + 170e-6 * 58), rel=1e-3)


@pytest.mark.parametrize("code", [0, 15])
def test_filter_cuts_what_comes_through_gate_and_spares_the_output_stack(code):
    print(f"noise: at 100 kHz every share through GATE is cut by the filter's transfer, code {code}")
    values = dict(opamp_v=15e-9, core_a=3e-12, core_b=1.6e-12, mirror_a=1.2e-12, mirror_b=2.2e-12, output=1.4e-12)
    open_line = model.Model(core=CORE, mirror=MIRROR, opamp=OPAMP,
                            filter=model.Filter(resistance=(1e-3,), capacitance=(1e-18,)))
    slow = model.noise_shares(open_line, 27.0, code, model.NoiseSources(frequency_hz=1e5, gatef_v=0.0, **values))
    cut = model.noise_shares(SCORA, 27.0, code, model.NoiseSources(frequency_hz=1e5, gatef_v=0.0, **values))
    transfer = FILTER.transfer(27.0, 1e5)
    for label in ("op-amp input", "core at VB (R1, DT2, R2b)", "core at VA (DT1, R2a)", "MP2", "MP1"):
        assert cut[label] == pytest.approx(slow[label] * transfer, rel=1e-12), label
    assert cut["output stack"] == slow["output stack"] == 1.4e-12
    resistor = float(MIRROR.ratio(27.0, code)) * 3.2e-4 * FILTER.resistor_noise(27.0) * transfer
    assert cut["filter resistor"] == pytest.approx(resistor, rel=1e-12)
    assert 0.05e-12 < cut["filter resistor"] < 1e-12
    assert cut["filter switches"] == 0.0


def test_filter_switches_take_what_gatef_holds_beyond_the_resistor():
    print("noise: 5 nV/rtHz at GATEF beyond R_f's filtered 2.64 nV/rtHz reaches the output unfiltered")
    resistor_v = FILTER.resistor_noise(27.0) * FILTER.transfer(27.0, 1e5)
    assert resistor_v == pytest.approx(2.640e-9, rel=2e-3)
    values = dict(opamp_v=0.0, core_a=0.0, core_b=0.0, mirror_a=0.0, mirror_b=0.0, output=0.0)
    transconductance = MIRROR.output_transconductance(27.0, 15)
    noisy = model.NoiseSources(frequency_hz=1e5, gatef_v=math.hypot(5e-9, resistor_v), **values)
    shares = model.noise_shares(SCORA, 27.0, 15, noisy)
    assert shares["filter switches"] == pytest.approx(transconductance * 5e-9, rel=1e-9)
    assert shares["filter resistor"] == pytest.approx(transconductance * resistor_v, rel=1e-12)
    quiet = model.noise_shares(SCORA, 27.0, 15, model.NoiseSources(frequency_hz=1e5, gatef_v=resistor_v / 2, **values))
    assert quiet["filter switches"] == 0.0


def synthetic_filter(frequencies, time_constant=48.6e-6, capacitance=121.9e-12, extra_phase=0.0):
    omega = 2 * numpy.pi * numpy.asarray(frequencies)
    transfer = numpy.exp(-1j * extra_phase * omega / omega[-1]) / (1 + 1j * omega * time_constant)
    return transfer, 1j * omega * capacitance * numpy.ones_like(transfer)


def test_filter_point_recovers_a_single_pole():
    print("filter fit: a time constant of 48.6 us and 121.9 pF come back from three frequencies, with a phase lag too")
    frequencies = [1e3, 1e4, 1e5]
    for extra in (0.0, 0.05):
        time_constant, capacitance = model.filter_point(frequencies, *synthetic_filter(frequencies, extra_phase=extra))
        assert time_constant == pytest.approx(48.6e-6, rel=1e-9)
        assert capacitance == pytest.approx(121.9e-12, rel=1e-9)


@pytest.mark.parametrize("case", ["bypassed", "two poles", "no charging current", "nan", "mismatched", "one point",
                                  "zero frequency"])
def test_filter_point_refuses_a_bad_run(case):
    print(f"filter fit: refusing a run with {case}")
    frequencies = numpy.array([1e3, 1e4, 1e5])
    transfer, admittance = synthetic_filter(frequencies)
    if case == "bypassed":
        transfer = numpy.ones(3, dtype=complex)
    elif case == "two poles":
        transfer = transfer / (1 + 1j * frequencies / 2e3)
    elif case == "no charging current":
        admittance = -admittance
    elif case == "nan":
        transfer[1] = numpy.nan
    elif case == "mismatched":
        admittance = admittance[:2]
    elif case == "one point":
        frequencies, transfer, admittance = frequencies[:1], transfer[:1], admittance[:1]
    else:
        frequencies[0] = 0.0
    with pytest.raises(ValueError):
        model.filter_point(frequencies, transfer, admittance)


def test_fit_filter_recovers_resistance_and_capacitance():
    print("filter fit: R_f = tau / C_f at each temperature, smoothed over temperature")
    resistance = FILTER.resistance[0] * (1 + 170e-6 * (TEMPS_C - 27.0))
    fitted = model.fit_filter(TEMPS_C, resistance * 121.9e-12, numpy.full(TEMPS_C.size, 121.9e-12))
    assert numpy.array(fitted.resistance) == pytest.approx(FILTER.resistance, abs=1e-6)
    assert fitted.pole(60.0) == pytest.approx(FILTER.pole(60.0), rel=1e-9)
    with pytest.raises(ValueError):
        model.fit_filter(TEMPS_C, -resistance * 121.9e-12, numpy.full(TEMPS_C.size, 121.9e-12))
    with pytest.raises(ValueError):
        model.fit_filter(TEMPS_C, resistance[:-1] * 121.9e-12, numpy.full(TEMPS_C.size, 121.9e-12))


# Enable

def test_a_disabled_output_gives_zero():
    print("enable: each output is its enabled current times 1 or 0")
    current = model.output_current(SCORA, 40.0, 8)
    assert 8e-6 < current < 12e-6
    assert model.output_current(SCORA, 40.0, 8, enabled=False) == 0.0
    assert model.output_current(SCORA, 40.0, 8, enabled=1) == current
    for enables in [(True, False, True, True), (False, True, True, False)]:
        currents = model.output_currents(SCORA, 40.0, 8, enables)
        assert list(currents) == [current if enabled else 0.0 for enabled in enables]
    assert list(model.output_currents(SCORA, 40.0, 8)) == [current] * 4
    assert list(model.output_curve(SCORA, [-20.0, 85.0], 15, enabled=False)) == [0.0, 0.0]
    assert model.sample_current(SCORA, 27.0, 8, ratio=2e-3, enabled=False) == 0.0
    assert model.sample_current(SCORA, 27.0, 8, ratio=2e-3, enabled=True) > current * 0.9


@pytest.mark.parametrize("enables", [(True, True, True), (True,) * 5, "1111", None, (True, 2, True, True),
                                     (True, "on", True, True), (True, None, True, True), (True, 1.0, True, True)])
def test_garbled_enables_are_refused(enables):
    print(f"enable: refusing {enables!r}")
    with pytest.raises(ValueError):
        model.output_currents(SCORA, 27.0, 8, enables)


@pytest.mark.parametrize("enabled", [2, -1, "yes", None, 0.5])
def test_a_garbled_enable_is_refused(enabled):
    print(f"enable: refusing {enabled!r} for one output")
    with pytest.raises(ValueError):
        model.output_current(SCORA, 27.0, 8, enabled)


# Fits in temperature and resistors

def test_fit_in_temperature_recovers_a_cubic():
    print("fit: a cubic in T - 27 C from 22 temperatures and from 4")
    known = (0.4, -2e-4, 3e-6, -1e-8)
    values = model.in_temperature(known, TEMPS_C)
    assert model.fit_in_temperature(TEMPS_C, values, 3, "test") == pytest.approx(known, rel=1e-8)
    four = numpy.array([-20.0, 10.0, 40.0, 85.0])
    assert model.fit_in_temperature(four, model.in_temperature(known, four), 3, "test") == pytest.approx(known,
                                                                                                          rel=1e-8)


@pytest.mark.parametrize("case", ["short", "mismatched", "nan", "repeated", "missing"])
def test_fit_in_temperature_refuses_bad_data(case):
    print(f"fit: refusing {case} data for a cubic")
    temps, values = TEMPS_C.copy(), model.in_temperature((0.4, -2e-4), TEMPS_C)
    if case == "short":
        temps, values = temps[:3], values[:3]
    elif case == "mismatched":
        values = values[1:]
    elif case == "nan":
        values[7] = math.nan
    elif case == "repeated":
        temps[3] = temps[2]
    else:
        values = None
    with pytest.raises(ValueError):
        model.fit_in_temperature(temps, values, 3, "test")


def synthetic_branch_b(temp):
    volts = numpy.linspace(0.2, 0.35, 31)
    vb1 = 0.7 * volts - 0.02
    return volts, vb1, (volts - vb1) / CORE.r1(temp) + volts / CORE.r2(temp)


def test_fit_branch_resistors():
    print("fit: R1 and R2 from I_B = (VB - V_B1) / R1 + VB / R2")
    volts, vb1, current = synthetic_branch_b(60.0)
    assert model.fit_branch_resistors(volts, vb1, current) == pytest.approx((CORE.r1(60.0), CORE.r2(60.0)), rel=1e-10)


@pytest.mark.parametrize("case", ["short", "mismatched", "nan", "negative", "undetermined", "text"])
def test_fit_branch_resistors_refuses_bad_data(case):
    print(f"fit: refusing {case} branch B data")
    volts, vb1, current = synthetic_branch_b(27.0)
    if case == "short":
        volts, vb1, current = volts[:2], vb1[:2], current[:2]
    elif case == "mismatched":
        vb1 = vb1[:-1]
    elif case == "nan":
        current[3] = math.inf
    elif case == "negative":
        current = -current
    elif case == "undetermined":
        vb1 = numpy.zeros(volts.size)
    else:
        vb1 = ["x"] * volts.size
    with pytest.raises(ValueError):
        model.fit_branch_resistors(volts, vb1, current)


def test_fit_unit_resistor():
    print("fit: one rppd unit from R1 of 5 units and R2 of 19 units")
    unit = model.fit_unit_resistor(TEMPS_C, 5 * UNIT(TEMPS_C), model.R2_UNITS * UNIT(TEMPS_C))
    assert (unit.r0, unit.tc1, unit.tc2) == pytest.approx((1300.0, 155e-6, 0.4e-6), rel=1e-9)


def test_fit_unit_resistor_sees_a_wrong_unit_count():
    print("fit: an R1 of 6 units leaves the unit more than 2% off")
    unit = model.fit_unit_resistor(TEMPS_C, 6 * UNIT(TEMPS_C), model.R2_UNITS * UNIT(TEMPS_C))
    assert abs(unit.r0 / 1300.0 - 1) > 0.02


@pytest.mark.parametrize("case", ["short", "mismatched", "nan", "negative"])
def test_fit_unit_resistor_refuses_bad_data(case):
    print(f"fit: refusing {case} resistor data")
    temps, r1, r2 = TEMPS_C.copy(), 5 * UNIT(TEMPS_C), model.R2_UNITS * UNIT(TEMPS_C)
    if case == "short":
        temps, r1, r2 = temps[:2], r1[:2], r2[:2]
    elif case == "mismatched":
        r2 = r2[:-2]
    elif case == "nan":
        r1[0] = math.nan
    else:
        r1, r2 = -r1, -r2
    with pytest.raises(ValueError):
        model.fit_unit_resistor(temps, r1, r2)


# Law fit

def law_points(temp=27.0):
    volts = numpy.linspace(0.2, 0.3, 41)
    return volts, LAW.current(volts, temp)


@pytest.mark.parametrize("temp", [-20.0, 27.0, 85.0])
def test_fit_law_recovers_the_coefficients(temp):
    print(f"fit: a0, a1 and a2 of the known law at {temp:g} C")
    volts, amps = law_points(temp)
    solution, rms = model.fit_law(volts, amps, temp)
    assert solution == pytest.approx(LAW.coefficients(temp), rel=1e-7)
    assert rms < 1e-9


@pytest.mark.parametrize("case", ["short", "mismatched", "nan", "negative current", "zero voltage", "noisy",
                                  "falling"])
def test_fit_law_refuses_bad_data(case):
    print(f"fit: refusing {case} DTMOST data")
    volts, amps = law_points()
    if case == "short":
        volts, amps = volts[:3], amps[:3]
    elif case == "mismatched":
        amps = amps[:-1]
    elif case == "nan":
        amps[5] = math.nan
    elif case == "negative current":
        amps[5] = -1e-9
    elif case == "zero voltage":
        volts = volts - 0.2
    elif case == "noisy":
        amps = amps * numpy.exp(numpy.random.default_rng(3).normal(0.0, 0.1, amps.size))
    else:
        amps = amps[::-1].copy()
    with pytest.raises(ValueError):
        model.fit_law(volts, amps, 27.0)


# Branch crossing

@pytest.mark.parametrize("crossing", [0.25, 0.2537, 0.3])
def test_branch_crossing_in_either_order(crossing):
    print(f"fit: branches crossing at {crossing} V, each order")
    volts = numpy.linspace(0.1, 0.4, 31)
    rising = 10e-6 * (volts - 0.1) / (crossing - 0.1)
    flat = numpy.full(volts.size, 10e-6)
    assert model.branch_crossing(volts, rising, flat) == pytest.approx(crossing, abs=1e-12)
    assert model.branch_crossing(volts, flat, rising) == pytest.approx(crossing, abs=1e-12)


@pytest.mark.parametrize("case", ["never", "twice", "falling", "mismatched", "nan"])
def test_branch_crossing_refuses_bad_sweeps(case):
    print(f"fit: refusing a sweep whose branches cross {case}")
    volts = numpy.linspace(0.1, 0.4, 31)
    current_a, current_b = 10e-6 * (volts - 0.1) / 0.15, numpy.full(volts.size, 10e-6)
    if case == "never":
        current_a = current_b * 2
    elif case == "twice":
        current_a = 10e-6 + 1e-4 * (volts - 0.25) ** 2 - 1e-7
    elif case == "falling":
        volts = volts[::-1].copy()
    elif case == "mismatched":
        current_b = current_b[:-1]
    else:
        current_a[10] = math.nan
    with pytest.raises(ValueError):
        model.branch_crossing(volts, current_a, current_b)


# Core fit

def test_fit_core_recovers_the_known_core():
    print("fit: the stand-in's core swept at 22 temperatures comes back")
    fit = known_fit()
    unit = fit.core.unit
    assert (unit.r0, unit.tc1, unit.tc2) == pytest.approx(fake.UNIT, rel=1e-8)
    assert fit.r1_ohms == pytest.approx(5 * UNIT(TEMPS_C), rel=1e-9)
    assert fit.r2_ohms == pytest.approx(model.R2_UNITS * UNIT(TEMPS_C), rel=1e-9)
    assert fit.law_rms.max() < 1e-8
    for fitted, known in zip((fit.core.dtmost.a0, fit.core.dtmost.a1, fit.core.dtmost.a2), fake.LAW):
        scale = abs(known[0])
        assert model.in_temperature(fitted, TEMPS_C) == pytest.approx(model.in_temperature(known, TEMPS_C),
                                                                      abs=1e-7 * scale)
    for temp in (-20.0, 0.0, 27.0, 55.0, 85.0):
        volts, current = fake.Circuit().crossing(temp)
        worst = model.core_current(fit.core, temp) / current - 1
        print(f"fit: {temp:4.0f} C core current {current * 1e6:.4f} uA, model {worst * 1e6:+.3f} ppm")
        assert abs(worst) < 2e-4
        assert model.core_current(fit.core, temp) == pytest.approx(model.core_current(CORE, temp), rel=1e-7, abs=0)
        assert model.core_voltage(fit.core, temp) == pytest.approx(volts, abs=1e-8)
    assert fit.crossing_v == pytest.approx([fake.Circuit().crossing(temp)[0] for temp in TEMPS_C], abs=2e-5)
    assert fit.crossing_a == pytest.approx([fake.Circuit().crossing(temp)[1] for temp in TEMPS_C], rel=2e-4)


def test_fit_core_from_five_temperatures():
    print("fit: five temperatures, the fewest, still give the core")
    fit = model.fit_core([known_sweep(temp) for temp in (-20.0, 5.0, 30.0, 60.0, 85.0)])
    for temp in (-20.0, 27.0, 85.0):
        assert model.core_current(fit.core, temp) == pytest.approx(model.core_current(CORE, temp), rel=2e-4)


def test_fit_core_cannot_see_a_missing_dt2_unit():
    print("fit: a core with seven DT2 units fits cleanly and predicts the current of eight, 2% too high")
    fit = known_fit(7)
    assert fit.law_rms.max() < 1e-8
    for temp in (-20.0, 27.0, 85.0):
        _, current = fake.Circuit(units=7).crossing(temp)
        assert model.core_current(fit.core, temp) / current - 1 > 0.02


def test_fit_core_reads_files_written_as_wrdata(tmp_path):
    print("fit: core sweeps written and read back as wrdata files")
    sweeps = []
    for index, temp in enumerate(TEMPS_C[::4]):
        sweep = known_sweep(temp)
        path = tmp_path / model_bench.core_file(index)
        rows = numpy.column_stack([sweep.volts, sweep.current_a, sweep.current_b, sweep.vb1])
        path.write_text(" v-sweep ia ib vb1\n" + "\n".join(" ".join(f"{value: .10e}" for value in row) for row in rows))
        sweeps.append(model_bench.read_core(path, temp))
    fit = model.fit_core(sweeps)
    assert model.core_current(fit.core, 27.0) == pytest.approx(model.core_current(CORE, 27.0), rel=2e-4)


@pytest.mark.parametrize("case", ["four temperatures", "repeated temperature", "no crossing"])
def test_fit_core_refuses_bad_sweeps(case):
    print(f"fit: refusing core sweeps with {case}")
    sweeps = [known_sweep(temp) for temp in TEMPS_C[::4]]
    if case == "four temperatures":
        sweeps = sweeps[:4]
    elif case == "repeated temperature":
        sweeps[2] = known_sweep(TEMPS_C[0])
    else:
        sweep = sweeps[3]
        sweeps[3] = model.Sweep(sweep.temp_c, sweep.volts, sweep.current_b * 2, sweep.current_b, sweep.vb1)
    with pytest.raises(ValueError):
        model.fit_core(sweeps)


# Mirror and op-amp fits

def test_at_current_interpolates_at_the_target():
    print("fit: a swept value where the branch current reaches its target, in either sweep direction")
    drops = numpy.linspace(0.3, 0.95, 326)
    current = 1e-3 * (drops - 0.2) ** 2
    values = 0.48 + 0.01 * drops
    target = 1e-3 * (0.584 - 0.2) ** 2
    assert model.at_current(current, values, target, "test") == pytest.approx(0.48 + 0.00584, abs=1e-7)
    assert model.at_current(current[::-1], values[::-1], target, "test") == pytest.approx(0.48 + 0.00584, abs=1e-7)


@pytest.mark.parametrize("case", ["outside", "flat", "mismatched", "nan", "short", "nan target"])
def test_at_current_refuses_bad_sweeps(case):
    print(f"fit: refusing a {case} mirror sweep")
    current, values, target = numpy.linspace(1e-6, 50e-6, 20), numpy.linspace(0.4, 0.5, 20), 20e-6
    if case == "outside":
        target = 60e-6
    elif case == "flat":
        current[5] = current[4]
    elif case == "mismatched":
        values = values[:-1]
    elif case == "nan":
        values[2] = math.nan
    elif case == "short":
        current, values = current[:1], values[:1]
    else:
        target = math.nan
    with pytest.raises(ValueError):
        model.at_current(current, values, target, "test")


def mirror_data():
    ratios = {code: model.in_temperature(MIRROR.base, TEMPS_C) for code in model_bench.FIT_CODES}
    for bit in range(4):
        ratios[1 << bit] = ratios[0] + model.in_temperature(MIRROR.weights[bit], TEMPS_C)
    return ratios, model.in_temperature(MIRROR.gate, TEMPS_C), model.in_temperature(MIRROR.transconductance, TEMPS_C)


def test_fit_mirror_recovers_the_weights():
    print("fit: r0, the four bit weights and GATE from codes 0, 1, 2, 4 and 8")
    ratios, gates, slopes = mirror_data()
    fitted = model.fit_mirror(TEMPS_C, ratios, gates, slopes)
    assert numpy.array(fitted.base) == pytest.approx(MIRROR.base, abs=1e-12)
    for weight, known in zip(fitted.weights, MIRROR.weights):
        assert numpy.array(weight) == pytest.approx(known, abs=1e-12)
    assert numpy.array(fitted.gate) == pytest.approx(MIRROR.gate, abs=1e-12)
    assert numpy.array(fitted.transconductance) == pytest.approx(MIRROR.transconductance, abs=1e-15)
    assert fitted.output_transconductance(60.0, 15) == pytest.approx(
        float(MIRROR.ratio(60.0, 15)) * (3.2e-4 - 1.1e-6 * 33), rel=1e-9)
    for code in range(16):
        assert float(fitted.ratio(60.0, code)) == pytest.approx(float(MIRROR.ratio(60.0, code)), rel=1e-10)


@pytest.mark.parametrize("case", ["missing code", "mismatched", "nan gate", "short", "negative gm"])
def test_fit_mirror_refuses_bad_data(case):
    print(f"fit: refusing mirror data with a {case}")
    ratios, gates, slopes = mirror_data()
    temps = TEMPS_C
    if case == "missing code":
        del ratios[4]
    elif case == "mismatched":
        ratios[2] = ratios[2][:-1]
    elif case == "nan gate":
        gates[0] = math.nan
    elif case == "negative gm":
        slopes[4] = -slopes[4]
    else:
        temps, gates, slopes = temps[:3], gates[:3], slopes[:3]
        ratios = {code: values[:3] for code, values in ratios.items()}
    with pytest.raises(ValueError):
        model.fit_mirror(temps, ratios, gates, slopes)


def test_crossing_of_a_falling_output():
    print("fit: input where a falling output passes a level, and the slope there")
    inputs = model_bench.steps(model_bench.OPAMP_SWEEP_V)
    outputs = numpy.clip(0.6 - 1460.0 * (inputs - 0.24e-3), 0.0, 1.2)
    crossing, slope = model.crossing_of(inputs, outputs, 0.62, "test")
    assert crossing == pytest.approx(0.24e-3 - 0.02 / 1460.0, abs=1e-12)
    assert slope == pytest.approx(-1460.0, rel=1e-9)


@pytest.mark.parametrize("case", ["never", "twice", "falling input", "mismatched", "nan"])
def test_crossing_of_refuses_bad_sweeps(case):
    print(f"fit: refusing an op-amp sweep that {case}")
    inputs = model_bench.steps(model_bench.OPAMP_SWEEP_V)
    outputs = numpy.clip(0.6 - 1460.0 * (inputs - 0.24e-3), 0.0, 1.2)
    level = 0.62
    if case == "never":
        level = 1.5
    elif case == "twice":
        outputs = 0.6 + 1e5 * inputs**2
    elif case == "falling input":
        inputs = inputs[::-1].copy()
    elif case == "mismatched":
        outputs = outputs[:-1]
    else:
        outputs[100] = math.nan
    with pytest.raises(ValueError):
        model.crossing_of(inputs, outputs, level, "test")


def test_fit_opamp_recovers_offset_and_gain():
    print("fit: op-amp offset and gain in temperature")
    offsets = model.in_temperature(OPAMP.offset, TEMPS_C)
    gains = model.in_temperature(OPAMP.gain, TEMPS_C)
    fitted = model.fit_opamp(TEMPS_C, offsets, gains, 0.6135)
    assert numpy.array(fitted.offset) == pytest.approx(OPAMP.offset, abs=1e-15)
    assert numpy.array(fitted.gain) == pytest.approx(OPAMP.gain, abs=1e-9)
    assert fitted.reference_v == 0.6135


@pytest.mark.parametrize("case", ["zero gain", "nan reference", "mismatched", "nan offset", "short"])
def test_fit_opamp_refuses_bad_data(case):
    print(f"fit: refusing op-amp data with {case}")
    temps, offsets, gains, reference = TEMPS_C, numpy.full(22, 0.24e-3), numpy.full(22, -1460.0), 0.6135
    if case == "zero gain":
        gains[4] = 0.0
    elif case == "nan reference":
        reference = math.nan
    elif case == "mismatched":
        offsets = offsets[:-1]
    elif case == "nan offset":
        offsets[1] = math.nan
    else:
        temps, offsets, gains = temps[:3], offsets[:3], gains[:3]
    with pytest.raises(ValueError):
        model.fit_opamp(temps, offsets, gains, reference)


# Sigmas

def test_relative_sigma_and_sigma():
    print("mismatch: sample sigma with n - 1, relative to the mean")
    values = [9.0, 10.0, 11.0, 10.0, 10.0]
    assert model.sigma(values, "test") == pytest.approx(math.sqrt(0.5), rel=1e-14)
    assert model.relative_sigma(values, "test") == pytest.approx(math.sqrt(0.5) / 10, rel=1e-14)
    assert model.relative_sigma([-value for value in values], "test") == pytest.approx(math.sqrt(0.5) / 10)


@pytest.mark.parametrize("case", ["short", "nan", "zero mean", "text"])
def test_sigmas_refuse_bad_samples(case):
    print(f"mismatch: refusing {case} samples")
    values = {"short": [1.0, 2.0, 3.0, 4.0], "nan": [1.0, 2.0, math.nan, 4.0, 5.0],
              "zero mean": [-2.0, -1.0, 0.0, 1.0, 2.0], "text": ["a"] * 5}[case]
    with pytest.raises(ValueError):
        model.relative_sigma(values, "test")
    if case != "zero mean":
        with pytest.raises(ValueError):
            model.sigma(values, "test")


# Storage

def test_record_round_trip():
    print("storage: a model through to_dict, JSON and from_dict predicts the same currents")
    record = json.loads(json.dumps(model.to_dict(SCORA)))
    again = model.from_dict(record)
    assert again == SCORA
    for code in (0, 8, 15):
        assert model.output_current(again, 40.0, code) == model.output_current(SCORA, 40.0, code)


def broken_record(case):
    record = json.loads(json.dumps(model.to_dict(SCORA)))
    if case == "missing op-amp":
        del record["opamp"]
    elif case == "missing tc2":
        del record["core"]["unit"]["tc2"]
    elif case == "core as text":
        record["core"] = "core"
    elif case == "unknown key":
        record["mirror"]["extra"] = 1.0
    elif case == "non-finite coefficient":
        record["core"]["dtmost"]["a1"][0] = math.nan
    elif case == "infinite reference":
        record["opamp"]["reference_v"] = math.inf
    elif case == "three bit weights":
        record["mirror"]["weights"] = record["mirror"]["weights"][:3]
    elif case == "text coefficient":
        record["core"]["dtmost"]["a0"] = "abc"
    elif case == "empty gain":
        record["opamp"]["gain"] = []
    elif case == "boolean resistor":
        record["core"]["unit"]["r0"] = True
    elif case == "missing filter":
        del record["filter"]
    elif case == "filter without capacitance":
        del record["filter"]["capacitance"]
    elif case == "missing transconductance":
        del record["mirror"]["transconductance"]
    return record


@pytest.mark.parametrize("case", ["missing op-amp", "missing tc2", "core as text", "unknown key",
                                  "non-finite coefficient", "infinite reference", "three bit weights",
                                  "text coefficient", "empty gain", "boolean resistor", "missing filter",
                                  "filter without capacitance", "missing transconductance"])
def test_from_dict_refuses_a_broken_record(case):
    print(f"storage: refusing a record with {case}")
    with pytest.raises(ValueError):
        model.from_dict(broken_record(case))
