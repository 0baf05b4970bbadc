"""SCORA model noise and mismatch against transistors."""

import argparse
import dataclasses
import json
import os
import re
import sys

import numpy

from scora import measure, model
from scora.harness import OPTRAN, OUTPUTS, TOP_INSTANCE, deck_start, enable_pins, pins_and_outputs, simulate
from scora.model_bench import (OPAMP_ITERATIONS, OPAMP_SWEEP_V, control, figure, finish, fit_model, mirror_copy, opamp_copy,
                               power_pins, read_point, read_sweep, say, start, steps, supply)
from scora.wrdata import read_wrdata, require

NOISE_CODE = 15
NOISE_HZ = 1e5
MISMATCH_CODE = 8
BLOCK_SAMPLES = 40
MISMATCH_WINDOW_V = 0.02
TERMS_FILE = "terms.json"

# The mismatch row's own samples: 30 seeds from 1 at the typical corner
CIRCUIT_SAMPLES = 30
MISMATCH_CORNERS = ("typical",)

# Fit the blocks around the corner's temperature alone, because the terms are taken there
LOCAL_TEMPS_C = numpy.arange(-10, 11, 5, dtype=float)

# Library sections of the kit that have a mismatch variant
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+)((mos|res|cap|hbt)_[a-z]+)\s*$", re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"\bseed=\d+", re.IGNORECASE)


def read_single(path, name):
    table = read_wrdata(path)
    require(table, [name], path)
    values = table[name]
    if values.size != 1:
        raise ValueError(f"{path}: {name} has {values.size} rows, one expected")
    return float(values[0])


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

    # Filter with GATE held, GATEF loaded by a mirror copy at code 15
    lines = deck_start("SCORA filter noise for the model", setup, top=False)
    lines += [*power_pins(), f"vcore core 0 {core_v:.6f}", f"vgate vdd gate {drop_v:.6f} ac 1",
              "xfilter vdd 0 pd gate gatef byp bypb scora_filter"]
    lines += mirror_copy("f", NOISE_CODE, "gate", gatef="gatef")
    lines += control() + noise_run("gatef", "vgate", "gatef")
    decks["filter"] = (finish(lines), ["gatef"])

    # Whole circuit at code 15, IOUT0 sensed
    lines = deck_start("SCORA output noise for the model", setup)
    lines += ["vdd vdd 0 {vdd} ac 1", "rpd pd 0 1k", *[f"rt{bit} vdd trim{bit} 1k" for bit in range(4)], *enable_pins(),
              *[f"vo{index} o{index} 0 0.6" for index in range(4)], "hsense sense 0 vo0 1",
              TOP_INSTANCE]
    lines += control() + [OPTRAN, "op", "let iout0 = i(vo0)", "wrdata noise_point.dat iout0"]
    lines += noise_run("sense", "vdd", "circuit")
    decks["circuit"] = (finish(lines), ["circuit"])
    return decks


NOISE_NAMES = ["core_a", "core_b", "mirror_a", "mirror_b", "output", "circuit", "opamp", "gatef"]


# Mismatch decks

def mismatch_header(text, seed):
    """The corner's header with each kit section swapped for its mismatch variant, at one seed."""
    swapped, count = MISMATCH_SECTION.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    if count == 0:
        raise ValueError("no MOS or resistor library section found in the header")
    if not SEED.search(swapped):
        raise ValueError("the header sets no seed")
    return SEED.sub(f"seed={seed}", swapped)


def write_header(setup, seed):
    header = setup.folder / f"header_{seed}.spice"
    header.write_text(mismatch_header(setup.header.read_text(), seed))
    return header


def sample_sweep(core_v):
    """Core window of a mismatch sample, rounded as the deck writes it."""
    return round(core_v - MISMATCH_WINDOW_V, 6), round(core_v + MISMATCH_WINDOW_V, 6), 1e-3


