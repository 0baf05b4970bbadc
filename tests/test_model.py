"""Behavioural model and model bench tests."""

import math
import pathlib

import numpy
import pytest
import scipy.optimize

from conftest import split_figures
from scora import harness, measure, model, model_bench, trim

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BOLTZMANN_V = 8.617333262e-5
LAW = model.Dtmost(is0=5e-10, xti=6.5, eg=0.3, n=1.06)
CORE = model.Core(dtmost=LAW, r1=model.Resistor(12e3, 160e-6, 0.4e-6), r2=model.Resistor(48e3, 160e-6, 0.4e-6))


def flat(core):
    """The same core with temperature-free resistors."""
    return model.Core(dtmost=core.dtmost, r1=model.Resistor(core.r1.r0, 0, 0), r2=model.Resistor(core.r2.r0, 0, 0))


def synthetic_sweep(core, temp, volts=model_bench.core_volts()):
    """Core sweep at one temperature made from the equations themselves."""
    law, r1, r2 = core.dtmost, core.r1(temp), core.r2(temp)
    vb1 = numpy.array([scipy.optimize.brentq(lambda node: law.current(node, temp, core.units) - (volt - node) / r1,
                                             0.0, volt, xtol=1e-15) for volt in volts])
    return model.Sweep(temp_c=float(temp), volts=volts, current_a=law.current(volts, temp) + volts / r2,
                       current_b=(volts - vb1) / r1 + volts / r2, vb1=vb1)


def write_sweep(path, sweep):
    columns = {"v-sweep": sweep.volts, "ia": sweep.current_a, "ib": sweep.current_b, "vb1": sweep.vb1}
    rows = numpy.column_stack(list(columns.values()))
    lines = [" ".join(f"{name:<18}" for name in columns)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# DTMOST law

def test_law_is_exponential_well_above_thermal_voltage():
    print("law: slope of ln I is 1 / (n kT/q) at 0.3 V")
    for temp in (-20.0, 27.0, 85.0):
        vt = BOLTZMANN_V * (temp + 273.15)
        slope = math.log(LAW.current(0.31, temp) / LAW.current(0.30, temp)) / 0.01
        assert slope == pytest.approx(1 / (LAW.n * vt), rel=1e-4)


def test_law_is_linear_near_zero():
    print("law: I = Is V / (kT/q) for V much smaller than kT/q")
    vt = BOLTZMANN_V * 300.15
    assert LAW.current(1e-6, 27.0) == pytest.approx(LAW.is0 * 1e-6 / vt, rel=1e-4)
    assert LAW.current(0.0, 27.0) == 0.0


def test_law_scales_with_units():
    print("law: eight units carry eight times the current")
    assert LAW.current(0.2, 40.0, units=8) == pytest.approx(8 * LAW.current(0.2, 40.0), rel=1e-12)


def test_saturation_current_against_temperature():
    print("law: Is(T) at 27 C and 77 C")
    assert LAW.saturation(27.0) == pytest.approx(LAW.is0, rel=1e-12)
    ratio = (350.15 / 300.15) ** 6.5 * math.exp(-0.3 / (1.06 * BOLTZMANN_V) * (1 / 350.15 - 1 / 300.15))
    assert LAW.saturation(77.0) == pytest.approx(LAW.is0 * ratio, rel=1e-6)


@pytest.mark.parametrize("current", [1e-9, 1e-7, 5e-6, 1e-4])
def test_voltage_inverts_the_law(current):
    print(f"law: voltage at {current:.1e} A gives back the current")
    for units in (1, 8):
        voltage = LAW.voltage(current, 27.0, units)
        assert LAW.current(voltage, 27.0, units) == pytest.approx(current, rel=1e-9)


def test_conductance_is_the_slope():
    print("law: conductance matches a finite difference")
    step = 1e-7
    slope = (LAW.current(0.25 + step, 27.0) - LAW.current(0.25 - step, 27.0)) / (2 * step)
    assert LAW.conductance(0.25, 27.0) == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan, math.inf])
def test_voltage_refuses_garbage(current):
    print(f"law: refusing current {current!r}")
    with pytest.raises(ValueError):
        LAW.voltage(current, 27.0)


# Current equation

def test_resistor_temperature_law():
    print("resistor: R(27 C) = R0 and R(77 C) = R0 (1 + 50 tc1 + 2500 tc2)")
    assert CORE.r1(27.0) == pytest.approx(12e3, rel=1e-12)
    assert CORE.r1(77.0) == pytest.approx(12e3 * (1 + 50 * 160e-6 + 2500 * 0.4e-6), rel=1e-12)


