"""Noise and mismatch bench tests."""

import contextlib
import dataclasses
import io
import json
import math
import pathlib
import re

import numpy
import pytest

from scora import harness, measure, model, terms_bench

from conftest import MODEL_CORNERS, MODEL_HEADER, MODEL_HEADER_SLOW, load_case, model_corner

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
BLOCK_SAMPLES = 5
CIRCUIT_SAMPLES = 6
NOISE_LABELS = {"op-amp input": "opamp", "core at VB (R1, DT2, R2b)": "core_b", "core at VA (DT1, R2a)": "core_a",
                "MP2": "mirror_b", "MP1": "mirror_a", "filter resistor": "filter",
                "filter switches": "switches", "output stack": "output"}
NOISE_LINE = (r"model: noise at 100 kHz, code 15: model (\S+) pA/rtHz, \.noise of the whole circuit (\S+) pA/rtHz, "
              r"model ([-+]\S+)%")
DEFAULT_COUNTS = (terms_bench.BLOCK_SAMPLES, terms_bench.CIRCUIT_SAMPLES, terms_bench.MISMATCH_CORNERS)
SIGMA_LINE = r"model: mismatch: model sigma/mean (\S+), whole circuit (\S+), model ([-+]\S+)%"

fake = load_case("fake_ngspice")


# Running the bench under the stand-in

@dataclasses.dataclass
class Run:
    status: int
    figures: dict
    lines: list
    folder: pathlib.Path
    decks: list
    corner: str

    @property
    def vdd(self):
        return MODEL_CORNERS[self.corner][1]

    @property
    def temp(self):
        return MODEL_CORNERS[self.corner][2]


def prepare(base, patch, corner):
    folder = model_corner(base, patch, corner)

    # Keep the bench runs short; the good runs check their samples against the same seeds
    patch.setattr(terms_bench, "BLOCK_SAMPLES", BLOCK_SAMPLES)
    patch.setattr(terms_bench, "CIRCUIT_SAMPLES", CIRCUIT_SAMPLES)
    return folder


def run_main(folder, corner, argv=()):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = terms_bench.main(list(argv))
    lines = output.getvalue().splitlines()
    log = folder.parent / "decks.log"
    decks = log.read_text().split() if log.exists() else []
    figures = {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, lines) if match}
    print("\n".join(lines))
    print(f"terms bench: exit {status}, figures {figures}, {len(decks)} decks run")
    for line in lines:
        assert FIGURE.fullmatch(line) or line.startswith("model: "), line
    return Run(status, figures, lines, folder, decks, corner)


@pytest.fixture(scope="module", params=list(MODEL_CORNERS))
def good_run(tmp_path_factory, request):
    with pytest.MonkeyPatch.context() as patch:
        folder = prepare(tmp_path_factory.mktemp("good"), patch, request.param)
        yield run_main(folder, request.param)


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        folder = prepare(tmp_path_factory.mktemp("typical"), patch, "typical")
        yield run_main(folder, "typical")


