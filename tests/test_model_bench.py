"""Model bench tests."""

import contextlib
import dataclasses
import io
import json
import pathlib
import re

import numpy
import pytest

from scora import harness, measure, model, model_bench

from conftest import MODEL_CORNERS, MODEL_HEADER, load_case, model_corner

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
TEMPS_C = model_bench.TEMPS_C
HEADER = MODEL_HEADER

CODE_LINE = r"model: code (\d+): drift model (\S+), circuit (\S+), of the difference (\S+) ppm/C"
LEVEL_LINE = r"model: code (\d+): largest level difference (\S+)% on (iout\d)"
POINT_LINE = r"model: code +(\d+) +(-?\d+) C: model (\S+) uA, circuit (\S+) uA, difference ([-+]\S+)%"


fake = load_case("fake_ngspice")


# Running the bench under the stand-in

@dataclasses.dataclass
class Run:
    status: int
    figures: list
    lines: list
    folder: pathlib.Path
    decks: list
    corner: str = "typical"

    @property
    def vdd(self):
        return MODEL_CORNERS[self.corner][1]


def run_main(folder, corner="typical"):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = model_bench.main()
    lines = output.getvalue().splitlines()
    log = folder.parent / "decks.log"
    decks = log.read_text().split() if log.exists() else []
    figures = [FIGURE.fullmatch(line).groups() for line in lines if FIGURE.fullmatch(line)]
    print("\n".join(lines))
    print(f"model bench: exit {status}, figures {figures}, {len(decks)} decks run")
    for line in lines:
        assert FIGURE.fullmatch(line) or line.startswith("model: "), line
    return Run(status, figures, lines, folder, decks, corner)


@pytest.fixture
def circuit(tmp_path, monkeypatch):
    return model_corner(tmp_path, monkeypatch, "typical")


@pytest.fixture(scope="module", params=list(MODEL_CORNERS))
def good_run(tmp_path_factory, request):
    with pytest.MonkeyPatch.context() as patch:
        folder = model_corner(tmp_path_factory.mktemp("good"), patch, request.param)
        yield run_main(folder, request.param)


def matches(lines, pattern):
    return [re.fullmatch(pattern, line) for line in lines if re.fullmatch(pattern, line)]


def saved_model(run):
    record = json.loads((run.folder / model_bench.MODEL_FILE).read_text())
    return record, model.from_dict(record["model"])


# A good circuit

def test_good_circuit_agrees_with_its_model(good_run):
    print(f"model bench: at {good_run.corner} the model of a good circuit drifts from it by less than 1 ppm/C")
    assert good_run.status == 0
    assert [name for name, _ in good_run.figures] == ["drift_error_ppm_per_c", "level_error_pct"]
    figure = float(good_run.figures[0][1])
    assert 0 <= figure < 1
    codes = matches(good_run.lines, CODE_LINE)
    assert [int(match[1]) for match in codes] == [0, 8, 15]
    assert figure == pytest.approx(max(float(match[4]) for match in codes), abs=0.006)
    for match in codes:
        assert 20 < float(match[3]) < 60
        assert float(match[2]) == pytest.approx(float(match[3]), abs=1)
    points = matches(good_run.lines, POINT_LINE)
    assert [(int(match[1]), float(match[2])) for match in points] == [(code, temp) for code in (0, 8, 15)
                                                                      for temp in TEMPS_C]
    assert max(abs(float(match[5])) for match in points) < 0.5


def test_good_run_takes_the_worst_output(good_run, good_curves):
    print("model bench: each code's figure is that of its worst output, which the stand-in makes IOUT3")
    _, scora = saved_model(good_run)
    codes = matches(good_run.lines, CODE_LINE)
    for code, match in zip(model_bench.CODES, codes):
        table = model_bench.read_drift(good_run.folder / model_bench.drift_file(code))
        predicted = prediction(scora, code, *good_curves)
        errors = {name: model.curve_error_ppm(TEMPS_C, predicted, table[name]) for name in harness.OUTPUTS}
        print(f"model bench: code {code}: " + ", ".join(f"{name} {error:.3f}" for name, error in errors.items()))
        assert max(errors, key=errors.get) == "iout3"
        assert errors["iout3"] - max(errors[name] for name in harness.OUTPUTS[:3]) > 0.01
        assert float(match[4]) == pytest.approx(errors["iout3"], abs=0.006)