def test_ptat_current_is_n_vt_ln8_over_r1():
    print("equation: PTAT current n (kT/q) ln 8 / R1 with a small Is")
    core = flat(model.Core(dtmost=model.Dtmost(is0=1e-15, xti=3.0, eg=1.1, n=1.2), r1=CORE.r1, r2=CORE.r2))
    for temp in (-20.0, 27.0, 85.0):
        vt = BOLTZMANN_V * (temp + 273.15)
        assert model.ptat_current(core, temp) == pytest.approx(1.2 * vt * math.log(8) / 12e3, rel=1e-6)


def test_ptat_current_at_realistic_saturation():
    print("equation: PTAT current within 0.1% of n (kT/q) ln 8 / R1 at the working Is")
    vt = BOLTZMANN_V * 300.15
    assert model.ptat_current(flat(CORE), 27.0) == pytest.approx(1.06 * vt * math.log(8) / 12e3, rel=1e-3)


def test_branch_current_sums_ptat_and_ctat():
    print("equation: branch current is I_P + V_DT1 / R2")
    ptat = model.ptat_current(CORE, 50.0)
    expected = ptat + LAW.voltage(ptat, 50.0) / CORE.r2(50.0)
    assert model.branch_current(CORE, 50.0) == pytest.approx(expected, rel=1e-12)
    assert 8e-6 < expected < 12e-6


def test_output_current_follows_the_code():
    print("equation: codes 0 and 15 scale the output by 0.85 and 1.15")
    branch = model.branch_current(CORE, 27.0)
    assert model.output_current(CORE, 27.0, 0) == pytest.approx(0.85 * branch, rel=1e-12)
    assert model.output_current(CORE, 27.0, 15) == pytest.approx(1.15 * branch, rel=1e-12)
    with pytest.raises(ValueError):
        model.output_current(CORE, 27.0, 16)


def test_offset_enters_through_the_impedance_difference():
    print("equation: 1 mV of offset adds 1 mV / (Z_B - Z_A)")
    z_a, z_b = model.impedances(CORE, 27.0)
    assert z_b > z_a > 0
    shift = model.branch_current(CORE, 27.0, offset_v=1e-3) - model.branch_current(CORE, 27.0)
    assert shift == pytest.approx(1e-3 / (z_b - z_a), rel=1e-9)


def test_mismatch_and_noise_hooks():
    print("hooks: mismatch and noise scale with their sources")
    z_a, z_b = model.impedances(CORE, 27.0)
    branch = model.branch_current(CORE, 27.0)
    assert model.mismatch_sigma(CORE, 27.0, 1e-3) == pytest.approx(1e-3 / ((z_b - z_a) * branch), rel=1e-9)
    assert model.mismatch_sigma(CORE, 27.0, 0.0, 0.003) == pytest.approx(0.003)
    assert model.noise_density(CORE, 27.0, 15, 20e-9) == pytest.approx(1.15 * 20e-9 / (z_b - z_a), rel=1e-9)


def test_no_operating_point_fails():
    print("equation: a resistor too large for any PTAT current is refused")
    core = model.Core(dtmost=model.Dtmost(is0=1e-3, xti=0, eg=0.3, n=1.0), r1=model.Resistor(1e9, 0, 0),
                      r2=CORE.r2)
    with pytest.raises(ValueError):
        model.ptat_current(core, 27.0)


# Fit

def test_fit_recovers_known_parameters():
    print("fit: parameters of the synthetic core come back")
    fit = model.fit_core([synthetic_sweep(CORE, temp) for temp in (-20, -5, 10, 25, 40, 55, 70, 85)])
    law = fit.core.dtmost
    assert law.n == pytest.approx(LAW.n, rel=1e-6)
    assert law.is0 == pytest.approx(LAW.is0, rel=1e-5)
    assert law.xti == pytest.approx(LAW.xti, rel=1e-3)
    assert law.eg == pytest.approx(LAW.eg, rel=1e-3)
    for fitted, known in ((fit.core.r1, CORE.r1), (fit.core.r2, CORE.r2)):
        assert fitted.r0 == pytest.approx(known.r0, rel=1e-9)
        assert fitted.tc1 == pytest.approx(known.tc1, rel=1e-6)
        assert fitted.tc2 == pytest.approx(known.tc2, rel=1e-4)
    assert fit.law_rms < 1e-6
    assert fit.crossing_v[3] == pytest.approx(LAW.voltage(model.ptat_current(CORE, 25.0), 25.0), abs=1e-4)


