"""SCORA model against transistors."""

import dataclasses
import json
import os
import re
import sys

import numpy

from scora import measure, model
from scora.harness import OUTPUTS, bench_setup, code_bits, deck_start, pins_and_outputs, simulate
from scora.wrdata import read_wrdata, require, scale_name

CODES = (0, 8, 15)
FIT_CODES = (0, 1, 2, 4, 8)
NOISE_CODE = 15
NOISE_HZ = 1e5
TEMPS_C = numpy.arange(-20, 86, 5, dtype=float)
CORE_SWEEP_V = (0.10, 0.40, 0.001)
GATE_DROP_V = (0.30, 0.95, 0.002)
OPAMP_SWEEP_V = (-2.5e-3, 2.5e-3, 2e-5)
MISMATCH_SAMPLES = 100
MISMATCH_WINDOW_V = 0.02
MODEL_FILE = "model.json"

# Library sections of the kit that have a mismatch variant
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+)((mos|res|cap|hbt)_[a-z]+)\s*$", re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"\bseed=\d+", re.IGNORECASE)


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


def mirror_copy(name, code, gate, first_apart=False, va="core", vb="core"):
    """Trim gates and mirror at a code, VA and VB sensed from held nodes, outputs into 0.6 V.

    The four outputs share one sensing source, or IOUT0 has its own when first_apart is set.
    """
    trim = " ".join(f"t{name}{bit}" for bit in range(4))
    first = f"o{name}0" if first_apart else f"o{name}"
    lines = block_pins(code, name)
    lines += [f"vsa{name} {va} a{name} 0",
              f"vsb{name} {vb} b{name} 0",
              f"vso{name} o{name} 0 0.6",
              f"xtrim{name} vdd 0 {gate} {trim} g{name}0 g{name}1 g{name}2 g{name}3 scora_trim",
              f"xmirror{name} vdd 0 {gate} g{name}0 g{name}1 g{name}2 g{name}3 a{name} b{name} "
              f"{first} o{name} o{name} o{name} vbp{name} pd pdb scora_mirror"]
    if first_apart:
        lines.append(f"vso{name}0 o{name}0 0 0.6")
    return lines


def opamp_copy(name, vb, va, gate):
    """Op-amp on held VB and VA, driving GATE of a mirror copy at code 8 whose VBP biases it."""
    return [f"xopamp vdd 0 {vb} {va} {gate} vbp{name} pd pdb scora_opamp"] + mirror_copy(name, 8, gate, va=va, vb=vb)


def power_pins():
    return ["vdd vdd 0 {vdd}", "vpd pd 0 0", "vpdb pdb 0 {vdd}"]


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
              "xcore va vb 0 scora_core"]
    lines += control(["i(vva)", "i(vvb)", "v(xcore.vb1)"])
    for index, temp in enumerate(TEMPS_C):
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


def mirror_deck(setup, core_v):
    """Five mirror copies at codes 0, 1, 2, 4 and 8, VA = VB held at the model's core voltage, GATE swept."""
    start, stop, step = GATE_DROP_V
    lines = deck_start("SCORA mirror block sweep", setup, top=False)
    lines += ["", *power_pins(), "vcore core 0 0.25", "",
              "* GATE swept as its drop below VDD",
              f"vgate vdd gate {start:g}"]
    for code in FIT_CODES:
        lines += mirror_copy(f"m{code}", code, "gate")
    lines += control([f"i(vs{kind}m{code})" for code in FIT_CODES for kind in "abo"])
    for index, (temp, volts) in enumerate(zip(TEMPS_C, core_v)):
        lines += [f"option temp={temp:g}", f"alter vcore dc={volts:.6f}",
                  f"dc vgate {start:g} {stop:g} {step:g}"]
        for code in FIT_CODES:
            lines += [f"let ia{code} = -i(vsam{code})", f"let ib{code} = -i(vsbm{code})",
                      f"let io{code} = i(vsom{code}) / 4"]
        lines.append(f"wrdata {mirror_file(index)} " + " ".join(mirror_columns()))
    return finish(lines)


def opamp_file(index):
    return f"opamp_{index:02d}.dat"


def opamp_deck(setup, core_v):
    """Op-amp driving one mirror copy at code 8, VB held at the model's core voltage and VA = VB + vd."""
    start, stop, step = OPAMP_SWEEP_V
    lines = deck_start("SCORA op-amp block sweep", setup, top=False)
    lines += ["", *power_pins(), "vcoreb core 0 0.25",
              "* VA - VB swept",
              f"vd corea core {start:g}"]
    lines += opamp_copy("m8", "core", "corea", "gate")
    lines += control(["v(gate)"])
    for index, (temp, volts) in enumerate(zip(TEMPS_C, core_v)):
        lines += [f"option temp={temp:g}", f"alter vcoreb dc={volts:.6f}",
                  f"dc vd {start:g} {stop:g} {step:g}",
                  "let vgate = v(gate)",
                  f"wrdata {opamp_file(index)} vgate"]
    return finish(lines)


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