def test_good_run_level_figure_is_the_largest_difference(good_run):
    print("model bench: the level figure is the largest |model / circuit - 1| over codes, outputs and temperatures")
    _, scora = saved_model(good_run)
    level = float(good_run.figures[1][1])
    largest = 0.0
    for code, match in zip(model_bench.CODES, matches(good_run.lines, LEVEL_LINE)):
        table = model_bench.read_drift(good_run.folder / model_bench.drift_file(code))
        predicted = model.output_curve(scora, TEMPS_C, code)
        levels = {name: numpy.max(numpy.abs(predicted / table[name] - 1)) for name in harness.OUTPUTS}
        assert int(match[1]) == code and match[3] == max(levels, key=levels.get)
        assert float(match[2]) == pytest.approx(max(levels.values()) * 100, abs=6e-4)
        largest = max(largest, max(levels.values()))
    assert level == pytest.approx(largest * 100, rel=1e-5)
    assert 0 < level < 0.5
    shown = max(abs(float(match[5])) for match in matches(good_run.lines, POINT_LINE))
    assert level >= shown - 6e-4


def test_good_run_simulates_every_deck_once(good_run):
    print("model bench: core, mirror, op-amp, filter and three drift decks, and no noise or mismatch deck")
    assert good_run.decks == ["core.sp", "mirror.sp", "opamp.sp", "filter.sp", "drift_0.sp", "drift_8.sp",
                              "drift_15.sp"]
    record, _ = saved_model(good_run)
    assert sorted(record) == ["corner", "model", "temp_c"]


def test_good_run_recovers_the_core(good_run):
    print("model bench: the fitted core gives the stand-in's core current within 0.02%")
    record, scora = saved_model(good_run)
    assert (record["corner"], record["temp_c"]) == (good_run.corner, MODEL_CORNERS[good_run.corner][2])
    unit = scora.core.unit
    assert (unit.r0, unit.tc1, unit.tc2) == pytest.approx(fake.UNIT, rel=1e-6)
    for temp in (-20.0, 0.0, 27.0, 50.0, 85.0):
        volts, current = fake.Circuit().crossing(temp)
        error = model.core_current(scora.core, temp) / current - 1
        print(f"model bench: {temp:4.0f} C core current off by {error * 1e6:+.3f} ppm")
        assert abs(error) < 2e-4
        assert model.core_voltage(scora.core, temp) == pytest.approx(volts, abs=1e-6)


def test_good_run_recovers_the_mirror(good_run):
    print("model bench: ratio at every code and GATE where the branch carries the core current")
    _, scora = saved_model(good_run)
    circuit = fake.Circuit()
    for temp in (-20.0, 27.0, 85.0):
        _, current = circuit.crossing(temp)
        for code in range(16):
            assert float(scora.mirror.ratio(temp, code)) == pytest.approx(circuit.ratio(temp, code, current),
                                                                          rel=2e-6), (temp, code)
        gate = good_run.vdd - circuit.drop_at(current, temp)
        assert float(scora.mirror.gate_voltage(temp)) == pytest.approx(gate, abs=0.3e-3)


def test_good_run_recovers_mp2_transconductance(good_run):
    print("model bench: MP2's gm where the branch carries the core current, against the stand-in's")
    _, scora = saved_model(good_run)
    circuit = fake.Circuit()
    for temp in (-20.0, 27.0, 85.0):
        _, current = circuit.crossing(temp)
        truth = circuit.transconductance(circuit.drop_at(current, temp), temp)
        fitted = float(model.in_temperature(scora.mirror.transconductance, temp))
        print(f"model bench: {temp:4.0f} C MP2 gm {fitted * 1e6:.3f} uS, stand-in {truth * 1e6:.3f} uS")
        assert fitted == pytest.approx(truth, rel=2e-3)


