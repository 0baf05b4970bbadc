"""SCORA model against transistors."""

import json
import os
import sys

import numpy

from scora import measure, model
from scora.harness import OUTPUTS, bench_setup, code_bits, deck_start, pins_and_outputs, simulate
from scora.wrdata import read_wrdata, require, scale_name

CODES = (0, 8, 15)
FIT_CODES = (0, 1, 2, 4, 8)
TEMPS_C = numpy.arange(-20, 86, 5, dtype=float)
CORE_SWEEP_V = (0.10, 0.40, 0.001)
GATE_DROP_V = (0.30, 0.95, 0.002)
OPAMP_SWEEP_V = (-2.5e-3, 2.5e-3, 2e-5)
OPAMP_ITERATIONS = 500
FILTER_CODE = 15
FILTER_DECADE_HZ = (1e3, 1e5)
MODEL_FILE = "model.json"


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def steps(sweep):
    start, stop, step = sweep
    return numpy.arange(start, stop + step / 2, step)


def control(save=()):
    lines = ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    return lines + (["save " + " ".join(save)] if save else [])


def finish(lines):
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_sweep(path, columns, scale, expected):
    """A sweep file with its scale equal to the expected points."""
    table = read_wrdata(path)
    require(table, [scale] + columns, path)
    points = table[scale]
    if points.size != expected.size or not numpy.allclose(points, expected, rtol=0, atol=1e-9):
        raise ValueError(f"{path}: {scale} runs {points[0]:.6g} to {points[-1]:.6g} in {points.size} points, "
                         f"{expected[0]:.6g} to {expected[-1]:.6g} in {expected.size} expected")
    return table


# Block decks

def block_pins(code, name):
    """Trim pins of one block copy tied to the code."""
    return [f"vt{name}{bit} t{name}{bit} 0 {{vdd*{level}}}" for bit, level in code_bits(code).items()]


def mirror_copy(name, code, gate, first_apart=False, va="core", vb="core", gatef=None):
    """Trim buffers, mirror and enables at a code, VA and VB sensed from held nodes, outputs into 0.6 V.

    The outputs' sources sit on GATE as well, unless gatef names their own line.
    The four outputs share one sensing source, or IOUT0 has its own when first_apart is set.
    """
    trim = " ".join(f"t{name}{bit}" for bit in range(4))
    first = f"o{name}0" if first_apart else f"o{name}"
    enables = " ".join(f"en{name}{index}" for index in range(4))
    cascodes = " ".join(f"cas{name}{index}" for index in range(4))
    steering = " ".join(f"steer{name}{index}" for index in range(4))
    lines = block_pins(code, name)
    lines += [f"vsa{name} {va} a{name} 0",
              f"vsb{name} {vb} b{name} 0",
              f"vso{name} o{name} 0 0.6",
              f"xtrim{name} vdd 0 pdb {trim} s{name}0 s{name}1 s{name}2 s{name}3 scora_trim",
              f"xmirror{name} vdd 0 {gate} {gatef or gate} s{name}0 s{name}1 s{name}2 s{name}3 a{name} b{name} "
              f"{first} o{name} o{name} o{name} vbp{name} pd pdb vcas{name} {cascodes} {steering} scora_mirror",
              f"xenable{name} vdd 0 vcas{name} {enables} {cascodes} {steering} 0 vdd pd pdb scora_enable",
              *[f"ren{name}{index} vdd en{name}{index} 1k" for index in range(4)]]
    if first_apart:
        lines.append(f"vso{name}0 o{name}0 0 0.6")
    return lines


def opamp_copy(name, vb, va, gate):
    """Op-amp on held VB and VA, driving GATE of a mirror copy at code 8 whose VBP biases it."""
    return [f"xopamp vdd 0 {vb} {va} {gate} vbp{name} pd pdb x{name} scora_opamp"] + mirror_copy(name, 8, gate, va=va, vb=vb)


def power_pins():
    return ["vdd vdd 0 {vdd}", "vpd pd 0 0", "vpdb pdb 0 {vdd}"]


def core_file(index):
    return f"core_{index:02d}.dat"