# Noise decks at the corner's temperature

def noise_run(node, source, name):
    return ["op", f"noise v({node}) {source} lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
            f"let {name} = {'inoise' if name == 'opamp' else 'onoise'}_spectrum", f"wrdata noise_{name}.dat {name}"]


def noise_decks(setup, core_v, drop_v, error_v):
    """Noise at 100 kHz of the core and mirror currents into held nodes, the op-amp input and the whole circuit."""
    decks = {}

    # Core with VA and VB held, currents sensed 1 V per A
    lines = deck_start("SCORA core noise for the model", setup, top=False)
    lines += [f"vcorea ca 0 {core_v:.6f} ac 1", f"vcoreb cb 0 {core_v:.6f} ac 1", "xcore ca cb 0 scora_core",
              "hca nca 0 vcorea 1", "hcb ncb 0 vcoreb 1"]
    lines += control() + noise_run("nca", "vcorea", "core_a") + noise_run("ncb", "vcoreb", "core_b")
    decks["core"] = (finish(lines), ["core_a", "core_b"])

    # Mirror at code 15 with GATE held
    lines = deck_start("SCORA mirror noise for the model", setup, top=False)
    lines += [*power_pins(), f"vcore core 0 {core_v:.6f} ac 1", f"vgate vdd gate {drop_v:.6f}"]
    lines += mirror_copy("m15", NOISE_CODE, "gate", first_apart=True)
    lines += ["hma nma 0 vsam15 1", "hmb nmb 0 vsbm15 1", "hmo nmo 0 vsom150 1"]
    lines += control()
    for node, name in (("nma", "mirror_a"), ("nmb", "mirror_b"), ("nmo", "output")):
        lines += noise_run(node, "vcore", name)
    decks["mirror"] = (finish(lines), ["mirror_a", "mirror_b", "output"])

    # Op-amp at its operating point, referred to its input
    lines = deck_start("SCORA op-amp noise for the model", setup, top=False)
    lines += [*power_pins(), f"vcoreb core 0 {core_v:.6f}", f"vd corea core {error_v:.6e} ac 1"]
    lines += opamp_copy("m8", "core", "corea", "gate")
    lines += control() + ["op", "let opamp_gate = v(gate)", "wrdata noise_gate.dat opamp_gate"]
    lines += noise_run("gate", "vd", "opamp")
    decks["opamp"] = (finish(lines), ["opamp"])

    # Whole circuit at code 15, IOUT0 sensed
    lines = deck_start("SCORA output noise for the model", setup)
    lines += ["vdd vdd 0 {vdd} ac 1", "rpd pd 0 1k", *[f"rt{bit} vdd trim{bit} 1k" for bit in range(4)],
              *[f"vo{index} o{index} 0 0.6" for index in range(4)], "hsense sense 0 vo0 1",
              "xdut vdd 0 pd trim0 trim1 trim2 trim3 o0 o1 o2 o3 scora"]
    lines += control() + ["op", "let iout0 = i(vo0)", "wrdata noise_point.dat iout0"]
    lines += noise_run("sense", "vdd", "circuit")
    decks["circuit"] = (finish(lines), ["circuit"])
    return decks


NOISE_NAMES = ["core_a", "core_b", "mirror_a", "mirror_b", "output", "circuit", "opamp"]


def read_single(path, name):
    table = read_wrdata(path)
    require(table, [name], path)
    values = table[name]
    if values.size != 1:
        raise ValueError(f"{path}: {name} has {values.size} rows, one expected")
    return float(values[0])


# Mismatch decks

def mismatch_header(text, seed):
    """The corner's header with each kit section swapped for its mismatch variant, at one seed."""
    swapped, count = MISMATCH_SECTION.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    if count == 0:
        raise ValueError("no MOS or resistor library section found in the header")
    if not SEED.search(swapped):
        raise ValueError("the header sets no seed")
    return SEED.sub(f"seed={seed}", swapped)


def sample_sweep(core_v):
    """Core window of a mismatch sample, rounded as the deck writes it."""
    return round(core_v - MISMATCH_WINDOW_V, 6), round(core_v + MISMATCH_WINDOW_V, 6), 1e-3