def mismatch_decks(setup, header, core_v, drop_v):
    """One mismatch sample: the core's crossing, and IOUT0's mirror ratio with the op-amp's input at GATE.

    The extracted core is slow to solve, so it has a deck of its own.
    """
    start, stop, step = sample_sweep(core_v)
    opamp_start, opamp_stop, opamp_step = OPAMP_SWEEP_V
    title = ["SCORA block mismatch sample", f".include {header}", f".include {setup.netlist}", ""]
    core = title + [f"vsweep drive 0 {core_v:.6f}", "vva drive va 0", "vvb drive vb 0", "xcore va vb 0 scora_core"]
    core += control() + [f"dc vsweep {start:.6f} {stop:.6f} {step:g}", "let ia = i(vva)", "let ib = i(vvb)",
                         "wrdata sample_core.dat ia ib"]
    blocks = title + [*power_pins(), f"vcore core 0 {core_v:.6f}", f"vgate vdd gate {drop_v:.6f}"]
    blocks += mirror_copy("m8", MISMATCH_CODE, "gate", first_apart=True)
    blocks += [f"vcorep corep 0 {core_v:.6f}", f"vd corepa corep {opamp_start:g}"]
    blocks += opamp_copy("pm", "corep", "corepa", "pgate")
    blocks += control() + ["op", "let ia = -i(vsam8)", "let ib = -i(vsbm8)", "let io = i(vsom80)",
                           "wrdata sample_mirror.dat ia ib io",
                           f"option itl2={OPAMP_ITERATIONS}",
                           f"dc vd {opamp_start:g} {opamp_stop:g} {opamp_step:g}", "let vgate = v(pgate)",
                           "wrdata sample_opamp.dat vgate"]
    return finish(core), finish(blocks)


def circuit_deck(setup, header, seed):
    """Whole circuit at code 8 in one mismatch sample, an operating point of the four outputs."""
    lines = [f"SCORA whole-circuit mismatch sample, seed {seed}", f".include {header}", f".include {setup.netlist}",
             f".include {setup.top}", "",
             "* supply and pins through 1 kOhm",
             "vdd vdd 0 {vdd}",
             "rpd pd 0 1k"]
    lines += pins_and_outputs(MISMATCH_CODE)
    lines += ["op", *[f"let {name} = i(vo{index})" for index, name in enumerate(OUTPUTS)],
              "wrdata circuit_sample.dat " + " ".join(OUTPUTS)]
    return finish(lines)


# Steps

def compare_noise(setup, scora, temp_c):
    core_v = model.core_voltage(scora.core, temp_c)
    gate_v = float(scora.mirror.gate_voltage(temp_c))
    error_v = scora.opamp.error(temp_c, gate_v)
    say(f"noise of the blocks at {NOISE_HZ / 1e3:g} kHz, {temp_c:g} C, code {NOISE_CODE}")
    drop = supply() - gate_v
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
    sources = model.NoiseSources(frequency_hz=NOISE_HZ, gatef_v=density["gatef"], opamp_v=density["opamp"],
                                 core_a=density["core_a"], core_b=density["core_b"], mirror_a=density["mirror_a"],
                                 mirror_b=density["mirror_b"], output=density["output"])
    say(f"filter: pole at {scora.filter.pole(temp_c) / 1e3:.3f} kHz, so GATE and R_f reach the outputs with "
        f"{scora.filter.transfer(temp_c, NOISE_HZ):.4f} at {NOISE_HZ / 1e3:g} kHz")
    for name, share in model.noise_shares(scora, temp_c, NOISE_CODE, sources).items():
        say(f"noise share {name}: {share * 1e12:.4f} pA/rtHz")
    predicted = model.noise_density(scora, temp_c, NOISE_CODE, sources)
    circuit = density["circuit"]
    say(f"noise at {NOISE_HZ / 1e3:g} kHz, code {NOISE_CODE}: model {predicted * 1e12:.3f} pA/rtHz, "
        f".noise of the whole circuit {circuit * 1e12:.3f} pA/rtHz, model {(predicted / circuit - 1) * 100:+.1f}%")
    return sources, predicted, circuit