@pytest.fixture(scope="module")
def slow_mismatch_run(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        folder = prepare(tmp_path_factory.mktemp("slow"), patch, "slow_cold")
        yield run_main(folder, "slow_cold", ["--every-corner"])


@pytest.fixture
def circuit(tmp_path, monkeypatch):
    return prepare(tmp_path, monkeypatch, "typical")


def matches(lines, pattern):
    return [re.fullmatch(pattern, line) for line in lines if re.fullmatch(pattern, line)]


def saved_terms(run):
    record = json.loads((run.folder / terms_bench.TERMS_FILE).read_text())
    return record, model.from_dict(record["model"])


def relative_sigma(values):
    values = numpy.asarray(values)
    return values.std(ddof=1) / abs(values.mean())


# Good runs

def test_good_run_figures(good_run):
    print(f"terms bench: at {good_run.corner} the noise figure, and the sigma figure where the mismatch row runs")
    assert good_run.status == 0
    if good_run.corner == "typical":
        assert list(good_run.figures) == ["noise_error_pct", "sigma_error_pct"]
    else:
        assert list(good_run.figures) == ["noise_error_pct"]
        assert "model: no mismatch term at slow_cold, because the mismatch row samples at typical alone" \
            in good_run.lines
    total = matches(good_run.lines, NOISE_LINE)
    assert len(total) == 1
    predicted, measured = float(total[0][1]), float(total[0][2])
    assert good_run.figures["noise_error_pct"] == pytest.approx(abs(predicted / measured - 1) * 100, abs=0.05)
    assert good_run.figures["noise_error_pct"] < 1


def test_good_run_simulates_every_deck_once(good_run):
    print("terms bench: core, mirror, op-amp, filter and five noise decks, then the samples of the mismatch row")
    expected = ["core.sp", "mirror.sp", "opamp.sp", "filter.sp", "noise_core.sp", "noise_mirror.sp", "noise_opamp.sp",
                "noise_filter.sp", "noise_circuit.sp"]
    if good_run.corner == "typical":
        for seed in range(1, BLOCK_SAMPLES + 1):
            expected += [f"sample_core_{seed}.sp", f"sample_blocks_{seed}.sp"]
        expected += [f"circuit_sample_{seed}.sp" for seed in range(1, CIRCUIT_SAMPLES + 1)]
    assert good_run.decks == expected


def test_default_sample_counts():
    print("terms bench: 40 block samples and the mismatch row's 30 whole-circuit samples outside these tests")
    assert DEFAULT_COUNTS == (40, 30, ("typical",))


def test_good_run_fits_around_the_corner_temperature(good_run):
    print("terms bench: the blocks are swept from 10 C below to 10 C above the corner's temperature")
    temps = [float(line.split("=")[1]) for line in (good_run.folder / "core.sp").read_text().splitlines()
             if line.startswith("option temp=")]
    assert temps == [good_run.temp + delta for delta in (-10, -5, 0, 5, 10)]
    record, scora = saved_terms(good_run)
    assert (record["corner"], record["temp_c"]) == (good_run.corner, good_run.temp)
    _, current = fake.Circuit().crossing(good_run.temp)
    assert model.core_current(scora.core, good_run.temp) == pytest.approx(current, rel=2e-4)


def test_good_run_noise_comparison(good_run):
    print("terms bench: each noise share and the total at 100 kHz against the stand-in's loop")
    record, scora = saved_terms(good_run)
    densities = record["noise"]
    for field, name in (("opamp_v", "opamp"), ("core_a", "core_a"), ("core_b", "core_b"), ("mirror_a", "mirror_a"),
                        ("mirror_b", "mirror_b"), ("output", "output")):
        assert densities[field] == pytest.approx(fake.NOISE[name], rel=1e-9, abs=0), field
    assert densities["frequency_hz"] == 1e5
    terms = fake.Circuit().noise_terms(good_run.temp, 15, good_run.vdd, 1e5)
    shares = {match[1]: float(match[2]) for match in matches(good_run.lines, r"model: noise share (.+): (\S+) pA/rtHz")}
    assert list(shares) == list(NOISE_LABELS)
    for label, name in NOISE_LABELS.items():
        print(f"terms bench: {label} {shares[label]:.3f} pA/rtHz, stand-in {terms[name] * 1e12:.3f} pA/rtHz")
        assert shares[label] == pytest.approx(terms[name] * 1e12, rel=0.01, abs=1e-3)
    total = matches(good_run.lines, NOISE_LINE)
    predicted, measured = float(total[0][1]), float(total[0][2])
    assert measured == pytest.approx(fake.Circuit().output_noise(good_run.temp, 15, good_run.vdd, 1e5) * 1e12, abs=1e-3)
    other = fake.Circuit().noise_terms(27.0 if good_run.temp != 27 else 85.0, 15, good_run.vdd, 1e5)
    assert shares["op-amp input"] != pytest.approx(other["opamp"] * 1e12, abs=3e-4)
    assert shares["filter resistor"] != pytest.approx(other["filter"] * 1e12, abs=3e-3)
    assert predicted == pytest.approx(measured, rel=5e-3)
    assert predicted == pytest.approx(math.sqrt(sum(share**2 for share in shares.values())), abs=2e-3)


def test_good_run_holds_the_op_amp_at_its_gate(good_run):
    print("terms bench: the op-amp noise deck puts GATE where the model expects it")
    held = matches(good_run.lines, r"model: op-amp held at VA - VB = (\S+) mV puts GATE at (\S+) V against (\S+) V")
    assert len(held) == 1
    assert float(held[0][2]) == pytest.approx(float(held[0][3]), abs=0.2e-3)


@pytest.mark.parametrize("scale", [1.3, 0.75])
def test_noise_figure_sees_a_wrong_circuit_noise(circuit, monkeypatch, scale):
    print(f"terms bench: .noise of the whole circuit scaled by {scale} moves the noise figure past 20 %")
    monkeypatch.setattr(terms_bench, "MISMATCH_CORNERS", ())
    monkeypatch.setenv("FAKE_NGSPICE_CIRCUIT_NOISE", str(scale))
    run = run_main(circuit, "typical")
    assert run.status == 0
    assert run.figures["noise_error_pct"] == pytest.approx(abs(1 / scale - 1) * 100, abs=0.5)
    assert run.figures["noise_error_pct"] > 20


# Mismatch

def expected_spread(drop_v, temp, samples=BLOCK_SAMPLES):
    """Sigmas of the stand-in's own samples at the seeds that the bench uses, IOUT0 and the mean of four."""
    first, mean, branches, currents, offsets = [], [], [], [], []
    for seed in range(1, samples + 1):
        deviations = fake.draws(seed)
        sample = fake.Circuit(deviations=deviations)
        current_a, current_b, outputs = sample.mirror(drop_v, temp, 8)
        first.append(outputs[0] / current_b)
        mean.append(sum(outputs) / 4 / current_b)
        branches.append(current_a / current_b)
        currents.append(sample.crossing(temp)[1])
        offsets.append(deviations["offset"])
    return {"ratio": relative_sigma(first), "mean": relative_sigma(mean), "branches": relative_sigma(branches),
            "core": relative_sigma(currents), "offset_v": numpy.std(offsets, ddof=1)}


def check_spread(run):
    record, scora = saved_terms(run)
    expected = expected_spread(run.vdd - float(scora.mirror.gate_voltage(run.temp)), run.temp)
    spread = record["spread"]
    print(f"terms bench: ratio sigma {spread['ratio']:.5f}, IOUT0 {expected['ratio']:.5f}, "
          f"mean of four {expected['mean']:.5f}")
    for name in ("ratio", "branches", "offset_v"):
        assert spread[name] == pytest.approx(expected[name], rel=1e-4), name
    assert spread["core"] == pytest.approx(expected["core"], rel=0.02)
    assert spread["ratio"] != pytest.approx(expected["mean"], rel=0.2)

    # Check each share against the stand-in's own impedances
    circuit = fake.Circuit()
    current, _, _, _ = circuit.loop(run.temp, run.vdd)
    z_a, z_b = circuit.impedances(run.temp, current)
    truth = {"output ratio": expected["ratio"], "core": expected["core"],
             "op-amp offset": expected["offset_v"] / ((z_b - z_a) * current),
             "MP1 against MP2": expected["branches"] * z_a / (z_b - z_a)}
    shares = {match[1]: float(match[2]) / 100 for match in matches(run.lines, r"model: mismatch share (.+): (\S+)%")}
    assert list(shares) == list(truth)
    for name, value in truth.items():
        print(f"terms bench: mismatch share {name} {shares[name] * 100:.3f}%, stand-in {value * 100:.3f}%")
        assert shares[name] == pytest.approx(value, rel=0.02, abs=1e-5), name
    total = matches(run.lines, r"model: mismatch: model sigma/mean (\S+) of IOUT0 at code 8 from 5 block samples .*")
    assert float(total[0][1]) == pytest.approx(math.sqrt(sum(value**2 for value in truth.values())), rel=0.02)


def test_mismatch_term_senses_iout0_alone(typical_run):
    print("terms bench: the ratio sigma is IOUT0's, which the stand-in makes about twice the mean of four's")
    check_spread(typical_run)


def test_mismatch_term_at_another_corner_when_asked(slow_mismatch_run):
    print("terms bench: --every-corner takes the mismatch term at slow_cold, 1.08 V and -20 C")
    assert slow_mismatch_run.status == 0
    assert list(slow_mismatch_run.figures) == ["noise_error_pct", "sigma_error_pct"]
    check_spread(slow_mismatch_run)


@pytest.mark.parametrize("run_name", ["typical_run", "slow_mismatch_run"])
def test_whole_circuit_sigma(request, run_name):
    print("terms bench: IOUT0's sigma/mean over the whole circuit's samples, and the figure against the model's")
    run = request.getfixturevalue(run_name)
    currents = [fake.Circuit(deviations=fake.draws(seed)).outputs(run.temp, 8, run.vdd)
                for seed in range(1, CIRCUIT_SAMPLES + 1)]
    first = relative_sigma([outputs[0] for outputs in currents])
    mean = relative_sigma([sum(outputs) / 4 for outputs in currents])
    found = matches(run.lines, SIGMA_LINE)
    assert len(found) == 1
    model_sigma, circuit_sigma = float(found[0][1]), float(found[0][2])
    print(f"terms bench: whole circuit {circuit_sigma:.5f}, stand-in IOUT0 {first:.5f}, mean of four {mean:.5f}")
    assert circuit_sigma == pytest.approx(first, abs=1e-5)
    assert first != pytest.approx(mean, rel=0.2)
    assert run.figures["sigma_error_pct"] == pytest.approx(abs(model_sigma / circuit_sigma - 1) * 100, abs=0.3)


def test_good_run_sample_headers(typical_run):
    print("terms bench: each sample header swaps the kit sections and carries its own seed")
    for seed in range(1, CIRCUIT_SAMPLES + 1):
        text = (typical_run.folder / f"header_{seed}.spice").read_text()
        assert len(re.findall(r"^\.lib \S+ (?:mos|res|cap|hbt)_[a-z]+_mismatch$", text, re.MULTILINE)) == 5
        assert ".lib /pdk/ngspice/models/cornerDIO.lib dio_tt" in text
        assert re.findall(r"seed=\d+", text) == [f"seed={seed}"]
        names = [f"circuit_sample_{seed}.sp"]
        if seed <= BLOCK_SAMPLES:
            names += [f"sample_core_{seed}.sp", f"sample_blocks_{seed}.sp"]
        for name in names:
            deck = (typical_run.folder / name).read_text().splitlines()
            assert deck[1] == f".include {typical_run.folder.resolve() / f'header_{seed}.spice'}"
            assert f".include {typical_run.folder.resolve() / 'header.spice'}" not in deck


# Failed steps, with the typical run's model, so that each failure costs only its own decks

def step_setup(monkeypatch, mode, deck):
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    monkeypatch.setenv("FAKE_NGSPICE_DECKS", deck)
    return harness.bench_setup()


def decks_run(folder):
    log = folder.parent / "decks.log"
    return log.read_text().split() if log.exists() else []


def test_compare_noise_refuses_a_dead_circuit(typical_run, circuit, monkeypatch):
    print("terms bench: the whole circuit carries no current in the noise deck")
    setup = step_setup(monkeypatch, "dead", "noise_circuit.sp")
    _, scora = saved_terms(typical_run)
    low, high = measure.guard_limits(15)
    with pytest.raises(ValueError, match=rf"guard failed in the noise deck: iout0 reads 0 to 0 uA, "
                                         rf"outside {low:.2f} to {high:.2f} uA at code 15"):
        terms_bench.compare_noise(setup, scora, 27.0)


@pytest.mark.parametrize("mode, deck, message", [
    ("exit", "sample_blocks_2.sp", "sample_blocks_2.sp failed (exit 1)"),
    ("error", "sample_core_3.sp", "sample_core_3.sp failed (exit 0)"),
    ("silent", "sample_blocks_1.sp", "sample_blocks_1.sp wrote no sample_mirror.dat, sample_opamp.dat"),
])
def test_compare_mismatch_stops_at_a_failed_sample(typical_run, circuit, monkeypatch, mode, deck, message):
    print(f"terms bench: mismatch sample deck {deck} fails ({mode})")
    setup = step_setup(monkeypatch, mode, deck)
    _, scora = saved_terms(typical_run)
    with pytest.raises(harness.SimulationError, match=re.escape(message)):
        terms_bench.compare_mismatch(setup, scora, 27.0)
    assert decks_run(circuit)[-1] == deck


def test_compare_mismatch_refuses_a_cut_sample_sweep(typical_run, circuit, monkeypatch):
    print("terms bench: the core sweep of sample 2 stops early")
    setup = step_setup(monkeypatch, "cut", "sample_core_2.sp")
    _, scora = saved_terms(typical_run)
    with pytest.raises(ValueError, match="sample_core.dat: v-sweep runs"):
        terms_bench.compare_mismatch(setup, scora, 27.0)


@pytest.mark.parametrize("mode, error, message", [
    ("dead", ValueError, "guard failed in whole-circuit sample 3: iout0 reads 0 to 0 uA"),
    ("silent", harness.SimulationError, "circuit_sample_3.sp wrote no circuit_sample.dat"),
    ("exit", harness.SimulationError, "circuit_sample_3.sp failed (exit 1)"),
])
def test_circuit_mismatch_stops_at_a_failed_sample(circuit, monkeypatch, mode, error, message):
    print(f"terms bench: whole-circuit sample 3 fails ({mode})")
    setup = step_setup(monkeypatch, mode, "circuit_sample_3.sp")
    with pytest.raises(error, match=re.escape(message)):
        terms_bench.circuit_mismatch(setup)
    assert decks_run(circuit) == [f"circuit_sample_{seed}.sp" for seed in (1, 2, 3)]


def test_failed_noise_deck_stops_the_bench_without_a_figure(circuit, monkeypatch):
    print("terms bench: the op-amp noise deck fails, and no figure is printed")
    monkeypatch.setenv("FAKE_NGSPICE_MODE", "error")
    monkeypatch.setenv("FAKE_NGSPICE_DECKS", "noise_opamp.sp")
    run = run_main(circuit, "typical")
    assert (run.status, run.figures) == (1, {})
    assert run.lines[-1].startswith("model: error: noise_opamp.sp failed (exit 0)")
    assert not (circuit / terms_bench.TERMS_FILE).exists()


@pytest.mark.parametrize("name, message", [
    ("SIGNOFF_DIR", "must run under signoff"),
    ("SIGNOFF_TEMP", "SIGNOFF_TEMP is None, a temperature is needed"),
    ("SIGNOFF_VDD", "SIGNOFF_VDD is not set"),
])
def test_bench_outside_signoff_fails(circuit, monkeypatch, name, message):
    print(f"terms bench: {name} not set")
    monkeypatch.delenv(name)
    run = run_main(circuit, "typical")
    assert (run.status, run.figures, run.decks) == (1, {}, [])
    assert message in run.lines[-1] and run.lines[-1].startswith("model: error: ")



# Deck builders

@pytest.fixture
def setup(tmp_path):
    return harness.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "scora.spice")