def mismatch_decks(setup, header, core_v, drop_v):
    """One mismatch sample: the core's crossing, and the mirror ratio with the op-amp's input at GATE.

    The extracted core is slow to solve, so it has a deck of its own.
    """
    start, stop, step = sample_sweep(core_v)
    opamp_start, opamp_stop, opamp_step = OPAMP_SWEEP_V
    title = ["SCORA block mismatch sample", f".include {header}", f".include {setup.netlist}", ""]
    core = title + [f"vsweep drive 0 {core_v:.6f}", "vva drive va 0", "vvb drive vb 0", "xcore va vb 0 scora_core"]
    core += control() + [f"dc vsweep {start:.6f} {stop:.6f} {step:g}", "let ia = i(vva)", "let ib = i(vvb)",
                         "wrdata sample_core.dat ia ib"]
    blocks = title + [*power_pins(), f"vcore core 0 {core_v:.6f}", f"vgate vdd gate {drop_v:.6f}"]
    blocks += mirror_copy("m8", 8, "gate")
    blocks += [f"vcorep corep 0 {core_v:.6f}", f"vd corepa corep {opamp_start:g}"]
    blocks += opamp_copy("pm", "corep", "corepa", "pgate")
    blocks += control() + ["op", "let ia = -i(vsam8)", "let ib = -i(vsbm8)", "let io = i(vsom8) / 4",
                           "wrdata sample_mirror.dat ia ib io",
                           f"dc vd {opamp_start:g} {opamp_stop:g} {opamp_step:g}", "let vgate = v(pgate)",
                           "wrdata sample_opamp.dat vgate"]
    return finish(core), finish(blocks)


# Steps

def fit_core(setup):
    say(f"sweeping scora_core at {TEMPS_C.size} temperatures")
    outputs = [core_file(index) for index in range(TEMPS_C.size)]
    simulate(setup, "core", core_deck(setup), outputs)
    fit = model.fit_core([read_core(setup.folder / name, temp) for name, temp in zip(outputs, TEMPS_C)])
    core = fit.core
    for temp, r1, r2, crossing, current, rms in zip(TEMPS_C, fit.r1_ohms, fit.r2_ohms, fit.crossing_v,
                                                    fit.crossing_a, fit.law_rms):
        say(f"{temp:4.0f} C: R1 {r1 / 1e3:.4f} kOhm, R2 {r2 / 1e3:.4f} kOhm, branches cross at "
            f"{crossing * 1e3:.2f} mV with {current * 1e6:.4f} uA, law rms {rms * 100:.3f}%")
    unit = core.unit
    say(f"rppd unit: {unit.r0:.2f} Ohm at 27 C, tc1 {unit.tc1 * 1e6:.2f} ppm/C, tc2 {unit.tc2 * 1e6:.4f} ppm/C^2")
    for temp in (TEMPS_C[0], model.REFERENCE_C, TEMPS_C[-1]):
        voltage = model.core_voltage(core, temp)
        say(f"{temp:4.0f} C: model core at {voltage * 1e3:.2f} mV with {model.core_current(core, temp) * 1e6:.4f} uA, "
            f"DTMOST slope factor {core.dtmost.slope_factor(voltage, temp):.4f}")
    return core


def fit_mirror(setup, core):
    core_v = [model.core_voltage(core, temp) for temp in TEMPS_C]
    say(f"sweeping GATE of scora_mirror at codes {', '.join(map(str, FIT_CODES))}")
    outputs = [mirror_file(index) for index in range(TEMPS_C.size)]
    simulate(setup, "mirror", mirror_deck(setup, core_v), outputs)

    # Read each copy where its branch carries the model's current
    ratios = {code: [] for code in FIT_CODES}
    gates, branches = [], []
    for index, temp in enumerate(TEMPS_C):
        table = read_sweep(setup.folder / outputs[index], mirror_columns(), "v-sweep", steps(GATE_DROP_V))
        target = model.core_current(core, temp)
        for code in FIT_CODES:
            ratio = table[f"io{code}"] / table[f"ib{code}"]
            ratios[code].append(model.at_current(table[f"ib{code}"], ratio, target, f"ratio at code {code}, {temp:g} C"))
        drop = model.at_current(table["ib8"], table["v-sweep"], target, f"gate drop at {temp:g} C")
        gates.append(float(os.environ.get("SIGNOFF_VDD", "nan")) - drop)
        branches.append(model.at_current(table["ib8"], table["ia8"] / table["ib8"], target, f"I_A / I_B at {temp:g} C"))
    mirror = model.fit_mirror(TEMPS_C, ratios, gates)
    for temp in (TEMPS_C[0], model.REFERENCE_C, TEMPS_C[-1]):
        say(f"{temp:4.0f} C: mirror ratio {mirror.ratio(temp, 0):.5f} at code 0, {mirror.ratio(temp, 8):.5f} at 8, "
            f"{mirror.ratio(temp, 15):.5f} at 15, GATE at {mirror.gate_voltage(temp):.4f} V")
    say(f"I_A / I_B of MP1 and MP2 {min(branches):.5f} to {max(branches):.5f}")
    return mirror