def test_good_run_recovers_the_filter(good_run):
    print("model bench: R_f, C_f and the pole of the stand-in's filter from the .ac of GATE to GATEF")
    _, scora = saved_model(good_run)
    circuit = fake.Circuit()
    for temp in (-20.0, 27.0, 85.0):
        resistance = float(model.in_temperature(scora.filter.resistance, temp))
        capacitance = float(model.in_temperature(scora.filter.capacitance, temp))
        assert resistance == pytest.approx(circuit.filter_ohm(temp), rel=1e-6)
        assert capacitance == pytest.approx(fake.FILTER_F, rel=1e-6)
        assert scora.filter.transfer(temp, 1e5) == pytest.approx(abs(circuit.filter_transfer(temp, 1e5)), rel=1e-6)
    pole = [line for line in good_run.lines if line.startswith("model:   27 C: filter ")]
    assert pole == ["model:   27 C: filter 405.0 kOhm, 121.90 pF, pole at 3.224 kHz"]


def test_good_run_recovers_the_op_amp(good_run):
    print("model bench: the op-amp's VA - VB at the model's GATE, against the stand-in's")
    _, scora = saved_model(good_run)
    circuit = fake.Circuit()
    assert scora.opamp.reference_v == pytest.approx(float(scora.mirror.gate_voltage(27.0)), abs=1e-12)
    assert scora.opamp.gain[0] == pytest.approx(fake.GAIN[0], rel=1e-6)
    for temp in (-20.0, 27.0, 85.0):
        gate = float(scora.mirror.gate_voltage(temp))
        truth = fake.poly(fake.OFFSET_V, temp) + (gate - fake.poly(fake.REST_V, temp)) / circuit.gain(temp)
        assert scora.opamp.error(temp, gate) == pytest.approx(truth, abs=5e-9)


def curves(scora):
    """Core current and offset gain of the model at each temperature."""
    core = numpy.array([model.core_current(scora.core, temp) for temp in TEMPS_C])
    gain = numpy.array([model.offset_gain(scora.core, temp) for temp in TEMPS_C])
    return core, gain


def prediction(scora, code, core, gain, opamp=None):
    opamp = opamp or scora.opamp
    error = numpy.array([opamp.error(temp, float(scora.mirror.gate_voltage(temp))) for temp in TEMPS_C])
    return numpy.array([float(scora.mirror.ratio(temp, code)) for temp in TEMPS_C]) * (core + error * gain)


def worst_against(good_run, predict):
    """Worst figure and level difference over the three codes and four outputs."""
    figure, level = 0.0, 0.0
    for code in model_bench.CODES:
        table = model_bench.read_drift(good_run.folder / model_bench.drift_file(code))
        predicted = predict(code)
        for name in harness.OUTPUTS:
            figure = max(figure, model.curve_error_ppm(TEMPS_C, predicted, table[name]))
            level = max(level, float(numpy.max(numpy.abs(predicted / table[name] - 1))))
    return figure, level


@pytest.fixture(scope="module")
def good_curves(good_run):
    return curves(saved_model(good_run)[1])


def test_good_run_catches_a_wrong_model(good_run, good_curves, monkeypatch):
    print("model bench: a slipped sign, factor, code or unit count in the model shows against the good circuit")
    _, scora = saved_model(good_run)
    core, gain = good_curves
    assert prediction(scora, 8, core, gain) == pytest.approx(model.output_curve(scora, TEMPS_C, 8), rel=1e-12, abs=0)
    offset, slope, reference = scora.opamp.offset, scora.opamp.gain, scora.opamp.reference_v
    swapped = model.Opamp(tuple(-value for value in offset), tuple(-value for value in slope), reference)
    doubled = model.Opamp(tuple(2 * value for value in offset), tuple(value / 2 for value in slope), reference)
    variants = {"as fitted": lambda code: prediction(scora, code, core, gain),
                "op-amp error with its sign swapped": lambda code: prediction(scora, code, core, gain, swapped),
                "op-amp error doubled": lambda code: prediction(scora, code, core, gain, doubled),
                "op-amp error left out": lambda code: prediction(scora, code, core, 0 * gain),
                "code one above": lambda code: prediction(scora, code + 1 if code < 15 else 14, core, gain),
                "code one below": lambda code: prediction(scora, code - 1 if code else 1, core, gain)}
    for name, units in (("DT2 array of 7 units", "DT2_UNITS"), ("R1 of 6 units", "R1_UNITS"),
                        ("R2 of 17 units", "R2_UNITS")):
        with monkeypatch.context() as patch:
            patch.setattr(model, units, {"DT2_UNITS": 7, "R1_UNITS": 6, "R2_UNITS": 17}[units])
            other_core, other_gain = curves(scora)
        variants[name] = lambda code, other_core=other_core, other_gain=other_gain: prediction(
            scora, code, other_core, other_gain)
    for name, predict in variants.items():
        figure, level = worst_against(good_run, predict)
        print(f"model bench: {name}: {figure:.2f} ppm/C, level {level * 100:.3f}%")
        if name == "as fitted":
            assert figure < 1 and level < 5e-3
        else:
            assert figure > 1 or level > 0.01, name