def compare_mismatch(setup, scora, temp_c):
    """Mismatch term of the model from block samples, its sigma/mean of IOUT0 returned with the spread."""
    core_v = model.core_voltage(scora.core, temp_c)
    gate_v = float(scora.mirror.gate_voltage(temp_c))
    drop = supply() - gate_v
    say(f"{BLOCK_SAMPLES} mismatch samples of the blocks at {temp_c:g} C, seeds 1 to {BLOCK_SAMPLES}")
    crossings, ratios, branches, offsets = [], [], [], []
    for seed in range(1, BLOCK_SAMPLES + 1):
        header = write_header(setup, seed)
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
    spread = model.Spread(ratio=model.relative_sigma(ratios, "IOUT0 ratio"),
                          branches=model.relative_sigma(branches, "I_A / I_B"),
                          core=model.relative_sigma(crossings, "core current"),
                          offset_v=model.sigma(offsets, "op-amp offset"))
    for name, share in model.mismatch_shares(scora, temp_c, spread).items():
        say(f"mismatch share {name}: {share * 100:.3f}%")
    predicted = model.mismatch_sigma(scora, temp_c, spread)
    say(f"mismatch: model sigma/mean {predicted:.5f} of IOUT0 at code {MISMATCH_CODE} from {BLOCK_SAMPLES} block "
        f"samples (offset sigma {spread.offset_v * 1e3:.4f} mV)")
    return spread, predicted


def circuit_mismatch(setup):
    """Sigma/mean of IOUT0 over the whole circuit's mismatch samples, as the mismatch row takes it."""
    say(f"{CIRCUIT_SAMPLES} mismatch samples of the whole circuit at code {MISMATCH_CODE}, "
        f"seeds 1 to {CIRCUIT_SAMPLES}")
    currents = []
    for seed in range(1, CIRCUIT_SAMPLES + 1):
        header = write_header(setup, seed)
        simulate(setup, f"circuit_sample_{seed}", circuit_deck(setup, header, seed), ["circuit_sample.dat"])
        point = read_point(setup.folder / "circuit_sample.dat")
        failures = measure.guard_failures({name: point[name] * 1e6 for name in OUTPUTS}, MISMATCH_CODE)
        if failures:
            raise ValueError(f"guard failed in whole-circuit sample {seed}: " + "; ".join(failures))
        currents.append(float(point["iout0"][0]))
    currents = numpy.array(currents)
    measured = model.relative_sigma(currents, "IOUT0 of the whole circuit")
    say(f"mismatch: whole circuit IOUT0 {currents.min() * 1e6:.4f} to {currents.max() * 1e6:.4f} uA, "
        f"sigma/mean {measured:.5f}")
    return measured


def save(setup, scora, temp_c, sources, spread):
    record = {"corner": os.environ.get("SIGNOFF_CORNER", "unnamed"), "temp_c": temp_c, "model": model.to_dict(scora),
              "noise": dataclasses.asdict(sources), "spread": None if spread is None else dataclasses.asdict(spread)}
    (setup.folder / TERMS_FILE).write_text(json.dumps(record, indent=1) + "\n")
    say(f"wrote the fitted terms to {TERMS_FILE}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scora.terms_bench",
                                     description="Fit the model's noise and mismatch terms and compare them "
                                                 "with the whole circuit.")
    parser.add_argument("--every-corner", action="store_true",
                        help=f"take the mismatch term at any corner, not only at {', '.join(MISMATCH_CORNERS)}")
    arguments = parser.parse_args(argv)
    try:
        setup, temp_c = start()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        scora = fit_model(setup, temp_c + LOCAL_TEMPS_C)
        sources, noise, circuit_noise = compare_noise(setup, scora, temp_c)

        # Mismatch where its row runs
        spread = None
        if arguments.every_corner or corner in MISMATCH_CORNERS:
            spread, sigma = compare_mismatch(setup, scora, temp_c)
            circuit_sigma = circuit_mismatch(setup)
            say(f"mismatch: model sigma/mean {sigma:.5f}, whole circuit {circuit_sigma:.5f}, "
                f"model {(sigma / circuit_sigma - 1) * 100:+.1f}%")
        else:
            say(f"no mismatch term at {corner}, because the mismatch row samples at "
                f"{', '.join(MISMATCH_CORNERS)} alone")
        save(setup, scora, temp_c, sources, spread)
    except (OSError, ValueError, RuntimeError) as error:
        say(f"error: {error}")
        return 1
    figure("noise_error_pct", abs(noise / circuit_noise - 1) * 100)
    if spread is not None:
        figure("sigma_error_pct", abs(sigma / circuit_sigma - 1) * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