def core_deck(setup, temps_c=TEMPS_C):
    """scora_core alone, VA and VB driven from one source through their own sensing sources."""
    start, stop, step = CORE_SWEEP_V
    lines = deck_start("SCORA core block sweep", setup, top=False)
    lines += ["",
              "* VA = VB from one source, each branch current sensed on its own",
              f"vsweep drive 0 {start:g}",
              "vva drive va 0",
              "vvb drive vb 0",
              "xcore va vb 0 scora_core"]
    lines += control(["i(vva)", "i(vvb)", "v(xcore.vb1)"])
    for index, temp in enumerate(temps_c):
        lines += [f"option temp={temp:g}",
                  f"dc vsweep {start:g} {stop:g} {step:g}",
                  "let ia = i(vva)",
                  "let ib = i(vvb)",
                  "let vb1 = v(xcore.vb1)",
                  f"wrdata {core_file(index)} ia ib vb1"]
    return finish(lines)


def read_core(path, temp_c):
    table = read_sweep(path, ["ia", "ib", "vb1"], "v-sweep", steps(CORE_SWEEP_V))
    return model.Sweep(temp_c=float(temp_c), volts=table["v-sweep"], current_a=table["ia"],
                       current_b=table["ib"], vb1=table["vb1"])


def mirror_file(index):
    return f"mirror_{index:02d}.dat"


def mirror_columns():
    columns = []
    for code in FIT_CODES:
        columns += [f"ia{code}", f"ib{code}", f"io{code}"]
    return columns


def mirror_deck(setup, core_v, temps_c=TEMPS_C):
    """Five mirror copies at codes 0, 1, 2, 4 and 8, VA = VB held at the model's core voltage, GATE swept."""
    start, stop, step = GATE_DROP_V
    lines = deck_start("SCORA mirror block sweep", setup, top=False)
    lines += ["", *power_pins(), "vcore core 0 0.25", "",
              "* GATE swept as its drop below VDD",
              f"vgate vdd gate {start:g}"]
    for code in FIT_CODES:
        lines += mirror_copy(f"m{code}", code, "gate")
    lines += control([f"i(vs{kind}m{code})" for code in FIT_CODES for kind in "abo"])
    for index, (temp, volts) in enumerate(zip(temps_c, core_v)):
        lines += [f"option temp={temp:g}", f"alter vcore dc={volts:.6f}",
                  f"dc vgate {start:g} {stop:g} {step:g}"]
        for code in FIT_CODES:
            lines += [f"let ia{code} = -i(vsam{code})", f"let ib{code} = -i(vsbm{code})",
                      f"let io{code} = i(vsom{code}) / 4"]
        lines.append(f"wrdata {mirror_file(index)} " + " ".join(mirror_columns()))
    return finish(lines)


def opamp_file(index):
    return f"opamp_{index:02d}.dat"


def opamp_deck(setup, core_v, temps_c=TEMPS_C):
    """Op-amp driving one mirror copy at code 8, VB held at the model's core voltage and VA = VB + vd."""
    start, stop, step = OPAMP_SWEEP_V
    lines = deck_start("SCORA op-amp block sweep", setup, top=False)
    lines += ["", *power_pins(), "vcoreb core 0 0.25",
              "* VA - VB swept",
              f"vd corea core {start:g}"]
    lines += opamp_copy("m8", "core", "corea", "gate")
    lines += control(["v(gate)"])

    # Give each point more Newton iterations, because after a failed point gmin and source
    # stepping can land the op-amp's output on a false solution
    lines += [f"option itl2={OPAMP_ITERATIONS}"]
    for index, (temp, volts) in enumerate(zip(temps_c, core_v)):
        lines += [f"option temp={temp:g}", f"alter vcoreb dc={volts:.6f}",
                  f"dc vd {start:g} {stop:g} {step:g}",
                  "let vgate = v(gate)",
                  f"wrdata {opamp_file(index)} vgate"]
    return finish(lines)


def filter_file(index):
    return f"filter_{index:02d}.dat"


FILTER_COLUMNS = ["hr", "hi", "yr", "yi"]


