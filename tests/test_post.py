"""Command-line tests of scora.post."""

import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

from conftest import FIGURE, split_figures
from scora import post

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([numpy.atleast_1d(numpy.asarray(columns[name], dtype=float)) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path.name


def transient(path, currents_ua=(10, 10, 10, 10), stop=20e-6, step=10e-9):
    time = numpy.arange(0, stop + step / 2, step)
    columns = {"time": time}
    for name, current in zip(OUTPUTS, currents_ua):
        columns[name] = current(time) * 1e-6 if callable(current) else numpy.full(time.size, current * 1e-6)
    return write(path, columns)


def operating_point(path, currents_ua=(10, 10, 10, 10)):
    columns = {"v-sweep": [1.2]}
    columns.update({name: [current * 1e-6] for name, current in zip(OUTPUTS, currents_ua)})
    return write(path, columns)


def step_ua(tau, t0=2e-6):
    return lambda time: numpy.where(time < t0, 0.0, 10 * (1 - numpy.exp(-(time - t0) / tau)))


def temperature_sweep(path, ppm_per_c):
    temps = numpy.arange(-20, 85.1, 5)
    columns = {"temp-sweep": temps}
    for name in OUTPUTS:
        columns[name] = 10e-6 * (1 + ppm_per_c * 1e-6 * (temps - 32.5)) if name == "iout1" else numpy.full(temps.size, 10e-6)
    return write(path, columns)


def loop_sweep(path, crossing, pole2, stop=1e9):
    freq = numpy.logspace(1, math.log10(stop), int(20 * (math.log10(stop) - 1)) + 1)
    pole1 = 1e3
    dc = math.hypot(1, crossing / pole1) * math.hypot(1, crossing / pole2)
    gain = dc / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))
    return write(path, {"frequency": freq, "loop_re": gain.real, "loop_im": gain.imag})


def noise_sweep(path, pa_at_100khz, name="onoise"):
    freq = numpy.logspace(1, 8, 36)
    return write(path, {"frequency": freq, name: pa_at_100khz * 1e-12 * numpy.sqrt(1e5 / freq)})