def follows(deck, first, lines):
    """True when the lines come in order after the first, each within a few lines."""
    position = deck.index(first)
    for line in lines:
        found = deck.index(line, position + 1)
        if found - position > 16:
            return False
        position = found
    return True


def trim_levels(deck, name):
    levels = {}
    for line in deck:
        match = re.fullmatch(rf"vt{name}(\d) t{name}\1 0 \{{vdd\*([01])\}}", line)
        if match:
            levels[int(match[1])] = int(match[2])
    return sum(level << bit for bit, level in levels.items()) if len(levels) == 4 else None


def test_noise_decks(setup):
    print("decks: core, mirror at code 15, op-amp and whole-circuit noise at 100 kHz at the corner's temperature")
    decks = terms_bench.noise_decks(setup, 0.27, 0.584, 0.23e-3)
    assert list(decks) == ["core", "mirror", "opamp", "filter", "circuit"]
    lines = {part: text.splitlines() for part, (text, _) in decks.items()}
    assert [names for _, names in decks.values()] == [["core_a", "core_b"], ["mirror_a", "mirror_b", "output"],
                                                       ["opamp"], ["gatef"], ["circuit"]]
    assert {"vgate vdd gate 0.584000 ac 1", "xfilter vdd 0 pd gate gatef byp bypb scora_filter",
            "noise v(gatef) vgate lin 1 100000 100000"} <= set(lines["filter"])
    assert trim_levels(lines["filter"], "f") == 15
    assert "noise v(nca) vcorea lin 1 100000 100000" in lines["core"]
    assert "noise v(ncb) vcoreb lin 1 100000 100000" in lines["core"]
    assert "vcorea ca 0 0.270000 ac 1" in lines["core"] and "xcore ca cb 0 scora_core" in lines["core"]
    assert trim_levels(lines["mirror"], "m15") == 15
    assert "vgate vdd gate 0.584000" in lines["mirror"] and "hmo nmo 0 vsom150 1" in lines["mirror"]
    assert "vd corea core 2.300000e-04 ac 1" in lines["opamp"]
    assert "let opamp = inoise_spectrum" in lines["opamp"]
    assert [line for line in lines["circuit"] if line.startswith("rt")] == [f"rt{bit} vdd trim{bit} 1k"
                                                                            for bit in range(4)]
    assert [line for line in lines["circuit"] if line.startswith("ren")] == [f"ren{index} vdd en{index} 1k"
                                                                             for index in range(4)]
    assert "xdut vdd 0 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 o0 o1 o2 o3 scora" in lines["circuit"]
    for part, deck in lines.items():
        assert not any(line.startswith("option temp") for line in deck), part
        assert deck[1] == f".include {setup.header}"
        assert (f".include {setup.top}" in deck) == (part == "circuit")