# A circuit that differs from the model

def test_missing_dt2_unit_is_far_off(circuit, monkeypatch):
    print("model bench: a DT2 array of seven units against the model's eight")
    monkeypatch.setenv("FAKE_NGSPICE_DT2_UNITS", "7")
    run = run_main(circuit)
    assert run.status == 0
    assert [name for name, _ in run.figures] == ["drift_error_ppm_per_c", "level_error_pct"]
    assert float(run.figures[0][1]) > 60
    points = matches(run.lines, POINT_LINE)
    assert min(float(match[5]) for match in points) > 2
    assert float(run.figures[1][1]) == pytest.approx(max(abs(float(match[5])) for match in points), abs=6e-4)


@pytest.mark.parametrize("level", [1.05, 0.95])
def test_level_error_of_five_percent_fails_the_level_row_but_not_the_drift_row(circuit, monkeypatch, level):
    print(f"model bench: the whole circuit's outputs scaled by {level}, the blocks left alone")
    monkeypatch.setenv("FAKE_NGSPICE_LEVEL", str(level))
    run = run_main(circuit)
    assert run.status == 0
    drift, error = (float(value) for _, value in run.figures)
    print(f"model bench: level {level}: drift of the difference {drift:.2f} ppm/C, level error {error:.3f}%")
    assert error == pytest.approx(abs(1 / level - 1) * 100, abs=0.5)
    assert error > 1 and drift < 30


# Failed simulations, guards and runs outside signoff

@pytest.mark.parametrize("mode, message", [
    ("exit", "core.sp failed (exit 1): doAnalyses: TRAN:  Timestep too small, see core.log"),
    ("error", "core.sp failed (exit 0): Error: unknown subckt: xdut, see core.log"),
    ("silent", "core.sp wrote no core_00.dat, core_01.dat"),
    ("cut", "core_00.dat: v-sweep runs 0.1 to 0.279 in 180 points, 0.1 to 0.4 in 301 expected"),
])
def test_failed_simulation_stops_the_bench(circuit, monkeypatch, mode, message):
    print(f"model bench: the core sweep fails ({mode})")
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    monkeypatch.setenv("FAKE_NGSPICE_DECKS", "core.sp")
    run = run_main(circuit)
    assert (run.status, run.figures) == (1, [])
    errors = [line for line in run.lines if line.startswith("model: error: ")]
    assert len(errors) == 1 and message in errors[0], errors
    assert run.decks == ["core.sp"]
    assert not (circuit / model_bench.MODEL_FILE).exists()


def test_refused_guard_stops_the_bench(circuit, monkeypatch):
    print("model bench: the whole circuit carries no current at code 0")
    monkeypatch.setenv("FAKE_NGSPICE_MODE", "dead")
    monkeypatch.setenv("FAKE_NGSPICE_DECKS", "drift_0.sp")
    run = run_main(circuit)
    assert (run.status, run.figures) == (1, [])
    low, high = measure.guard_limits(0)
    assert run.lines[-1].startswith(f"model: error: guard failed at code 0: iout0 reads 0 to 0 uA, "
                                    f"outside {low:.2f} to {high:.2f} uA at code 0")
    assert run.decks[-1] == "drift_0.sp"
    assert not (circuit / model_bench.MODEL_FILE).exists()


# Later steps alone, with the good run's model, so that each failure costs only its own decks

def step_setup(monkeypatch, mode, deck):
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    monkeypatch.setenv("FAKE_NGSPICE_DECKS", deck)
    return harness.bench_setup()


def decks_run(folder):
    log = folder.parent / "decks.log"
    return log.read_text().split() if log.exists() else []