def filter_deck(setup, core_v, drops_v, temps_c=TEMPS_C):
    """scora_filter from a held GATE into a mirror copy's outputs at code 15, an .ac with VDD as AC ground."""
    start, stop = FILTER_DECADE_HZ
    lines = deck_start("SCORA filter block", setup, top=False)
    lines += ["", *power_pins(), "vcore core 0 0.25", "",
              "* GATE held below VDD with the AC drive, its current into the filter sensed",
              f"vgate vdd gate {drops_v[0]:.6f} ac 1",
              "vsf gate gin 0",
              "xfilter vdd 0 pd gin gatef byp bypb scora_filter"]
    lines += mirror_copy("f", FILTER_CODE, "gate", gatef="gatef")
    lines += control(["v(gate)", "v(gatef)", "i(vsf)"])
    for index, (temp, volts, drop) in enumerate(zip(temps_c, core_v, drops_v)):
        lines += [f"option temp={temp:g}", f"alter vcore dc={volts:.6f}", f"alter vgate dc={drop:.6f}",
                  f"ac dec 1 {start:g} {stop:g}",
                  "let hr = real(v(gatef) / v(gate))", "let hi = imag(v(gatef) / v(gate))",
                  "let yr = real(i(vsf) / v(gatef))", "let yi = imag(i(vsf) / v(gatef))",
                  f"wrdata {filter_file(index)} " + " ".join(FILTER_COLUMNS)]
    return finish(lines)


def filter_frequencies():
    start, stop = FILTER_DECADE_HZ
    return numpy.logspace(numpy.log10(start), numpy.log10(stop), int(round(numpy.log10(stop / start))) + 1)


# Whole circuit

def drift_file(code):
    return f"drift_{code}.dat"


def point_file(code):
    return f"point_{code}.dat"


def drift_deck(setup, code):
    """Whole circuit at one code, a 27 C operating point for the guard and then the temperature sweep."""
    lines = deck_start(f"SCORA drift for the model, code {code}", setup)
    lines += ["",
              "* supply and pins through 1 kOhm",
              "vdd vdd 0 {vdd}",
              "rpd pd 0 1k"]
    lines += pins_and_outputs(code)
    currents = [f"let {name} = i(vo{index})" for index, name in enumerate(OUTPUTS)]
    lines += ["option temp=27", "op", *currents, f"wrdata {point_file(code)} " + " ".join(OUTPUTS),
              "dc temp {:g} {:g} {:g}".format(TEMPS_C[0], TEMPS_C[-1], TEMPS_C[1] - TEMPS_C[0]),
              *currents, f"wrdata {drift_file(code)} " + " ".join(OUTPUTS)]
    return finish(lines)


def read_drift(path):
    return read_sweep(path, OUTPUTS, "temp-sweep", TEMPS_C)


def read_point(path):
    table = read_wrdata(path)
    require(table, OUTPUTS, path)
    if len(table[scale_name(table)]) != 1:
        raise ValueError(f"{path}: an operating point has one row, found {len(table[scale_name(table)])}")
    return table


# Steps

def fit_core(setup, temps_c=TEMPS_C):
    say(f"sweeping scora_core at {len(temps_c)} temperatures")
    outputs = [core_file(index) for index in range(len(temps_c))]
    simulate(setup, "core", core_deck(setup, temps_c), outputs)
    fit = model.fit_core([read_core(setup.folder / name, temp) for name, temp in zip(outputs, temps_c)])
    core = fit.core
    for temp, r1, r2, crossing, current, rms in zip(temps_c, fit.r1_ohms, fit.r2_ohms, fit.crossing_v,
                                                    fit.crossing_a, fit.law_rms):
        say(f"{temp:4.0f} C: R1 {r1 / 1e3:.4f} kOhm, R2 {r2 / 1e3:.4f} kOhm, branches cross at "
            f"{crossing * 1e3:.2f} mV with {current * 1e6:.4f} uA, law rms {rms * 100:.3f}%")
    unit = core.unit
    say(f"rppd unit: {unit.r0:.2f} Ohm at 27 C, tc1 {unit.tc1 * 1e6:.2f} ppm/C, tc2 {unit.tc2 * 1e6:.4f} ppm/C^2")
    for temp in (temps_c[0], model.REFERENCE_C, temps_c[-1]):
        voltage = model.core_voltage(core, temp)
        say(f"{temp:4.0f} C: model core at {voltage * 1e3:.2f} mV with {model.core_current(core, temp) * 1e6:.4f} uA, "
            f"DTMOST slope factor {core.dtmost.slope_factor(voltage, temp):.4f}")
    return core