HEADER_SEED = MODEL_HEADER_SLOW.replace("seed=1 ", "seed=12 ")


@pytest.mark.parametrize("header", [MODEL_HEADER, HEADER_SEED])
def test_mismatch_header_swaps_every_kit_section(header):
    print("decks: MOS, resistor, capacitor and HBT sections become their mismatch variants at the sample's seed")
    swapped = terms_bench.mismatch_header(header, 17).splitlines()
    for before, after in zip(header.splitlines(), swapped):
        match = re.fullmatch(r"(\.lib \S+ )((?:mos|res|cap|hbt)_[a-z]+)", before)
        if match:
            assert after == f"{match[1]}{match[2]}_mismatch"
        elif "seed=" in before:
            assert after == re.sub(r"seed=\d+", "seed=17", before) and "seed=17 " in after
        else:
            assert after == before
    assert sum(line.endswith("_mismatch") for line in swapped) == 5
    assert len(swapped) == len(header.splitlines())


@pytest.mark.parametrize("case, message", [
    ("no kit section", "no MOS or resistor library section"),
    ("no seed", "sets no seed"),
])
def test_mismatch_header_refuses_a_bad_header(case, message):
    print(f"decks: refusing a header with {case}")
    if case == "no kit section":
        header = "\n".join(line for line in MODEL_HEADER.splitlines()
                           if not re.match(r"\.lib \S+ (mos|res|cap|hbt)", line))
    else:
        header = MODEL_HEADER.replace("seed=1 ", "")
    with pytest.raises(ValueError, match=message):
        terms_bench.mismatch_header(header, 3)