@pytest.mark.parametrize("mode, message", [
    ("exit", "mirror.sp failed (exit 1)"),
    ("error", "mirror.sp failed (exit 0): Error: unknown subckt: xdut"),
    ("silent", "mirror.sp wrote no mirror_00.dat"),
])
def test_fit_mirror_stops_at_a_failed_sweep(good_run, circuit, monkeypatch, mode, message):
    print(f"model bench: the mirror sweep fails ({mode})")
    setup = step_setup(monkeypatch, mode, "mirror.sp")
    _, scora = saved_model(good_run)
    with pytest.raises(harness.SimulationError, match=re.escape(message)):
        model_bench.fit_mirror(setup, scora.core)


@pytest.mark.parametrize("mode, error, message", [
    ("error", harness.SimulationError, "filter.sp failed (exit 0): Error: unknown subckt: xdut"),
    ("silent", harness.SimulationError, "filter.sp wrote no filter_00.dat"),
    ("exit", harness.SimulationError, "filter.sp failed (exit 1)"),
])
def test_fit_filter_stops_at_a_failed_run(good_run, circuit, monkeypatch, mode, error, message):
    print(f"model bench: the filter's .ac fails ({mode})")
    setup = step_setup(monkeypatch, mode, "filter.sp")
    _, scora = saved_model(good_run)
    with pytest.raises(error, match=re.escape(message)):
        model_bench.fit_filter(setup, scora.core, scora.mirror)
    assert decks_run(circuit) == ["filter.sp"]


def test_fit_filter_refuses_a_bypassed_filter(good_run, circuit, monkeypatch):
    print("model bench: a filter whose GATEF follows GATE has no pole, and the fit stops")
    setup = step_setup(monkeypatch, "ok", "filter.sp")
    _, scora = saved_model(good_run)
    original = model_bench.filter_deck

    # Take GATEF from GATE itself
    def bypassed(*arguments):
        return original(*arguments).replace("real(v(gatef) / v(gate))", "real(v(gate) / v(gate))").replace(
            "imag(v(gatef) / v(gate))", "imag(v(gate) / v(gate))")
    monkeypatch.setattr(model_bench, "filter_deck", bypassed)
    with pytest.raises(ValueError, match="bypassed or open"):
        model_bench.fit_filter(setup, scora.core, scora.mirror)


@pytest.mark.parametrize("mode, error, message", [
    ("error", harness.SimulationError, "opamp.sp failed (exit 0): Error: unknown subckt: xdut"),
    ("silent", harness.SimulationError, "opamp.sp wrote no opamp_00.dat"),
    ("cut", ValueError, "opamp_00.dat: v-sweep runs -0.0025 to 0.00048 in 150 points, -0.0025 to 0.0025 in 251"),
])
def test_fit_opamp_stops_at_a_failed_sweep(good_run, circuit, monkeypatch, mode, error, message):
    print(f"model bench: the op-amp sweep fails ({mode})")
    setup = step_setup(monkeypatch, mode, "opamp.sp")
    _, scora = saved_model(good_run)
    with pytest.raises(error, match=re.escape(message)):
        model_bench.fit_opamp(setup, scora.core, scora.mirror)


def test_compare_refuses_a_cut_drift_sweep(good_run, circuit, monkeypatch):
    print("model bench: the drift sweep at code 8 stops early")
    setup = step_setup(monkeypatch, "cut", "drift_8.sp")
    _, scora = saved_model(good_run)
    with pytest.raises(ValueError, match="drift_8.dat: temp-sweep runs -20 to 40 in 13 points, -20 to 85 in 22"):
        model_bench.compare(setup, scora)
    assert decks_run(circuit) == ["drift_0.sp", "drift_8.sp"]


@pytest.mark.parametrize("name, message", [
    ("SIGNOFF_DIR", "must run under signoff"),
    ("SIGNOFF_HEADER", "must run under signoff"),
    ("SIGNOFF_TEMP", "SIGNOFF_TEMP is None, a temperature is needed"),
    ("SIGNOFF_VDD", "SIGNOFF_VDD is not set"),
])
def test_bench_outside_signoff_fails(circuit, monkeypatch, name, message):
    print(f"model bench: {name} not set")
    monkeypatch.delenv(name)
    run = run_main(circuit)
    assert (run.status, run.figures, run.decks) == (1, [], [])
    assert message in run.lines[-1] and run.lines[-1].startswith("model: error: ")



