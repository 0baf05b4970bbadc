"""Tests of the output-enable figures of scora.post."""

import math
import os
import pathlib
import shlex
import subprocess
import sys
import tomllib

import numpy
import pytest

from conftest import split_figures
from scora import post

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]
STEP = 5e-9
FALL = 10e-6
RISE = 16e-6
TAU_OFF = 0.1e-6
TAU_ON = 0.2e-6


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([numpy.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path.name


def toggled_ua(time, fall=FALL, rise=RISE):
    """10 uA that decays after the fall and returns after the rise, each with its own time constant."""
    off = 10 * numpy.exp(-numpy.clip(time - fall, 0, None) / TAU_OFF)
    on = 10 * (1 - numpy.exp(-numpy.clip(time - rise, 0, None) / TAU_ON))
    return numpy.where(time < rise, off, on)


def toggle_trace(path, bumps=(0.05, 0.2, 0.0), fall=FALL, rise=RISE):
    """IOUT0 toggled, each other output bumped by its percentage from 1 to 2 us after the fall."""
    time = numpy.arange(0, rise + 8e-6 + STEP / 2, STEP)
    columns = {"time": time, "iout0": toggled_ua(time, fall, rise) * 1e-6}
    for name, bump in zip(OUTPUTS[1:], bumps):
        window = (time > fall + 1e-6) & (time < fall + 2e-6)
        columns[name] = 10e-6 * numpy.where(window, 1 + bump / 100, 1.0)
    return write(path, columns)


def disabled_trace(path, leaks_na=(0.3, -0.8, 0.1, 0.2), idd_ua=115.0, columns_out=()):
    time = numpy.arange(0, 16e-6 + STEP / 2, STEP)
    columns = {"time": time}
    for name, leak in zip(OUTPUTS, leaks_na):
        columns[name] = numpy.where(time < FALL, 10e-6, leak * 1e-9)
    columns["idd"] = numpy.full(time.size, idd_ua * 1e-6)
    for name in columns_out:
        del columns[name]
    return write(path, columns)


def run(folder, monkeypatch, capsys, toggle="toggle.dat", disabled="disabled.dat", fall=FALL, rise=RISE):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(["enable", toggle, disabled, "--output", "0", "--fall", f"{fall:g}", "--rise", f"{rise:g}",
                      "--disabled-at", f"{FALL:g}", "--code", "8", "--guard", toggle])
    lines = capsys.readouterr().out.splitlines()
    figures = split_figures(lines, "post: ")
    print(f"enable: exit {code}, {figures}", file=sys.stderr)
    return code, figures, lines


def test_known_edges_and_leakage(tmp_path, monkeypatch, capsys):
    toggle_trace(tmp_path / "toggle.dat")
    disabled_trace(tmp_path / "disabled.dat")
    code, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["off_us"] == pytest.approx(TAU_OFF * math.log(100) * 1e6, rel=1e-2)
    assert figures["on_us"] == pytest.approx(TAU_ON * math.log(100) * 1e6, rel=1e-2)
    assert figures["others_pct"] == pytest.approx(0.2, rel=1e-6)
    assert figures["leakage_na"] == pytest.approx(0.8, rel=1e-6)
    assert figures["idd_disabled_ua"] == pytest.approx(115.0, rel=1e-6)


@pytest.mark.parametrize("bumps", [(0.05, 0.2, 0.0), (0.2, 0.0, 0.05), (0.0, 0.05, -0.2)])
def test_others_take_the_largest_move(tmp_path, monkeypatch, capsys, bumps):
    toggle_trace(tmp_path / "toggle.dat", bumps)
    disabled_trace(tmp_path / "disabled.dat")
    code, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["others_pct"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("leaks", [(0.3, -0.8, 0.1, 0.2), (0.2, 0.1, 0.3, -0.8), (-0.8, 0.3, 0.2, 0.1)])
def test_leakage_takes_the_largest_output_of_either_sign(tmp_path, monkeypatch, capsys, leaks):
    toggle_trace(tmp_path / "toggle.dat")
    disabled_trace(tmp_path / "disabled.dat", leaks)
    code, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["leakage_na"] == pytest.approx(0.8, rel=1e-6)


def test_swapped_edges_are_refused(tmp_path, monkeypatch, capsys):
    toggle_trace(tmp_path / "toggle.dat")
    disabled_trace(tmp_path / "disabled.dat")
    code, figures, _ = run(tmp_path, monkeypatch, capsys, fall=RISE, rise=FALL)
    assert code != 0
    assert figures == {}


def test_output_that_never_turns_off_is_refused(tmp_path, monkeypatch, capsys):
    time = numpy.arange(0, 24e-6 + STEP / 2, STEP)
    write(tmp_path / "toggle.dat", {"time": time, **{name: numpy.full(time.size, 10e-6) for name in OUTPUTS}})
    disabled_trace(tmp_path / "disabled.dat")
    code, figures, lines = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert any("still above 1%" in line for line in lines)


@pytest.mark.parametrize("problem", ["missing", "no idd", "garbled"])
def test_missing_or_garbled_disabled_trace_fails(tmp_path, monkeypatch, capsys, problem):
    toggle_trace(tmp_path / "toggle.dat")
    if problem == "no idd":
        disabled_trace(tmp_path / "disabled.dat", columns_out=("idd",))
    elif problem == "garbled":
        (tmp_path / "disabled.dat").write_text(" time iout0 iout1 iout2 iout3 idd\n 0 1e-5 text 1e-5 1e-5 1e-4\n")
    code, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_dead_guard_gives_no_figure(tmp_path, monkeypatch, capsys):
    time = numpy.arange(0, 24e-6 + STEP / 2, STEP)
    columns = {"time": time, "iout0": toggled_ua(time) * 1e-6}
    columns.update({name: numpy.zeros(time.size) for name in OUTPUTS[1:]})
    write(tmp_path / "toggle.dat", columns)
    disabled_trace(tmp_path / "disabled.dat")
    code, figures, lines = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert any("guard failed" in line for line in lines)


def test_configuration_line_reads_the_deck_traces(tmp_path):
    benches = tomllib.loads((ROOT / "signoff" / "scora.toml").read_text())["bench"]
    (bench,) = [bench for bench in benches if bench["name"] == "enable"]
    words = shlex.split(bench["post"])
    assert words[:4] == ["python3", "-m", "scora.post", "enable"]
    assert words[4:6] == ["toggle.dat", "disabled.dat"]
    deck = (ROOT / bench["deck"]).read_text()
    assert "wrdata toggle.dat iout0 iout1 iout2 iout3 idd" in deck
    assert "wrdata disabled.dat iout0 iout1 iout2 iout3 idd" in deck

    # Run the line as signoff does, on traces with known figures at its own edge times
    fall = float(words[words.index("--fall") + 1])
    rise = float(words[words.index("--rise") + 1])
    assert float(words[words.index("--disabled-at") + 1]) == FALL
    toggle_trace(tmp_path / "toggle.dat", fall=fall, rise=rise)
    disabled_trace(tmp_path / "disabled.dat")
    done = subprocess.run(words, cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, timeout=120)
    print(done.stdout, file=sys.stderr)
    assert done.returncode == 0
    figures = split_figures(done.stdout.splitlines(), "post: ")
    assert figures["off_us"] == pytest.approx(TAU_OFF * math.log(100) * 1e6, rel=1e-2)
    assert figures["leakage_na"] == pytest.approx(0.8, rel=1e-6)