def test_fit_recovers_parameters_from_files(tmp_path):
    print("fit: synthetic sweeps written as wrdata files are read and fitted")
    temps = numpy.arange(-20, 86, 15)
    sweeps = [model_bench.read_core(write_sweep(tmp_path / f"core_{index:02d}.dat", synthetic_sweep(CORE, temp)), temp)
              for index, temp in enumerate(temps)]
    fit = model.fit_core(sweeps)
    assert fit.core.dtmost.n == pytest.approx(LAW.n, rel=1e-6)
    assert fit.core.r1.r0 == pytest.approx(12e3, rel=1e-6)


def test_fit_keeps_only_the_working_range():
    print("fit: a law that bends above the DT1 current does not move n")
    sweeps = []
    for temp in (-20, 10, 40, 70, 85):
        sweep = synthetic_sweep(CORE, temp)
        dt1 = sweep.current_a - sweep.volts / CORE.r2(temp)
        knee = 3 * model.ptat_current(CORE, temp)
        bent = numpy.where(dt1 > knee, knee * (1 + numpy.log(dt1 / knee)), dt1)
        sweeps.append(model.Sweep(temp, sweep.volts, bent + sweep.volts / CORE.r2(temp), sweep.current_b, sweep.vb1))
    assert model.fit_core(sweeps).core.dtmost.n == pytest.approx(LAW.n, rel=1e-6)