def test_corner_temperature(monkeypatch):
    print("model bench: SIGNOFF_TEMP read as a number")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert model_bench.corner_temperature() == -40.0
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(ValueError, match="a temperature is needed"):
        model_bench.corner_temperature()


# Deck builders

@pytest.fixture
def setup(tmp_path):
    return harness.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "scora.spice")


def core_volts():
    return [0.3 - 6e-4 * (temp + 20) for temp in TEMPS_C]


def follows(deck, first, lines):
    """True when the lines come in order after the first, each within a few lines."""
    position = deck.index(first)
    for line in lines:
        found = deck.index(line, position + 1)
        if found - position > 16:
            return False
        position = found
    return True


def test_core_deck_sweeps_every_temperature(setup):
    print("decks: the core deck sweeps each of 22 temperatures into its own file")
    deck = model_bench.core_deck(setup).splitlines()
    assert deck[:3] == ["SCORA core block sweep", f".include {setup.header}", f".include {setup.netlist}"]
    assert f".include {setup.top}" not in deck
    assert {"vsweep drive 0 0.1", "vva drive va 0", "vvb drive vb 0", "xcore va vb 0 scora_core"} <= set(deck)
    assert {"set wr_singlescale", "set wr_vecnames", "save i(vva) i(vvb) v(xcore.vb1)"} <= set(deck)
    temps = [float(line.split("=")[1]) for line in deck if line.startswith("option temp=")]
    assert temps == list(numpy.arange(-20.0, 86.0, 5.0))
    for index, temp in enumerate(temps):
        steps = ["dc vsweep 0.1 0.4 0.001", "let ia = i(vva)", "let ib = i(vvb)", "let vb1 = v(xcore.vb1)",
                 f"wrdata core_{index:02d}.dat ia ib vb1"]
        assert follows(deck, f"option temp={temp:g}", steps)
    assert deck[-2:] == [".endc", ".end"]


def trim_levels(deck, name):
    levels = {}
    for line in deck:
        match = re.fullmatch(rf"vt{name}(\d) t{name}\1 0 \{{vdd\*([01])\}}", line)
        if match:
            levels[int(match[1])] = int(match[2])
    return sum(level << bit for bit, level in levels.items()) if len(levels) == 4 else None


def test_mirror_deck_holds_every_code_and_temperature(setup):
    print("decks: the mirror deck has copies at codes 0, 1, 2, 4 and 8 and sweeps each temperature")
    volts = core_volts()
    deck = model_bench.mirror_deck(setup, volts).splitlines()
    assert deck[0] == "SCORA mirror block sweep"
    assert "vgate vdd gate 0.3" in deck
    for code in model_bench.FIT_CODES:
        assert trim_levels(deck, f"m{code}") == code
        assert f"vsam{code} core am{code} 0" in deck and f"vsbm{code} core bm{code} 0" in deck
        cascodes = " ".join(f"casm{code}{index}" for index in range(4))
        steering = " ".join(f"steerm{code}{index}" for index in range(4))
        assert (f"xmirrorm{code} vdd 0 gate gate sm{code}0 sm{code}1 sm{code}2 sm{code}3 am{code} bm{code} om{code} "
                f"om{code} om{code} om{code} vbpm{code} pd pdb vcasm{code} {cascodes} {steering} scora_mirror") in deck
        assert (f"xenablem{code} vdd 0 vcasm{code} enm{code}0 enm{code}1 enm{code}2 enm{code}3 {cascodes} {steering} "
                "0 vdd pd pdb scora_enable") in deck
        assert all(f"renm{code}{index} vdd enm{code}{index} 1k" in deck for index in range(4))
    columns = " ".join(f"ia{code} ib{code} io{code}" for code in model_bench.FIT_CODES)
    for index, (temp, core_v) in enumerate(zip(TEMPS_C, volts)):
        assert follows(deck, f"option temp={temp:g}", [f"alter vcore dc={core_v:.6f}", "dc vgate 0.3 0.95 0.002",
                                                       "let ia8 = -i(vsam8)", "let io8 = i(vsom8) / 4",
                                                       f"wrdata mirror_{index:02d}.dat {columns}"])