def fit_opamp(setup, core, mirror):
    core_v = [model.core_voltage(core, temp) for temp in TEMPS_C]
    say("sweeping VA - VB of scora_opamp")
    outputs = [opamp_file(index) for index in range(TEMPS_C.size)]
    simulate(setup, "opamp", opamp_deck(setup, core_v), outputs)
    reference = float(mirror.gate_voltage(model.REFERENCE_C))
    offsets, gains, errors = [], [], []
    for index, temp in enumerate(TEMPS_C):
        table = read_sweep(setup.folder / outputs[index], ["vgate"], "v-sweep", steps(OPAMP_SWEEP_V))
        offset, _ = model.crossing_of(table["v-sweep"], table["vgate"], reference, f"op-amp at {temp:g} C")
        error, gain = model.crossing_of(table["v-sweep"], table["vgate"], float(mirror.gate_voltage(temp)),
                                        f"op-amp at {temp:g} C")
        offsets.append(offset)
        gains.append(gain)
        errors.append(error)
    opamp = model.fit_opamp(TEMPS_C, offsets, gains, reference)
    say(f"op-amp: VA - VB {min(errors) * 1e3:.4f} to {max(errors) * 1e3:.4f} mV over temperature, "
        f"offset {opamp.offset[0] * 1e3:.4f} mV and gain {abs(opamp.gain[0]):.0f} at 27 C")
    return opamp


def compare(setup, scora):
    """Model against the whole circuit at each code, the worst error returned."""
    worst = 0.0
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
        circuit = table[max(errors, key=errors.get)]
        for temp, mine, theirs in zip(TEMPS_C, predicted, circuit):
            say(f"code {code:2d} {temp:4.0f} C: model {mine * 1e6:.4f} uA, circuit {theirs * 1e6:.4f} uA, "
                f"difference {(mine / theirs - 1) * 100:+.3f}%")
        say(f"code {code}: drift model {measure.box_drift_ppm(TEMPS_C, predicted):.2f}, circuit "
            f"{measure.box_drift_ppm(TEMPS_C, circuit):.2f}, of the difference {max(errors.values()):.2f} ppm/C")
        worst = max(worst, max(errors.values()))
    return worst


def compare_noise(setup, scora, temp_c):
    core_v = model.core_voltage(scora.core, temp_c)
    gate_v = float(scora.mirror.gate_voltage(temp_c))
    error_v = scora.opamp.error(temp_c, gate_v)
    say(f"noise of the blocks at {NOISE_HZ / 1e3:g} kHz, {temp_c:g} C, code {NOISE_CODE}")
    drop = float(os.environ["SIGNOFF_VDD"]) - gate_v
    for part, (deck, names) in noise_decks(setup, core_v, drop, error_v).items():
        extra = {"opamp": ["noise_gate.dat"], "circuit": ["noise_point.dat"]}.get(part, [])
        simulate(setup, f"noise_{part}", deck, extra + [f"noise_{name}.dat" for name in names])
    point = read_wrdata(setup.folder / "noise_point.dat")
    require(point, ["iout0"], "noise_point.dat")
    failures = measure.guard_failures({"iout0": point["iout0"] * 1e6}, NOISE_CODE)
    if failures:
        raise ValueError(f"guard failed in the noise deck: {failures[0]}")
    gate = read_wrdata(setup.folder / "noise_gate.dat")
    require(gate, ["opamp_gate"], "noise_gate.dat")
    say(f"op-amp held at VA - VB = {error_v * 1e3:.4f} mV puts GATE at {gate['opamp_gate'][0]:.4f} V "
        f"against {gate_v:.4f} V")
    density = {name: read_single(setup.folder / f"noise_{name}.dat", name) for name in NOISE_NAMES}
    sources = model.NoiseSources(opamp_v=density["opamp"], core_a=density["core_a"], core_b=density["core_b"],
                                 mirror_a=density["mirror_a"], mirror_b=density["mirror_b"], output=density["output"])
    for name, share in model.noise_shares(scora, temp_c, NOISE_CODE, sources).items():
        say(f"noise share {name}: {share * 1e12:.3f} pA/rtHz")
    predicted = model.noise_density(scora, temp_c, NOISE_CODE, sources)
    circuit = density["circuit"]
    say(f"noise at {NOISE_HZ / 1e3:g} kHz, code {NOISE_CODE}: model {predicted * 1e12:.3f} pA/rtHz, "
        f".noise of the whole circuit {circuit * 1e12:.3f} pA/rtHz, model {(predicted / circuit - 1) * 100:+.1f}%")
    return sources, predicted, circuit