def run(argv, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(argv)
    lines = capsys.readouterr().out.splitlines()
    figures = split_figures(lines, "post: ")
    print(f"{argv[0]} {argv[1]}: exit {code}, {figures}", file=sys.stderr)
    return code, figures, lines


# Function

@pytest.mark.parametrize("currents", [(9.5, 10.2, 10.0, 10.1), (10.1, 10.0, 10.2, 9.5)])
def test_function_reports_worst_output(tmp_path, monkeypatch, capsys, currents):
    name = transient(tmp_path / "function.txt", currents)
    code, figures, _ = run(["function", name, "--code", "8", "--guard", name], tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(5.0, rel=1e-6)
    for output, current in zip(OUTPUTS, currents):
        assert figures[f"{output}_ua"] == pytest.approx(current, rel=1e-6)


def test_function_on_operating_point(tmp_path, monkeypatch, capsys):
    name = operating_point(tmp_path / "op.txt", (10.3, 10.0, 9.9, 10.0))
    code, figures, _ = run(["function", name, "--code", "8", "--guard", name], tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("currents, error", [((10, 10, 0, 10), 100.0), ((10, 36.2, 10, 10), 262.0),
                                             ((10, 3, 10, 10), 70.0)])
def test_function_without_guard_fails_a_dead_circuit_by_its_figure(tmp_path, monkeypatch, capsys, currents, error):
    name = transient(tmp_path / "dead.txt", currents)
    code, figures, _ = run(["function", name, "--code", "8"], tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(error, rel=1e-6)


@pytest.mark.parametrize("order", [False, True], ids=["forward", "reversed"])
def test_function_takes_the_largest_error_over_cases(tmp_path, monkeypatch, capsys, order):
    good = transient(tmp_path / "release.txt", (10.2, 10.0, 9.9, 10.1))
    stuck = transient(tmp_path / "ramp.txt", (0.47, 0.47, 0.47, 0.47))
    files = [stuck, good] if order else [good, stuck]
    code, figures, _ = run(["function", *files, "--code", "8"], tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(95.3, rel=1e-6)
    assert figures[f"error_{0 if order else 1}_pct"] == pytest.approx(95.3, rel=1e-6)
    assert figures[f"error_{1 if order else 0}_pct"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("command", [["settle", "--start", "2e-6"], ["drift"], ["loop"],
                                     ["mean", "--column", "iout0", "--scale", "1", "--name", "idd"]])
def test_guarded_command_needs_a_guard(tmp_path, monkeypatch, capsys, command):
    name = transient(tmp_path / "good.txt")
    with pytest.raises(SystemExit) as exit_info:
        run([command[0], name, *command[1:], "--code", "8"], tmp_path, monkeypatch, capsys)
    assert exit_info.value.code != 0


# Guard

@pytest.mark.parametrize("currents", [(10, 10, 0, 10), (10, 3, 10, 10)])
def test_guard_refusal_prints_no_figure(tmp_path, monkeypatch, capsys, currents):
    name = transient(tmp_path / "dead.txt", currents)
    code, figures, lines = run(["function", name, "--code", "8", "--guard", name], tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert any("guard failed" in line for line in lines)


def test_guard_refuses_dead_operating_point(tmp_path, monkeypatch, capsys):
    guard = operating_point(tmp_path / "op.txt", (0, 0, 0, 0))
    sweep = temperature_sweep(tmp_path / "drift.txt", 100)
    code, figures, _ = run(["drift", sweep, "--code", "8", "--guard", guard], tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_guard_accepts_ten_microamps_at_mid_code(tmp_path, monkeypatch, capsys):
    name = transient(tmp_path / "good.txt")
    code, figures, lines = run(["function", name, "--code", "8", "--guard", name], tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "error_pct" in figures
    assert any("guard passed" in line for line in lines)


def test_guard_refuses_short_transient(tmp_path, monkeypatch, capsys):
    name = transient(tmp_path / "short.txt", stop=10e-6)
    code, figures, _ = run(["function", name, "--code", "8", "--guard", name], tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


# Unreadable input

@pytest.mark.parametrize("case", ["missing.txt", "no_iout3.txt", "ragged.txt", "text_field.txt", "empty.txt",
                                  "header_only.txt", "nan_value.txt"])
def test_unreadable_input_fails(tmp_path, monkeypatch, capsys, case):
    good = transient(tmp_path / "good.txt")
    for argv in (["function", str(CASES / case), "--code", "8", "--guard", good],
                 ["function", good, "--code", "8", "--guard", str(CASES / case)]):
        code, figures, lines = run(argv, tmp_path, monkeypatch, capsys)
        assert code != 0
        assert figures == {}
        assert any(line.startswith("post: error:") and case.split(".")[0] in line for line in lines)


def test_unreadable_input_fails_even_when_guard_refuses(tmp_path, monkeypatch, capsys):
    dead = transient(tmp_path / "dead.txt", (0, 0, 0, 0))
    code, _, _ = run(["loop", "missing.txt", "--code", "8", "--guard", dead], tmp_path, monkeypatch, capsys)
    assert code != 0


@pytest.mark.parametrize("argv", [
    ["function", "x.txt", "--code", "16", "--guard", "x.txt"],
    ["settle", "x.txt", "--code", "8", "--start", "0"],
    ["mean", "x.txt", "--code", "8", "--guard", "x.txt", "--column", "idd", "--scale", "1e6", "--name", "idd ua"],
    ["noise", "x.txt", "--code", "8", "--guard", "x.txt", "--at", "-1"],
])
def test_bad_arguments_fail(argv, capsys):
    print(f"arguments: refusing {argv}")
    with pytest.raises(SystemExit) as stop:
        post.main(argv)
    assert stop.value.code != 0


# Settling

@pytest.mark.parametrize("taus", [(0.2e-6, 0.5e-6, 0.3e-6, 0.4e-6), (0.4e-6, 0.3e-6, 0.2e-6, 0.5e-6)])
def test_settle_reports_slowest_output(tmp_path, monkeypatch, capsys, taus):
    name = transient(tmp_path / "wake.txt", [step_ua(tau) for tau in taus])
    code, figures, _ = run(["settle", name, "--start", "2e-6", "--code", "8", "--guard", name],
                           tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(100), rel=2e-3)


def test_settle_unsettled_output_prints_no_figure(tmp_path, monkeypatch, capsys):
    ripple = lambda time: 10 + 0.5 * numpy.sin(2 * numpy.pi * time / 0.8e-6 + 1.0)
    name = transient(tmp_path / "ripple.txt", (10, ripple, 10, 10))
    code, figures, lines = run(["settle", name, "--start", "2e-6", "--code", "8", "--guard", name],
                               tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert any("still outside" in line for line in lines)


@pytest.mark.parametrize("start", ["-1e-6", "30e-6"])
def test_settle_start_outside_run_fails(tmp_path, monkeypatch, capsys, start):
    name = transient(tmp_path / "wake.txt")
    code, figures, _ = run(["settle", name, f"--start={start}", "--code", "8", "--guard", name],
                           tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_settle_needs_time_scale(tmp_path, monkeypatch, capsys):
    name = operating_point(tmp_path / "op.txt")
    code, _, _ = run(["settle", name, "--start", "0", "--code", "8", "--guard", name], tmp_path, monkeypatch, capsys)
    assert code != 0


# Overshoot

def ringing_ua(peak_pct, t0=2e-6, tau=0.3e-6, final=10.0):
    """A second-order wake whose first peak lies peak_pct above its final current."""
    zeta = -math.log(peak_pct / 100) / math.sqrt(math.pi ** 2 + math.log(peak_pct / 100) ** 2)
    omega = 1 / (tau * zeta)
    damped = omega * math.sqrt(1 - zeta ** 2)

    def current(time):
        after = numpy.clip(time - t0, 0, None)
        shape = 1 - numpy.exp(-zeta * omega * after) * (numpy.cos(damped * after)
                                                         + zeta / math.sqrt(1 - zeta ** 2) * numpy.sin(damped * after))
        return numpy.where(time < t0, 0.0, final * shape)
    return current


@pytest.mark.parametrize("peaks", [(4.0, 12.0, 0.0, 8.0), (12.0, 8.0, 4.0, 0.0)])
def test_overshoot_reports_largest_output(tmp_path, monkeypatch, capsys, peaks):
    shapes = [ringing_ua(peak) if peak else step_ua(0.3e-6) for peak in peaks]
    name = transient(tmp_path / "wake.txt", shapes, step=2e-9)
    code, figures, _ = run(["overshoot", name, "--start", "2e-6", "--code", "8", "--guard", name],
                           tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(12.0, abs=0.05)


def test_overshoot_of_a_monotonic_wake_is_zero(tmp_path, monkeypatch, capsys):
    name = transient(tmp_path / "wake.txt", [step_ua(0.3e-6)] * 4)
    code, figures, _ = run(["overshoot", name, "--start", "2e-6", "--code", "8", "--guard", name],
                           tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_overshoot_worst_case_in_either_order(tmp_path, monkeypatch, capsys, order):
    files = [transient(tmp_path / "low.txt", [ringing_ua(5.0)] * 4, step=2e-9),
             transient(tmp_path / "high.txt", [ringing_ua(15.0)] * 4, step=2e-9)]
    if order:
        files.reverse()
    code, figures, _ = run(["overshoot", *files, "--start", "2e-6", "--code", "8", "--guard", *files],
                           tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(15.0, abs=0.05)
    assert figures[f"overshoot_{1 - order}_pct"] == pytest.approx(15.0, abs=0.05)


def test_overshoot_of_a_dead_circuit_prints_no_figure(tmp_path, monkeypatch, capsys):
    name = transient(tmp_path / "dead.txt", (0.01, 0.01, 0.01, 0.01))
    code, figures, _ = run(["overshoot", name, "--start", "2e-6", "--code", "8", "--guard", name],
                           tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_overshoot_of_a_garbled_trace_fails(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((CASES / "core_garbled.txt").read_text())
    code, figures, _ = run(["overshoot", "garbled.txt", "--start", "2e-6", "--code", "8", "--guard", "garbled.txt"],
                           tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


# Drift

def test_drift_worst_in_both_orders(tmp_path, monkeypatch, capsys):
    guard = operating_point(tmp_path / "op27.txt")
    steep = temperature_sweep(tmp_path / "code0.txt", 100)
    flat = temperature_sweep(tmp_path / "code15.txt", 50)
    for files, per_file in (([steep, flat], [100, 50]), ([flat, steep], [50, 100])):
        code, figures, _ = run(["drift", *files, "--code", "8", "--guard", guard, guard],
                               tmp_path, monkeypatch, capsys)
        assert code == 0
        assert figures["ppm_per_c"] == pytest.approx(100, rel=1e-6)
        assert figures["drift_0_ppm_per_c"] == pytest.approx(per_file[0], rel=1e-6)
        assert figures["drift_1_ppm_per_c"] == pytest.approx(per_file[1], rel=1e-6)


def test_drift_too_few_points_fails(tmp_path, monkeypatch, capsys):
    guard = operating_point(tmp_path / "op27.txt")
    columns = {"temp-sweep": [-20, 85]} | {name: [1e-5, 1.01e-5] for name in OUTPUTS}
    sweep = write(tmp_path / "two.txt", columns)
    code, figures, _ = run(["drift", sweep, "--code", "8", "--guard", guard], tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


# Loop

def test_loop_worst_in_both_orders(tmp_path, monkeypatch, capsys):
    guard = operating_point(tmp_path / "op.txt")
    low = loop_sweep(tmp_path / "slow.txt", 1.3e6, 1.3e6)
    high = loop_sweep(tmp_path / "fast.txt", 1.3e6, 1.3e6 * math.sqrt(3))
    margin45 = 180 - math.degrees(math.atan(1300)) - 45
    for files, per_file in (([low, high], [margin45, margin45 + 15]), ([high, low], [margin45 + 15, margin45])):
        code, figures, _ = run(["loop", *files, "--code", "8", "--guard", guard, guard],
                               tmp_path, monkeypatch, capsys)
        assert code == 0
        assert figures["pm_deg"] == pytest.approx(margin45, abs=0.3)
        assert figures["pm_0_deg"] == pytest.approx(per_file[0], abs=0.3)
        assert figures["pm_1_deg"] == pytest.approx(per_file[1], abs=0.3)


def test_loop_without_crossing_fails(tmp_path, monkeypatch, capsys):
    guard = operating_point(tmp_path / "op.txt")
    sweep = loop_sweep(tmp_path / "short.txt", 1.3e6, 1.3e6, stop=1e5)
    code, figures, _ = run(["loop", sweep, "--code", "8", "--guard", guard], tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


# Noise

def test_noise_worst_in_both_orders(tmp_path, monkeypatch, capsys):
    guard = operating_point(tmp_path / "op.txt")
    quiet = noise_sweep(tmp_path / "quiet.txt", 2.0)
    loud = noise_sweep(tmp_path / "loud.txt", 3.0)
    for files, per_file in (([quiet, loud], [2, 3]), ([loud, quiet], [3, 2])):
        code, figures, _ = run(["noise", *files, "--at", "1e5", "--code", "8", "--guard", guard, guard],
                               tmp_path, monkeypatch, capsys)
        assert code == 0
        assert figures["pa_rthz"] == pytest.approx(3.0, rel=1e-5)
        assert figures["pa_rthz_0"] == pytest.approx(per_file[0], rel=1e-5)
        assert figures["pa_rthz_1"] == pytest.approx(per_file[1], rel=1e-5)


@pytest.mark.parametrize("at, column", [("1e9", "onoise"), ("1e5", "onoise_spectrum")])
def test_noise_bad_input_fails(tmp_path, monkeypatch, capsys, at, column):
    guard = operating_point(tmp_path / "op.txt")
    sweep = noise_sweep(tmp_path / "noise.txt", 2.0, name=column)
    code, figures, _ = run(["noise", sweep, "--at", at, "--code", "8", "--guard", guard], tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


# Window mean

def test_mean_of_supply_current(tmp_path, monkeypatch, capsys):
    guard = transient(tmp_path / "before.txt")
    time = numpy.arange(0, 20e-6 + 5e-9, 10e-9)
    idd = numpy.where(time < 18e-6, 50e-6, 30e-6)
    name = write(tmp_path / "idle.txt", {"time": time, "idd": idd})
    argv = ["mean", name, "--column", "IDD", "--scale", "1e6", "--name", "idd_ua", "--code", "8", "--guard", guard]
    code, figures, _ = run(argv, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"idd_ua": pytest.approx(30.0, rel=1e-6)}
    code, figures, _ = run(argv + ["--window", "4e-6"], tmp_path, monkeypatch, capsys)
    assert figures["idd_ua"] == pytest.approx(40.0, rel=1e-3)


def test_mean_missing_column_fails(tmp_path, monkeypatch, capsys):
    name = transient(tmp_path / "run.txt")
    argv = ["mean", name, "--column", "idd", "--scale", "1e6", "--name", "idd_ua", "--code", "8", "--guard", name]
    code, figures, _ = run(argv, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_mean_takes_the_largest_of_transients_and_operating_points(tmp_path, monkeypatch, capsys):
    guard = transient(tmp_path / "before.txt")
    time = numpy.arange(0, 20e-6 + 5e-9, 10e-9)
    ramp = write(tmp_path / "ramp.txt", {"time": time, "idd": numpy.full(time.size, 150e-9)})
    high = write(tmp_path / "high.txt", {"v-sweep": [1.2], "idd": [180e-9]})
    low = write(tmp_path / "low.txt", {"v-sweep": [1.2], "idd": [90e-9]})
    for files in ([ramp, high, low], [low, high, ramp]):
        argv = ["mean", *files, "--column", "idd", "--scale", "1e9", "--name", "idd_na", "--code", "8",
                "--guard", guard, guard, guard]
        code, figures, _ = run(argv, tmp_path, monkeypatch, capsys)
        assert code == 0
        assert figures["idd_na"] == pytest.approx(180.0, rel=1e-6)


def test_mean_of_a_sweep_that_is_not_a_transient_fails(tmp_path, monkeypatch, capsys):
    guard = transient(tmp_path / "before.txt")
    sweep = write(tmp_path / "sweep.txt", {"temp-sweep": [-20.0, 85.0], "idd": [50e-9, 180e-9]})
    argv = ["mean", sweep, "--column", "idd", "--scale", "1e9", "--name", "idd_na", "--code", "8", "--guard", guard]
    code, figures, _ = run(argv, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


# Supply rejection

def test_psrr_at_one_megahertz(tmp_path, monkeypatch, capsys):
    guard = operating_point(tmp_path / "op.txt")
    freq = numpy.array([1e3, 1e4, 1e7])
    name = write(tmp_path / "psrr.txt", {"frequency": freq, "psrr_db": 20 + 10 * numpy.log10(freq / 1e3)})
    code, figures, _ = run(["psrr", name, "--at", "1e6", "--code", "8", "--guard", guard], tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"db_1mhz": pytest.approx(50.0, rel=1e-6)}
    code, figures, _ = run(["psrr", name, "--at", "1e5", "--code", "8", "--guard", guard], tmp_path, monkeypatch, capsys)
    assert figures == {"db_100khz": pytest.approx(40.0, rel=1e-6)}
    code, figures, _ = run(["psrr", name, "--at", "1e8", "--code", "8", "--guard", guard], tmp_path, monkeypatch, capsys)
    assert code != 0


# File location

def test_files_relative_to_current_folder_without_signoff_dir(tmp_path, monkeypatch, capsys):
    print("location: files relative to the current folder")
    name = transient(tmp_path / "run.txt")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert post.main(["function", name, "--code", "8", "--guard", name]) == 0
    assert "error_pct = 0" in capsys.readouterr().out


def test_module_entry_point(tmp_path):
    print("entry point: python3 -m scora.post in the project root")
    name = transient(tmp_path / "run.txt", (10.0, 10.0, 10.5, 10.0))
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    command = [sys.executable, "-m", "scora.post", "function", name, "--code", "8", "--guard", name]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error_pct = 5" in done.stdout.splitlines()
    command[4] = "missing.txt"
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not any(FIGURE.fullmatch(line) for line in done.stdout.splitlines())