def test_resistor_fit_recovers_a_quadratic():
    print("fit: R0, tc1 and tc2 of a known resistor")
    temps = numpy.array([-20.0, 0.0, 27.0, 50.0, 85.0])
    fitted = model.fit_resistor(temps, model.Resistor(3e3, -200e-6, 1.5e-6)(temps))
    assert (fitted.r0, fitted.tc1, fitted.tc2) == pytest.approx((3e3, -200e-6, 1.5e-6), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("crossing", [0.25, 0.2537])
def test_branch_crossing_in_either_direction(order, crossing):
    print(f"fit: branch crossing at {crossing} V with the branches in order {order}")
    volts = numpy.linspace(0.1, 0.4, 31)
    a, b = 10e-6 * (volts - 0.1) / (crossing - 0.1), numpy.full(volts.size, 10e-6)
    first, second = (a, b) if order > 0 else (b, a)
    assert model.branch_crossing(volts, first, second) == pytest.approx(crossing, abs=1e-9)


def test_branches_that_never_cross_fail():
    print("fit: branches that never cross are refused")
    sweeps = [synthetic_sweep(CORE, temp) for temp in (-20, 10, 40, 85)]
    sweeps[2] = model.Sweep(40.0, sweeps[2].volts, sweeps[2].current_b * 2, sweeps[2].current_b, sweeps[2].vb1)
    with pytest.raises(ValueError, match="cross"):
        model.fit_core(sweeps)


@pytest.mark.parametrize("garble", ["nan", "negative", "noise", "short", "ragged"])
def test_law_fit_refuses_garbage(garble):
    print(f"fit: refusing {garble} DTMOST data")
    volts = numpy.linspace(0.15, 0.25, 20)
    temps = numpy.repeat([0.0, 50.0], 10)
    amps = LAW.current(volts, temps)
    if garble == "nan":
        amps[3] = math.nan
    elif garble == "negative":
        amps[3] = -1e-9
    elif garble == "noise":
        amps = amps * numpy.exp(numpy.random.default_rng(1).normal(0, 0.5, amps.size))
    elif garble == "short":
        volts, amps, temps = volts[:3], amps[:3], temps[:3]
    else:
        amps = amps[:-1]
    with pytest.raises(ValueError):
        model.fit_dtmost(volts, amps, temps)


def test_law_fit_refuses_a_single_temperature():
    print("fit: one temperature cannot separate xti from Eg")
    volts = numpy.linspace(0.15, 0.25, 20)
    with pytest.raises(ValueError, match="determine"):
        model.fit_dtmost(volts, LAW.current(volts, 27.0), numpy.full(20, 27.0))


# Bench files

@pytest.mark.parametrize("case", ["core_no_vb1.txt", "core_garbled.txt", "empty.txt", "header_only.txt"])
def test_core_reader_refuses_garbled_file(case):
    print(f"bench: refusing core sweep {case}")
    with pytest.raises(ValueError):
        model_bench.read_core(CASES / case, 27.0)


def test_core_reader_refuses_a_cut_sweep(tmp_path):
    print("bench: a core sweep that stops early is refused")
    sweep = synthetic_sweep(CORE, 27.0, model_bench.core_volts()[:60])
    with pytest.raises(ValueError, match="sweep is not"):
        model_bench.read_core(write_sweep(tmp_path / "core_00.dat", sweep), 27.0)


def test_core_reader_refuses_missing_file(tmp_path):
    print("bench: refusing a missing core sweep")
    with pytest.raises(OSError):
        model_bench.read_core(tmp_path / "core_00.dat", 27.0)


def drift_table(tilts_ppm):
    temps = model_bench.drift_temps()
    table = {"temp-sweep": temps}
    for name, tilt in zip(model_bench.OUTPUTS, tilts_ppm):
        table[name] = 10e-6 * (1 + tilt * 1e-6 * (temps - 32.5))
    return table


@pytest.mark.parametrize("tilts", [(50, 80, 50, 50), (50, 50, 50, 80)])
def test_circuit_drift_picks_the_worst_output(tilts):
    print(f"bench: worst box drift of outputs tilted {tilts} ppm/C")
    worst, drifts = model_bench.circuit_drift(drift_table(tilts))
    assert worst == pytest.approx(80, rel=1e-3)
    assert max(drifts, key=drifts.get) == model_bench.OUTPUTS[tilts.index(80)]


@pytest.mark.parametrize("model_ppm, circuit_ppm", [(70.0, 85.0), (85.0, 70.0)])
def test_drift_error_is_the_distance_either_way(model_ppm, circuit_ppm):
    print(f"bench: drift error of model {model_ppm} against circuit {circuit_ppm}")
    assert model.drift_error_ppm(model_ppm, circuit_ppm) == pytest.approx(15.0)


def test_drift_reader_refuses_another_sweep(tmp_path):
    print("bench: a sweep on another temperature grid is refused")
    table = drift_table((50, 50, 50, 50))
    path = tmp_path / "drift.dat"
    columns = ["temp-sweep"] + model_bench.OUTPUTS
    rows = numpy.column_stack([table[name][::2] for name in columns])
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    with pytest.raises(ValueError, match="temperature sweep"):
        model_bench.read_drift(path)


def test_core_deck_sweeps_every_temperature(tmp_path):
    print("bench: the core deck sweeps each temperature into its own file")
    setup = harness.Setup(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "t.spice")
    deck = model_bench.core_deck(setup).splitlines()
    assert deck[0] == "SCORA core block sweep"
    assert f".include {setup.top}" not in deck
    assert "xcore va vb 0 scora_core" in deck
    for index, temp in enumerate(model_bench.CORE_TEMPS_C):
        position = deck.index(f"option temp={temp:g}")
        assert deck[position + 5] == f"wrdata {model_bench.core_file(index)} ia ib vb1"


# Whole bench on a stand-in simulator



def run_main(capsys):
    status = model_bench.main()
    lines = capsys.readouterr().out.splitlines()
    figures = split_figures(lines, "model: ")
    print(f"model bench: exit {status}, {figures}")
    return status, figures, lines


def test_bench_agrees_with_its_own_equations(bench, capsys):
    status, figures, lines = run_main(capsys)
    assert status == 0
    expected = measure.box_drift_ppm(model_bench.drift_temps(),
                                     model.output_curve(CORE, model_bench.drift_temps(), model_bench.CODE))
    assert figures["circuit_ppm_per_c"] == pytest.approx(expected, rel=1e-6)
    assert figures["model_ppm_per_c"] == pytest.approx(expected, rel=1e-4)
    assert figures["drift_error_ppm_per_c"] < 0.05
    assert any("n 1.0600" in line for line in lines)


@pytest.mark.parametrize("mode", ["exit", "error"])
def test_bench_fails_when_simulation_fails(bench, capsys, mode):
    bench.setenv("FAKE_NGSPICE", mode)
    status, figures, lines = run_main(capsys)
    assert status != 0
    assert figures == {}
    assert any(line.startswith("model: error:") for line in lines)


def test_bench_guard_failure_prints_no_figure(bench, capsys):
    bench.setenv("FAKE_NGSPICE", "dead")
    status, figures, lines = run_main(capsys)
    assert (status, figures) == (0, {})
    assert any("guard failed" in line for line in lines)