def test_mismatch_decks(setup, tmp_path):
    print("decks: a sample's core window around the model's crossing, and its mirror and op-amp copies")
    header = tmp_path / "header_4.spice"
    core, blocks = (text.splitlines() for text in terms_bench.mismatch_decks(setup, header, 0.27, 0.584))
    for deck in (core, blocks):
        assert deck[:3] == ["SCORA block mismatch sample", f".include {header}", f".include {setup.netlist}"]
        assert f".include {setup.header}" not in deck
    assert "dc vsweep 0.250000 0.290000 0.001" in core and "wrdata sample_core.dat ia ib" in core
    assert trim_levels(blocks, "m8") == 8 and trim_levels(blocks, "pm") == 8
    assert "vgate vdd gate 0.584000" in blocks
    mirror = next(line.split() for line in blocks if line.startswith("xmirrorm8 "))
    assert mirror[11:15] == ["om80", "om8", "om8", "om8"]
    assert "vsom80 om80 0 0.6" in blocks and "vsom8 om8 0 0.6" in blocks
    amplifier = next(line.split() for line in blocks if line.startswith("xopamp "))
    pins = dict(zip(fake.PORTS["scora_opamp"], amplifier[1:-1]))
    assert (pins["inn"], pins["inp"], pins["out"]) == ("corepa", "corep", "pgate")
    assert "vsapm corepa apm 0" in blocks and "vsbpm corep bpm 0" in blocks
    assert follows(blocks, "op", ["let ia = -i(vsam8)", "let ib = -i(vsbm8)", "let io = i(vsom80)",
                                  "wrdata sample_mirror.dat ia ib io", "dc vd -0.0025 0.0025 2e-05",
                                  "let vgate = v(pgate)", "wrdata sample_opamp.dat vgate"])