def fit_mirror(setup, core, temps_c=TEMPS_C):
    core_v = [model.core_voltage(core, temp) for temp in temps_c]
    say(f"sweeping GATE of scora_mirror at codes {', '.join(map(str, FIT_CODES))}")
    outputs = [mirror_file(index) for index in range(len(temps_c))]
    simulate(setup, "mirror", mirror_deck(setup, core_v, temps_c), outputs)

    # Read each copy where its branch carries the model's current
    ratios = {code: [] for code in FIT_CODES}
    gates, branches, transconductances = [], [], []
    for index, temp in enumerate(temps_c):
        table = read_sweep(setup.folder / outputs[index], mirror_columns(), "v-sweep", steps(GATE_DROP_V))
        target = model.core_current(core, temp)
        for code in FIT_CODES:
            ratio = table[f"io{code}"] / table[f"ib{code}"]
            ratios[code].append(model.at_current(table[f"ib{code}"], ratio, target, f"ratio at code {code}, {temp:g} C"))
        drop = model.at_current(table["ib8"], table["v-sweep"], target, f"gate drop at {temp:g} C")
        gates.append(supply() - drop)
        branches.append(model.at_current(table["ib8"], table["ia8"] / table["ib8"], target, f"I_A / I_B at {temp:g} C"))
        slope = numpy.gradient(table["ib8"], table["v-sweep"])
        transconductances.append(model.at_current(table["ib8"], slope, target, f"MP2 transconductance at {temp:g} C"))
    mirror = model.fit_mirror(temps_c, ratios, gates, transconductances)
    for temp in (temps_c[0], model.REFERENCE_C, temps_c[-1]):
        say(f"{temp:4.0f} C: mirror ratio {mirror.ratio(temp, 0):.5f} at code 0, {mirror.ratio(temp, 8):.5f} at 8, "
            f"{mirror.ratio(temp, 15):.5f} at 15, GATE at {mirror.gate_voltage(temp):.4f} V")
    say(f"I_A / I_B of MP1 and MP2 {min(branches):.5f} to {max(branches):.5f}, MP2 gm "
        f"{min(transconductances) * 1e6:.2f} to {max(transconductances) * 1e6:.2f} uS")
    return mirror


def fit_filter(setup, core, mirror, temps_c=TEMPS_C):
    core_v = [model.core_voltage(core, temp) for temp in temps_c]
    drops_v = [supply() - float(mirror.gate_voltage(temp)) for temp in temps_c]
    say("running scora_filter from GATE to GATEF in .ac")
    outputs = [filter_file(index) for index in range(len(temps_c))]
    simulate(setup, "filter", filter_deck(setup, core_v, drops_v, temps_c), outputs)
    frequencies = filter_frequencies()
    time_constants, capacitances = [], []
    for index, temp in enumerate(temps_c):
        table = read_sweep(setup.folder / outputs[index], FILTER_COLUMNS, "frequency", frequencies)
        time_constant, capacitance = model.filter_point(frequencies, table["hr"] + 1j * table["hi"],
                                                        table["yr"] + 1j * table["yi"])
        time_constants.append(time_constant)
        capacitances.append(capacitance)
    filtered = model.fit_filter(temps_c, time_constants, capacitances)
    for temp in (temps_c[0], model.REFERENCE_C, temps_c[-1]):
        say(f"{temp:4.0f} C: filter {model.in_temperature(filtered.resistance, temp) / 1e3:.1f} kOhm, "
            f"{model.in_temperature(filtered.capacitance, temp) * 1e12:.2f} pF, pole at "
            f"{filtered.pole(temp) / 1e3:.3f} kHz")
    return filtered