def test_filter_deck_drives_gate_into_the_filter_and_a_code_15_copy(setup):
    print("decks: the filter deck holds GATE with the AC drive, senses its current and loads GATEF with the outputs")
    volts = core_volts()
    drops = [0.55 + 1e-4 * index for index in range(TEMPS_C.size)]
    deck = model_bench.filter_deck(setup, volts, drops).splitlines()
    assert deck[0] == "SCORA filter block" and f".include {setup.top}" not in deck
    assert {"vgate vdd gate 0.550000 ac 1", "vsf gate gin 0", "xfilter vdd 0 pd gin gatef byp bypb scora_filter",
            "vpd pd 0 0"} <= set(deck)
    assert trim_levels(deck, "f") == 15
    mirror = next(line.split() for line in deck if line.startswith("xmirrorf "))
    pins = dict(zip(fake.PORTS["scora_mirror"], mirror[1:-1]))
    assert (pins["gate"], pins["gatef"]) == ("gate", "gatef")
    for index, (temp, core_v, drop) in enumerate(zip(TEMPS_C, volts, drops)):
        assert follows(deck, f"option temp={temp:g}", [f"alter vcore dc={core_v:.6f}", f"alter vgate dc={drop:.6f}",
                                                       "ac dec 1 1000 100000", "let hr = real(v(gatef) / v(gate))",
                                                       "let yi = imag(i(vsf) / v(gatef))",
                                                       f"wrdata filter_{index:02d}.dat hr hi yr yi"])
    assert list(model_bench.filter_frequencies()) == pytest.approx([1e3, 1e4, 1e5], rel=1e-12)


def opamp_pins():
    """Nodes of the op-amp's inputs in the top cell, against the core's VA and VB."""
    line = next(line for line in (ROOT / "spice" / "scora.spice").read_text().splitlines()
                if line.startswith("xopamp "))
    nodes = dict(zip(fake.PORTS["scora_opamp"], line.split()[1:-1]))
    return nodes["inp"], nodes["inn"]


def test_cell_ports_match_the_netlists():
    print("decks: the stand-in's pin order follows every .subckt line")
    found = {}
    for path in (ROOT / "spice").glob("scora*.spice"):
        for line in path.read_text().splitlines():
            if line.startswith(".subckt "):
                words = line.split()
                found[words[1]] = tuple(words[2:])
    for cell, ports in fake.PORTS.items():
        assert found[cell] == ports, cell
    assert opamp_pins() == ("vb", "va")


def test_opamp_deck_drives_va_above_vb(setup):
    print("decks: the op-amp deck sweeps VA - VB with VA on the input the top cell gives it")
    volts = core_volts()
    deck = model_bench.opamp_deck(setup, volts).splitlines()
    assert deck[0] == "SCORA op-amp block sweep"
    amplifier = next(line.split() for line in deck if line.startswith("xopamp "))
    pins = dict(zip(fake.PORTS["scora_opamp"], amplifier[1:-1]))
    assert "vd corea core -0.0025" in deck and "vcoreb core 0 0.25" in deck
    assert (pins["inn"], pins["inp"]) == ("corea", "core")
    assert "vsam8 corea am8 0" in deck and "vsbm8 core bm8 0" in deck
    assert trim_levels(deck, "m8") == 8
    for index, (temp, core_v) in enumerate(zip(TEMPS_C, volts)):
        assert follows(deck, f"option temp={temp:g}", [f"alter vcoreb dc={core_v:.6f}", "dc vd -0.0025 0.0025 2e-05",
                                                       "let vgate = v(gate)", f"wrdata opamp_{index:02d}.dat vgate"])


@pytest.mark.parametrize("code", model_bench.CODES)
def test_drift_deck_at_each_code(setup, code):
    print(f"decks: the whole circuit at code {code}, a 27 C point and the sweep from -20 to 85 C")
    deck = model_bench.drift_deck(setup, code).splitlines()
    assert deck[0] == f"SCORA drift for the model, code {code}"
    assert f".include {setup.top}" in deck
    levels = {int(match[1]): int(match[2]) for match in
              (re.fullmatch(r"vt(\d) t\1src 0 \{vdd\*([01])\}", line) for line in deck) if match}
    assert sum(level << bit for bit, level in levels.items()) == code and len(levels) == 4
    assert "xdut vdd 0 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 o0 o1 o2 o3 scora" in deck
    assert all(f"ren{index} vdd en{index} 1k" in deck for index in range(4))
    assert follows(deck, "option temp=27", ["op", "let iout0 = i(vo0)", "let iout3 = i(vo3)",
                                            f"wrdata point_{code}.dat iout0 iout1 iout2 iout3", "dc temp -20 85 5",
                                            "let iout3 = i(vo3)", f"wrdata drift_{code}.dat iout0 iout1 iout2 iout3"])