def test_circuit_deck(setup, tmp_path):
    print("decks: a whole-circuit sample at code 8 on its own header, an operating point of the four outputs")
    header = tmp_path / "header_7.spice"
    deck = terms_bench.circuit_deck(setup, header, 7).splitlines()
    assert deck[:4] == ["SCORA whole-circuit mismatch sample, seed 7", f".include {header}",
                        f".include {setup.netlist}", f".include {setup.top}"]
    assert f".include {setup.header}" not in deck
    assert "xdut vdd 0 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 o0 o1 o2 o3 scora" in deck and "rpd pd 0 1k" in deck
    assert all(f"ren{index} vdd en{index} 1k" in deck for index in range(4))
    levels = {int(match[1]): int(match[2]) for match in
              (re.fullmatch(r"vt(\d) t\1src 0 \{vdd\*([01])\}", line) for line in deck) if match}
    assert levels == {0: 0, 1: 0, 2: 0, 3: 1}
    assert follows(deck, "op", ["let iout0 = i(vo0)", "let iout3 = i(vo3)",
                                "wrdata circuit_sample.dat iout0 iout1 iout2 iout3"])
    assert not any(line.startswith(("tran", "dc ", "option temp")) for line in deck)


# Readers

def test_read_single_wants_one_row(tmp_path):
    print("readers: a noise density has exactly one row")
    path = tmp_path / "noise_core_a.dat"
    path.write_text("frequency core_a\n 1.0e+05 3.0e-12\n")
    assert terms_bench.read_single(path, "core_a") == 3e-12
    path.write_text("frequency core_a\n 1.0e+05 3.0e-12\n 2.0e+05 3.0e-12\n")
    with pytest.raises(ValueError, match="one expected"):
        terms_bench.read_single(path, "core_a")
    with pytest.raises(ValueError, match="missing column core_b"):
        terms_bench.read_single(path, "core_b")
    with pytest.raises(OSError):
        terms_bench.read_single(tmp_path / "missing.dat", "core_a")