def compare_mismatch(setup, scora, temp_c):
    core_v = model.core_voltage(scora.core, temp_c)
    gate_v = float(scora.mirror.gate_voltage(temp_c))
    drop = float(os.environ["SIGNOFF_VDD"]) - gate_v
    text = setup.header.read_text()
    say(f"{MISMATCH_SAMPLES} mismatch samples of the blocks at {temp_c:g} C, seeds 1 to {MISMATCH_SAMPLES}")
    crossings, ratios, branches, offsets = [], [], [], []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        header = setup.folder / f"header_{seed}.spice"
        header.write_text(mismatch_header(text, seed))
        core_deck_text, blocks_deck_text = mismatch_decks(setup, header, core_v, drop)
        simulate(setup, f"sample_core_{seed}", core_deck_text, ["sample_core.dat"])
        simulate(setup, f"sample_blocks_{seed}", blocks_deck_text, ["sample_mirror.dat", "sample_opamp.dat"])
        core = read_sweep(setup.folder / "sample_core.dat", ["ia", "ib"], "v-sweep", steps(sample_sweep(core_v)))
        crossing = model.branch_crossing(core["v-sweep"], core["ia"], core["ib"])
        crossings.append(float(numpy.interp(crossing, core["v-sweep"], core["ib"])))
        mirror = read_wrdata(setup.folder / "sample_mirror.dat")
        require(mirror, ["ia", "ib", "io"], "sample_mirror.dat")
        ratios.append(float(mirror["io"][0] / mirror["ib"][0]))
        branches.append(float(mirror["ia"][0] / mirror["ib"][0]))
        opamp = read_sweep(setup.folder / "sample_opamp.dat", ["vgate"], "v-sweep", steps(OPAMP_SWEEP_V))
        offsets.append(model.crossing_of(opamp["v-sweep"], opamp["vgate"], gate_v, f"op-amp sample {seed}")[0])
    spread = model.Spread(ratio=model.relative_sigma(ratios, "output ratio"),
                          branches=model.relative_sigma(branches, "I_A / I_B"),
                          core=model.relative_sigma(crossings, "core current"),
                          offset_v=model.sigma(offsets, "op-amp offset"))
    for name, share in model.mismatch_shares(scora, temp_c, spread).items():
        say(f"mismatch share {name}: {share * 100:.3f}%")
    predicted = model.mismatch_sigma(scora, temp_c, spread)
    say(f"mismatch: model sigma/mean {predicted:.5f} of IOUT0 at code 8 from {MISMATCH_SAMPLES} block samples "
        f"(offset sigma {spread.offset_v * 1e3:.4f} mV)")
    return spread, predicted


def save(setup, scora, spread, sources, temp_c):
    record = {"corner": os.environ.get("SIGNOFF_CORNER", "unnamed"), "temp_c": temp_c,
              "model": model.to_dict(scora), "spread": dataclasses.asdict(spread), "noise": dataclasses.asdict(sources)}
    (setup.folder / MODEL_FILE).write_text(json.dumps(record, indent=1) + "\n")
    say(f"wrote the fitted model to {MODEL_FILE}")


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ValueError(f"SIGNOFF_TEMP is {text!r}, a temperature is needed") from None


def main():
    try:
        setup = bench_setup()
        temp_c = corner_temperature()
        if not numpy.isfinite(float(os.environ.get("SIGNOFF_VDD", "nan"))):
            raise ValueError("SIGNOFF_VDD is not set")
        say(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, {temp_c:g} C")
        core = fit_core(setup)
        mirror = fit_mirror(setup, core)
        opamp = fit_opamp(setup, core, mirror)
        scora = model.Model(core=core, mirror=mirror, opamp=opamp)
        worst = compare(setup, scora)
        sources, _, _ = compare_noise(setup, scora, temp_c)
        spread, _ = compare_mismatch(setup, scora, temp_c)
        save(setup, scora, spread, sources, temp_c)
    except (OSError, ValueError, RuntimeError) as error:
        say(f"error: {error}")
        return 1
    figure("drift_error_ppm_per_c", worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