def fit_opamp(setup, core, mirror, temps_c=TEMPS_C):
    core_v = [model.core_voltage(core, temp) for temp in temps_c]
    say("sweeping VA - VB of scora_opamp")
    outputs = [opamp_file(index) for index in range(len(temps_c))]
    simulate(setup, "opamp", opamp_deck(setup, core_v, temps_c), outputs)
    reference = float(mirror.gate_voltage(model.REFERENCE_C))
    offsets, gains, errors = [], [], []
    for index, temp in enumerate(temps_c):
        table = read_sweep(setup.folder / outputs[index], ["vgate"], "v-sweep", steps(OPAMP_SWEEP_V))
        offset, _ = model.crossing_of(table["v-sweep"], table["vgate"], reference, f"op-amp at {temp:g} C")
        error, gain = model.crossing_of(table["v-sweep"], table["vgate"], float(mirror.gate_voltage(temp)),
                                        f"op-amp at {temp:g} C")
        offsets.append(offset)
        gains.append(gain)
        errors.append(error)
    opamp = model.fit_opamp(temps_c, offsets, gains, reference)
    say(f"op-amp: VA - VB {min(errors) * 1e3:.4f} to {max(errors) * 1e3:.4f} mV over temperature, "
        f"offset {opamp.offset[0] * 1e3:.4f} mV and gain {abs(opamp.gain[0]):.0f} at 27 C")
    return opamp


def fit_model(setup, temps_c=TEMPS_C):
    """Core, mirror, op-amp and filter fitted from their block runs at the given temperatures."""
    core = fit_core(setup, temps_c)
    mirror = fit_mirror(setup, core, temps_c)
    opamp = fit_opamp(setup, core, mirror, temps_c)
    filtered = fit_filter(setup, core, mirror, temps_c)
    return model.Model(core=core, mirror=mirror, opamp=opamp, filter=filtered)


def compare(setup, scora):
    """Model against the whole circuit at each code, the worst box drift of the difference and level error."""
    worst, level = 0.0, 0.0
    for code in CODES:
        say(f"sweeping the whole circuit at code {code}")
        simulate(setup, f"drift_{code}", drift_deck(setup, code), [point_file(code), drift_file(code)])
        point = read_point(setup.folder / point_file(code))
        failures = measure.guard_failures({name: point[name] * 1e6 for name in OUTPUTS}, code)
        if failures:
            raise ValueError(f"guard failed at code {code}: " + "; ".join(failures))
        table = read_drift(setup.folder / drift_file(code))
        predicted = model.output_curve(scora, TEMPS_C, code)

        # Compare with every output
        errors = {name: model.curve_error_ppm(TEMPS_C, predicted, table[name]) for name in OUTPUTS}
        levels = {name: model.level_error(predicted, table[name]) for name in OUTPUTS}
        circuit = table[max(errors, key=errors.get)]
        for temp, mine, theirs in zip(TEMPS_C, predicted, circuit):
            say(f"code {code:2d} {temp:4.0f} C: model {mine * 1e6:.4f} uA, circuit {theirs * 1e6:.4f} uA, "
                f"difference {(mine / theirs - 1) * 100:+.3f}%")
        say(f"code {code}: drift model {measure.box_drift_ppm(TEMPS_C, predicted):.2f}, circuit "
            f"{measure.box_drift_ppm(TEMPS_C, circuit):.2f}, of the difference {max(errors.values()):.2f} ppm/C")
        farthest = max(levels, key=levels.get)
        say(f"code {code}: largest level difference {levels[farthest] * 100:.3f}% on {farthest}")
        worst = max(worst, max(errors.values()))
        level = max(level, levels[farthest])
    return worst, level


def save(setup, scora, temp_c):
    record = {"corner": os.environ.get("SIGNOFF_CORNER", "unnamed"), "temp_c": temp_c, "model": model.to_dict(scora)}
    (setup.folder / MODEL_FILE).write_text(json.dumps(record, indent=1) + "\n")
    say(f"wrote the fitted model to {MODEL_FILE}")


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ValueError(f"SIGNOFF_TEMP is {text!r}, a temperature is needed") from None


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        vdd = numpy.nan
    if not numpy.isfinite(vdd):
        raise ValueError("SIGNOFF_VDD is not set")
    return vdd


def start():
    """Run folder, header and cells from signoff, and the corner's temperature."""
    setup = bench_setup()
    temp_c = corner_temperature()
    vdd = supply()
    say(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, {temp_c:g} C, {vdd:g} V")
    return setup, temp_c


def main():
    try:
        setup, temp_c = start()
        scora = fit_model(setup)
        worst, level = compare(setup, scora)
        save(setup, scora, temp_c)
    except (OSError, ValueError, RuntimeError) as error:
        say(f"error: {error}")
        return 1
    figure("drift_error_ppm_per_c", worst)
    figure("level_error_pct", level * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
