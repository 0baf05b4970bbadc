"""SCORA model against transistors."""

import os
import sys

import numpy

from scora import measure, model
from scora.harness import OUTPUTS, bench_setup, deck_start, pins_and_outputs, simulate
from scora.measure import guard_failures
from scora.wrdata import read_wrdata, require, scale_name

CODE = 8
CORE_TEMPS_C = numpy.arange(-20, 86, 5)
CORE_SWEEP_V = (0.10, 0.40, 0.0025)
DRIFT_TEMPS_C = (-20, 85, 5)
CORE_COLUMNS = ["ia", "ib", "vb1"]


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Core block

def core_file(index):
    return f"core_{index:02d}.dat"


def core_deck(setup):
    """scora_core alone, VA and VB driven from one source through their own sensing sources."""
    start, stop, step = CORE_SWEEP_V
    lines = deck_start("SCORA core block sweep", setup, top=False)
    lines += ["",
              "* VA = VB from one source, each branch current sensed on its own",
              f"vsweep drive 0 {start:g}",
              "vva drive va 0",
              "vvb drive vb 0",
              "xcore va vb 0 scora_core",
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save i(vva) i(vvb) v(xcore.vb1)"]
    for index, temp in enumerate(CORE_TEMPS_C):
        lines += [f"option temp={temp:g}",
                  f"dc vsweep {start:g} {stop:g} {step:g}",
                  "let ia = i(vva)",
                  "let ib = i(vvb)",
                  "let vb1 = v(xcore.vb1)",
                  f"wrdata {core_file(index)} " + " ".join(CORE_COLUMNS)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_volts():
    start, stop, step = CORE_SWEEP_V
    return numpy.arange(start, stop + step / 2, step)


def read_core(path, temp_c):
    table = read_wrdata(path)
    volts, current_a, current_b, vb1 = require(table, ["v-sweep"] + CORE_COLUMNS, path)
    expected = core_volts()
    if volts.size != expected.size or not numpy.allclose(volts, expected, atol=1e-9):
        raise ValueError(f"{path}: sweep is not {CORE_SWEEP_V[0]} to {CORE_SWEEP_V[1]} V "
                         f"in {CORE_SWEEP_V[2] * 1e3:g} mV steps")
    return model.Sweep(temp_c=float(temp_c), volts=volts, current_a=current_a, current_b=current_b, vb1=vb1)


# Whole circuit

def drift_deck(setup, code=CODE):
    """Whole circuit at one code, a 27 C operating point for the guard and then the temperature sweep."""
    lines = deck_start(f"SCORA drift for the model, code {code}", setup)
    lines += ["",
              "* supply and pins through 1 kOhm",
              "vdd vdd 0 {vdd}",
              "rpd pd 0 1k"]
    lines += pins_and_outputs(code)
    lines += ["option temp=27",
              "op",
              *[f"let {name} = i(vo{index})" for index, name in enumerate(OUTPUTS)],
              "wrdata drift_point.dat " + " ".join(OUTPUTS),
              "dc temp {:g} {:g} {:g}".format(*DRIFT_TEMPS_C),
              *[f"let {name} = i(vo{index})" for index, name in enumerate(OUTPUTS)],
              "wrdata drift.dat " + " ".join(OUTPUTS),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def drift_temps():
    start, stop, step = DRIFT_TEMPS_C
    return numpy.arange(start, stop + step / 2, step, dtype=float)


def read_drift(path):
    table = read_wrdata(path)
    require(table, ["temp-sweep"] + OUTPUTS, path)
    expected = drift_temps()
    temps = table["temp-sweep"]
    if temps.size != expected.size or not numpy.allclose(temps, expected, atol=1e-6):
        raise ValueError(f"{path}: temperature sweep is not {DRIFT_TEMPS_C[0]} to {DRIFT_TEMPS_C[1]} C "
                         f"in {DRIFT_TEMPS_C[2]} C steps")
    return table


def read_point(path):
    table = read_wrdata(path)
    require(table, OUTPUTS, path)
    if len(table[scale_name(table)]) != 1:
        raise ValueError(f"{path}: an operating point has one row, found {len(table[scale_name(table)])}")
    return table


def circuit_drift(table):
    """Worst box drift of the four outputs, in ppm/C."""
    drifts = {name: measure.box_drift_ppm(table["temp-sweep"], table[name]) for name in OUTPUTS}
    return max(drifts.values()), drifts


# Steps

def fit_model(setup):
    say(f"sweeping scora_core at {CORE_TEMPS_C.size} temperatures")
    outputs = [core_file(index) for index in range(CORE_TEMPS_C.size)]
    simulate(setup, "core", core_deck(setup), outputs)
    sweeps = [read_core(setup.folder / name, temp) for name, temp in zip(outputs, CORE_TEMPS_C)]

    fit = model.fit_core(sweeps)
    core = fit.core
    for temp, r1, r2, crossing, ptat in zip(CORE_TEMPS_C, fit.r1_ohms, fit.r2_ohms, fit.crossing_v, fit.ptat_a):
        say(f"{temp:4.0f} C: R1 {r1 / 1e3:.4f} kOhm, R2 {r2 / 1e3:.4f} kOhm, "
            f"branches cross at {crossing * 1e3:.2f} mV with {ptat * 1e6:.3f} uA in DT1")
    say(f"R1 fit: {core.r1.r0 / 1e3:.4f} kOhm at 27 C, tc1 {core.r1.tc1 * 1e6:.2f} ppm/C, "
        f"tc2 {core.r1.tc2 * 1e6:.4f} ppm/C^2")
    say(f"R2 fit: {core.r2.r0 / 1e3:.4f} kOhm at 27 C, tc1 {core.r2.tc1 * 1e6:.2f} ppm/C, "
        f"tc2 {core.r2.tc2 * 1e6:.4f} ppm/C^2")
    law = core.dtmost
    say(f"DTMOST law fit on {fit.law_points} points: Is0 {law.is0:.4e} A at 27 C, xti {law.xti:.3f}, "
        f"Eg {law.eg:.4f} V, n {law.n:.4f}, rms error {fit.law_rms * 100:.2f}% in current")
    return core


def measure_circuit(setup):
    say(f"sweeping the whole circuit at code {CODE}")
    simulate(setup, "drift", drift_deck(setup), ["drift_point.dat", "drift.dat"])
    point = read_point(setup.folder / "drift_point.dat")
    table = read_drift(setup.folder / "drift.dat")

    # Check the guard at 27 C
    failures = guard_failures({name: point[name] * 1e6 for name in OUTPUTS}, CODE)
    for failure in failures:
        say(failure)
    if failures:
        say(f"guard failed at code {CODE}, no figure")
        return None
    return table


def compare(core, table):
    temps = drift_temps()
    predicted = model.output_curve(core, temps, CODE)
    model_ppm = measure.box_drift_ppm(temps, predicted)
    circuit_ppm, drifts = circuit_drift(table)
    say("circuit drift " + ", ".join(f"{name} {value:.2f}" for name, value in drifts.items()) + " ppm/C")

    # Report both curves at every temperature
    circuit = table[max(drifts, key=drifts.get)]
    for temp, mine, theirs in zip(temps, predicted, circuit):
        say(f"{temp:4.0f} C: model {mine * 1e6:.4f} uA, circuit {theirs * 1e6:.4f} uA")
    return model_ppm, circuit_ppm


def main():
    try:
        setup = bench_setup()
        say(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}")
        core = fit_model(setup)
        table = measure_circuit(setup)
        if table is None:
            return 0
        model_ppm, circuit_ppm = compare(core, table)
    except (OSError, ValueError, RuntimeError) as error:
        say(f"error: {error}")
        return 1

    figure("model_ppm_per_c", model_ppm)
    figure("circuit_ppm_per_c", circuit_ppm)
    figure("drift_error_ppm_per_c", model.drift_error_ppm(model_ppm, circuit_ppm))
    return 0


if __name__ == "__main__":
    sys.exit(main())