def test_drift_deck_refuses_a_code_outside_the_trim():
    print("decks: code 16 is refused")
    with pytest.raises(ValueError):
        model_bench.drift_deck(harness.Setup(*(pathlib.Path("x"),) * 4), 16)


# Readers

def write_table(path, columns):
    names = list(columns)
    rows = numpy.column_stack([numpy.atleast_1d(columns[name]) for name in names])
    path.write_text(" ".join(f"{name:<17}" for name in names) + "\n"
                    + "\n".join(" ".join(f"{value: .10e}" for value in row) for row in rows) + "\n")
    return path


def core_table(volts=None):
    volts = model_bench.steps(model_bench.CORE_SWEEP_V) if volts is None else volts
    return {"v-sweep": volts, "ia": 1e-5 * volts, "ib": 1.1e-5 * volts, "vb1": 0.8 * volts}


def test_read_core_reads_a_full_sweep(tmp_path):
    print("readers: a full core sweep is read")
    sweep = model_bench.read_core(write_table(tmp_path / "core_00.dat", core_table()), 40.0)
    assert sweep.temp_c == 40.0 and sweep.volts.size == 301
    assert sweep.vb1[-1] == pytest.approx(0.32)


@pytest.mark.parametrize("case", ["cut", "shifted", "coarse"])
def test_read_core_refuses_another_sweep(tmp_path, case):
    print(f"readers: a {case} core sweep is refused")
    volts = model_bench.steps(model_bench.CORE_SWEEP_V)
    volts = {"cut": volts[:-1], "shifted": volts + 0.001, "coarse": volts[::2]}[case]
    with pytest.raises(ValueError, match="v-sweep runs"):
        model_bench.read_core(write_table(tmp_path / "core_00.dat", core_table(volts)), 27.0)


@pytest.mark.parametrize("case", ["core_no_vb1.txt", "core_garbled.txt", "empty.txt", "header_only.txt",
                                  "nan_value.txt", "ragged.txt", "text_field.txt", "no_header.txt"])
def test_read_core_refuses_a_garbled_file(case):
    print(f"readers: refusing core sweep {case}")
    with pytest.raises(ValueError):
        model_bench.read_core(CASES / case, 27.0)


def drift_table(temps=TEMPS_C):
    return {"temp-sweep": temps, **{name: 10e-6 * (1 + 1e-5 * temps) for name in harness.OUTPUTS}}


def test_read_drift_refuses_another_grid(tmp_path):
    print("readers: a drift sweep on another grid, or without iout3, is refused")
    assert model_bench.read_drift(write_table(tmp_path / "drift_8.dat", drift_table()))["iout3"].size == 22
    with pytest.raises(ValueError, match="temp-sweep runs"):
        model_bench.read_drift(write_table(tmp_path / "drift_8.dat", drift_table(TEMPS_C[1:])))
    table = drift_table()
    del table["iout3"]
    with pytest.raises(ValueError, match="missing column iout3"):
        model_bench.read_drift(write_table(tmp_path / "drift_8.dat", table))


def test_read_point_wants_one_row(tmp_path):
    print("readers: an operating point has exactly one row")
    point = {"vdd": 1.2, **{name: 10e-6 for name in harness.OUTPUTS}}
    assert model_bench.read_point(write_table(tmp_path / "point_8.dat", point))["iout2"][0] == 10e-6
    twice = {name: [value, value] for name, value in point.items()}
    with pytest.raises(ValueError, match="one row"):
        model_bench.read_point(write_table(tmp_path / "point_8.dat", twice))


def test_readers_refuse_a_missing_file(tmp_path):
    print("readers: a missing file raises an OSError, which main reports as an error")
    for read in (lambda path: model_bench.read_core(path, 27.0), model_bench.read_drift, model_bench.read_point):
        with pytest.raises(OSError):
            read(tmp_path / "missing.dat")
